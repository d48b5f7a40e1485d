`timescale 1ns/1ns

// whole-nanosecond precision: the d_cosim shim reports any step that ngspice rejects after
// the logic has advanced by more than one tick as a time reversal

// the logic never acts on a delay of its own: every change follows an input edge, CLK or QUARTER
// (a quarter cycle after CLK, made in ngspice). An output made by a timed event lies ahead of the
// analog time, and d_cosim cuts the analog step back to it; a macro run stopped exactly at such
// an event's time with a 1.25e-21 s step (design notes, harness stops: the logic's own delays)

// ports stay non-ANSI with plain wires: the ivlng bridge found no ports on an ANSI header with output reg
module harness_top(clk, quarter, rdy, q, pwr_en, ce, we, a, d, done, mark);
  input clk;
  input quarter;
  input rdy;
  input [7:0] q;
  output pwr_en;
  output ce;
  output we;
  output [4:0] a;
  output [7:0] d;
  output done;
  output mark;

  wire clk;
  wire quarter;
  wire rdy;
  wire [7:0] q;
  wire pwr_en;
  wire ce;
  wire we;
  wire [4:0] a;
  wire [7:0] d;
  wire done;
  wire mark;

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
  integer stream_words;
  integer stream_file;
  integer reads_file;
  reg done_flag;
  reg mark_flag;
  reg mark_request;

  // a gate netlist (GATES) has no parameters; its defaults are the same 16 and 4
`ifdef GATES
  gibkeysram_seq sequencer (
`else
  gibkeysram_seq #(.MIN_OFF(16), .SETTLE(4)) sequencer (
`endif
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
    .fail(),
    .pwr_en(pwr_en),
    .ce(ce),
    .we(we),
    .a(a),
    .d(d),
    .q(q),
    .rdy(rdy)
  );

  assign done = done_flag;
  assign mark = mark_flag;

  // key stream, and a mark at its first word so that a deck can stop after the first precharge
  always @(posedge clk) begin
    if (key_valid) begin
      $fdisplay(stream_file, "%h", key_byte);
      $fflush(stream_file);
      if (stream_words == 0) mark_request = 1'b1;
      stream_words = stream_words + 1;
    end
    if (key_done) begin
      $fclose(stream_file);
      $display("harness: key stream ended with %0d words at %0t", stream_words, $time);
      done_flag = 1'b1;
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

  // a mark asked for in one cycle is high for the whole next cycle, from 5 ns after its edge
  always @(posedge quarter) begin
    mark_flag = mark_request;
    mark_request = 1'b0;
  end

  // the host changes its inputs a quarter cycle after the next rising edge
  task automatic next_quarter;
    @(posedge clk);
    @(posedge quarter);
  endtask

  // A[0] picks the column of a pair and A[4:1] the row, so words of ones where A1 xor A0 is 1
  // give every cell the opposite value of its four neighbours
  task automatic write_checkerboard(input inverse);
    integer i;
    for (i = 0; i < 32; i = i + 1) begin
      next_quarter;
      host_ce = 1'b1;
      host_we = 1'b1;
      host_addr = i[4:0];
      host_wdata = (i[1] ^ i[0] ^ inverse) ? 8'hff : 8'h00;
      expected[i] = host_wdata;
    end
    idle;
    mark_request = 1'b1;
  endtask

  task automatic read_all;
    integer i;
    for (i = 0; i < 32; i = i + 1) begin
      next_quarter;
      host_ce = 1'b1;
      host_we = 1'b0;
      host_addr = i[4:0];
      host_wdata = 8'h00;
    end
  endtask

  task automatic idle;
    next_quarter;
    host_ce = 1'b0;
    host_we = 1'b0;
    host_addr = 5'd0;
    host_wdata = 8'h00;
  endtask

  // the awake start (AWAKE_START) takes the array as a deck's initial conditions leave it:
  // powered, RDY set and the sequencer passing the host through
  task automatic start_awake;
`ifdef GATES
    $fatal(1, "harness: AWAKE_START sets the sequencer's registers, which a gate netlist lacks");
`else
    sequencer.rst_meta = 1'b1;
    sequencer.rst_sync_n = 1'b1;
    sequencer.rdy_meta = 1'b1;
    sequencer.rdy_sync = 1'b1;
    sequencer.state = sequencer.HOST;
    sequencer.count = '0;
    sequencer.off_done = 1'b0;
    sequencer.pwr_en = 1'b1;
    sequencer.read_addr = 5'd0;
    sequencer.issue = 1'b0;
    sequencer.ready = 1'b1;
    sequencer.key_done = 1'b0;
    sequencer.capture_pending = 1'b0;
    sequencer.capture_addr = 5'd0;
    sequencer.key_byte = 8'h00;
    sequencer.key_valid = 1'b0;
    sequencer.seq_ce = 1'b0;
    sequencer.seq_a = 5'd0;
    sequencer.host_owns = 1'b1;
    sequencer.fail = 1'b0;
`endif
  endtask

  initial begin
    rst_n = 1'b1;
    wake = 1'b0;
    host_ce = 1'b0;
    host_we = 1'b0;
    host_addr = 5'd0;
    host_wdata = 8'h00;
    check_pending = 1'b0;
    check_addr = 5'd0;
    check_expected = 8'h00;
    read_errors = 0;
    stream_words = 0;
    done_flag = 1'b0;
    mark_flag = 1'b0;
    mark_request = 1'b0;
    stream_file = $fopen("stream.txt", "w");

`ifdef AWAKE_START
    wake = 1'b1;
    start_awake();
    reads_file = $fopen("reads.txt", "w");
    repeat (3) @(posedge clk);

    // checkerboard, then its inverse, each written and read back at all 32 addresses
    write_checkerboard(1'b0);
    read_all;
    write_checkerboard(1'b1);
    read_all;
    idle;
    next_quarter;
    $display("harness: %0d wrong bits in 64 reads at %0t", read_errors, $time);
    $fclose(reads_file);

    // one cycle of sleep: the sequencer must still clear for its whole off time
    wake = 1'b0;
    next_quarter;
    wake = 1'b1;
`else
    // from reset: the first power-up and its key stream
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(posedge quarter);
    rst_n = 1'b1;
    wake = 1'b1;
`endif
  end

endmodule
