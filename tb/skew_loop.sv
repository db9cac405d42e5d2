// Skew loop for the skew bench, the full bring-up with calibration on one table of the model
`timescale 1ns / 1ps

module skew_loop;
  import spindle_pkg::*;

  localparam int BIAS_CYCLES = 8;

  logic        ckld  = 1'b0;
  logic        rst_n = 1'b1;
  logic [2:0]  reg_addr  = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;

  logic        word_clk;
  logic [15:0] hw_d;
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
      .word     (32'd0),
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

  // A real-valued plusarg, refused unless it is one plain number
  function automatic real real_argument(input string name, input real fallback);
    string text;
    string extra;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%f%s", value, extra) != 1)
      $fatal(1, "skew_loop: +%s=%s is not a number", name, text);
    return value;
  endfunction

  task automatic write_reg(input logic [2:0] addr, input logic [31:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ckld);
    reg_we    = 1'b0;
  endtask

  initial begin
    string       table_path;
    string       stuck_text;
    real         quad_ps;
    int          settle;
    int          watchdog;
    int          limit;
    int          cycles;
    logic [31:0] status_word;

    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "skew_loop: +table=PATH is missing");
    quad_ps = real_argument("quad_ps", 0.0);

    detector.restore();
    detector.load(table_path);
    detector.shift_ps = -2.0 * quad_ps;
    if ($test$plusargs("offset_mv=")) begin
      detector.offset_forced    = 1'b1;
      detector.forced_offset_mv = real_argument("offset_mv", 0.0);
    end
    if ($value$plusargs("stuck=%s", stuck_text)) begin
      if (stuck_text == "high")
        detector.stuck = detector.STUCK_HIGH;
      else if (stuck_text == "low")
        detector.stuck = detector.STUCK_LOW;
      else
        $fatal(1, "skew_loop: +stuck=%s is neither high nor low", stuck_text);
    end

    // Detector settle of 8 tau, and a watchdog just over the pattern wait of 10 tau
    settle   = $rtoi($ceil(8.0 * detector.tau_ns / 4.0));
    watchdog = settle + settle / 4 + 4 + 16;
    if (settle > 4095)
      $fatal(1, "skew_loop: tau_ns %.1f needs %0d settle cycles, more than SETTLE holds",
             detector.tau_ns, settle);
    $display("skew_loop: %s", detector.title);
    $display("skew_loop: quadrature %+.1f ps, detector settle %0d cycles, watchdog %0d cycles",
             quad_ps, settle, watchdog);

    // Reset, then the host writes and starts the bring-up with calibration
    #0.5 rst_n = 1'b0;
    repeat (2) @(negedge ckld);
    rst_n = 1'b1;
    repeat (2) @(negedge ckld);
    write_reg(ADDR_SETTLE, {8'd0, 12'(settle), 12'(BIAS_CYCLES)});
    write_reg(ADDR_CAL, {4'd0, 16'(watchdog), RESET_LIMIT, RESET_MARGIN});
    write_reg(ADDR_CONTROL, {28'd0, MODE_PRBS7, 1'b0, 1'b1});

    limit  = 2 * (BIAS_CYCLES + 2 * watchdog + 10 * settle + 40);
    cycles = 0;
    while (!status[0] && cycles < limit) begin
      @(negedge ckld);
      cycles++;
    end
    if (!status[0])
      $fatal(1, "skew_loop: no done after %0d cycles", limit);

    // reg_rdata is registered, so STATUS is there one edge after the address
    reg_addr = ADDR_STATUS;
    @(negedge ckld);
    status_word = reg_rdata;
    if (trim90 !== trim270)
      $fatal(1, "skew_loop: trim90 %0d and trim270 %0d differ", trim90, trim270);

    $display("c1 = %0d", status_word[10:5]);
    $display("c2 = %0d", status_word[16:11]);
    $display("code = %0d", trim90);
    $display("flag = %0d", status_word[1]);
    $display("timeout = %0d", status_word[4:2]);
    $display("decisions = %0d", detector.decisions);
    if (status_word[23])
      $display("skew_loop: the comparator looks stuck (c1 and c2 at opposite ends)");
    $finish;
  end

endmodule
