`timescale 1ns / 1ps

// PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), 32 bits a word, bit 0 sent first. Each
// new bit is bit n-order xor bit n-tap of the sequence, and the generator starts from all ones.
module rx_prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs15_i,
  input  logic        advance_i,
  output logic [31:0] data_o
);

  // last 15 bits sent, the newest in bit 14
  logic [14:0] state_q;
  logic [46:0] sequence_bits;

  always_comb begin
    sequence_bits = {32'b0, state_q};
    for (int i = 15; i < 47; i++) begin
      if (prbs15_i) begin
        sequence_bits[i] = sequence_bits[i-15] ^ sequence_bits[i-14];
      end else begin
        sequence_bits[i] = sequence_bits[i-7] ^ sequence_bits[i-6];
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '1;
    end else if (advance_i) begin
      state_q <= sequence_bits[46:32];
    end
  end

  assign data_o = sequence_bits[46:15];

endmodule
