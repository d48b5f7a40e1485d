`timescale 1ns/1ns

// whole-nanosecond precision: the d_cosim shim reports any step that ngspice rejects after
// the logic has advanced by more than one tick as a time reversal

// ports stay non-ANSI with plain wires: the ivlng bridge found no ports on an ANSI header with output reg
module harness_top(clk, rdy, q, pwr_en, ce, we, a, d, done);
  input clk;
  input rdy;
  input [7:0] q;
  output pwr_en;
  output ce;
  output we;
  output [4:0] a;
  output [7:0] d;
  output done;

  wire clk;
  wire rdy;
  wire [7:0] q;
  wire pwr_en;
  wire ce;
  wire we;
  wire [4:0] a;
  wire [7:0] d;
  wire done;

  reg rst_n;
  reg wake;
  reg host_ce;
  reg host_we;
  reg [4:0] host_addr;
  reg [7:0] host_wdata;
  wire [7:0] host_rdata;
  wire ready;
  wire [7:0] key_byte;
  wire key_valid;
  wire key_done;

  reg [7:0] expected [0:31];
  reg check_pending;
  reg [4:0] check_addr;
  reg [7:0] check_expected;
  integer read_errors;
  integer streams;
  integer stream_words;
  integer stream_file;
  integer reads_file;
  reg done_flag;

  gibkeysram_seq #(.MIN_OFF(16), .SETTLE(4)) sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .wake(wake),
    .host_ce(host_ce),
    .host_we(host_we),
    .host_addr(host_addr),
    .host_wdata(host_wdata),
    .host_rdata(host_rdata),
    .ready(ready),
    .key_byte(key_byte),
    .key_valid(key_valid),
    .key_done(key_done),
    .pwr_en(pwr_en),
    .ce(ce),
    .we(we),
    .a(a),
    .d(d),
    .q(q),
    .rdy(rdy)
  );

  assign done = done_flag;

  // key streams
  always @(posedge clk) begin
    if (key_valid) begin
      $fdisplay(stream_file, "%h", key_byte);
      $fflush(stream_file);
      stream_words = stream_words + 1;
    end
    if (key_done) begin
      $fclose(stream_file);
      streams = streams + 1;
      $display("harness: key stream %0d ended with %0d words at %0t", streams, stream_words, $time);
      stream_words = 0;
      if (streams == 1) begin
        stream_file = $fopen("stream2.txt", "w");
      end else begin
        done_flag = 1'b1;
      end
    end
  end

  // read check, one clock after each access edge
  always @(posedge clk) begin
    if (check_pending) begin
      $fdisplay(reads_file, "%h %h %h", check_addr, check_expected, host_rdata);
      $fflush(reads_file);
      read_errors = read_errors + wrong_bits(host_rdata, check_expected);
    end
    check_pending <= ready && host_ce && !host_we;
    check_addr <= host_addr;
    check_expected <= expected[host_addr];
  end

  // Icarus 13 miscounts $countones on an expression, so the bits are counted here
  function automatic integer wrong_bits(input [7:0] got, input [7:0] want);
    integer bit_index;
    wrong_bits = 0;
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
      if (got[bit_index] !== want[bit_index]) wrong_bits = wrong_bits + 1;
    end
  endfunction

  task automatic write_pattern(input [7:0] even_word, input [7:0] odd_word);
    integer i;
    for (i = 0; i < 32; i = i + 1) begin
      @(posedge clk);
      #5;
      host_ce = 1'b1;
      host_we = 1'b1;
      host_addr = i[4:0];
      host_wdata = i[0] ? odd_word : even_word;
      expected[i] = host_wdata;
    end
  endtask

  task automatic read_pattern;
    integer i;
    for (i = 0; i < 32; i = i + 1) begin
      @(posedge clk);
      #5;
      host_ce = 1'b1;
      host_we = 1'b0;
      host_addr = i[4:0];
      host_wdata = 8'h00;
    end
  endtask

  task automatic idle;
    @(posedge clk);
    #5;
    host_ce = 1'b0;
    host_we = 1'b0;
    host_addr = 5'd0;
    host_wdata = 8'h00;
  endtask

  // host sequence
  initial begin
    rst_n = 1'b0;
    wake = 1'b0;
    host_ce = 1'b0;
    host_we = 1'b0;
    host_addr = 5'd0;
    host_wdata = 8'h00;
    check_pending = 1'b0;
    check_addr = 5'd0;
    check_expected = 8'h00;
    read_errors = 0;
    streams = 0;
    stream_words = 0;
    done_flag = 1'b0;
    stream_file = $fopen("stream1.txt", "w");
    reads_file = $fopen("reads.txt", "w");

    repeat (2) @(posedge clk);
    #5;
    rst_n = 1'b1;
    wake = 1'b1;

    wait (ready);
    write_pattern(8'h55, 8'hAA);
    read_pattern;
    write_pattern(8'hAA, 8'h55);
    read_pattern;
    idle;

    // one cycle of sleep: the sequencer must still clear for its whole off time
    @(posedge clk);
    #5;
    $display("harness: %0d wrong bits in 64 reads at %0t", read_errors, $time);
    $fclose(reads_file);
    wake = 1'b0;
    @(posedge clk);
    #5;
    wake = 1'b1;
  end

endmodule
