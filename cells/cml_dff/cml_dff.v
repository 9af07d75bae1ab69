// cml_dff: behavioural model of the CML master-slave D flip-flop (specification cell C3).
// Differential ports are modelled by their P leg; Q_N is the complement.
// Q takes D at the rising edge of CLK (CLK_P going high) and holds otherwise.
`timescale 1ps/1fs
// The port list is the cell's interface: the schematic's .subckt line must
// name the same ports in the same order (specification 5.3).
module cml_dff (input D_P, input D_N, input CLK_P, input CLK_N,
                output reg Q_P, output Q_N, input VB, inout GND, inout VEE);
  always @(posedge CLK_P) if (CLK_N === 1'b0) Q_P <= D_P;
  assign Q_N = ~Q_P;
  // BEGIN specify from Liberty (liberty/verilog.py writes this block; do not edit)
  // cell_rise/cell_fall at input transition 10 ps and load 10 fF a leg;
  // agil_typical.lib, or agil_slow.lib with `define AGIL_SLOW
  specify
`ifdef AGIL_SLOW
    (posedge CLK_P => (Q_P +: D_P)) = (12.6326, 12.7321);
    (posedge CLK_P => (Q_N -: D_P)) = (12.7321, 12.6326);
`else
    (posedge CLK_P => (Q_P +: D_P)) = (9.9394, 10.0686);
    (posedge CLK_P => (Q_N -: D_P)) = (10.0686, 9.9394);
`endif
  endspecify
  // END specify from Liberty
endmodule
