// kcase: the hand-made test cell's interface (test input); D drives Q.
module kcase (input D, output Q, inout GND, inout VEE);
  assign Q = D;
endmodule
