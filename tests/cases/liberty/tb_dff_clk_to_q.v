// tests/test_liberty.py: one rising clock edge at 100 ps with D high; prints when Q_P rises
`timescale 1ps/1fs
module tb;
  reg D_P = 1, D_N = 0, CLK_P = 0, CLK_N = 1; wire Q_P, Q_N;
  cml_dff dut(.D_P(D_P), .D_N(D_N), .CLK_P(CLK_P), .CLK_N(CLK_N), .Q_P(Q_P), .Q_N(Q_N), .VB(1'b1), .GND(), .VEE());
  initial begin
    #100 CLK_P = 1; CLK_N = 0;
    #200 $finish;
  end
  always @(Q_P) if (Q_P === 1'b1) $display("RISE %.4f", $realtime);
endmodule
