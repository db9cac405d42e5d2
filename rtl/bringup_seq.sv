// Bring-up sequencer. After a start strobe it enables the bias, waits the bias settle, releases
// the divider, runs skew_cal with FFE off and then loads the FFE codes and enters data mode.
// With skip_cal it loads the trim and FFE codes from the registers at the release instead. Every
// wait runs under the watchdog, and a time-out, a flagged calibration or a stuck comparator ends
// in the safe state (FFE off, trim at mid code) with done set.
`timescale 1ns / 1ps

module bringup_seq
  import spindle_pkg::*;
(
    input  logic        ckld,
    input  logic        rst_n,

    input  logic        start,
    input  logic        skip_cal,
    input  logic [1:0]  data_mode,
    input  logic        word_clk,
    input  logic [11:0] bias_settle,
    input  logic [15:0] watchdog,
    input  logic [3:0]  code_pre,
    input  logic [4:0]  code_post,
    input  logic [5:0]  code_trim90,
    input  logic [5:0]  code_trim270,

    output logic        cal_start,
    output logic        cal_abort,
    input  logic        cal_waiting,
    input  logic        cal_finished,
    input  logic        cal_failed,
    input  logic [5:0]  cal_trim,
    input  logic [5:0]  cal_code,
    input  logic [2:0]  cal_source,

    output logic        bias_en,
    output logic        run_d,
    output logic [3:0]  pre,
    output logic [4:0]  post,
    output logic [5:0]  trim90,
    output logic [5:0]  trim270,
    output logic [2:0]  source,
    output logic        data_on,
    output logic        done,
    output logic [2:0]  timeout
);

  typedef enum logic [2:0] {IDLE, BIAS_WAIT, RELEASE, CALIBRATE, LOAD, DATA, SAFE} state_t;

  state_t      state;
  logic [11:0] count;
  logic [15:0] watch;
  logic        waiting;
  logic        expired;
  logic [5:0]  trim90_held;
  logic [5:0]  trim270_held;

  // Watchdog, restarted by every wait
  assign waiting = state == BIAS_WAIT || (state == CALIBRATE && cal_waiting);
  assign expired = waiting && watch >= watchdog;

  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n)
      watch <= '0;
    else if (waiting && !expired)
      watch <= watch + 16'd1;
    else
      watch <= '0;

  assign cal_abort = expired && state == CALIBRATE;

  // A half-word source may only start where the next edge captures a word (word_clk low after
  // this edge). Data starts one word after run_d, so the divider has captured a zero word
  // and flushed the chain's power-up state before the first data bit reaches the pad.
  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      cal_start    <= 1'b0;
      bias_en      <= 1'b0;
      run_d        <= 1'b0;
      pre          <= '0;
      post         <= '0;
      trim90_held  <= TRIM_MID;
      trim270_held <= TRIM_MID;
      timeout      <= TIMEOUT_NONE;
    end else begin
      cal_start <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            bias_en <= 1'b1;
            count   <= '0;
            state   <= BIAS_WAIT;
          end

        BIAS_WAIT:
          if (expired) begin
            timeout <= TIMEOUT_BIAS;
            state   <= SAFE;
          end else if (count + 12'd1 >= bias_settle) begin
            state <= RELEASE;
          end else begin
            count <= count + 12'd1;
          end

        RELEASE:
          if (word_clk) begin
            run_d <= 1'b1;
            if (skip_cal) begin
              trim90_held  <= code_trim90;
              trim270_held <= code_trim270;
              state        <= LOAD;
            end else begin
              cal_start <= 1'b1;
              state     <= CALIBRATE;
            end
          end

        CALIBRATE:
          if (expired) begin
            timeout <= TIMEOUT_DETECTOR;
            state   <= SAFE;
          end else if (cal_finished) begin
            if (cal_failed) begin
              state <= SAFE;
            end else begin
              trim90_held  <= cal_code;
              trim270_held <= cal_code;
              state        <= LOAD;
            end
          end

        LOAD:
          if (word_clk) begin
            pre   <= code_pre;
            post  <= code_post;
            state <= DATA;
          end

        // The codes are still at their reset values on the way to SAFE
        DATA, SAFE: ;

        default:
          state <= SAFE;
      endcase
    end

  // skew_cal owns the trim and the pattern while it runs
  assign trim90  = state == CALIBRATE ? cal_trim : trim90_held;
  assign trim270 = state == CALIBRATE ? cal_trim : trim270_held;

  always_comb
    case (state)
      CALIBRATE: source = cal_source;
      DATA:
        case (data_mode)
          MODE_PRBS7:  source = SOURCE_PRBS7;
          MODE_PRBS31: source = SOURCE_PRBS31;
          MODE_WORD:   source = SOURCE_WORD;
          default:     source = SOURCE_ZERO;
        endcase
      default:   source = SOURCE_ZERO;
    endcase

  assign data_on = state == DATA;
  assign done    = state == DATA || state == SAFE;

endmodule
