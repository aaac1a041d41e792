`timescale 1ns / 1ps

// Gearbox from the lane's two 8-bit halves at clk200 to 32-bit words at half that rate. The
// odd half carries the earlier bit of each pair, so a clk200 cycle becomes d_odd[0],
// d_even[0], d_odd[1] and so on, and bit 0 of the word is the earliest. Words are marked by
// a one-cycle strobe every second clk200 cycle instead of a divided clock, which keeps the
// logic on one clock tree.
module rx_gearbox (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  d_even_i,
  input  logic [7:0]  d_odd_i,
  output logic        word_valid_o,
  output logic [31:0] word_o
);

  logic [7:0]  even_q, odd_q;
  logic [15:0] pair_bits, first_q;
  logic        phase_q, valid_q;
  logic [31:0] word_q;

  // input flops on rising clk200
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      even_q <= '0;
      odd_q  <= '0;
    end else begin
      even_q <= d_even_i;
      odd_q  <= d_odd_i;
    end
  end

  // serial order, odd first
  always_comb begin
    for (int k = 0; k < 8; k++) begin
      pair_bits[2*k]   = odd_q[k];
      pair_bits[2*k+1] = even_q[k];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= 1'b0;
      first_q <= '0;
      word_q  <= '0;
      valid_q <= 1'b0;
    end else begin
      phase_q <= ~phase_q;
      valid_q <= phase_q;
      if (!phase_q) begin
        first_q <= pair_bits;
      end else begin
        word_q  <= {pair_bits, first_q};
      end
    end
  end

  assign word_valid_o = valid_q;
  assign word_o       = word_q;

endmodule
