// Register map and shared codes of spindle_logic
`timescale 1ns / 1ps

package spindle_pkg;

  // Register addresses
  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_CODES   = 3'd1;
  localparam logic [2:0] ADDR_SETTLE  = 3'd2;
  localparam logic [2:0] ADDR_CAL     = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  // CONTROL data modes
  localparam logic [1:0] MODE_PRBS7  = 2'd0;
  localparam logic [1:0] MODE_PRBS31 = 2'd1;
  localparam logic [1:0] MODE_WORD   = 2'd2;
  localparam logic [1:0] MODE_ZERO   = 2'd3;

  // Word sources into ser32to16
  localparam logic [2:0] SOURCE_ZERO   = 3'd0;
  localparam logic [2:0] SOURCE_PRBS7  = 3'd1;
  localparam logic [2:0] SOURCE_PRBS31 = 3'd2;
  localparam logic [2:0] SOURCE_1010   = 3'd3;
  localparam logic [2:0] SOURCE_0101   = 3'd4;
  localparam logic [2:0] SOURCE_WORD   = 3'd5;

  // Time-out codes in STATUS
  localparam logic [2:0] TIMEOUT_NONE     = 3'd0;
  localparam logic [2:0] TIMEOUT_BIAS     = 3'd1;
  localparam logic [2:0] TIMEOUT_DETECTOR = 3'd2;

  localparam logic [5:0] TRIM_MID = 6'd32;

  // Reset values for silicon. The detector settle is 8 tau at the slowest R and C (tau about
  // 120 ns) in 4 ns cycles, and the watchdog covers the pattern wait of 10 tau with margin.
  localparam logic [11:0] RESET_BIAS_SETTLE     = 12'd100;
  localparam logic [11:0] RESET_DETECTOR_SETTLE = 12'd300;
  localparam logic [5:0]  RESET_MARGIN          = 6'd2;
  localparam logic [5:0]  RESET_LIMIT           = 6'd20;
  localparam logic [15:0] RESET_WATCHDOG        = 16'd1000;

endpackage
