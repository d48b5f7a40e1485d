`timescale 1ns/1ps

module seq_bench;
  initial $finish;
endmodule
