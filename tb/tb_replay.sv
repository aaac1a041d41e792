`timescale 1ns / 1ps

// Testbench top for replaying recorded lane words through the gearbox and the checker
module tb_replay (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic        prbs15,
  input  logic        hold,
  input  logic [7:0]  d_even,
  input  logic [7:0]  d_odd,
  output logic        valid,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] word
);

  // word clock and its reset, as in rx_ctrl
  logic rst_data_n, rst_word_n, clk_word, word_valid;

  rx_reset_sync u_reset_sync (
    .clk_i  (clk200),
    .rst_ni (rst_n),
    .rst_no (rst_data_n)
  );

  always_ff @(posedge clk200 or negedge rst_data_n) begin
    if (!rst_data_n) begin
      clk_word <= 1'b0;
    end else begin
      clk_word <= ~clk_word;
    end
  end

  rx_reset_sync u_word_reset_sync (
    .clk_i  (clk_word),
    .rst_ni (rst_n),
    .rst_no (rst_word_n)
  );

  rx_gearbox u_gearbox (
    .clk_i        (clk200),
    .rst_ni       (rst_data_n),
    .clk_word_i   (clk_word),
    .rst_word_ni  (rst_word_n),
    .d_even_i     (d_even),
    .d_odd_i      (d_odd),
    .word_valid_o (word_valid),
    .word_o       (word)
  );

  rx_prbs_chk u_prbs_chk (
    .clk_i         (clk_word),
    .rst_ni        (rst_word_n),
    .prbs15_i      (prbs15),
    .valid_i       (word_valid && !hold),
    .data_i        (word),
    .restart_i     (1'b0),
    .count_clear_i (1'b0),
    .count_en_i    (locked),
    .valid_o       (valid),
    .locked_o      (locked),
    .err_count_o   (errors)
  );

endmodule
