`timescale 1ns/1ns

module gibkeysram_seq (
  input logic clk
  output logic fail
);
endmodule
