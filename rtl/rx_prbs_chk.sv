`timescale 1ns / 1ps

// Self-synchronising PRBS7 or PRBS15 checker, one 32-bit word per strobe. Every bit is
// compared with the xor of the two earlier received bits that the polynomial names, so the
// checker needs no seed. It locks only after a run of matching words that follow a non-zero
// state; a word of all zeros or all ones, a ones density outside 40 to 60 % over a window, or
// a word with many mismatches is loss of lock. Each counted word adds its mismatches while
// locked and 32 while out of lock, and a failed density window adds another 32.
module rx_prbs_chk #(
  parameter int unsigned LockWords      = 2,
  parameter int unsigned LossMismatches = 8,
  parameter int unsigned DensityWords   = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs15_i,
  input  logic        valid_i,
  input  logic [31:0] data_i,
  input  logic        restart_i,
  input  logic        count_clear_i,
  input  logic        count_en_i,
  output logic        valid_o,
  output logic        locked_o,
  output logic [31:0] err_count_o
);

  localparam int unsigned DensityBits = DensityWords * 32;
  localparam int unsigned OnesMin     = (DensityBits * 40 + 99) / 100;
  localparam int unsigned OnesMax     = (DensityBits * 60) / 100;
  localparam int unsigned WindowWidth = $clog2(DensityBits + 1);
  localparam int unsigned RunWidth    = $clog2(LockWords + 1);
  localparam int unsigned WordsWidth  = $clog2(DensityWords);

  function automatic logic [5:0] count_ones(logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++) begin
      total = total + 6'(bits[i]);
    end
    return total;
  endfunction

  // stage 1: mismatches against the received history
  logic [14:0] history_q;
  logic [46:0] sequence_bits;
  logic [31:0] mismatch, mismatch_q, data_q;
  logic        state_nonzero, stuck;
  logic        state_nonzero_q, stuck_q, valid1_q;

  assign sequence_bits = {data_i, history_q};

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      if (prbs15_i) begin
        mismatch[i] = sequence_bits[i+15] ^ sequence_bits[i] ^ sequence_bits[i+1];
      end else begin
        mismatch[i] = sequence_bits[i+15] ^ sequence_bits[i+8] ^ sequence_bits[i+9];
      end
    end
  end

  assign state_nonzero = prbs15_i ? (history_q != '0) : (history_q[14:8] != '0);
  assign stuck         = (data_i == '0) || (data_i == '1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q       <= '0;
      mismatch_q      <= '0;
      data_q          <= '0;
      state_nonzero_q <= 1'b0;
      stuck_q         <= 1'b0;
      valid1_q        <= 1'b0;
    end else begin
      valid1_q <= valid_i;
      if (valid_i) begin
        history_q       <= data_i[31:17];
        mismatch_q      <= mismatch;
        data_q          <= data_i;
        state_nonzero_q <= state_nonzero;
        stuck_q         <= stuck;
      end
    end
  end

  // stage 2: counts
  logic [5:0] mismatches_q, ones_q;
  logic       state_nonzero2_q, stuck2_q, valid2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mismatches_q     <= '0;
      ones_q           <= '0;
      state_nonzero2_q <= 1'b0;
      stuck2_q         <= 1'b0;
      valid2_q         <= 1'b0;
    end else begin
      valid2_q <= valid1_q;
      if (valid1_q) begin
        mismatches_q     <= count_ones(mismatch_q);
        ones_q           <= count_ones(data_q);
        state_nonzero2_q <= state_nonzero_q;
        stuck2_q         <= stuck_q;
      end
    end
  end

  // stage 3: lock, density window and error count
  logic [RunWidth-1:0]    run_q, run_d;
  logic [WindowWidth-1:0] window_ones_q, window_ones_d, window_total;
  logic [WordsWidth-1:0]  window_words_q, window_words_d;
  logic                   locked_q, locked_d;
  logic                   window_end, density_fail, good_word, lose;
  logic [6:0]             word_errors;
  logic [31:0]            count_q, count_d;
  logic [32:0]            count_sum;
  logic                   valid3_q;

  assign window_total = window_ones_q + WindowWidth'(ones_q);
  assign window_end   = (window_words_q == WordsWidth'(DensityWords - 1));
  assign density_fail = window_end &&
                        (window_total < WindowWidth'(OnesMin) || window_total > WindowWidth'(OnesMax));
  assign good_word    = (mismatches_q == '0) && !stuck2_q && state_nonzero2_q;
  assign lose         = stuck2_q || density_fail || (mismatches_q > 6'(LossMismatches));
  assign word_errors  = ((!locked_q || stuck2_q) ? 7'd32 : {1'b0, mismatches_q}) +
                        (density_fail ? 7'd32 : 7'd0);
  assign count_sum    = {1'b0, count_q} + 33'(word_errors);

  always_comb begin
    run_d          = run_q;
    locked_d       = locked_q;
    window_ones_d  = window_ones_q;
    window_words_d = window_words_q;
    count_d        = count_q;

    if (valid2_q) begin
      window_words_d = window_end ? '0 : window_words_q + 1'b1;
      window_ones_d  = window_end ? '0 : window_total;

      if (lose) begin
        locked_d = 1'b0;
        run_d    = '0;
      end else if (!locked_q) begin
        if (!good_word) begin
          run_d = '0;
        end else if (run_q == RunWidth'(LockWords - 1)) begin
          locked_d = 1'b1;
          run_d    = '0;
        end else begin
          run_d = run_q + 1'b1;
        end
      end

      if (count_en_i) begin
        count_d = count_sum[32] ? '1 : count_sum[31:0];
      end
    end

    if (restart_i) begin
      locked_d       = 1'b0;
      run_d          = '0;
      window_ones_d  = '0;
      window_words_d = '0;
    end

    if (count_clear_i) begin
      count_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_q          <= '0;
      locked_q       <= 1'b0;
      window_ones_q  <= '0;
      window_words_q <= '0;
      count_q        <= '0;
      valid3_q       <= 1'b0;
    end else begin
      run_q          <= run_d;
      locked_q       <= locked_d;
      window_ones_q  <= window_ones_d;
      window_words_q <= window_words_d;
      count_q        <= count_d;
      valid3_q       <= valid2_q;
    end
  end

  assign valid_o     = valid3_q;
  assign locked_o    = locked_q;
  assign err_count_o = count_q;

endmodule
