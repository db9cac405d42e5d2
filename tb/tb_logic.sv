// Self-checking testbench of spindle_logic around the model's skew tables
`timescale 1ns / 1ps

module tb_logic;
  import spindle_pkg::*;
  import pattern_reference::*;

  localparam int    STREAM_HALVES = 40;
  localparam int    STREAM_BITS   = 16 * (STREAM_HALVES + 4);

  // Half-word outside data mode and calibration (1010, bit 0 first)
  localparam logic [15:0] IDLE = 16'h5555;

  // Codes the calibration path must load after skew_cal
  localparam logic [3:0] FFE_PRE  = 4'd3;
  localparam logic [4:0] FFE_POST = 5'd17;

  logic        ckld  = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] word  = 32'h1234_5678;
  logic [2:0]  reg_addr  = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;

  logic        word_clk;
  logic [15:0] hw_d;
  logic [15:0] hw;
  logic        run_d;
  logic        bias_en;
  logic [3:0]  pre;
  logic [4:0]  post;
  logic [5:0]  trim90;
  logic [5:0]  trim270;
  logic        cmp_clk;
  logic        cmp_out;
  logic [31:0] reg_rdata;
  logic [5:0]  status;

  always #2 ckld = ~ckld;

  spindle_logic dut (
      .ckld     (ckld),
      .rst_n    (rst_n),
      .word     (word),
      .word_clk (word_clk),
      .hw_d     (hw_d),
      .run_d    (run_d),
      .bias_en  (bias_en),
      .pre      (pre),
      .post     (post),
      .trim90   (trim90),
      .trim270  (trim270),
      .cmp_clk  (cmp_clk),
      .cmp_out  (cmp_out),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata),
      .status   (status)
  );

  skew_detector detector (
      .ckld   (ckld),
      .hw_d   (hw_d),
      .trim90 (trim90),
      .trim270(trim270),
      .cmp_clk(cmp_clk),
      .cmp_out(cmp_out)
  );

  hw_reg output_register (
      .ckld(ckld),
      .hw_d(hw_d),
      .hw  (hw)
  );

  // The lane's wrapper on its own reset and clock, for its timeline
  // Its clock stops once its case has ended: a second spindle_logic clocked in reset for the rest
  // of the bench took 30 % of the bench's time and is read by no other case.
  logic        lane_rst_n = 1'b1;
  logic        lane_ckld_on = 1'b1;
  logic [38:0] lane_pins;

  lane_cosim lane (
      .pins_in  ({ckld && lane_ckld_on, lane_rst_n}),
      .data_out (lane_pins[38:22]),
      .codes_out(lane_pins[21:0]),
      .take_out ()
  );

  // Bookkeeping
  int    failures = 0;
  int    cases    = 0;
  int    case_failures;
  string case_name;
  string table_folder;
  string corners[3] = '{"tt_25C_1v80", "ss_105C_1v71", "ff_n40C_1v89"};

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_name     = name;
    case_failures = 0;
  endtask

  task automatic finish_bench();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  endtask

  // +stop_at_failure ends the bench after the first failing case, for the planted-slip tests
  task automatic end_case();
    $display("case %-40s %s", case_name, case_failures == 0 ? "pass" : "FAIL");
    if (failures > 0 && $test$plusargs("stop_at_failure"))
      finish_bench();
  endtask

  // Edge count from the rst_n release, and when each output first moves
  int edge_index = -1000;
  int ffe_decisions = 0;

  int bias_edge;
  int run_edge;
  int code_edge;
  int data_edge;

  always @(posedge ckld)
    edge_index++;

  always @(negedge ckld) begin
    if (bias_en && bias_edge < 0) bias_edge = edge_index;
    if (run_d && run_edge < 0) run_edge = edge_index;
    if ((pre != 0 || post != 0) && code_edge < 0) code_edge = edge_index;
    if (hw_d != IDLE && data_edge < 0) data_edge = edge_index;
  end

  always @(posedge cmp_clk)
    if (pre != 0 || post != 0)
      ffe_decisions++;

  // Reference sequences, one bit at a time, in the form of a serial shift register
  bit prbs7_bits[STREAM_BITS];
  bit prbs31_bits[STREAM_BITS];

  initial begin
    bit [6:0]  state7;
    bit [30:0] state31;
    state7  = '1;
    state31 = '1;
    for (int n = 0; n < STREAM_BITS; n++) begin
      prbs7_bits[n]  = state7[6];
      prbs31_bits[n] = state31[30];
      state7  = {state7[5:0], state7[6] ^ state7[5]};
      state31 = {state31[29:0], state31[30] ^ state31[27]};
    end
  end

  function automatic logic [15:0] reference_half(input bit use31, input int index);
    logic [15:0] half;
    for (int i = 0; i < 16; i++)
      half[i] = use31 ? prbs31_bits[16 * index + i] : prbs7_bits[16 * index + i];
    return half;
  endfunction

  // Host port. Writes are called in the low half of CKLD and land on the next rising edge.
  task automatic write_reg(input logic [2:0] addr, input logic [31:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ckld);
    reg_we    = 1'b0;
  endtask

  // reg_rdata is registered, so a read set up in the low half is taken at the next low half
  task automatic read_reg(input logic [2:0] addr, output logic [31:0] data);
    reg_addr = addr;
    @(negedge ckld);
    data = reg_rdata;
  endtask

  function automatic logic [31:0] control_word(input bit start, input bit skip, input logic [1:0] mode,
                                               input bit override);
    return {27'd0, override, mode, skip, start};
  endfunction

  function automatic logic [31:0] codes_word(input int pre_code, input int post_code,
                                             input int trim90_code, input int trim270_code);
    return {11'd0, 6'(trim270_code), 6'(trim90_code), 5'(post_code), 4'(pre_code)};
  endfunction

  function automatic logic [31:0] settle_word(input int bias, input int detector_cycles);
    return {8'd0, 12'(detector_cycles), 12'(bias)};
  endfunction

  function automatic logic [31:0] cal_word(input int margin, input int limit, input int watchdog);
    return {4'd0, 16'(watchdog), 6'(limit), 6'(margin)};
  endfunction

  // Reset across two edges, released in the low half so that edge 0 is the next rising edge.
  // The synchroniser lets the logic act from edge 2, so the task returns just after edge 1.
  task automatic reset_dut();
    @(negedge ckld);
    rst_n  = 1'b0;
    reg_we = 1'b0;
    repeat (2) @(negedge ckld);
    rst_n         = 1'b1;
    edge_index    = -1;
    ffe_decisions = 0;
    bias_edge     = -1;
    run_edge      = -1;
    code_edge     = -1;
    data_edge     = -1;
    repeat (2) @(negedge ckld);
  endtask

  task automatic wait_done(input int limit, output int cycles);
    cycles = 0;
    while (!status[0] && cycles < limit) begin
      @(negedge ckld);
      cycles++;
    end
  endtask

  // Half-word stream from the first non-zero half-word, within a few cycles
  task automatic check_stream(input bit use31, input int count, input string what);
    int wait_cycles;
    int wrong;
    wait_cycles = 0;
    while (hw_d == IDLE && wait_cycles < 8) begin
      @(negedge ckld);
      wait_cycles++;
    end
    wrong = 0;
    for (int index = 0; index < count; index++) begin
      if (hw_d !== reference_half(use31, index)) begin
        if (wrong == 0)
          check(1'b0, $sformatf("%s half-word %0d is %h, expected %h", what, index, hw_d,
                                reference_half(use31, index)));
        wrong++;
      end
      @(negedge ckld);
    end
    check(wrong == 0, $sformatf("%s: %0d of %0d half-words wrong", what, wrong, count));
  endtask

  function automatic string table_path(input string corner);
    return {table_folder, "/skew_table_", corner, ".csv"};
  endfunction

  // Calibration runs
  int          detector_settle;
  int          watchdog;
  int          cal_cycles;
  logic [31:0] status_word;
  int          c1;
  int          c2;
  int          loaded;
  bit          flagged;
  bit          stuck;
  int          timeout;

  task automatic read_status();
    read_reg(ADDR_STATUS, status_word);
    c1      = status_word[10:5];
    c2      = status_word[16:11];
    loaded  = status_word[22:17];
    flagged = status_word[1];
    stuck   = status_word[23];
    timeout = status_word[4:2];
    check(status == {status_word[23], status_word[4:0]}, "status port and STATUS register differ");
  endtask

  task automatic prepare(input string corner);
    reset_dut();
    detector.restore();
    detector.load(table_path(corner));
    detector_settle = $rtoi($ceil(8.0 * detector.tau_ns / 4.0));
    watchdog        = detector_settle + detector_settle / 4 + 4 + 8;
  endtask

  task automatic calibrate(input int bias_cycles);
    int limit;
    write_reg(ADDR_CODES, codes_word(FFE_PRE, FFE_POST, 32, 32));
    write_reg(ADDR_SETTLE, settle_word(bias_cycles, detector_settle));
    write_reg(ADDR_CAL, cal_word(2, 20, watchdog));
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b0, MODE_PRBS7, 1'b0));

    limit = 2 * (bias_cycles + 2 * (detector_settle * 5 / 4 + 8) + 10 * detector_settle + 40) + 100;
    wait_done(limit, cal_cycles);
    check(status[0], $sformatf("no done within %0d cycles", limit));

    read_status();
  endtask

  task automatic expect_calibrated(input string what);
    expect_calibration(what);
    check_stream(1'b0, 16, "PRBS7 after calibration");
  endtask

  task automatic expect_calibration(input string what);
    real null_code;
    int  nearest;
    null_code = detector.null_code();
    nearest   = $rtoi(null_code + 0.5);
    $display("  %s: c1 %0d, c2 %0d, code %0d, null %.2f, flag %0d, %0d decisions in %0d cycles",
             what, c1, c2, loaded, null_code, flagged, detector.decisions, cal_cycles);
    check(null_code >= 0.0, "the table has no null within the codes");
    check(!flagged && !stuck && timeout == 0,
          $sformatf("flag %0d, stuck %0d, time-out %0d on a table that can be calibrated",
                    flagged, stuck, timeout));
    check(loaded >= nearest - 1 && loaded <= nearest + 1,
          $sformatf("loaded code %0d is not within one code of the offset-free null %.2f",
                    loaded, null_code));
    check(loaded == (c1 + c2 + 1) / 2, $sformatf("loaded %0d is not (c1 + c2 + 1) / 2", loaded));
    check(trim90 == loaded && trim270 == loaded,
          $sformatf("trim90 %0d and trim270 %0d, loaded code %0d", trim90, trim270, loaded));
    check(detector.decisions == 12, $sformatf("%0d decisions, 12 expected", detector.decisions));
    check(detector.early_decisions == 0,
          $sformatf("%0d decisions before 8 tau of the code or 10 tau of the pattern",
                    detector.early_decisions));
    check(detector.split_codes == 0, "trim90 and trim270 apart at a decision");
    check(detector.unknown_inputs == 0, "unknown half-word or trim code at the detector");
    check(ffe_decisions == 0, "FFE on during a decision");
    check(pre == FFE_PRE && post == FFE_POST,
          $sformatf("FFE codes pre %0d, post %0d after calibration", pre, post));
    check(run_d && bias_en, "run_d or bias_en low in data mode");
  endtask

  task automatic expect_safe(input string what, input int expected_timeout);
    int pulses;
    $display("  %s: c1 %0d, c2 %0d, flag %0d, stuck %0d, time-out %0d, %0d cycles",
             what, c1, c2, flagged, stuck, timeout, cal_cycles);
    check(timeout == expected_timeout,
          $sformatf("time-out code %0d, expected %0d", timeout, expected_timeout));
    check(trim90 == TRIM_MID && trim270 == TRIM_MID,
          $sformatf("trim %0d/%0d in the safe state", trim90, trim270));
    check(pre == 0 && post == 0, "FFE not off in the safe state");
    pulses = detector.decisions;
    repeat (64) begin
      @(negedge ckld);
      check(hw_d == IDLE, "half-words not idle in the safe state");
      check(status[0], "done dropped in the safe state");
    end
    check(detector.decisions == pulses, "comparator still clocked in the safe state");
  endtask

  // Cases
  task automatic case_registers();
    logic [31:0] value;
    begin_case("registers");
    reset_dut();
    @(negedge ckld);

    read_reg(ADDR_CONTROL, value);
    check(value == 32'h0, $sformatf("CONTROL resets to %h", value));
    read_reg(ADDR_CODES, value);
    check(value == codes_word(0, 0, 32, 32), $sformatf("CODES resets to %h", value));
    read_reg(ADDR_SETTLE, value);
    check(value == settle_word(100, 300), $sformatf("SETTLE resets to %h", value));
    read_reg(ADDR_CAL, value);
    check(value == cal_word(2, 20, 1000), $sformatf("CAL resets to %h", value));
    read_reg(ADDR_STATUS, value);
    check(value == {8'd0, 1'b0, 6'd32, 6'd0, 6'd0, 3'd0, 1'b0, 1'b0},
          $sformatf("STATUS resets to %h", value));

    @(negedge ckld);
    write_reg(ADDR_CODES, 32'hffff_ffff);
    write_reg(ADDR_SETTLE, 32'hffff_ffff);
    write_reg(ADDR_CAL, 32'hffff_ffff);
    write_reg(ADDR_CONTROL, 32'hffff_fffe);
    read_reg(ADDR_CODES, value);
    check(value == 32'h001f_ffff, $sformatf("CODES reads %h after all ones", value));
    read_reg(ADDR_SETTLE, value);
    check(value == 32'h00ff_ffff, $sformatf("SETTLE reads %h after all ones", value));
    read_reg(ADDR_CAL, value);
    check(value == 32'h0fff_ffff, $sformatf("CAL reads %h after all ones", value));
    read_reg(ADDR_CONTROL, value);
    check(value == 32'h0000_001e, $sformatf("CONTROL reads %h after all ones but start", value));

    @(negedge ckld);
    write_reg(ADDR_CODES, codes_word(9, 22, 5, 60));
    write_reg(ADDR_SETTLE, settle_word(1234, 2345));
    write_reg(ADDR_CAL, cal_word(7, 33, 54321));
    write_reg(ADDR_CONTROL, control_word(1'b0, 1'b1, MODE_WORD, 1'b0));
    read_reg(ADDR_CODES, value);
    check(value == codes_word(9, 22, 5, 60), $sformatf("CODES reads %h", value));
    read_reg(ADDR_SETTLE, value);
    check(value == settle_word(1234, 2345), $sformatf("SETTLE reads %h", value));
    read_reg(ADDR_CAL, value);
    check(value == cal_word(7, 33, 54321), $sformatf("CAL reads %h", value));
    read_reg(ADDR_CONTROL, value);
    check(value == control_word(1'b0, 1'b1, MODE_WORD, 1'b0), $sformatf("CONTROL reads %h", value));

    // Read-only STATUS, SCAN with no curve yet, and a write without reg_we
    @(negedge ckld);
    write_reg(ADDR_STATUS, 32'hffff_ffff);
    read_reg(ADDR_STATUS, value);
    check(value == {8'd0, 1'b0, 6'd32, 17'd0}, $sformatf("STATUS took a write: %h", value));
    write_reg(ADDR_SCAN, 32'hffff_fffe);
    read_reg(ADDR_SCAN, value);
    check(value == 32'h0, $sformatf("SCAN reads %h before a scan", value));

    // MODE and PATTERN. A write with the inject bit leaves the mode alone.
    read_reg(ADDR_MODE, value);
    check(value == 32'h0, $sformatf("MODE resets to %h", value));
    read_reg(ADDR_PATTERN, value);
    check(value == 32'h0, $sformatf("PATTERN resets to %h", value));
    write_reg(ADDR_MODE, 32'hffff_feff);
    read_reg(ADDR_MODE, value);
    check(value == 32'h0000_003f, $sformatf("MODE reads %h after all ones but inject", value));
    write_reg(ADDR_MODE, mode_word(RATE_2G, 1'b0, PATTERN_USER, 1'b0));
    write_reg(ADDR_MODE, 32'hffff_ffff);
    read_reg(ADDR_MODE, value);
    check(value == mode_word(RATE_2G, 1'b0, PATTERN_USER, 1'b0),
          $sformatf("MODE reads %h after an inject strobe", value));
    write_reg(ADDR_PATTERN, 32'h9abc_def1);
    read_reg(ADDR_PATTERN, value);
    check(value == 32'h9abc_def1, $sformatf("PATTERN reads %h", value));
    reg_addr  = ADDR_CODES;
    reg_wdata = 32'h0;
    repeat (2) @(negedge ckld);
    read_reg(ADDR_CODES, value);
    check(value == codes_word(9, 22, 5, 60), "CODES changed with reg_we low");
    check(!bias_en && !status[0], "the bring-up started without a start write");
    end_case();
  endtask

  task automatic case_override();
    begin_case("override");
    reset_dut();
    @(negedge ckld);
    write_reg(ADDR_CODES, codes_word(5, 9, 11, 50));
    check(pre == 0 && post == 0 && trim90 == 32 && trim270 == 32, "codes reached the outputs early");
    // The code outputs are flops, so override acts one cycle after its write
    write_reg(ADDR_CONTROL, control_word(1'b0, 1'b0, MODE_PRBS7, 1'b1));
    check(pre == 0 && post == 0 && trim90 == 32 && trim270 == 32, "override acted on its own edge");
    @(negedge ckld);
    check(pre == 5 && post == 9 && trim90 == 11 && trim270 == 50,
          $sformatf("override drives pre %0d, post %0d, trim %0d/%0d", pre, post, trim90, trim270));
    write_reg(ADDR_CONTROL, control_word(1'b0, 1'b0, MODE_PRBS7, 1'b0));
    @(negedge ckld);
    check(pre == 0 && post == 0 && trim90 == 32 && trim270 == 32, "override did not let go");
    end_case();
  endtask

  // Skip-cal bring-up with the lane's writes (CONTROL, SETTLE and CODES from edge 2)
  task automatic case_skip_cal();
    begin_case("skip_cal bring-up");
    reset_dut();
    detector.restore();
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));
    write_reg(ADDR_CODES, codes_word(2, 28, 20, 41));
    repeat (10) @(negedge ckld);
    $display("  edges from the rst_n release: bias_en %0d, run_d %0d, codes %0d, first half-word %0d",
             bias_edge, run_edge, code_edge, data_edge);
    check(bias_edge == 2 && run_edge == 5 && code_edge == 7 && data_edge == 8,
          "timeline is not bias_en 2, run_d 5, codes 7, first half-word 8");
    check(pre == 2 && post == 28 && trim90 == 20 && trim270 == 41,
          $sformatf("codes pre %0d, post %0d, trim %0d/%0d", pre, post, trim90, trim270));
    check(status == 6'b000001, $sformatf("status %b", status));
    check(detector.decisions == 0, "the comparator was clocked without calibration");

    // hw_reg launches each half-word one edge later
    @(negedge ckld);
    check(hw == reference_half(1'b0, edge_index - data_edge - 1), "output register out of step");
    end_case();
  endtask

  task automatic case_lane_wrapper();
    int lane_bias_edge;
    int lane_run_edge;
    int lane_code_edge;
    int lane_data_edge;
    int lane_pre;
    int lane_post;
    int lane_trim90;
    int lane_trim270;
    int wrong;
    begin_case("lane_cosim timeline");
    if (!$value$plusargs("pre=%d", lane_pre) || !$value$plusargs("post=%d", lane_post)
        || !$value$plusargs("trim90=%d", lane_trim90) || !$value$plusargs("trim270=%d", lane_trim270))
      $fatal(1, "the lane wrapper case needs +pre, +post, +trim90 and +trim270");

    @(negedge ckld);
    lane_rst_n = 1'b0;
    repeat (2) @(negedge ckld);
    lane_rst_n = 1'b1;
    edge_index = -1;

    lane_bias_edge = -1;
    lane_run_edge  = -1;
    lane_code_edge = -1;
    lane_data_edge = -1;
    wrong          = 0;
    @(negedge ckld);
    for (int cycles = 0; cycles < 30; cycles++) begin
      if (lane_pins[21] && lane_bias_edge < 0) lane_bias_edge = edge_index;
      if (lane_pins[22] && lane_run_edge < 0) lane_run_edge = edge_index;
      if (lane_pins[20:0] == {4'(lane_pre), 5'(lane_post), 6'(lane_trim90), 6'(lane_trim270)}
          && lane_code_edge < 0)
        lane_code_edge = edge_index;
      if (lane_pins[38:23] != IDLE && lane_data_edge < 0) lane_data_edge = edge_index;
      if (lane_data_edge >= 0
          && lane_pins[38:23] !== reference_half(1'b0, edge_index - lane_data_edge))
        wrong++;
      @(negedge ckld);
    end
    $display("  lane_cosim edges: bias_en %0d, run_d %0d, codes %0d, first half-word %0d",
             lane_bias_edge, lane_run_edge, lane_code_edge, lane_data_edge);
    check(lane_bias_edge == 2 && lane_run_edge == 5 && lane_code_edge == 7 && lane_data_edge == 8,
          "lane_cosim timeline is not bias_en 2, run_d 5, codes 7, first half-word 8");
    check(wrong == 0, $sformatf("%0d lane_cosim half-words differ from PRBS7", wrong));
    lane_rst_n   = 1'b0;
    lane_ckld_on = 1'b0;
    end_case();
  endtask

  task automatic case_prbs31();
    begin_case("PRBS31");
    reset_dut();
    detector.restore();
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS31, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));
    check_stream(1'b1, STREAM_HALVES, "PRBS31");
    end_case();
  endtask

  task automatic case_prbs7_long();
    begin_case("PRBS7, five periods");
    reset_dut();
    detector.restore();
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));
    check_stream(1'b0, STREAM_HALVES, "PRBS7");
    end_case();
  endtask

  // User words
  // The bench launches each word 1 ns after word_clk rises, as a user flop would. The IP takes
  // it on the next CKLD edge, where word_clk falls, and the output register must launch the low
  // half on that edge and the high half on the next. A take on the rising edge, or a low half
  // that waits a cycle, misses the due times.
  bit          word_case   = 1'b0;
  bit          word_driven = 1'b0;
  logic [15:0] expected_halves[$];
  real         due_times[$];
  int          takes;

  always @(posedge word_clk)
    if (word_case || word_driven)
      #1.0 word = word * 32'd1664525 + 32'd1013904223;

  // data_take must be high in exactly the cycles that end on a take edge
  int take_mismatches;

  always @(posedge ckld)
    if (word_case && dut.data_take !== (status[0] && word_clk))
      take_mismatches++;

  always @(posedge ckld)
    if (word_case && status[0] && word_clk) begin
      takes++;
      expected_halves.push_back(word[15:0]);
      due_times.push_back($realtime + 1.0);
      expected_halves.push_back(word[31:16]);
      due_times.push_back($realtime + 5.0);
    end

  task automatic case_user_word();
    int compared;
    begin_case("user word, low half on the take edge");
    reset_dut();
    detector.restore();
    expected_halves.delete();
    due_times.delete();
    takes           = 0;
    take_mismatches = 0;
    word_case       = 1'b1;
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_WORD, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));

    compared = 0;
    for (int cycles = 0; cycles < 60; cycles++) begin
      @(negedge ckld);
      check(word_clk == !edge_index[0], $sformatf("word_clk out of phase after edge %0d", edge_index));
      if (due_times.size() != 0 && due_times[0] < $realtime) begin
        check(hw === expected_halves[0],
              $sformatf("half-word after edge %0d is %h, expected %h", edge_index, hw,
                        expected_halves[0]));
        void'(expected_halves.pop_front());
        void'(due_times.pop_front());
        compared++;
      end
    end
    word_case = 1'b0;
    check(compared >= 40, $sformatf("only %0d half-words compared", compared));
    check(takes >= 20 && take_mismatches == 0,
          $sformatf("%0d take edges, data_take wrong before %0d edges", takes, take_mismatches));
    end_case();
  endtask

  // Reset asserted mid-cycle in data mode clears the outputs at once
  task automatic case_reset_in_data();
    begin_case("asynchronous reset");
    reset_dut();
    detector.restore();
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));
    write_reg(ADDR_CODES, codes_word(4, 8, 12, 16));
    repeat (10) @(negedge ckld);
    check(run_d && hw_d != IDLE, "not in data mode before the reset");
    #0.7 rst_n = 1'b0;
    #0.1;
    check(!run_d && !bias_en && hw_d == IDLE && !word_clk && !cmp_clk && status == 0,
          "run_d, bias_en, hw_d, word_clk, cmp_clk or status not cleared at once");
    check(pre == 0 && post == 0 && trim90 == 32 && trim270 == 32, "codes not back to reset values");
    repeat (2) @(negedge ckld);
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge ckld);
      check(!run_d && !bias_en && hw_d == IDLE, "the logic left idle without a start write");
    end
    end_case();
  endtask

  task automatic case_nominal(input string corner, input real quad_ps);
    begin_case($sformatf("calibration %s quad %+0.0f", corner, quad_ps));
    prepare(corner);
    detector.shift_ps = -2.0 * quad_ps;
    calibrate(8);
    expect_calibrated(corner);
    end_case();
  endtask

  // R3 offset of three times the 1.5 mV ceiling, at ff with +15 ps
  task automatic case_offset(input real offset_mv, input real reach_ps);
    string name;
    real   single_pass;
    if (reach_ps > 0.0)
      name = $sformatf("R3 offset %+.1f mV, reach %0.0f ps", offset_mv, reach_ps);
    else
      name = $sformatf("R3 offset %+.1f mV, ff table", offset_mv);
    begin_case(name);
    prepare("ff_n40C_1v89");
    detector.shift_ps = -30.0;
    if (reach_ps > 0.0)
      detector.set_reach(reach_ps);
    detector.offset_forced    = 1'b1;
    detector.forced_offset_mv = offset_mv;
    calibrate(8);
    single_pass = offset_mv / (detector.gain_mv_per_ps
                               * (detector.skew_ps(31) - detector.skew_ps(32)));
    $display("  one pass alone would be about %.1f codes off", single_pass);
    expect_calibrated("R3");
    end_case();
  endtask

  // The skew lies 10 ps past the table's own end on the side asked for, whatever its reach
  task automatic case_beyond_reach(input int direction);
    real shift_ps;
    prepare("tt_25C_1v80");
    shift_ps = direction > 0 ? 10.0 - detector.w2_w1_ps[63] : -10.0 - detector.w2_w1_ps[0];
    begin_case($sformatf("beyond reach %+0.0f ps", shift_ps));
    detector.shift_ps = shift_ps;
    calibrate(8);
    check(status[0], "no done");
    check(flagged, "out-of-range flag not set");
    expect_safe("beyond reach", 0);
    end_case();
  endtask

  task automatic case_stuck(input int how);
    begin_case(how == detector.STUCK_HIGH ? "comparator stuck high" : "comparator stuck low");
    prepare("tt_25C_1v80");
    detector.stuck = how;
    calibrate(8);
    check(flagged && stuck, $sformatf("flag %0d, stuck %0d with a stuck comparator", flagged, stuck));
    check(how == detector.STUCK_HIGH ? (c1 == 0 && c2 == 63) : (c1 == 63 && c2 == 0),
          $sformatf("c1 %0d, c2 %0d", c1, c2));
    expect_safe("stuck", 0);
    end_case();
  endtask

  // A detector wait of one tau must spoil the code, which shows that the bench models settling
  task automatic case_short_wait();
    real null_code;
    int  nearest;
    begin_case("detector wait of 1 tau");
    prepare("tt_25C_1v80");
    detector.shift_ps = -30.0;
    detector_settle = $rtoi($ceil(detector.tau_ns / 4.0));
    watchdog        = 1000;
    // The idle 1010 leaves the average where the first pass needs it, so the detector starts
    // from a pad that was held low
    detector.v_mv = detector.pad_mv(16'h0000, 32);
    calibrate(8);
    null_code = detector.null_code();
    nearest   = $rtoi(null_code + 0.5);
    $display("  short wait: c1 %0d, c2 %0d, code %0d, null %.2f, flag %0d, %0d early decisions",
             c1, c2, loaded, null_code, flagged, detector.early_decisions);
    check(detector.early_decisions > 0, "the detector model saw no early decision");
    check(flagged || loaded < nearest - 1 || loaded > nearest + 1,
          "a wait of one tau still gave the right code");
    end_case();
  endtask

  task automatic case_watchdog_bias(input int bias_cycles, input int watchdog_cycles);
    int cycles;
    begin_case($sformatf("watchdog %0d on a bias wait of %0d", watchdog_cycles, bias_cycles));
    reset_dut();
    detector.restore();
    write_reg(ADDR_SETTLE, settle_word(bias_cycles, 1));
    write_reg(ADDR_CAL, cal_word(2, 20, watchdog_cycles));
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, 1'b0));
    wait_done(bias_cycles + 10, cycles);
    check(status[0], "no done");
    if (bias_cycles > watchdog_cycles) begin
      check(status[4:2] == TIMEOUT_BIAS, $sformatf("time-out code %0d", status[4:2]));
      check(!run_d, "divider released after a bias time-out");
      check(cycles == watchdog_cycles + 1, $sformatf("time-out after %0d cycles", cycles));
      cal_cycles = cycles;
      read_status();
      expect_safe("bias time-out", TIMEOUT_BIAS);
    end else begin
      check(status[4:2] == TIMEOUT_NONE, $sformatf("time-out code %0d", status[4:2]));
      check(run_d, "divider not released");
    end
    end_case();
  endtask

  task automatic case_watchdog_detector();
    begin_case("watchdog on the detector wait");
    prepare("tt_25C_1v80");
    watchdog = detector_settle + 2;
    calibrate(8);
    check(detector.decisions == 0, $sformatf("%0d decisions before the time-out", detector.decisions));
    expect_safe("detector time-out", TIMEOUT_DETECTOR);
    end_case();
  endtask

  // Margin scan
  // The scan table falls 2 ps a code through a null at 20.5, and codes 3 and 50 have the other
  // sign. Successive approximation never visits either of them, so only a scan can show them.
  task automatic prepare_scan();
    reset_dut();
    detector.restore();
    detector.define("# scan table, null at 20.5, codes 3 and 50 inverted", 0.5, 2.2, 0.0, 20.0);
    for (int code = 0; code < 64; code++)
      detector.w2_w1_ps[code] = 2.0 * (20.5 - code);
    detector.w2_w1_ps[3]  = -10.0;
    detector.w2_w1_ps[50] = 10.0;
    detector_settle = $rtoi($ceil(8.0 * detector.tau_ns / 4.0));
    watchdog        = detector_settle + detector_settle / 4 + 4 + 8;
  endtask

  // 1010 puts its ones in W1, so the pad averages -gain x (W2-W1) on it and +gain x (W2-W1) on 0101
  function automatic bit expected_decision(input bit pattern, input int code);
    real mean_mv;
    mean_mv = detector.gain_mv_per_ps * detector.skew_ps(code);
    return (pattern ? mean_mv : -mean_mv) + detector.offset_mv > 0.0;
  endfunction

  function automatic logic [31:0] scan_word(input bit start, input bit pattern, input bit half);
    return {29'd0, half, pattern, start};
  endfunction

  bit          scan_watch = 1'b0;
  logic [15:0] scan_pad;
  int          scan_pulses;
  int          scan_code_errors;
  int          scan_pad_errors;
  int          scan_ffe_errors;
  int          scan_first_decision;
  int          scan_cycles;
  int          scan_decisions;

  always @(posedge cmp_clk)
    if (scan_watch) begin
      if (trim90 != scan_pulses || trim270 != scan_pulses)
        scan_code_errors++;
      scan_pulses++;
    end

  // From the first decision to the last the pad carries the pattern alone, with FFE off
  always @(negedge ckld)
    if (scan_watch && scan_pulses > 0 && scan_pulses < 64) begin
      if (hw_d !== scan_pad)
        scan_pad_errors++;
      if (pre != 0 || post != 0)
        scan_ffe_errors++;
    end

  task automatic start_scan(input bit pattern);
    scan_pad            = pattern ? 16'haaaa : 16'h5555;
    scan_pulses         = 0;
    scan_code_errors    = 0;
    scan_pad_errors     = 0;
    scan_ffe_errors     = 0;
    scan_first_decision = detector.decisions;
    scan_watch          = 1'b1;
    write_reg(ADDR_SCAN, scan_word(1'b1, pattern, 1'b0));
    scan_cycles = 1;
  endtask

  // Polls STATUS until scan_done, which returns one cycle after it is set
  task automatic finish_scan();
    int limit;
    limit = 2 * (detector_settle * 5 / 4 + 8 + 64 * (detector_settle + 4)) + 100;
    read_status();
    while (!status_word[25] && scan_cycles < limit) begin
      read_status();
      scan_cycles++;
    end
    scan_watch     = 1'b0;
    scan_decisions = detector.decisions - scan_first_decision;
    check(status_word[25], $sformatf("no scan_done within %0d cycles", limit));
    check(!status_word[24], "scanning still set with scan_done");
  endtask

  task automatic expect_full_scan();
    check(scan_decisions == 64, $sformatf("%0d decisions in the scan, 64 expected", scan_decisions));
    check(!status_word[26], "scan_timeout set on a scan within the watchdog");
    check(scan_code_errors == 0, $sformatf("%0d decisions not at trim codes 0 to 63 in turn",
                                           scan_code_errors));
    check(scan_pad_errors == 0, $sformatf("%0d half-words other than the pattern during the scan",
                                          scan_pad_errors));
    check(scan_ffe_errors == 0, "FFE on during the scan");
    check(detector.early_decisions == 0,
          $sformatf("%0d decisions before 8 tau of the code or 10 tau of the pattern",
                    detector.early_decisions));
    check(detector.split_codes == 0, "trim90 and trim270 apart at a decision");
  endtask

  task automatic read_curve(output logic [63:0] curve);
    logic [31:0] low;
    logic [31:0] high;
    write_reg(ADDR_SCAN, scan_word(1'b0, 1'b0, 1'b0));
    read_reg(ADDR_SCAN, low);
    write_reg(ADDR_SCAN, scan_word(1'b0, 1'b0, 1'b1));
    read_reg(ADDR_SCAN, high);
    curve = {high, low};
  endtask

  // Codes from codes_read on were never read and must be zero
  task automatic check_curve(input logic [63:0] curve, input bit pattern, input int codes_read,
                             input string what);
    int    wrong;
    bit    expected;
    string changes;
    wrong   = 0;
    changes = "";
    for (int code = 0; code < 64; code++) begin
      expected = code < codes_read ? expected_decision(pattern, code) : 1'b0;
      if (curve[code] !== expected) begin
        if (wrong == 0)
          check(1'b0, $sformatf("%s: code %0d reads %b, the table gives %b", what, code, curve[code],
                                expected));
        wrong++;
      end
      if (code > 0 && curve[code] !== curve[code - 1])
        changes = {changes, $sformatf(" %0d", code)};
    end
    $display("  %s: curve %h, changes at codes%s, %0d decisions in %0d cycles", what, curve,
             changes, scan_decisions, scan_cycles);
    check(wrong == 0, $sformatf("%s: %0d of 64 bits differ from the table", what, wrong));
  endtask

  task automatic case_scan_curves();
    logic [63:0] curve;
    int          c1_before;
    int          c2_before;
    int          loaded_before;
    begin_case("margin scan on 1010 and 0101");
    prepare_scan();
    calibrate(8);
    $display("  scan table: c1 %0d, c2 %0d, code %0d, flag %0d, %0d decisions", c1, c2, loaded,
             flagged, detector.decisions);
    check(!flagged && timeout == 0 && loaded >= 20 && loaded <= 21,
          "calibration on the scan table did not load 20 or 21");
    c1_before     = c1;
    c2_before     = c2;
    loaded_before = loaded;

    for (int pattern = 0; pattern < 2; pattern++) begin
      start_scan(pattern);
      finish_scan();
      check_stream(1'b0, 8, "PRBS7 after the scan");
      expect_full_scan();
      read_curve(curve);
      check_curve(curve, pattern, 64, pattern ? "0101" : "1010");
    end

    read_status();
    check(c1 == c1_before && c2 == c2_before && loaded == loaded_before && !flagged && timeout == 0,
          "the scans changed the calibration results in STATUS");
    check(trim90 == loaded && trim270 == loaded && pre == FFE_PRE && post == FFE_POST,
          $sformatf("codes pre %0d, post %0d, trim %0d/%0d after the scans", pre, post, trim90,
                    trim270));
    end_case();
  endtask

  // A scan start before done, during calibration and after a bias time-out must be ignored
  task automatic case_scan_ignored();
    int cycles;
    int decisions;
    begin_case("scan before the bring-up is done");
    prepare_scan();
    write_reg(ADDR_SCAN, scan_word(1'b1, 1'b0, 1'b0));
    repeat (4 * detector_settle) @(negedge ckld);
    read_status();
    check(detector.decisions == 0 && status_word[26:24] == 3'b000 && hw_d == IDLE && !bias_en,
          "a scan ran before the start");

    write_reg(ADDR_SETTLE, settle_word(8, detector_settle));
    write_reg(ADDR_CAL, cal_word(2, 20, watchdog));
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b0, MODE_PRBS7, 1'b0));
    for (cycles = 0; detector.decisions < 3 && cycles < 20 * detector_settle; cycles++)
      @(negedge ckld);
    write_reg(ADDR_SCAN, scan_word(1'b1, 1'b1, 1'b0));
    wait_done(20 * detector_settle, cycles);
    repeat (4 * detector_settle) @(negedge ckld);
    read_status();
    check(status[0] && !flagged && timeout == 0, "calibration disturbed by a scan start");
    check(detector.decisions == 12 && status_word[26:24] == 3'b000,
          $sformatf("%0d decisions and scan bits %b after a scan start during calibration",
                    detector.decisions, status_word[26:24]));

    // Safe state with the divider stopped
    reset_dut();
    decisions = detector.decisions;
    write_reg(ADDR_SETTLE, settle_word(30, 1));
    write_reg(ADDR_CAL, cal_word(2, 20, 20));
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, 1'b0));
    wait_done(40, cycles);
    write_reg(ADDR_SCAN, scan_word(1'b1, 1'b0, 1'b0));
    repeat (400) @(negedge ckld);
    read_status();
    check(status[0] && timeout == TIMEOUT_BIAS && !run_d, "no bias time-out");
    check(detector.decisions == decisions && status_word[26:24] == 3'b000 && hw_d == IDLE
          && trim90 == TRIM_MID && trim270 == TRIM_MID,
          "a scan ran in the safe state after a bias time-out");
    end_case();
  endtask

  // Skip-cal bring-up into PRBS7 with the scan table's settle and watchdog
  task automatic bring_up_for_scan(input logic [31:0] codes, input bit override);
    int cycles;
    write_reg(ADDR_CODES, codes);
    write_reg(ADDR_SETTLE, settle_word(8, detector_settle));
    write_reg(ADDR_CAL, cal_word(2, 20, watchdog));
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, MODE_PRBS7, override));
    wait_done(100, cycles);
  endtask

  // Override, FFE and PRBS7 are all in force when the scan starts, and a second start mid-scan
  // must not restart it
  task automatic case_scan_in_data();
    logic [63:0] curve;
    logic [31:0] value;
    int          cycles;
    begin_case("margin scan in data mode with override");
    prepare_scan();
    bring_up_for_scan(codes_word(5, 9, 11, 50), 1'b1);
    check_stream(1'b0, 8, "PRBS7 before the scan");
    check(pre == 5 && post == 9 && trim90 == 11 && trim270 == 50, "override codes not in force");

    start_scan(1'b1);
    for (cycles = 0; scan_pulses < 10 && cycles < 20 * detector_settle; cycles++)
      @(negedge ckld);
    write_reg(ADDR_SCAN, scan_word(1'b1, 1'b0, 1'b0));
    scan_cycles += cycles + 1;
    finish_scan();
    check_stream(1'b0, STREAM_HALVES, "PRBS7 after the scan");
    expect_full_scan();
    check(pre == 5 && post == 9 && trim90 == 11 && trim270 == 50,
          $sformatf("codes pre %0d, post %0d, trim %0d/%0d after the scan", pre, post, trim90,
                    trim270));
    read_reg(ADDR_CONTROL, value);
    check(value == control_word(1'b0, 1'b1, MODE_PRBS7, 1'b1), $sformatf("CONTROL reads %h", value));
    read_curve(curve);
    check_curve(curve, 1'b1, 64, "0101 under override");
    end_case();
  endtask

  // SETTLE raised past the watchdog in the code wait after the fifth decision, so the sixth
  // decision is the last
  task automatic case_scan_watchdog();
    logic [63:0] curve;
    int          cycles;
    begin_case("watchdog during a scan");
    prepare_scan();
    bring_up_for_scan(codes_word(2, 6, 30, 34), 1'b0);

    start_scan(1'b0);
    for (cycles = 0; scan_pulses < 5 && cycles < 20 * detector_settle; cycles++)
      @(negedge ckld);
    repeat (10) @(negedge ckld);
    write_reg(ADDR_SETTLE, settle_word(8, watchdog + 50));
    scan_cycles += cycles + 11;
    finish_scan();
    check_stream(1'b0, 16, "PRBS7 after the time-out");
    check(scan_decisions == 6, $sformatf("%0d decisions before the time-out, 6 expected",
                                         scan_decisions));
    check(status_word[26] && status_word[25], "scan_timeout or scan_done not set");
    check(status_word[4:2] == TIMEOUT_NONE && status_word[0] && run_d && bias_en,
          "the bring-up's time-out or done changed, or the lane left data mode");
    check(pre == 2 && post == 6 && trim90 == 30 && trim270 == 34,
          $sformatf("codes pre %0d, post %0d, trim %0d/%0d after the time-out", pre, post, trim90,
                    trim270));
    read_curve(curve);
    check_curve(curve, 1'b0, scan_decisions, "1010 cut short");
    end_case();
  endtask

  // Data modes
  // A mode case brings the lane up in its mode and records every word_clk falling edge (a take
  // edge in data mode), the bench's word there, and the output register after every edge.
  // The half-words of each word are then checked at the edges where they are due, against words
  // from the reference. A held word leaves one edge after its take edge, a direct one on it.
  bit          monitor_on  = 1'b0;
  int          fall_edges[$];
  logic [31:0] fall_words[$];
  real         fall_times[$];
  real         rise_times[$];
  real         clock_rises[$];
  real         clock_falls[$];
  int          take_flags[$];
  logic [15:0] launched[$];
  int          launched_first;

  function automatic bit recorded(input int edge_number);
    return edge_number >= launched_first && edge_number < launched_first + launched.size();
  endfunction

  function automatic logic [15:0] launched_at(input int edge_number);
    return recorded(edge_number) ? launched[edge_number - launched_first] : 16'hxxxx;
  endfunction

  always @(posedge word_clk)
    if (monitor_on)
      rise_times.push_back($realtime);

  int done_edge;
  int falls_in_data;

  always @(negedge word_clk)
    if (monitor_on) begin
      if (done_edge >= 0)
        falls_in_data++;
      fall_edges.push_back(edge_index);
      fall_words.push_back(word);
      fall_times.push_back($realtime);
    end

  always @(negedge ckld)
    if (monitor_on) begin
      if (status[0] && done_edge < 0)
        done_edge = edge_index;
      if (launched.size() == 0)
        launched_first = edge_index;
      launched.push_back(hw);
      if (dut.data_take)
        take_flags.push_back(edge_index + 1);
    end

  function automatic logic [31:0] mode_word(input logic [1:0] rate, input bit invert,
                                            input logic [2:0] pattern, input bit inject);
    return {23'd0, inject, 2'd0, pattern, invert, rate};
  endfunction

  function automatic int repeats_of(input logic [1:0] rate);
    return rate == RATE_2G ? 2 : rate == RATE_1G ? 4 : 1;
  endfunction

  function automatic string rate_name(input logic [1:0] rate);
    case (rate)
      RATE_2G: return "2 Gb/s";
      RATE_1G: return "1 Gb/s";
      default: return "4 Gb/s";
    endcase
  endfunction

  // The records start before data mode, and first_take is the first take edge after the edge
  // on which done rose, where data starts
  int first_take;

  task automatic arm_monitor();
    done_edge     = -1;
    falls_in_data = 0;
    fall_edges.delete();
    fall_words.delete();
    fall_times.delete();
    rise_times.delete();
    take_flags.delete();
    launched.delete();
    monitor_on = 1'b1;
  endtask

  // Skip-cal bring-up in a mode, returning once data mode has started
  task automatic start_mode(input logic [1:0] data_mode, input logic [31:0] mode,
                            input logic [31:0] user_pattern);
    int cycles;
    reset_dut();
    detector.restore();
    word_driven = data_mode == MODE_WORD;
    arm_monitor();
    write_reg(ADDR_MODE, mode);
    write_reg(ADDR_PATTERN, user_pattern);
    write_reg(ADDR_CONTROL, control_word(1'b1, 1'b1, data_mode, 1'b0));
    write_reg(ADDR_SETTLE, settle_word(1, 1));
    wait_done(200, cycles);
    check(status[0], "no done after a skip-cal bring-up");
  endtask

  // Finds the first take edge and drops the word_clk records from before data mode
  task automatic find_first_take();
    first_take = 0;
    while (first_take < fall_edges.size() && fall_edges[first_take] <= done_edge)
      first_take++;
    check(done_edge >= 0 && first_take < fall_edges.size(), "no take edge after done");
    keep_clock(fall_times[first_take - 1], 1.0e9);
  endtask

  // Follows the lane until `count` words and the half-words of the last have left
  task automatic follow(input int count);
    int cycles;
    cycles = 0;
    while (falls_in_data < count + 1 && cycles < 10 * count + 100) begin
      @(negedge ckld);
      cycles++;
    end
    repeat (2) @(negedge ckld);
    monitor_on = 1'b0;
    check(falls_in_data >= count + 1,
          $sformatf("%0d word_clk falling edges in data mode", falls_in_data));
    find_first_take();
  endtask

  // Words the reference sends, one per take edge from the first on
  logic [31:0] words[$];

  task automatic reference_words(input logic [1:0] data_mode, input logic [2:0] pattern,
                                 input logic [31:0] user_pattern, input int count,
                                 input int start);
    prbs source;
    words.delete();
    source = null;
    case (pattern)
      PATTERN_PRBS9:  source = generator(9);
      PATTERN_PRBS15: source = generator(15);
      PATTERN_PRBS23: source = generator(23);
      PATTERN_USER, PATTERN_CLOCK: ;
      default:
        if (data_mode == MODE_PRBS7)
          source = generator(7);
        else if (data_mode == MODE_PRBS31)
          source = generator(31);
    endcase
    for (int k = 0; k < count; k++)
      if (source != null)
        words.push_back(source.next_word());
      else if (pattern == PATTERN_USER)
        words.push_back(user_pattern);
      else if (pattern == PATTERN_CLOCK)
        words.push_back(32'h5555_5555);
      else if (data_mode == MODE_WORD)
        words.push_back(fall_words[start + k]);
      else
        words.push_back(32'h0);
  endtask

  // Data-bit errors as word index and bit. A bit whose copies disagree counts as a copy error.
  int error_words[$];
  int error_bits[$];
  int copy_errors;

  task automatic check_words(input string what, input int start,
                             input logic [1:0] rate, input bit invert, input bit held);
    int          repeats;
    int          period;
    int          bits_per_half;
    int          edge_number;
    int          timing_errors;
    int          clock_errors;
    int          missing;
    int          flag;
    logic [15:0] got;
    logic [127:0] halves;
    bit          first_copy;
    bit          copies_agree;

    repeats       = repeats_of(rate);
    period        = 2 * repeats;
    bits_per_half = 16 / repeats;
    timing_errors = 0;
    missing       = 0;
    copy_errors   = 0;
    error_words.delete();
    error_bits.delete();

    // Take edges every word, with data_take high in the cycle before each
    for (int k = start + 1; k < start + words.size(); k++)
      if (fall_edges[k] - fall_edges[k - 1] != period)
        timing_errors++;
    flag = 0;
    for (int k = 0; k < words.size(); k++) begin
      while (flag < take_flags.size() && take_flags[flag] < fall_edges[start + k])
        flag++;
      if (flag == take_flags.size() || take_flags[flag] != fall_edges[start + k])
        timing_errors++;
    end
    foreach (take_flags[n])
      if (take_flags[n] > fall_edges[start] && take_flags[n] < fall_edges[start + words.size() - 1]
          && take_flags[n] != fall_edges[start + (take_flags[n] - fall_edges[start]) / period])
        timing_errors++;
    check(timing_errors == 0,
          $sformatf("%s: %0d take edges not %0d cycles apart or without data_take", what,
                    timing_errors, period));

    // word_clk at the rate, high for half of each word
    clock_errors = 0;
    for (int n = 1; n < clock_rises.size(); n++)
      if (clock_rises[n] - clock_rises[n - 1] != 4.0 * period)
        clock_errors++;
    for (int n = 0; n < clock_rises.size() && n < clock_falls.size(); n++)
      if (clock_falls[n] - clock_rises[n] != 2.0 * period)
        clock_errors++;
    check(clock_rises.size() > 2 && clock_errors == 0,
          $sformatf("%s: word_clk not %0.1f ns, high for half of it, over %0d periods", what,
                    4.0 * period, clock_rises.size()));

    // The idle 1010 up to the first half-word
    edge_number = fall_edges[start] + held - 1;
    check(launched_at(edge_number) === IDLE,
          $sformatf("%s: half-word before the first data is %h, not the idle 1010", what,
                    launched_at(edge_number)));

    foreach (words[k]) begin
      halves = half_words(words[k], repeats, invert);
      for (int j = 0; j < period; j++) begin
        edge_number = fall_edges[start + k] + held + j;
        if (!recorded(edge_number)) begin
          missing++;
          continue;
        end
        got = launched_at(edge_number);
        for (int bit_number = 0; bit_number < bits_per_half; bit_number++) begin
          first_copy   = got[bit_number * repeats];
          copies_agree = 1'b1;
          for (int copy = 1; copy < repeats; copy++)
            if (got[bit_number * repeats + copy] !== first_copy)
              copies_agree = 1'b0;
          if (!copies_agree)
            copy_errors++;
          else if (first_copy !== halves[16 * j + bit_number * repeats]) begin
            error_words.push_back(k);
            error_bits.push_back(j * bits_per_half + bit_number);
          end
        end
      end
    end
    check(missing == 0, $sformatf("%s: %0d half-words not recorded", what, missing));
    check(copy_errors == 0, $sformatf("%s: %0d bits whose %0d copies disagree", what, copy_errors,
                                      repeats));
    $display("  %s: %0d words, %0d data bits wrong, take edges %0d cycles apart", what,
             words.size(), error_words.size(), period);
  endtask

  task automatic case_mode(input logic [1:0] data_mode, input logic [1:0] rate, input bit invert,
                           input logic [2:0] pattern, input logic [31:0] user_pattern,
                           input int count);
    string       name;
    bit          held;
    case (pattern)
      PATTERN_PRBS9:  name = "PRBS9";
      PATTERN_PRBS15: name = "PRBS15";
      PATTERN_PRBS23: name = "PRBS23";
      PATTERN_USER:   name = $sformatf("pattern %h", user_pattern);
      PATTERN_CLOCK:  name = "clock pattern";
      default:
        case (data_mode)
          MODE_PRBS7:  name = "PRBS7";
          MODE_PRBS31: name = "PRBS31";
          MODE_WORD:   name = "user word";
          default:     name = "zeros";
        endcase
    endcase
    name = {name, " at ", rate_name(rate)};
    if (invert)
      name = {name, ", inverted"};
    held = rate != RATE_4G || invert || pattern != PATTERN_CONTROL;
    begin_case(name);
    start_mode(data_mode, mode_word(rate, invert, pattern, 1'b0), user_pattern);
    follow(count);
    reference_words(data_mode, pattern, user_pattern, count, first_take);
    check_words(name, first_take, rate, invert, held);
    check(error_words.size() == 0, $sformatf("%0d data bits differ from the reference, the first in word %0d",
                                             error_words.size(),
                                             error_words.size() ? error_words[0] : -1));
    word_driven = 1'b0;
    end_case();
  endtask

  // Error injection
  // Strobes land alternately on a take edge and on the edge before one, a few dozen words apart.
  // Each must invert bit 0 of the first word taken after it lands, and nothing else.
  int strobe_landings[$];

  task automatic send_strobes(input int strobes, input int period, input logic [31:0] mode);
    int fallen;
    for (int n = 0; n < strobes; n++) begin
      fallen = fall_edges.size();
      while (fall_edges.size() < fallen + 20 + n % 7 && monitor_on)
        @(negedge ckld);
      if (!monitor_on)
        break;
      // Just after a take edge. A write set up now lands on the next edge.
      repeat (n % 2 ? period - 2 : period - 1)
        @(negedge ckld);
      strobe_landings.push_back(edge_index + 1);
      write_reg(ADDR_MODE, mode | 32'(1) << MODE_INJECT);
    end
  endtask

  task automatic case_injection(input logic [1:0] data_mode, input logic [1:0] rate,
                                input logic [2:0] pattern, input int count, input int strobes);
    logic [31:0] mode;
    string       name;
    int          expected_words[$];
    int          wrong;
    int          slips;
    int          period;
    period = 2 * repeats_of(rate);
    if (pattern == PATTERN_PRBS15)
      name = "PRBS15";
    else if (data_mode == MODE_WORD)
      name = "user word";
    else
      name = "PRBS31";
    name   = $sformatf("%0d injections, %s at %s", strobes, name, rate_name(rate));
    begin_case(name);
    mode = mode_word(rate, 1'b0, pattern, 1'b0);
    strobe_landings.delete();
    start_mode(data_mode, mode, 32'h0);
    fork
      send_strobes(strobes, period, mode);
      follow(count);
    join
    reference_words(data_mode, pattern, 32'h0, count, first_take);
    check_words(name, first_take, rate, 1'b0, rate != RATE_4G || pattern != PATTERN_CONTROL);

    // The word each strobe should hit: the first taken after the write lands
    foreach (strobe_landings[n])
      foreach (fall_edges[k])
        if (fall_edges[k] > strobe_landings[n]) begin
          expected_words.push_back(k - first_take);
          break;
        end
    wrong = 0;
    slips = 0;
    foreach (error_words[n]) begin : placed
      bit expected;
      expected = 1'b0;
      foreach (expected_words[k])
        if (expected_words[k] == error_words[n])
          expected = 1'b1;
      if (error_bits[n] != 0 || !expected)
        wrong++;
    end
    for (int k = 1; k < error_words.size(); k++)
      if (error_words[k] == error_words[k - 1])
        slips++;
    $display("  %0d strobes, %0d errors, %0d errors out of place, %0d words with more than one",
             strobe_landings.size(), error_words.size(), wrong, slips);
    check(strobe_landings.size() == strobes, "not every strobe was sent");
    check(error_words.size() == strobes && wrong == 0 && slips == 0,
          $sformatf("%0d errors for %0d strobes, %0d out of place, %0d words with more than one",
                    error_words.size(), strobes, wrong, slips));
    word_driven = 1'b0;
    end_case();
  endtask

  // A mode write, or a new data_mode, while PRBS7 runs at 4 Gb/s: the word in hand goes out, data
  // stops at the take edge of the next word, which still leaves, and starts again one 4 Gb/s
  // word later in the new mode, with the PRBS from its seed and the idle 1010 in the gap
  // The word_clk records from a rising edge after `from` to a falling edge up to `to`, for the
  // check of its period

  task automatic keep_clock(input real from, input real to);
    clock_rises.delete();
    clock_falls.delete();
    foreach (rise_times[n])
      if (rise_times[n] > from && rise_times[n] < to)
        clock_rises.push_back(rise_times[n]);
    foreach (fall_times[n])
      if (clock_rises.size() != 0 && fall_times[n] > clock_rises[0] && fall_times[n] <= to)
        clock_falls.push_back(fall_times[n]);
  endtask

  task automatic case_restart(input logic [1:0] data_mode, input logic [1:0] rate, input bit invert);
    int          written;
    int          last_old;
    int          restart_edge;
    int          idle_errors;
    if (data_mode != MODE_PRBS7)
      begin_case("data_mode written while data runs");
    else if (invert)
      begin_case("inversion written while data runs");
    else
      begin_case("rate write while data runs");
    start_mode(MODE_PRBS7, mode_word(RATE_4G, 1'b0, PATTERN_CONTROL, 1'b0), 32'h0);
    while (falls_in_data < 20)
      @(negedge ckld);
    @(negedge ckld);
    written = edge_index + 1;
    if (data_mode != MODE_PRBS7)
      write_reg(ADDR_CONTROL, control_word(1'b0, 1'b1, data_mode, 1'b0));
    else
      write_reg(ADDR_MODE, mode_word(rate, invert, PATTERN_CONTROL, 1'b0));
    follow(60);

    last_old = first_take;
    while (fall_edges[last_old] <= written)
      last_old++;
    restart_edge = fall_edges[last_old + 1];
    $display("  write lands on edge %0d, last old take %0d, restart %0d, first new take %0d",
             written, fall_edges[last_old], restart_edge, fall_edges[last_old + 2]);
    check(restart_edge == fall_edges[last_old] + 2
          && fall_edges[last_old + 2] == restart_edge + 2 * repeats_of(rate),
          "data did not restart one word after the last old take");
    foreach (take_flags[n])
      check(take_flags[n] != restart_edge, "a word was taken on the restart edge");

    keep_clock(fall_times[first_take - 1], fall_times[last_old]);
    reference_words(MODE_PRBS7, PATTERN_CONTROL, 32'h0, last_old - first_take + 1, first_take);
    check_words("before the write", first_take, RATE_4G, 1'b0, 1'b0);
    check(error_words.size() == 0, $sformatf("%0d bits wrong before the restart", error_words.size()));

    idle_errors = 0;
    for (int edge_number = fall_edges[last_old] + 2;
         edge_number < fall_edges[last_old + 2] + (rate != RATE_4G || invert); edge_number++)
      if (launched_at(edge_number) !== IDLE)
        idle_errors++;
    check(idle_errors == 0, $sformatf("%0d half-words other than idle in the restart", idle_errors));

    keep_clock(fall_times[last_old + 1], 1.0e9);
    reference_words(data_mode, PATTERN_CONTROL, 32'h0, fall_edges.size() - last_old - 4,
                    last_old + 2);
    check_words("after the restart", last_old + 2, rate, invert, rate != RATE_4G || invert);
    check(error_words.size() == 0, $sformatf("%0d bits wrong after the restart", error_words.size()));
    end_case();
  endtask

  // Bring-up with calibration in a mode: skew_cal's patterns must stay 4 Gb/s 1010 and 0101 with
  // normal polarity, so the loop closes as at the reset mode
  task automatic case_mode_calibration(input logic [1:0] rate, input bit invert);
    string       name;
    name = {"calibration at ", rate_name(rate)};
    if (invert)
      name = {name, ", inverted"};
    begin_case(name);
    prepare("tt_25C_1v80");
    detector.shift_ps = -30.0;
    write_reg(ADDR_MODE, mode_word(rate, invert, PATTERN_CONTROL, 1'b0));
    arm_monitor();
    calibrate(8);
    expect_calibration(name);
    follow(40);
    reference_words(MODE_PRBS7, PATTERN_CONTROL, 32'h0, 40, first_take);
    check_words(name, first_take, rate, invert, rate != RATE_4G || invert);
    check(error_words.size() == 0, $sformatf("%0d data bits wrong after calibration",
                                             error_words.size()));
    end_case();
  endtask

  // Sequence
  initial begin
    if (!$value$plusargs("tables=%s", table_folder))
      table_folder = "tests/cases";

    // Known answers for the references
    begin_case("references");
    check(reference_half(1'b0, 0) == 16'h207f && reference_half(1'b0, 1) == 16'h8a18,
          "PRBS7 reference does not start 207f 8a18");
    for (int n = 0; n + 127 < STREAM_BITS; n++)
      if (prbs7_bits[n] != prbs7_bits[n + 127]) begin
        check(1'b0, $sformatf("PRBS7 reference period is not 127 at bit %0d", n));
        break;
      end
    for (int n = 0; n < 62; n++)
      check(prbs31_bits[n] == (n < 31 || n > 58),
            $sformatf("PRBS31 reference bit %0d is %0d", n, prbs31_bits[n]));
    begin : serial_references
      prbs source;
      source = generator(7);
      for (int n = 0; n < STREAM_BITS; n++)
        if (source.next_bit() != prbs7_bits[n]) begin
          check(1'b0, $sformatf("the two PRBS7 references differ at bit %0d", n));
          break;
        end
      source = generator(7);
      check(source.period(200) == 127, "PRBS7 reference period is not 127");
      source = generator(9);
      check(source.period(1000) == 511, "PRBS9 reference period is not 511");
      source = generator(15);
      check(source.period(40000) == 32767, "PRBS15 reference period is not 32767");
    end

    // First three words of each reference, worked out separately from the recurrence
    begin : first_words
      int          lengths[5];
      logic [95:0] known[5];
      prbs         source;
      logic [95:0] made;
      lengths = '{7, 9, 15, 23, 31};
      known   = '{96'hbdad9238_5f2b9a27_8a18207f, 96'h8951b3e7_8b72904c_e8fbc1ff,
                  96'h02200780_0a001800_20007fff, 96'h8f83e01f_f8003e00_007fffff,
                  96'h1f800000_38000000_7fffffff};
      foreach (lengths[n]) begin
        source = generator(lengths[n]);
        made[31:0]  = source.next_word();
        made[63:32] = source.next_word();
        made[95:64] = source.next_word();
        check(made == known[n], $sformatf("PRBS%0d reference starts %h", lengths[n], made));
      end
    end
    end_case();

    // Every table first, so that a missing one stops the run before any result
    foreach (corners[i])
      detector.load(table_path(corners[i]));

    case_lane_wrapper();
    case_registers();
    case_override();
    case_skip_cal();
    case_prbs7_long();
    case_prbs31();
    case_user_word();
    case_reset_in_data();

    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_CONTROL, 32'h0, 200);
    case_mode(MODE_WORD, RATE_4G, 1'b0, PATTERN_CONTROL, 32'h0, 200);
    case_mode(MODE_PRBS7, RATE_2G, 1'b0, PATTERN_CONTROL, 32'h0, 100);
    case_mode(MODE_PRBS7, RATE_1G, 1'b0, PATTERN_CONTROL, 32'h0, 60);
    case_mode(MODE_WORD, RATE_2G, 1'b0, PATTERN_CONTROL, 32'h0, 60);
    case_mode(MODE_WORD, RATE_1G, 1'b0, PATTERN_CONTROL, 32'h0, 40);
    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_PRBS9, 32'h0, 200);
    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_PRBS15, 32'h0, 1100);
    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_PRBS23, 32'h0, 200);
    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_USER, 32'h0f35_c2a1, 40);
    case_mode(MODE_PRBS31, RATE_4G, 1'b0, PATTERN_CLOCK, 32'h0, 40);
    case_mode(MODE_PRBS7, RATE_4G, 1'b1, PATTERN_CONTROL, 32'h0, 200);
    case_mode(MODE_WORD, RATE_4G, 1'b1, PATTERN_CONTROL, 32'h0, 100);
    case_mode(MODE_ZERO, RATE_2G, 1'b1, PATTERN_CONTROL, 32'h0, 40);
    case_mode(MODE_PRBS7, RATE_1G, 1'b1, PATTERN_USER, 32'h8000_0001, 40);
    case_mode(MODE_PRBS7, RATE_2G, 1'b0, PATTERN_PRBS23, 32'h0, 100);

    case_injection(MODE_PRBS31, RATE_4G, PATTERN_CONTROL, 1000, 36);
    case_injection(MODE_WORD, RATE_4G, PATTERN_CONTROL, 1000, 36);
    case_injection(MODE_PRBS7, RATE_2G, PATTERN_PRBS15, 300, 10);
    case_restart(MODE_PRBS7, RATE_2G, 1'b0);
    case_restart(MODE_PRBS7, RATE_4G, 1'b1);
    case_restart(MODE_PRBS31, RATE_4G, 1'b0);

    case_mode_calibration(RATE_2G, 1'b0);
    case_mode_calibration(RATE_1G, 1'b0);
    case_mode_calibration(RATE_4G, 1'b1);

    foreach (corners[i]) begin
      case_nominal(corners[i], 0.0);
      case_nominal(corners[i], 15.0);
      case_nominal(corners[i], -15.0);
    end

    case_offset(4.5, 0.0);
    case_offset(-4.5, 0.0);
    case_offset(4.5, 22.0);
    case_offset(-4.5, 22.0);

    case_beyond_reach(1);
    case_beyond_reach(-1);
    case_stuck(detector.STUCK_HIGH);
    case_stuck(detector.STUCK_LOW);
    case_short_wait();
    case_watchdog_bias(30, 20);
    case_watchdog_bias(20, 20);
    case_watchdog_detector();

    case_scan_curves();
    case_scan_ignored();
    case_scan_in_data();
    case_scan_watchdog();

    finish_bench();
  end

endmodule
