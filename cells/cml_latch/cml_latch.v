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
endmodule
