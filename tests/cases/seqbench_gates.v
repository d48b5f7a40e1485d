module gibkeysram_seq(clk, rst_n, wake, fail);
  input clk;
  input rst_n;
  input wake;
  output fail;
  wire clk_leaf;
  wire fail_n;
  sg13g2_buf_1 clkbuf_0_clk (.A(clk), .X(clk_leaf));
  sg13g2_dfrbpq_1 _310_ (
    .CLK(clk_leaf),
    .D(wake),
    .Q(fail),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.CLK(clk), .D(wake), .Q(fail_n), .Q_N(), .RESET_B(rst_n));
  sg13g2_dlygate4sd3_1 hold1 (.A(wake), .X());
endmodule
