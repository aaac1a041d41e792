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

  logic word_valid;

  rx_gearbox u_gearbox (
    .clk_i        (clk200),
    .rst_ni       (rst_n),
    .d_even_i     (d_even),
    .d_odd_i      (d_odd),
    .word_valid_o (word_valid),
    .word_o       (word)
  );

  rx_prbs_chk u_prbs_chk (
    .clk_i         (clk200),
    .rst_ni        (rst_n),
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
