// cml_shiftreg_div2: the block of specification 6.2, a structural netlist of
// every built row cell (checks/cells.py), hand-written; every pin connected.
// A 1-bit sampler with a shift register behind it: the Gilbert gain cell
// u_gain amplifies the differential input IN (clock-level inputs, D-level
// outputs: it drives a flip-flop's D directly); the flip-flop u_ff samples
// it at the rising edge of CLK; the lock-up latch u_lock (its clock pins
// swapped: transparent while CLK is low) passes it on half a period later
// to Q. Divide-by-2: the flip-flop u_div with its D fed from its own Q_N
// toggles on every rising edge (DIV). Differential nets are named
// <name>_P / <name>_N; every pair is measured on the routed block
// (checks/block.py).
module cml_shiftreg_div2 (input IN_P, input IN_N, input CLK_P, input CLK_N,
                          output Q_P, output Q_N, output DIV_P, output DIV_N,
                          input VB, inout GND, inout VEE);
  wire G_P, G_N;   // u_gain to u_ff
  wire S_P, S_N;   // u_ff to u_lock
  gilbert_gain u_gain (.IN_P(IN_P), .IN_N(IN_N), .OUT_P(G_P), .OUT_N(G_N),
                       .VB(VB), .GND(GND), .VEE(VEE));
  cml_dff u_ff (.D_P(G_P), .D_N(G_N), .CLK_P(CLK_P), .CLK_N(CLK_N),
                .Q_P(S_P), .Q_N(S_N), .VB(VB), .GND(GND), .VEE(VEE));
  cml_latch u_lock (.D_P(S_P), .D_N(S_N), .CLK_P(CLK_N), .CLK_N(CLK_P),
                    .Q_P(Q_P), .Q_N(Q_N), .VB(VB), .GND(GND), .VEE(VEE));
  cml_dff u_div (.D_P(DIV_N), .D_N(DIV_P), .CLK_P(CLK_P), .CLK_N(CLK_N),
                 .Q_P(DIV_P), .Q_N(DIV_N), .VB(VB), .GND(GND), .VEE(VEE));
endmodule
