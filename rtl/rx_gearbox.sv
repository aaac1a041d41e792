`timescale 1ns / 1ps

// Gearbox from the lane's two 8-bit halves at clk200 to 32-bit words on the word clock, which
// is clk200 divided by two. The odd half carries the earlier bit of each pair, so a clk200
// cycle becomes d_odd[0], d_even[0], d_odd[1] and so on, and bit 0 of the word is the
// earliest. The first pair of a word is sampled while the word clock is low and the second
// while it is high, when the first is also moved aside, so the word clock samples registers
// that change only on the clk200 edges between its own. phase_q keeps step with the word
// clock's divider in rx_ctrl, because both leave reset on the same clk200 edge and toggle on
// every edge after it; a copy keeps the divider's output free of data loads.
module rx_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clk_word_i,
  input  logic        rst_word_ni,
  input  logic [7:0]  d_even_i,
  input  logic [7:0]  d_odd_i,
  output logic        word_valid_o,
  output logic [31:0] word_o
);

  logic [15:0] pair_bits, first_q, second_q, held_q;
  logic [31:0] word_q;
  logic        phase_q, valid_q;

  // serial order, odd first
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      pair_bits[2*k]   = d_odd_i[k];
      pair_bits[2*k+1] = d_even_i[k];
    end
  end

  // input flops on rising clk200
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q  <= 1'b0;
      first_q  <= '0;
      second_q <= '0;
      held_q   <= '0;
    end else begin
      phase_q <= ~phase_q;
      if (!phase_q) begin
        first_q <= pair_bits;
      end else begin
        second_q <= pair_bits;
        held_q   <= first_q;
      end
    end
  end

  // words on the word clock, valid from the first word after reset
  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q  <= '0;
      valid_q <= 1'b0;
    end else begin
      word_q  <= {second_q, held_q};
      valid_q <= 1'b1;
    end
  end

  assign word_valid_o = valid_q;
  assign word_o       = word_q;

endmodule
