// Word source for data mode and calibration. PRBS7 (x^7 + x^6 + 1) and PRBS31
// (x^31 + x^28 + 1) start from all ones and put their first bit in bit 0 of the word, so it
// leaves first. Both generators sit at their seeds while restart is high and step 32 bits on
// each advance. The fixed patterns 1010 and 0101 name the value of bit 0 first, so 1010 sends
// its ones in branches B0 and B2.
`timescale 1ns / 1ps

module prbs_gen
  import spindle_pkg::*;
(
    input  logic        ckld,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        advance,
    input  logic [2:0]  source,
    output logic [31:0] word
);

  // Each state holds the next bits to leave, bit 0 first
  logic [6:0]  state7;
  logic [30:0] state31;
  logic [38:0] ahead7;
  logic [62:0] ahead31;
  logic [31:0] word7;
  logic [31:0] word31;

  // Each pass adds as many bits as the taps allow (6 for PRBS7, 28 for PRBS31)
  function automatic logic [38:0] extend7(input logic [6:0] first);
    logic [42:0] bits;
    bits      = '0;
    bits[6:0] = first;
    for (int i = 7; i < 39; i += 6)
      bits[i +: 6] = bits[i - 6 +: 6] ^ bits[i - 7 +: 6];
    return bits[38:0];
  endfunction

  function automatic logic [62:0] extend31(input logic [30:0] first);
    logic [86:0] bits;
    bits       = '0;
    bits[30:0] = first;
    for (int i = 31; i < 63; i += 28)
      bits[i +: 28] = bits[i - 28 +: 28] ^ bits[i - 31 +: 28];
    return bits[62:0];
  endfunction

  assign ahead7  = extend7(state7);
  assign ahead31 = extend31(state31);
  assign word7   = ahead7[31:0];
  assign word31  = ahead31[31:0];

  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      state7  <= '1;
      state31 <= '1;
    end else if (restart) begin
      state7  <= '1;
      state31 <= '1;
    end else if (advance) begin
      state7  <= ahead7[38:32];
      state31 <= ahead31[62:32];
    end

  always_comb
    case (source)
      SOURCE_PRBS7:  word = word7;
      SOURCE_PRBS31: word = word31;
      SOURCE_1010:   word = 32'h5555_5555;
      SOURCE_0101:   word = 32'haaaa_aaaa;
      default:       word = '0;
    endcase

endmodule
