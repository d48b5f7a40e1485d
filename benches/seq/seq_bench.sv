`timescale 1ns/1ps

module seq_bench;

  // the sequencer's defaults, which a gate netlist has built in
  localparam int MIN_OFF = 16;
  localparam int RDY_TIMEOUT = 128;
  localparam int SETTLE = 4;

  // edges from RDY to the first read: two synchroniser flops, the state change, the settle count
  // and the launch on the falling edge
  localparam int FIRST_READ_EDGE = SETTLE + 4;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE = 4.0;
  localparam real QUARTER = 5.0;
  localparam int STREAM_CYCLES = 200;
  localparam int LATE_RDY_NS = (RDY_TIMEOUT - 8) * 20;
  localparam int OUTPUT_BITS = 36;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       wake = 1'b0;
  logic       host_ce = 1'b0;
  logic       host_we = 1'b0;
  logic [4:0] host_addr = 5'd0;
  logic [7:0] host_wdata = 8'h00;
  logic [7:0] host_rdata;
  logic       ready;
  logic [7:0] key_byte;
  logic       key_valid;
  logic       key_done;
  logic       fail;
  logic       pwr_en;
  logic       ce;
  logic       we;
  logic [4:0] a;
  logic [7:0] d;
  logic [7:0] q;
  logic       rdy;

  logic        port_pwr_en;
  logic        port_ce;
  logic        port_we;
  logic [4:0]  port_a;
  logic [7:0]  port_d;
  logic [15:0] wake_ns = 16'd491;
  logic        rdy_stuck = 1'b0;

  integer cycle = 0;
  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer stream_words = 0;
  integer streams = 0;
  integer stream_reads = 0;
  integer rise_cycle = 0;
  integer fall_cycle = 0;
  integer fail_cycle = 0;
  integer low_cycles = 0;
  integer wake_cycle = 0;
  realtime first_stream_end = 0.0;
  logic   watching = 1'b0;
  logic   fail_allowed = 1'b0;
  logic   last_pwr_en = 1'b0;
  logic   last_fail = 1'b0;
  logic   last_ready = 1'b0;
  string  case_name = "reset at power-on";

  always #(PERIOD / 2) clk = ~clk;

  gibkeysram_seq sequencer (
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
    .fail(fail),
    .pwr_en(pwr_en),
    .ce(ce),
    .we(we),
    .a(a),
    .d(d),
    .q(q),
    .rdy(rdy)
  );

  // The port reaches the macro 0.1 ns late, as through a wire, so that a gate netlist without
  // delays cannot race the macro's sampling edge.
  assign #0.1 port_pwr_en = pwr_en;
  assign #0.1 port_ce = ce;
  assign #0.1 port_we = we;
  assign #0.1 port_a = a;
  assign #0.1 port_d = d;

  macro_port #(.MIN_OFF(MIN_OFF)) port (
    .clk(clk),
    .pwr_en(port_pwr_en),
    .ce(port_ce),
    .we(port_we),
    .a(port_a),
    .d(port_d),
    .q(q),
    .rdy(rdy),
    .wake_ns(wake_ns),
    .rdy_stuck(rdy_stuck)
  );

  task automatic check(input logic good, input string what);
    checks = checks + 1;
    if (good !== 1'b1) begin
      failures = failures + 1;
      $display("check failed: %s: %s at %0t", case_name, what, $realtime);
    end
  endtask

  // one bit at a time: Icarus 13 miscounts $countones on an expression
  function automatic integer unknown_bits(input logic [OUTPUT_BITS-1:0] bits);
    integer index;
    unknown_bits = 0;
    for (index = 0; index < OUTPUT_BITS; index = index + 1) begin
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) unknown_bits = unknown_bits + 1;
    end
  endfunction

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    outputs = {host_rdata, ready, key_byte, key_valid, key_done, fail, pwr_en, ce, we, a, d};
  endfunction

  // inputs change a quarter cycle after the rising edge, as the harness changes them
  task automatic next_quarter;
    @(posedge clk);
    #(QUARTER);
  endtask

  task automatic cycles(input integer count);
    repeat (count) next_quarter;
  endtask

  // output monitor, 4 ns after each rising edge
  always @(posedge clk) begin
    cycle = cycle + 1;
    #(SAMPLE);
    if (watching) begin
      check(unknown_bits(outputs()) == 0, "every output known");

      if (pwr_en && !last_pwr_en) begin
        rise_cycle = cycle;
        low_cycles = cycle - fall_cycle;
        stream_words = 0;
        stream_reads = port.reads;
      end
      if (!pwr_en && last_pwr_en) fall_cycle = cycle;

      if (fail && !last_fail) fail_cycle = cycle;
      if (!fail_allowed) check(!fail, "fail low");
      if (fail) check(!pwr_en, "PWR_EN low while fail is high");
      if (ready) check(pwr_en && !fail, "PWR_EN high and fail low while ready");

      if (key_valid) begin
        check(pwr_en, "PWR_EN high during the stream");
        check(stream_words < 32, "no key byte after the 32nd");
        check(key_byte == port.powerup_word(stream_words),
              $sformatf("key byte %0d is %h, power-up content %h", stream_words, key_byte,
                        port.powerup_word(stream_words)));
        stream_words = stream_words + 1;
      end
      if (key_done) begin
        check(stream_words == 32, $sformatf("key_done after %0d words", stream_words));
        check(port.reads - stream_reads == 32,
              $sformatf("%0d reads in the stream", port.reads - stream_reads));
        check(ready, "ready with key_done");
        check(port.first_read_edge == FIRST_READ_EDGE,
              $sformatf("first read at edge %0d after RDY", port.first_read_edge));
        if (streams == 0) first_stream_end = $realtime;
        streams = streams + 1;
      end
      if (!ready && !last_ready) check(!we, "WE low until ready");

      last_pwr_en = pwr_en;
      last_fail = fail;
      last_ready = ready;
    end
  end

  // reset for three cycles, with every output checked before and after the release
  task automatic reset_pulse(input string name);
    case_name = name;
    rst_n = 1'b0;
    cycles(3);
    unknown_outputs = unknown_outputs + unknown_bits(outputs());
    check(!pwr_en && !ready && !key_valid && !key_done && !fail,
          "PWR_EN, ready, key_valid, key_done and fail low in reset");
    check(!ce && !we, "CE and WE low in reset");
    rst_n = 1'b1;
    cycles(3);
    unknown_outputs = unknown_outputs + unknown_bits(outputs());
    check(!pwr_en && !ready && !ce, "PWR_EN, ready and CE low after the release");
  endtask

  // The host writes all the while, and must reach the port only once ready is up. It goes idle
  // in the quarter cycle where ready is seen, before the port changes hands at the falling edge.
  task automatic wait_ready(input integer limit);
    integer count;
    integer writes;
    count = 0;
    writes = port.writes;
    while (ready !== 1'b1 && count < limit) begin
      host_ce = 1'b1;
      host_we = 1'b1;
      host_addr = 5'(count * 7);
      host_wdata = 8'(count * 13 + 1);
      next_quarter;
      count = count + 1;
    end
    host_idle;
    check(ready === 1'b1, $sformatf("ready within %0d cycles", limit));
    check(port.writes == writes, "no host write before ready");
  endtask

  task automatic wait_fail(input integer limit);
    integer count;
    count = 0;
    while (fail !== 1'b1 && count < limit) begin
      next_quarter;
      count = count + 1;
    end
    check(fail === 1'b1, $sformatf("fail within %0d cycles", limit));
  endtask

  task automatic wait_rise(input integer limit);
    integer count;
    count = 0;
    while (pwr_en !== 1'b1 && count < limit) begin
      next_quarter;
      count = count + 1;
    end
    check(pwr_en === 1'b1, $sformatf("PWR_EN high within %0d cycles", limit));
  endtask

  task automatic wait_rdy(input integer limit);
    integer count;
    count = 0;
    while (rdy !== 1'b1 && count < limit) begin
      next_quarter;
      count = count + 1;
    end
    check(rdy === 1'b1, $sformatf("RDY within %0d cycles", limit));
  endtask

  task automatic wait_words(input integer words, input integer limit);
    integer count;
    count = 0;
    while (stream_words < words && count < limit) begin
      next_quarter;
      count = count + 1;
    end
    check(stream_words == words, $sformatf("%0d key bytes within %0d cycles", words, limit));
  endtask

  // wake low for the given cycles, then high
  task automatic sleep(input integer length);
    wake = 1'b0;
    cycles(length);
    wake = 1'b1;
  endtask

  task automatic host_write(input logic [4:0] address, input logic [7:0] data);
    host_ce = 1'b1;
    host_we = 1'b1;
    host_addr = address;
    host_wdata = data;
    @(posedge clk);
    #(SAMPLE);
    check(ce && we && a == address && d == data, "host write passed to the port");
    #(QUARTER - SAMPLE);
  endtask

  task automatic host_read(input logic [4:0] address, input logic [7:0] expected);
    host_ce = 1'b1;
    host_we = 1'b0;
    host_addr = address;
    host_wdata = 8'h00;
    @(posedge clk);
    #(SAMPLE);
    check(ce && !we && a == address, "host read passed to the port");
    check(host_rdata == expected,
          $sformatf("host read of word %0d gave %h, %h expected", address, host_rdata, expected));
    #(QUARTER - SAMPLE);
  endtask

  task automatic host_idle;
    host_ce = 1'b0;
    host_we = 1'b0;
    host_addr = 5'd0;
    host_wdata = 8'h00;
  endtask

  task automatic pass_through;
    integer index;
    case_name = "host pass-through";
    for (index = 0; index < 32; index = index + 2) host_write(index[4:0], ~port.powerup_word(index));
    for (index = 0; index < 32; index = index + 1) begin
      host_read(index[4:0], index[0] ? port.powerup_word(index) : ~port.powerup_word(index));
    end
    host_idle;
    next_quarter;
    check(port.writes == 16, $sformatf("%0d writes reached the array", port.writes));
  endtask

  task automatic reset_tests;
    // off
    case_name = "reset in off";
    sleep(1);
    cycles(4);
    check(!pwr_en, "still off");
    reset_pulse("reset in off");
    wait_ready(STREAM_CYCLES);

    // waiting for rdy
    case_name = "reset waiting for rdy";
    sleep(1);
    wait_rise(MIN_OFF + 8);
    cycles(3);
    check(!rdy && pwr_en, "RDY not yet up");
    reset_pulse("reset waiting for rdy");
    wait_ready(STREAM_CYCLES);

    // settling: the synchronised RDY moves the state on at the third edge after RDY, and the
    // first read is launched after the sixth
    case_name = "reset while settling";
    sleep(1);
    wait_rise(MIN_OFF + 8);
    wait_rdy(STREAM_CYCLES);
    cycles(3);
    check(port.reads == stream_reads, "no read yet");
    reset_pulse("reset while settling");
    wait_ready(STREAM_CYCLES);

    // reading
    case_name = "reset while reading";
    sleep(1);
    wait_rise(MIN_OFF + 8);
    wait_words(5, STREAM_CYCLES);
    reset_pulse("reset while reading");
    wait_ready(STREAM_CYCLES);

    // the last read is out and its byte not yet streamed
    case_name = "reset while draining";
    sleep(1);
    wait_rise(MIN_OFF + 8);
    wait_words(31, STREAM_CYCLES);
    check(!key_done, "stream not yet done");
    reset_pulse("reset while draining");
    wait_ready(STREAM_CYCLES);

    // passing the host through
    case_name = "reset passing the host through";
    host_write(5'd3, 8'h3c);
    host_ce = 1'b1;
    host_we = 1'b0;
    reset_pulse("reset passing the host through");
    host_idle;
    wait_ready(STREAM_CYCLES);

    // failed
    case_name = "reset after a time-out";
    rdy_stuck = 1'b1;
    fail_allowed = 1'b1;
    sleep(1);
    wait_fail(MIN_OFF + RDY_TIMEOUT + 8);
    cycles(2);
    rdy_stuck = 1'b0;
    reset_pulse("reset after a time-out");
    fail_allowed = 1'b0;
    wait_ready(STREAM_CYCLES);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-on reset
    #2;
    reset_pulse("reset at power-on");
    watching = 1'b1;
    last_pwr_en = pwr_en;
    last_fail = fail;

    case_name = "first power-up";
    wake = 1'b1;
    wait_ready(STREAM_CYCLES);
    check(low_cycles >= MIN_OFF, $sformatf("PWR_EN low for %0d cycles", low_cycles));
    check(streams == 1, "one stream");

    pass_through;

    // a one-cycle sleep still gets the whole off time, and the new stream is the power-up content
    case_name = "short sleep";
    sleep(1);
    wait_ready(STREAM_CYCLES);
    check(low_cycles >= MIN_OFF, $sformatf("PWR_EN low for %0d cycles", low_cycles));
    check(streams == 2, "second stream");

    // rdy eight cycles inside the time-out
    case_name = "late rdy";
    wake_ns = 16'(LATE_RDY_NS);
    sleep(2);
    wait_ready(RDY_TIMEOUT + STREAM_CYCLES);
    check(streams == 3, "third stream");
    wake_ns = 16'd491;

    // rdy stuck low: fail, PWR_EN off, held until wake falls
    case_name = "rdy stuck low";
    rdy_stuck = 1'b1;
    fail_allowed = 1'b1;
    sleep(2);
    wait_fail(MIN_OFF + RDY_TIMEOUT + 8);
    check(fail_cycle - rise_cycle == RDY_TIMEOUT,
          $sformatf("fail %0d cycles after PWR_EN rose", fail_cycle - rise_cycle));
    check(fall_cycle == fail_cycle, "PWR_EN falls with fail");
    cycles(40);
    check(fail && !pwr_en && !ready && !ce, "fail held with PWR_EN, ready and CE low");

    // wake falling while fail is up clears it; the next wake tries again after the off time
    case_name = "wake falls while fail is up";
    wake = 1'b0;
    wake_cycle = cycle;
    next_quarter;
    check(!fail, "fail low at the first edge with wake low");
    wake = 1'b1;
    wait_fail(MIN_OFF + RDY_TIMEOUT + 8);
    check(rise_cycle - wake_cycle >= MIN_OFF,
          $sformatf("retry %0d cycles after wake fell", rise_cycle - wake_cycle));
    check(fail_cycle - rise_cycle == RDY_TIMEOUT,
          $sformatf("fail %0d cycles after PWR_EN rose", fail_cycle - rise_cycle));

    case_name = "retry with rdy back";
    rdy_stuck = 1'b0;
    wake = 1'b0;
    next_quarter;
    fail_allowed = 1'b0;
    wake = 1'b1;
    wait_ready(MIN_OFF + STREAM_CYCLES);
    check(streams == 4, "fourth stream");

    reset_tests;
    check(streams == 11, $sformatf("%0d streams", streams));

    $display("checks = %0d", checks + port.checks);
    $display("failures = %0d", failures + port.errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("first_stream_end_ns = %.1f", first_stream_end);
    $finish;
  end

  // every wait above is bounded, so this is only a guard against a bench of its own that hangs
  initial begin
    #1000000;
    $fatal(1, "seq_bench: no end after 1 ms");
  end

endmodule
