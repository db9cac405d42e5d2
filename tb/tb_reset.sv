// Reset test of spindle_logic with random inputs, counting output bits left unknown
`timescale 1ns / 1ps

module tb_reset;

  localparam int RESET_CYCLES    = 8;
  localparam int RELEASED_CYCLES = 400;

  // rst_n is low from time zero, so there is no falling edge and the first CKLD edge must reset
  logic        ckld  = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word;
  logic        cmp_out;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;

  logic        word_clk;
  logic [15:0] hw_d;
  logic        run_d;
  logic        bias_en;
  logic [3:0]  pre;
  logic [4:0]  post;
  logic [5:0]  trim90;
  logic [5:0]  trim270;
  logic        cmp_clk;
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

  localparam int OUTPUT_BITS = 1 + 16 + 1 + 1 + 4 + 5 + 6 + 6 + 1 + 32 + 6;

  wire [OUTPUT_BITS-1:0] outputs = {word_clk, hw_d, run_d, bias_en, pre, post, trim90, trim270,
                                    cmp_clk, reg_rdata, status};

  // Names of the bits above, from status[0] up
  string names[11]  = '{"status", "reg_rdata", "cmp_clk", "trim270", "trim90", "post", "pre",
                        "bias_en", "run_d", "hw_d", "word_clk"};
  int    widths[11] = '{6, 32, 1, 6, 6, 5, 4, 1, 1, 16, 1};

  function automatic string bit_name(input int index);
    int low;
    low = 0;
    for (int i = 0; i < 11; i++) begin
      if (index < low + widths[i])
        return $sformatf("%s[%0d]", names[i], index - low);
      low += widths[i];
    end
    return "?";
  endfunction

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     seed    = 7;

  // Bit by bit, because $isunknown gives false hits on some concatenations in Icarus 13
  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  task automatic randomise();
    word      = $random(seed);
    cmp_out   = $random(seed);
    reg_addr  = $random(seed);
    reg_wdata = $random(seed);
    reg_we    = $random(seed);
  endtask

  // The bring-up is started again and again with random register values after the release
  always @(negedge ckld)
    randomise();

  initial begin
    randomise();

    // Held from time zero, checked after the first edge
    @(posedge ckld);
    #0.5;
    sample();
    repeat (RESET_CYCLES) begin
      @(posedge ckld);
      #0.5;
      sample();
    end

    // Released away from an edge
    #1 rst_n = 1'b1;
    repeat (RELEASED_CYCLES) begin
      @(posedge ckld);
      #0.5;
      sample();
      @(negedge ckld);
      #0.5;
      sample();
    end

    // Asserted again mid-cycle, which must clear at once
    #0.3 rst_n = 1'b0;
    #0.1;
    sample();
    repeat (RESET_CYCLES) begin
      @(posedge ckld);
      #0.5;
      sample();
    end
    #1 rst_n = 1'b1;
    repeat (RELEASED_CYCLES) begin
      @(posedge ckld);
      #0.5;
      sample();
    end

    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i])
        $display("unknown after reset: %s", bit_name(i));
    $display("reset_unknown_bits = %0d", $countones(unknown));
    $finish;
  end

endmodule
