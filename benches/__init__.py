"""ngspice benches of the CML latch (specification section 4).

Each bench takes a cell netlist (--netlist: the hand schematic, converted to
ngspice's X form by benches/netlist.py, or the klayout-pex netlist as it is),
writes <out>/<bench>.json and exits 0 pass (or, for a figure, judged),
1 a gate missed, 2 could not run (never a pass):

  python3 -m benches.function   gate 4.3: PRBS-7 vs the Verilog model (typical, slow)
  python3 -m benches.swing      gate 4.1: single-ended swing of Q_P and Q_N
  python3 -m benches.tail       figure 4.2: the cell's VEE pin current vs 1 mA
  python3 -m benches.delay      figure 4.5: CLK->Q and D->Q, both edges
  python3 -m benches.toggle     figure 4.4: bisection of the function check
  python3 -m checks.dcproof     gate 3: V_CE and I_C of every HBT at the six points

Common options: --netlist N, --out D, --corner NAME (repeatable; spec.yaml's
figure corners). The bench circuit is described in benches/bench.py.
"""
