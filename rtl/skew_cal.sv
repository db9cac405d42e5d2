// Skew calibration of the CK90/CK270 trim. We send 1010 and find the trim code by successive
// approximation from the comparator's decisions (c1), then do the same on 0101 with the
// decision inverted (c2), and the mean (c1 + c2 + 1) / 2 cancels the comparator's offset.
// Each decision waits the detector settle after every code change, and the first decision of a
// pass waits 10 tau of the new pattern.
`timescale 1ns / 1ps

module skew_cal
  import spindle_pkg::*;
(
    input  logic        ckld,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [11:0] settle,
    input  logic [5:0]  margin,
    input  logic [5:0]  limit,
    input  logic        cmp_out,
    output logic        cmp_clk,
    output logic [5:0]  trim,
    output logic [2:0]  source,
    output logic        waiting,
    output logic        finished,
    output logic [5:0]  c1,
    output logic [5:0]  c2,
    output logic [5:0]  code,
    output logic        out_of_range,
    output logic        cmp_stuck
);

  // The pattern reaches the pad about three cycles after it is selected (capture in ser32to16,
  // then the output register), so the pattern wait adds four cycles to its 10 tau.
  localparam logic [13:0] PIPELINE_CYCLES = 14'd4;

  typedef enum logic [2:0] {IDLE, PATTERN_WAIT, CODE_WAIT, PULSE, READ} state_t;

  state_t      state;
  logic        complement;
  logic [5:0]  step;
  logic [5:0]  kept;
  logic [13:0] count;
  logic [13:0] pattern_cycles;
  logic        too_high;
  logic [5:0]  result;

  assign pattern_cycles = {2'b00, settle} + {4'b0000, settle[11:2]} + PIPELINE_CYCLES;
  assign waiting        = state == PATTERN_WAIT || state == CODE_WAIT;

  // cmp_out is high when the pad averages positive. On 1010 that means the ones (W1) are wider,
  // so W2-W1 is negative and the trial code is too high. On 0101 the sense is inverted.
  assign too_high = complement ? !cmp_out : cmp_out;
  assign result   = too_high ? kept : trim;

  function automatic logic [5:0] mean(input logic [5:0] first, input logic [5:0] second);
    logic [6:0] sum;
    sum = {1'b0, first} + {1'b0, second} + 7'd1;
    return sum[6:1];
  endfunction

  function automatic logic flagged(input logic [5:0] first, input logic [5:0] second,
                                   input logic [5:0] edge_margin, input logic [5:0] spread_limit);
    logic [5:0] average;
    logic [5:0] spread;
    average = mean(first, second);
    spread  = first > second ? first - second : second - first;
    return average <= edge_margin || average >= 6'd63 - edge_margin || spread > spread_limit;
  endfunction

  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      complement   <= 1'b0;
      step         <= '0;
      kept         <= '0;
      count        <= '0;
      trim         <= TRIM_MID;
      source       <= SOURCE_ZERO;
      cmp_clk      <= 1'b0;
      finished     <= 1'b0;
      c1           <= '0;
      c2           <= '0;
      code         <= '0;
      out_of_range <= 1'b0;
      cmp_stuck    <= 1'b0;
    end else begin
      finished <= 1'b0;

      if (abort) begin
        state   <= IDLE;
        cmp_clk <= 1'b0;
        source  <= SOURCE_ZERO;
        trim    <= TRIM_MID;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              complement   <= 1'b0;
              c1           <= '0;
              c2           <= '0;
              code         <= '0;
              out_of_range <= 1'b0;
              cmp_stuck    <= 1'b0;

              source <= SOURCE_1010;
              kept   <= '0;
              step   <= 6'b100000;
              trim   <= 6'b100000;
              count  <= '0;
              state  <= PATTERN_WAIT;
            end

          PATTERN_WAIT:
            if (count + 14'd1 >= pattern_cycles) begin
              cmp_clk <= 1'b1;
              state   <= PULSE;
            end else begin
              count <= count + 14'd1;
            end

          CODE_WAIT:
            if (count + 14'd1 >= {2'b00, settle}) begin
              cmp_clk <= 1'b1;
              state   <= PULSE;
            end else begin
              count <= count + 14'd1;
            end

          PULSE: begin
            cmp_clk <= 1'b0;
            state   <= READ;
          end

          // One cycle after the pulse, cmp_out has long settled
          READ:
            if (!step[0]) begin
              kept  <= result;
              step  <= step >> 1;
              trim  <= result | (step >> 1);
              count <= '0;
              state <= CODE_WAIT;
            end else if (!complement) begin
              c1         <= result;
              complement <= 1'b1;
              source     <= SOURCE_0101;
              kept       <= '0;
              step       <= 6'b100000;
              trim       <= 6'b100000;
              count      <= '0;
              state      <= PATTERN_WAIT;
            end else begin
              c2           <= result;
              code         <= mean(c1, result);
              out_of_range <= flagged(c1, result, margin, limit);
              cmp_stuck    <= (c1 == 6'd0 && result == 6'd63) || (c1 == 6'd63 && result == 6'd0);
              source       <= SOURCE_ZERO;
              finished     <= 1'b1;
              state        <= IDLE;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
