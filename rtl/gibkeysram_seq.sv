`timescale 1ns/1ns

module gibkeysram_seq #(
  parameter int MIN_OFF = 16,
  parameter int SETTLE = 4,
  // twice the 1000 ns wake-up limit at 50 MHz is 100 cycles; 128 leaves margin over that
  parameter int RDY_TIMEOUT = 128
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       wake,
  input  logic       host_ce,
  input  logic       host_we,
  input  logic [4:0] host_addr,
  input  logic [7:0] host_wdata,
  output logic [7:0] host_rdata,
  output logic       ready,
  output logic [7:0] key_byte,
  output logic       key_valid,
  output logic       key_done,
  output logic       fail,

  output logic       pwr_en,
  output logic       ce,
  output logic       we,
  output logic [4:0] a,
  output logic [7:0] d,
  input  logic [7:0] q,
  input  logic       rdy
);

  // three cycles at least, so that both synchroniser flops have seen rdy after pwr_en fell
  localparam int OFF_CYCLES = (MIN_OFF < 3) ? 3 : MIN_OFF;
  localparam int OFF_OR_SETTLE = (OFF_CYCLES > SETTLE) ? OFF_CYCLES : SETTLE;
  localparam int COUNT_MAX = (OFF_OR_SETTLE > RDY_TIMEOUT) ? OFF_OR_SETTLE : RDY_TIMEOUT;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);
  localparam logic [COUNT_BITS-1:0] OFF_LAST = COUNT_BITS'(OFF_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'((SETTLE > 0) ? SETTLE - 1 : 0);
  localparam logic [COUNT_BITS-1:0] TIMEOUT_LAST = COUNT_BITS'(RDY_TIMEOUT - 1);

  typedef enum logic [2:0] {
    OFF,
    WAIT_RDY,
    SETTLING,
    READ,
    DRAIN,
    HOST,
    FAILED
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  off_done;
  logic [4:0]            read_addr;
  logic                  issue;
  logic                  capture_pending;
  logic [4:0]            capture_addr;
  logic                  rst_meta;
  logic                  rst_sync_n;
  logic                  rdy_meta;
  logic                  rdy_sync;
  logic                  seq_ce;
  logic [4:0]            seq_a;
  logic                  host_owns;

  // reset: asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // rdy synchroniser
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      rdy_meta <= 1'b0;
      rdy_sync <= 1'b0;
    end else begin
      rdy_meta <= rdy;
      rdy_sync <= rdy_meta;
    end
  end

  // power and read sequence
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= OFF;
      count <= '0;
      off_done <= 1'b0;
      pwr_en <= 1'b0;
      read_addr <= '0;
      issue <= 1'b0;
      ready <= 1'b0;
      key_done <= 1'b0;
      fail <= 1'b0;
    end else if (!wake) begin
      // the off count restarts on every low wake, so a short sleep still gets the whole clear
      if (state != OFF) begin
        count <= '0;
        off_done <= 1'b0;
      end else if (count == OFF_LAST) begin
        off_done <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
      state <= OFF;
      pwr_en <= 1'b0;
      issue <= 1'b0;
      ready <= 1'b0;
      key_done <= 1'b0;
      fail <= 1'b0;
    end else begin
      key_done <= 1'b0;
      case (state)
        OFF: begin
          if (count == OFF_LAST) begin
            off_done <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
          // both flops low: rdy from before the sleep has been seen to fall
          if (off_done && !rdy_meta && !rdy_sync) begin
            state <= WAIT_RDY;
            pwr_en <= 1'b1;
            count <= '0;
          end
        end

        // the header is switched off on a time-out, so a dead header does not sit powered until
        // wake falls; the next wake starts again from the whole off time
        WAIT_RDY: begin
          if (rdy_sync) begin
            state <= SETTLING;
            count <= '0;
          end else if (count == TIMEOUT_LAST) begin
            state <= FAILED;
            pwr_en <= 1'b0;
            fail <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLING: begin
          if (count == SETTLE_LAST) begin
            state <= READ;
            count <= '0;
            read_addr <= '0;
            issue <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        READ: begin
          if (read_addr == 5'd31) begin
            state <= DRAIN;
            issue <= 1'b0;
          end else begin
            read_addr <= read_addr + 1'b1;
          end
        end

        DRAIN: begin
          if (capture_pending && capture_addr == 5'd31) begin
            state <= HOST;
            ready <= 1'b1;
            key_done <= 1'b1;
          end
        end

        HOST, FAILED: begin
        end

        default: begin
          state <= OFF;
        end
      endcase
    end
  end

  // key capture, one clock after each access edge
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      capture_pending <= 1'b0;
      capture_addr <= '0;
      key_byte <= '0;
      key_valid <= 1'b0;
    end else begin
      capture_pending <= seq_ce && (state == READ || state == DRAIN);
      capture_addr <= seq_a;
      key_valid <= 1'b0;
      if (capture_pending && (state == READ || state == DRAIN)) begin
        key_byte <= q;
        key_valid <= 1'b1;
      end
    end
  end

  // macro inputs change on the falling edge, half a cycle from the sampling edge
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      seq_ce <= 1'b0;
      seq_a <= '0;
    end else begin
      seq_ce <= issue && wake;
      seq_a <= read_addr;
    end
  end

  // the port changes hands on the falling edge too, never at the edge the macro samples
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      host_owns <= 1'b0;
    end else begin
      host_owns <= ready && wake;
    end
  end

  assign ce = host_owns ? host_ce : seq_ce;
  assign we = host_owns ? host_we : 1'b0;
  assign a = host_owns ? host_addr : seq_a;
  assign d = host_owns ? host_wdata : 8'h00;
  assign host_rdata = q;

endmodule
