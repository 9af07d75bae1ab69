// gilbert_gain: behavioural model of the Gilbert gain cell (specification cell C1).
// A linear amplifier in the analogue world; its model is a buffer on the sign
// of the differential input: OUT_P is high when IN_P is above IN_N.
// Differential ports are modelled by their P leg; OUT_N is the complement.
`timescale 1ps/1fs
// The port list is the cell's interface: the schematic's .subckt line must
// name the same ports in the same order (specification 5.3).
module gilbert_gain (input IN_P, input IN_N, output OUT_P, output OUT_N,
                     input VB, inout GND, inout VEE);
  assign OUT_P = IN_P;
  assign OUT_N = ~OUT_P;
endmodule
