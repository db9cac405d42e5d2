// Splits each 32-bit word into two half-words for the 250 MHz output register.
// CKLD is divided by two into word_clk, the 125 MHz clock on which the user's logic must launch
// its words. The whole word is taken on the CKLD edge at which word_clk rises, so a word launched
// on that same edge waits for the next capture. word[15:0] leaves in the next CKLD cycle and
// word[31:16] in the one after.
`timescale 1ns / 1ps

module ser32to16 (
    input  logic        ckld,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic [31:0] generated,
    input  logic        use_word,
    output logic        word_clk,
    output logic        phase,
    output logic [15:0] hw_d
);

  logic        half_select;
  logic [31:0] user_word;
  logic [31:0] held;
  logic [31:0] taken;

  // Three copies of the divider toggle together, so that each has a small fanout: word_clk for
  // the port, phase for the logic and half_select for the half-word choice in front of the
  // output register. The user's word has its own register, so that it meets a single gate
  // between the port and a flop. Of user_word and held one is always zero (generated is zero
  // while the user's word is selected), so an OR joins them.
  always_ff @(posedge ckld or negedge rst_n)
    if (!rst_n) begin
      word_clk    <= 1'b0;
      phase       <= 1'b0;
      half_select <= 1'b0;
      user_word   <= '0;
      held        <= '0;
    end else begin
      word_clk    <= ~word_clk;
      phase       <= ~phase;
      half_select <= ~half_select;
      if (!phase) begin
        user_word <= use_word ? word : '0;
        held      <= generated;
      end
    end

  // half_select is high in the cycle that follows a capture
  assign taken = user_word | held;
  assign hw_d  = half_select ? taken[15:0] : taken[31:16];

endmodule
