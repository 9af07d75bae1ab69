// cml_latch: behavioural model of the CML D latch (specification cell C2).
// Differential ports are modelled by their P leg; Q_N is the complement.
// Transparent while CLK_P is high, holds while it is low.
`timescale 1ps/1fs
// The port list is the cell's interface: the schematic's .subckt line must
// name the same ports in the same order (specification 5.3).
module cml_latch (input D_P, input D_N, input CLK_P, input CLK_N,
                  output reg Q_P, output Q_N, input VB, inout GND, inout VEE);
  always @(*) if (CLK_P === 1'b1 && CLK_N === 1'b0) Q_P = D_P;
  assign Q_N = ~Q_P;
  // BEGIN specify from Liberty (liberty/verilog.py writes this block; do not edit)
  // cell_rise/cell_fall at input transition 10 ps and load 10 fF a leg;
  // agil_typical.lib, or agil_slow.lib with `define AGIL_SLOW
  specify
`ifdef AGIL_SLOW
    (D_P +=> Q_P) = (7.9354, 8.5109);
    (D_P -=> Q_N) = (8.5109, 7.9354);
    (posedge CLK_P => (Q_P +: D_P)) = (10.9221, 11.0253);
    (posedge CLK_P => (Q_N -: D_P)) = (11.0253, 10.9221);
`else
    (D_P +=> Q_P) = (6.5422, 7.1825);
    (D_P -=> Q_N) = (7.1825, 6.5422);
    (posedge CLK_P => (Q_P +: D_P)) = (8.6802, 8.7759);
    (posedge CLK_P => (Q_N -: D_P)) = (8.7759, 8.6802);
`endif
  endspecify
  // END specify from Liberty
endmodule
