// The small netlist OpenSTA times with both Liberty files (liberty/sta.py):
// a flip-flop feeding a latch on the same clock (one flip-flop and one latch
// keep the clock and VB nets within 6.3's max_capacitance). Each
// differential signal is its pair of nets; GND and VEE are the cells'
// pg_pins in Liberty and stay unconnected here.
module agil_sta_block (input d_p, input d_n, input clk_p, input clk_n, input vb,
                       output q_p, output q_n);
  wire a_p, a_n;
  cml_dff   u1 (.D_P(d_p), .D_N(d_n), .CLK_P(clk_p), .CLK_N(clk_n), .Q_P(a_p), .Q_N(a_n), .VB(vb));
  cml_latch u2 (.D_P(a_p), .D_N(a_n), .CLK_P(clk_p), .CLK_N(clk_n), .Q_P(q_p), .Q_N(q_n), .VB(vb));
endmodule
