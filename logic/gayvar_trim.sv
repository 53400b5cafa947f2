// Production trim search of the Gayvar reference. While SEARCH is high the ladder takes the trial
// code with its half segment bypassed, and a successive approximation clears each bit, MSB first,
// for which cmp_trim finds VREF above VTRIM. The floor code found this way is the code nearest VTRIM
// in normal mode. Each decision waits for VREF to settle, then auto-zeroes and strobes the comparator.

`timescale 1ns / 1ps

module gayvar_trim #(
  parameter int SETTLE_CYCLES = 256,
  parameter int AUTOZERO_CYCLES = 8,
  parameter int COMPARE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       search,
  input  logic       cmp,
  input  logic [5:0] trim_in,
  output logic [5:0] trim,
  output logic       half,
  output logic       en_cmp,
  output logic       az,
  output logic       strobe,
  output logic       done,
  output logic       fail,
  output logic       range,
  output logic [5:0] code
);
  localparam int LONGEST = (SETTLE_CYCLES > AUTOZERO_CYCLES)
                           ? ((SETTLE_CYCLES > COMPARE_CYCLES) ? SETTLE_CYCLES : COMPARE_CYCLES)
                           : ((AUTOZERO_CYCLES > COMPARE_CYCLES) ? AUTOZERO_CYCLES : COMPARE_CYCLES);
  localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;
  localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] AUTOZERO_LAST = COUNT_BITS'(AUTOZERO_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] COMPARE_LAST = COUNT_BITS'(COMPARE_CYCLES - 1);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] AUTOZERO = 3'd2;
  localparam logic [2:0] COMPARE = 3'd3;
  localparam logic [2:0] STROBE = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;

  logic [2:0]            state;
  logic [COUNT_BITS-1:0] count;
  logic [5:0]            trial;
  logic [5:0]            bit_mask;
  logic                  en_cmp_reg, az_reg, strobe_reg;

  // ladder and comparator follow SEARCH with no clock
  assign trim = search ? trial : trim_in;
  assign half = search;
  assign en_cmp = en_cmp_reg & search;
  assign az = az_reg & search;
  assign strobe = strobe_reg & search;

  // SEARCH synchroniser
  logic search_meta, search_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      search_meta <= 1'b0;
      search_sync <= 1'b0;
    end else begin
      search_meta <= search;
      search_sync <= search_meta;
    end

  // EN low catcher
  // An EN pulse shorter than a clock cycle must still abort the search, so EN low sets this flag
  // asynchronously. It holds through a search and is cleared only while idle.
  logic en_low_seen, en_low_meta, en_low_sync;
  logic idle_clear;
  wire  en_and_reset_n = en & rst_n;

  always_ff @(posedge clk or negedge en_and_reset_n)
    if (!en_and_reset_n)
      en_low_seen <= 1'b1;
    else if (idle_clear)
      en_low_seen <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_low_meta <= 1'b1;
      en_low_sync <= 1'b1;
    end else begin
      en_low_meta <= en_low_seen;
      en_low_sync <= en_low_meta;
    end

  // start and abort
  // armed is set by reset, so a SEARCH held high through RST_N starts once the reset is released
  logic armed, start, abort;

  assign start = (state == IDLE) && armed && search_sync && !en_low_sync;
  assign abort = (state != IDLE) && (en_low_sync || !search_sync);
  assign idle_clear = (state == IDLE) && !start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      armed <= 1'b1;
    else if (start)
      armed <= 1'b0;
    else if (!search_sync)
      armed <= 1'b1;

  // decision on the present bit
  logic [5:0] kept;
  logic [5:0] next_trial;

  assign kept = cmp ? (trial & ~bit_mask) : trial;
  assign next_trial = kept | (bit_mask >> 1);

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      trial <= 6'b100000;
      bit_mask <= 6'b100000;
      en_cmp_reg <= 1'b0;
      az_reg <= 1'b0;
      strobe_reg <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      range <= 1'b0;
      code <= 6'b100000;
    end else if (abort) begin
      state <= IDLE;
      en_cmp_reg <= 1'b0;
      az_reg <= 1'b0;
      strobe_reg <= 1'b0;
      fail <= en_low_sync;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state <= SETTLE;
            count <= SETTLE_LAST;
            trial <= 6'b100000;
            bit_mask <= 6'b100000;
            en_cmp_reg <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            range <= 1'b0;
          end

        SETTLE:
          if (count == '0) begin
            state <= AUTOZERO;
            count <= AUTOZERO_LAST;
            az_reg <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end

        AUTOZERO:
          if (count == '0) begin
            state <= COMPARE;
            count <= COMPARE_LAST;
            az_reg <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end

        COMPARE:
          if (count == '0) begin
            state <= STROBE;
            strobe_reg <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end

        STROBE: begin
          state <= DECIDE;
          strobe_reg <= 1'b0;
        end

        // CMP has been held by cmp_trim since the strobe
        DECIDE: begin
          count <= SETTLE_LAST;
          if (bit_mask == 6'b000000) begin
            // seventh decision: VREF still high at code 0 means VTRIM is below the range
            state <= IDLE;
            en_cmp_reg <= 1'b0;
            done <= 1'b1;
            range <= cmp;
            code <= 6'b000000;
          end else if (bit_mask != 6'b000001) begin
            state <= SETTLE;
            trial <= next_trial;
            bit_mask <= bit_mask >> 1;
          end else if (kept == 6'b000000) begin
            // The last decision was made at code 1, so it can't tell code 0 from a part below the
            // range. We decide once more at code 0.
            state <= SETTLE;
            trial <= 6'b000000;
            bit_mask <= 6'b000000;
          end else begin
            state <= IDLE;
            trial <= kept;
            en_cmp_reg <= 1'b0;
            done <= 1'b1;
            range <= (kept == 6'b111111);
            code <= kept;
          end
        end

        default: begin
          state <= IDLE;
          en_cmp_reg <= 1'b0;
          az_reg <= 1'b0;
          strobe_reg <= 1'b0;
        end
      endcase
    end
endmodule
