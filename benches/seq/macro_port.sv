`timescale 1ns/1ps

module macro_port #(
  parameter int MIN_OFF = 16,
  // slowest clock to Q of make timing (1.84 ns at slow)
  parameter real CLK_TO_Q = 1.9,
  // RDY follows PWR_EN down a few nanoseconds later
  parameter real RDY_FALL = 5.0,
  // the macro itself needs under 0.2 ns of setup and hold; the sequencer launches on the falling
  // edge and the host a quarter cycle after the rising edge, so 4 ns either side is kept clear
  parameter real WINDOW = 4.0
) (
  input  logic        clk,
  input  logic        pwr_en,
  input  logic        ce,
  input  logic        we,
  input  logic [4:0]  a,
  input  logic [7:0]  d,
  output logic [7:0]  q,
  output logic        rdy,

  input  logic [15:0] wake_ns,
  input  logic        rdy_stuck
);

  logic [7:0] array [0:31];
  integer     checks = 0;
  integer     errors = 0;
  integer     reads = 0;
  integer     writes = 0;
  integer     low_cycles = 0;
  integer     rdy_edges = 0;
  integer     first_read_edge = 0;
  logic       first_read_pending = 1'b0;
  realtime    last_rise = -1000.0;
  realtime    last_change = -1000.0;

  // power-up content: distinct in every word, so a word out of order is seen
  function automatic logic [7:0] powerup_word(input integer index);
    powerup_word = 8'((index * 97 + 53) % 256);
  endfunction

  task automatic judge(input logic good, input string what);
    checks = checks + 1;
    if (good !== 1'b1) begin
      errors = errors + 1;
      $display("macro_port: %s at %0t", what, $realtime);
    end
  endtask

  initial begin
    q = 8'h00;
    rdy = 1'b0;
  end

  // power-up race
  always @(posedge pwr_en) begin : ramp
    integer index;
    judge(low_cycles >= MIN_OFF, $sformatf("PWR_EN rose after %0d cycles low", low_cycles));
    if (!rdy_stuck) begin
      #(wake_ns);
      for (index = 0; index < 32; index = index + 1) array[index] = powerup_word(index);
      rdy = 1'b1;
      rdy_edges = 0;
      first_read_pending = 1'b1;
    end
  end

  // power-down clear
  always @(negedge pwr_en) begin
    disable ramp;
    low_cycles = 0;
    #(RDY_FALL) rdy = 1'b0;
  end

  // setup and hold window
  always @(ce, we, a, d) begin
    last_change = $realtime;
    judge(last_change - last_rise >= WINDOW, "port changed just after the sampling edge");
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    judge(last_rise - last_change >= WINDOW, "port changed just before the sampling edge");

    if (pwr_en !== 1'b1) low_cycles = low_cycles + 1;
    if (rdy) rdy_edges = rdy_edges + 1;

    // a reduction is unknown when any bit is; Icarus 13 gets $isunknown wrong on an expression
    judge(^{pwr_en, ce} !== 1'bx, "PWR_EN or CE unknown at the sampling edge");
    if (ce === 1'b1) begin
      judge(rdy, "access before RDY");
      judge(^{we, a} !== 1'bx && !(we && ^d === 1'bx), "WE, A or D unknown in an access");
      if (rdy && ^{we, a} !== 1'bx) begin
        if (we) begin
          array[a] = d;
          writes = writes + 1;
        end else begin
          q <= #(CLK_TO_Q) array[a];
          reads = reads + 1;
          if (first_read_pending) first_read_edge = rdy_edges;
          first_read_pending = 1'b0;
        end
      end
    end
  end

endmodule
