// kcase: the interface of the test cell kcase (a test input); D drives Q.
module kcase (input D, output Q, inout GND, inout VEE);
  assign Q = D;
endmodule
