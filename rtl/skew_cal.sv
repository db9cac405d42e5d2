// Skew calibration of the CK90/CK270 trim. We send 1010 and find the trim code by successive
// approximation from the comparator's decisions (c1), then do the same on 0101 with the
// decision inverted (c2), and the mean (c1 + c2 + 1) / 2 cancels the comparator's offset.
// Each decision waits the detector settle after every code change, and the first decision of a
// pass waits 10 tau of the new pattern. The mean and the range checks are then worked out one
// bit a cycle, LSB first, which keeps every carry chain out of the CKLD cycle. A margin scan
// uses the same waits on one pattern and stores the comparator at every code from 0 to 63.
`timescale 1ns / 1ps

module skew_cal
  import spindle_pkg::*;
(
    input  logic               ckld,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic               scan_start,
    input  logic               scan_pattern,
    input  logic [11:0]        settle,
    input  logic [5:0]         margin,
    input  logic [5:0]         limit,
    input  logic               cmp_out,
    output logic               cmp_clk,
    output logic [5:0]         trim,
    output logic [SOURCES-1:0] source,
    output logic               waiting,
    output logic               finished,
    output logic [5:0]         c1,
    output logic [5:0]         c2,
    output logic [5:0]         code,
    output logic               out_of_range,
    output logic               cmp_stuck,
    output logic               scanning,
    output logic [63:0]        curve
);

  // The pattern wait is counted in three parts (settle, settle / 4 + 1 and 3 cycles), so no
  // adder is needed. The last 4 cycles cover the capture in ser32to16 and the output register.
  typedef enum logic [2:0] {
    IDLE, PATTERN_WAIT, QUARTER_WAIT, PIPELINE_WAIT, CODE_WAIT, PULSE, READ, CHECK
  } state_t;

  // One-hot in synthesis, so that each branch below hangs on a single flop
  (* fsm_encoding = "one-hot" *) state_t state;

  logic       complement;
  logic [5:0] step;
  logic [5:0] kept;
  countdown_t count;
  logic       load_settle;
  logic       load_code;
  logic       load_quarter;
  logic       load_pipeline;
  logic       stepping;
  countdown_t settle_count;
  countdown_t code_count;
  countdown_t quarter_count;
  logic       final_step;
  logic       too_high;
  logic [5:0] result;

  // Serial check
  logic [2:0] check_bit;
  logic [6:0] first_bits;
  logic [6:0] second_bits;
  logic [6:0] margin_bits;
  logic [6:0] limit_bits;
  logic       sum_bit;
  logic       up_bit;
  logic       down_bit;
  logic       sum_carry;
  logic       up_carry;
  logic       down_carry;
  logic       near_low;
  logic       near_high;
  logic       wide_up;
  logic       wide_down;

  // cmp_out is high when the pad averages positive. On 1010 that means the ones (W1) are wider,
  // so W2-W1 is negative and the trial code is too high. On 0101 the sense is inverted.
  assign too_high   = complement ? !cmp_out : cmp_out;
  assign result     = too_high ? kept : trim;
  assign final_step = step[0];

  // One bit a cycle of c1 + c2 + 1 (whose bits 1 to 6 are the mean), c2 + limit and c1 + limit
  assign sum_bit  = first_bits[0] ^ second_bits[0] ^ sum_carry;
  assign up_bit   = second_bits[0] ^ limit_bits[0] ^ up_carry;
  assign down_bit = first_bits[0] ^ limit_bits[0] ^ down_carry;

  function automatic logic majority(input logic a, input logic b, input logic c);
    return (a && b) || (a && c) || (b && c);
  endfunction

  // Wait counter
  // Every wait starts with a load, so the count may step down in any other cycle, and the
  // selects exclude each other, so they are ORed rather than chained. The quarter part and the
  // code wait run down to zero, one cycle longer than their lengths. For the code wait that cycle
  // is the sequencer's register, through which the new code reaches the trim outputs.
  assign load_settle   = (state == IDLE && (start || scan_start)) || (state == READ && final_step);
  assign load_code     = state == READ && !final_step;
  assign load_quarter  = state == PATTERN_WAIT && count.last;
  assign load_pipeline = state == QUARTER_WAIT && count_zero(count);
  assign stepping      = !(load_settle || load_code || load_quarter || load_pipeline);

  // The lengths follow SETTLE one cycle after a write, as counts with their flags
  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      settle_count  <= count_from(length_of('0));
      code_count    <= count_from(length_of('0));
      quarter_count <= count_from(length_of('0));
    end else begin
      settle_count  <= count_from(length_of({4'd0, settle}));
      code_count    <= count_from(at_least_one(length_of({4'd0, settle})));
      quarter_count <= count_from(length_of({6'd0, settle[11:2]}));
    end

  function automatic countdown_t only(input logic select, input countdown_t value);
    return {$bits(countdown_t){select}} & value;
  endfunction

  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n)
      count <= count_from(length_of('0));
    else
      count <= only(load_settle, settle_count) | only(load_code, code_count)
             | only(load_quarter, quarter_count) | only(load_pipeline, count_from(length_of(16'd3)))
             | only(stepping, count_down(count));

  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      scanning     <= 1'b0;
      complement   <= 1'b0;
      step         <= '0;
      kept         <= '0;
      trim         <= TRIM_MID;
      source       <= '0;
      waiting      <= 1'b0;
      cmp_clk      <= 1'b0;
      finished     <= 1'b0;
      c1           <= '0;
      c2           <= '0;
      code         <= '0;
      out_of_range <= 1'b0;
      cmp_stuck    <= 1'b0;
      check_bit    <= '0;
      first_bits   <= '0;
      second_bits  <= '0;
      margin_bits  <= '0;
      limit_bits   <= '0;
      sum_carry    <= 1'b0;
      up_carry     <= 1'b0;
      down_carry   <= 1'b0;
      near_low     <= 1'b0;
      near_high    <= 1'b0;
      wide_up      <= 1'b0;
      wide_down    <= 1'b0;
    end else begin
      finished <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            complement   <= 1'b0;
            c1           <= '0;
            c2           <= '0;
            code         <= '0;
            out_of_range <= 1'b0;
            cmp_stuck    <= 1'b0;

            source  <= SOURCES'(1) << SOURCE_1010;
            kept    <= '0;
            step    <= 6'b100000;
            trim    <= 6'b100000;
            waiting <= 1'b1;
            state   <= PATTERN_WAIT;
          end else if (scan_start) begin
            scanning <= 1'b1;
            source   <= scan_pattern ? SOURCES'(1) << SOURCE_0101 : SOURCES'(1) << SOURCE_1010;
            step     <= '0;
            trim     <= '0;
            waiting  <= 1'b1;
            state    <= PATTERN_WAIT;
          end

        PATTERN_WAIT:
          if (count.last)
            state <= QUARTER_WAIT;

        QUARTER_WAIT:
          if (count_zero(count))
            state <= PIPELINE_WAIT;

        PIPELINE_WAIT:
          if (count.last) begin
            waiting <= 1'b0;
            cmp_clk <= 1'b1;
            state   <= PULSE;
          end

        CODE_WAIT:
          if (count_zero(count)) begin
            waiting <= 1'b0;
            cmp_clk <= 1'b1;
            state   <= PULSE;
          end

        PULSE: begin
          cmp_clk <= 1'b0;
          state   <= READ;
        end

        // One cycle after the pulse, cmp_out has long settled. A scan keeps step at zero, so
        // each of its decisions is followed by a code wait.
        READ:
          if (scanning) begin
            if (trim == 6'd63) begin
              scanning <= 1'b0;
              source   <= '0;
              finished <= 1'b1;
              state    <= IDLE;
            end else begin
              trim    <= trim + 6'd1;
              waiting <= 1'b1;
              state   <= CODE_WAIT;
            end
          end else if (!final_step) begin
            kept    <= result;
            step    <= step >> 1;
            trim    <= result | (step >> 1);
            waiting <= 1'b1;
            state   <= CODE_WAIT;
          end else if (!complement) begin
            c1         <= result;
            complement <= 1'b1;
            source     <= SOURCES'(1) << SOURCE_0101;
            kept       <= '0;
            step       <= 6'b100000;
            trim       <= 6'b100000;
            waiting    <= 1'b1;
            state      <= PATTERN_WAIT;
          end else begin
            c2          <= result;
            source      <= '0;
            check_bit   <= '0;
            first_bits  <= {1'b0, c1};
            second_bits <= {1'b0, result};
            margin_bits <= {margin, 1'b0};
            limit_bits  <= {1'b0, limit};
            sum_carry   <= 1'b1;
            up_carry    <= 1'b0;
            down_carry  <= 1'b0;
            near_low    <= 1'b1;
            near_high   <= 1'b1;
            wide_up     <= 1'b0;
            wide_down   <= 1'b0;
            state       <= CHECK;
          end

        // Bits 0 to 6 in turn, then the flags. The mean is compared with margin and 63 - margin
        // (whose bits are those of margin inverted) one cycle behind the sum, and at each bit
        // where two numbers differ that bit decides the comparison so far.
        CHECK:
          if (check_bit != 3'd7) begin
            first_bits  <= first_bits >> 1;
            second_bits <= second_bits >> 1;
            margin_bits <= margin_bits >> 1;
            limit_bits  <= limit_bits >> 1;
            sum_carry   <= majority(first_bits[0], second_bits[0], sum_carry);
            up_carry    <= majority(second_bits[0], limit_bits[0], up_carry);
            down_carry  <= majority(first_bits[0], limit_bits[0], down_carry);

            if (check_bit != 3'd0) begin
              code <= {sum_bit, code[5:1]};
              if (sum_bit != margin_bits[0])
                near_low <= margin_bits[0];
              if (sum_bit == margin_bits[0])
                near_high <= sum_bit;
            end

            if (first_bits[0] != up_bit)
              wide_up <= first_bits[0];
            if (second_bits[0] != down_bit)
              wide_down <= second_bits[0];

            check_bit <= check_bit + 3'd1;
          end else begin
            out_of_range <= near_low || near_high || wide_up || wide_down;
            cmp_stuck    <= (c1 == 6'd0 && c2 == 6'd63) || (c1 == 6'd63 && c2 == 6'd0);
            finished     <= 1'b1;
            state        <= IDLE;
          end

        default:
          state <= IDLE;
      endcase

      // A watchdog abort only comes in a wait, where the other registers need no reset
      if (abort) begin
        state    <= IDLE;
        scanning <= 1'b0;
        waiting  <= 1'b0;
        cmp_clk  <= 1'b0;
        source   <= '0;
        trim     <= TRIM_MID;
      end
    end

  // Scan curve
  // Each bit has its own enable decoded from the code, so a scan cut short by the watchdog keeps
  // every bit read so far at its own code and the rest at zero. The raw comparator is stored on
  // both patterns.
  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n)
      curve <= '0;
    else if (state == IDLE && scan_start)
      curve <= '0;
    else if (state == READ && scanning)
      for (int k = 0; k < 64; k++)
        if (trim == 6'(k))
          curve[k] <= cmp_out;

endmodule
