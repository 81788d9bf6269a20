// This block finds the oscillator's trim code at production test and drives
// the tap decoders of the string. On START it tries bits 5 down to 0, and for
// each trial it waits one oscillator period to settle, then counts CLK_TRIM
// over four periods and keeps the bit when the count is above 640 (oscillator
// slow). Of the last kept and the last dropped trial, which are the result and
// its upper neighbour, the one whose count is nearer 640 is held and DONE
// rises. OVR puts OVR_CODE on CODE and the decoders at any time.

`timescale 1ns / 1ps

module coqlo_trim (
    input  logic       CLK_TRIM,
    input  logic       RST_N,
    input  logic       START,
    input  logic       OVR,
    input  logic [5:0] OVR_CODE,
    input  logic       CLK_OSC,
    output logic [5:0] CODE,
    output logic       DONE,
    output logic [7:0] SEL_C,
    output logic [7:0] SEL_F
);

  localparam int COUNT_WIDTH = 11;
  localparam logic [COUNT_WIDTH-1:0] TARGET = 11'd640;
  localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;
  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [2:0] ZERO_TRIAL = 3'd6;

  typedef enum logic [2:0] {
    IDLE,
    ALIGN,
    SETTLE,
    MEASURE,
    DECIDE
  } state_t;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK_TRIM or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Input synchronisers and edge detect
  logic [2:0] osc_sync;
  logic [2:0] start_sync;
  logic       osc_rise;
  logic       start_rise;

  always_ff @(posedge CLK_TRIM or negedge reset_n)
    if (!reset_n) begin
      osc_sync   <= 3'b000;
      start_sync <= 3'b000;
    end else begin
      osc_sync   <= {osc_sync[1:0], CLK_OSC};
      start_sync <= {start_sync[1:0], START};
    end

  assign osc_rise   = osc_sync[1] & ~osc_sync[2];
  assign start_rise = start_sync[1] & ~start_sync[2];

  // Search state
  state_t                 state;
  logic [2:0]             step;
  logic [1:0]             periods;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             kept_code;
  logic [5:0]             held_code;
  logic [COUNT_WIDTH-1:0] low_count;
  logic [COUNT_WIDTH-1:0] high_count;
  logic                   low_valid;
  logic                   high_valid;
  logic                   done_flag;

  logic [COUNT_WIDTH-1:0] count_next;
  logic [5:0]             trial_bit;
  logic [5:0]             next_bit;
  logic                   slow;
  logic                   as_result;
  logic                   keeps_any;
  logic [COUNT_WIDTH-1:0] low_error;
  logic [COUNT_WIDTH-1:0] high_error;
  logic                   take_high;

  assign count_next = (count == COUNT_MAX) ? count : count + 1'b1;
  assign trial_bit  = (step < ZERO_TRIAL) ? (6'b100000 >> step) : 6'b000000;
  assign next_bit   = 6'b010000 >> step;
  assign slow       = count > TARGET;
  // The zero trial counts the result itself, whichever side of 640 it lands.
  assign as_result  = slow || step == ZERO_TRIAL;
  assign keeps_any  = low_valid || as_result;

  // Neighbour choice
  assign low_error  = (low_count > TARGET) ? low_count - TARGET : TARGET - low_count;
  assign high_error = (high_count > TARGET) ? high_count - TARGET : TARGET - high_count;
  // On a tie of counts the lower code is held, because the longer period
  // of the two is the smaller error in frequency.
  assign take_high  = high_valid && high_error < low_error;

  always_ff @(posedge CLK_TRIM or negedge reset_n)
    if (!reset_n) begin
      state      <= IDLE;
      step       <= 3'd0;
      periods    <= 2'd0;
      count      <= '0;
      kept_code  <= 6'd0;
      held_code  <= MID_CODE;
      low_count  <= '0;
      high_count <= '0;
      low_valid  <= 1'b0;
      high_valid <= 1'b0;
      done_flag  <= 1'b0;
    end else if (start_rise) begin
      state      <= ALIGN;
      step       <= 3'd0;
      periods    <= 2'd0;
      count      <= '0;
      kept_code  <= 6'd0;
      held_code  <= MID_CODE;
      low_valid  <= 1'b0;
      high_valid <= 1'b0;
      done_flag  <= 1'b0;
    end else begin
      case (state)
        ALIGN:
          if (osc_rise) state <= SETTLE;

        SETTLE:
          if (osc_rise) begin
            state   <= MEASURE;
            periods <= 2'd0;
            count   <= 1'b1;
          end

        MEASURE:
          if (osc_rise && periods == 2'd3) begin
            if (as_result) begin
              kept_code <= kept_code | trial_bit;
              low_count <= count;
              low_valid <= 1'b1;
            end else begin
              high_count <= count;
              high_valid <= 1'b1;
            end

            if (step < 3'd5) begin
              step      <= step + 3'd1;
              held_code <= (as_result ? kept_code | trial_bit : kept_code) | next_bit;
              state     <= SETTLE;
            end else if (step == 3'd5 && !keeps_any) begin
              step      <= ZERO_TRIAL;
              held_code <= 6'd0;
              state     <= SETTLE;
            end else begin
              state <= DECIDE;
            end
          end else begin
            count <= count_next;
            if (osc_rise) periods <= periods + 2'd1;
          end

        DECIDE: begin
          held_code <= take_high ? kept_code + 6'd1 : kept_code;
          done_flag <= 1'b1;
          state     <= IDLE;
        end

        default: ;
      endcase
    end

  // Outputs and tap decoders
  assign CODE  = OVR ? OVR_CODE : held_code;
  assign DONE  = done_flag;
  assign SEL_C = 8'b1 << CODE[5:3];
  assign SEL_F = 8'b1 << CODE[2:0];

endmodule
