// The lane's logic with its half-word output register, the top that the OpenROAD flow builds.
// In the transistor lane the same 17 flops are kit cells on CKLD (outreg), so here they close
// the logic's last stage and the routed design shows when hw and run reach the lane.
`timescale 1ns / 1ps

module spindle_logic_out (
    input  logic        ckld,
    input  logic        rst_n,

    input  logic [31:0] word,
    output logic        word_clk,
    output logic [15:0] hw,
    output logic        run,

    output logic        bias_en,
    output logic [3:0]  pre,
    output logic [4:0]  post,
    output logic [5:0]  trim90,
    output logic [5:0]  trim270,

    output logic        cmp_clk,
    input  logic        cmp_out,

    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    output logic [5:0]  status
);

  logic [15:0] hw_d;
  logic        run_d;

  spindle_logic logic_core (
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

  // Output register
  hw_reg output_register (
      .ckld(ckld),
      .hw_d(hw_d),
      .hw  (hw)
  );

  // No reset, like the kit flop that holds run in outreg
  always_ff @(posedge ckld)
    run <= run_d;

endmodule
