module gibkeysram_seq(clk, wake, fail);
  input clk;
  input wake;
  output fail;
  sg13g2_dlhq_1 _100_ (.D(wake), .GATE(clk), .Q(fail));
endmodule
