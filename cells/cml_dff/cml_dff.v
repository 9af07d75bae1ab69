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
endmodule
