`timescale 1ns / 1ps

// Receiver logic: the gearbox's input flops and a divide-by-two on the lane's clk200, and the
// word logic (PRBS checker and generator, offset calibration, h1 search, start-up sequencer and
// margin scan) on the 100 MHz word clock, with the register block and watchdog on pclk.
// Each data clock has its own reset synchroniser from prst_n. The word clock stops low while
// clk200's domain is in reset, so its synchroniser is released only after prst_n has settled,
// and both domains stay in reset while clk200 is absent. Nothing here resets the lane's clock
// divider.
module rx_ctrl #(
  parameter int unsigned BiasWords          = 256,
  parameter int unsigned CalTimeoutWords    = 2048,
  parameter int unsigned HostTimeoutWords   = 8192,
  parameter int unsigned SearchTimeoutWords = 2048,
  parameter int unsigned ScanWords          = 64
) (
  // host register bus
  input  logic        pclk,
  input  logic        prst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // lane
  input  logic        clk200,
  input  logic [7:0]  d_even,
  input  logic [7:0]  d_odd,
  output logic [5:0]  off_ep,
  output logic [5:0]  off_en,
  output logic [5:0]  off_op,
  output logic [5:0]  off_on,
  output logic [4:0]  h1,
  output logic        cal,
  output logic        calb,

  // status
  output logic        done,
  output logic        irq
);

  logic rst_data_n, rst_word_n;

  rx_reset_sync u_reset_sync (
    .clk_i  (clk200),
    .rst_ni (prst_n),
    .rst_no (rst_data_n)
  );

  // word clock, clk200 divided by two
  logic word_phase_q, clk_word;

  always_ff @(posedge clk200 or negedge rst_data_n) begin
    if (!rst_data_n) begin
      word_phase_q <= 1'b0;
    end else begin
      word_phase_q <= ~word_phase_q;
    end
  end

  // The flow defines the word clock on this buffer's output. A generated clock on the
  // divider's own output stops the clock tree builder, and synthesis keeps a library cell.
`ifdef RX_SKY130HD
  sky130_fd_sc_hd__clkbuf_4 u_word_clk_buf (
    .A (word_phase_q),
    .X (clk_word)
  );
`else
  assign clk_word = word_phase_q;
`endif

  rx_reset_sync u_word_reset_sync (
    .clk_i  (clk_word),
    .rst_ni (prst_n),
    .rst_no (rst_word_n)
  );

  // words
  logic        word_valid;
  logic [31:0] lane_word, gen_word, chk_word;
  logic        run, prbs15, host_ready, loopback;

  rx_gearbox u_gearbox (
    .clk_i        (clk200),
    .rst_ni       (rst_data_n),
    .clk_word_i   (clk_word),
    .rst_word_ni  (rst_word_n),
    .d_even_i     (d_even),
    .d_odd_i      (d_odd),
    .word_valid_o (word_valid),
    .word_o       (lane_word)
  );

  rx_prbs_gen u_prbs_gen (
    .clk_i     (clk_word),
    .rst_ni    (rst_word_n),
    .prbs15_i  (prbs15),
    .advance_i (word_valid),
    .data_o    (gen_word)
  );

  assign chk_word = loopback ? gen_word : lane_word;

  // checker
  logic        chk_valid, chk_locked, chk_restart, chk_clear, chk_count_en;
  logic        search_restart, search_clear;
  logic        mission, mission_restart, mission_count, search_run;
  logic        scan_restart, scan_clear, scan_count;
  logic [31:0] chk_count;

  assign chk_restart  = search_restart || mission_restart || scan_restart;
  assign chk_clear    = search_clear || mission_restart || scan_clear;
  assign chk_count_en = search_run || mission_count || scan_count;

  rx_prbs_chk u_prbs_chk (
    .clk_i         (clk_word),
    .rst_ni        (rst_word_n),
    .prbs15_i      (prbs15),
    .valid_i       (word_valid),
    .data_i        (chk_word),
    .restart_i     (chk_restart),
    .count_clear_i (chk_clear),
    .count_en_i    (chk_count_en),
    .valid_o       (chk_valid),
    .locked_o      (chk_locked),
    .err_count_o   (chk_count)
  );

  // training
  logic        cal_run, cal_done;
  logic [3:0]  range_fail, noisy;
  logic [23:0] codes;
  logic        search_done, h1_none;
  logic [4:0]  search_h1, h1_first, h1_last;
  logic [2:0]  state, timeout;
  logic        train_start;
  logic        scan_busy;

  // A code reaches the lane through two word registers and its decisions come back through the
  // gearbox, so a code needs 6 words to settle.
  rx_offset_cal #(
    .SettleWords (6)
  ) u_offset_cal (
    .clk_i        (clk_word),
    .rst_ni       (rst_word_n),
    .run_i        (cal_run),
    .clear_i      (train_start),
    .word_valid_i (word_valid),
    .word_i       (lane_word),
    .codes_o      (codes),
    .done_o       (cal_done),
    .range_fail_o (range_fail),
    .noisy_o      (noisy)
  );

  // 9 words cover the loop through the lane and the gearbox, and the checker's restart
  rx_h1_search #(
    .SettleWords (9)
  ) u_h1_search (
    .clk_i         (clk_word),
    .rst_ni        (rst_word_n),
    .run_i         (search_run),
    .clear_i       (train_start),
    .chk_valid_i   (chk_valid),
    .chk_locked_i  (chk_locked),
    .chk_count_i   (chk_count),
    .chk_restart_o (search_restart),
    .chk_clear_o   (search_clear),
    .h1_o          (search_h1),
    .done_o        (search_done),
    .none_o        (h1_none),
    .first_o       (h1_first),
    .last_o        (h1_last)
  );

  rx_sequencer #(
    .BiasWords          (BiasWords),
    .CalTimeoutWords    (CalTimeoutWords),
    .HostTimeoutWords   (HostTimeoutWords),
    .SearchTimeoutWords (SearchTimeoutWords)
  ) u_sequencer (
    .clk_i             (clk_word),
    .rst_ni            (rst_word_n),
    .word_valid_i      (word_valid),
    .run_i             (run),
    .host_ready_i      (host_ready),
    .cal_done_i        (cal_done),
    .cal_fail_i        ((|range_fail) || (|noisy)),
    .search_done_i     (search_done),
    .search_fail_i     (h1_none),
    .chk_locked_i      (chk_locked),
    .scan_busy_i       (scan_busy),
    .state_o           (state),
    .start_o           (train_start),
    .cal_run_o         (cal_run),
    .search_run_o      (search_run),
    .mission_o         (mission),
    .mission_restart_o (mission_restart),
    .mission_count_o   (mission_count),
    .cal_o             (cal),
    .calb_o            (calb),
    .timeout_o         (timeout)
  );

  // codes to the lane, h1 held at 0 outside the search and mission
  logic [4:0] h1_q;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      h1_q <= '0;
    end else begin
      h1_q <= (search_run || mission) ? search_h1 : '0;
    end
  end

  // margin scan, which hands the trimmed codes through when idle
  logic        scan_enable, scan_next, scan_done, scan_ready, scan_locked;
  logic [6:0]  scan_first, scan_last, scan_index, scan_delta;
  logic [3:0]  scan_stride, scan_saturated;
  logic [15:0] scan_errors;
  logic [23:0] lane_codes;

  rx_margin_scan #(
    .SettleWords (9),
    .CountWords  (ScanWords)
  ) u_margin_scan (
    .clk_i          (clk_word),
    .rst_ni         (rst_word_n),
    .mission_i      (mission),
    .enable_i       (scan_enable),
    .next_i         (scan_next),
    .first_i        (scan_first),
    .last_i         (scan_last),
    .stride_i       (scan_stride),
    .trimmed_i      (codes),
    .chk_valid_i    (chk_valid),
    .chk_locked_i   (chk_locked),
    .chk_count_i    (chk_count),
    .chk_restart_o  (scan_restart),
    .chk_clear_o    (scan_clear),
    .chk_count_en_o (scan_count),
    .codes_o        (lane_codes),
    .busy_o         (scan_busy),
    .done_o         (scan_done),
    .ready_o        (scan_ready),
    .index_o        (scan_index),
    .delta_o        (scan_delta),
    .saturated_o    (scan_saturated),
    .errors_o       (scan_errors),
    .locked_o       (scan_locked)
  );

  // The offset DACs take sign and magnitude, and a negative code turns on the cells of its
  // inverted bits (one's complement), so -1 and 0 both sink no offset current.
  function automatic logic [5:0] dac_pins(logic [5:0] code);
    return {code[5], code[4:0] ^ {5{code[5]}}};
  endfunction

  assign off_ep = dac_pins(lane_codes[5:0]);
  assign off_en = dac_pins(lane_codes[11:6]);
  assign off_op = dac_pins(lane_codes[17:12]);
  assign off_on = dac_pins(lane_codes[23:18]);
  assign h1     = h1_q;

  // registers
  rx_regs #(
    .ScanWords (ScanWords)
  ) u_regs (
    .clk_i            (pclk),
    .rst_ni           (prst_n),
    .psel_i           (psel),
    .penable_i        (penable),
    .pwrite_i         (pwrite),
    .paddr_i          (paddr),
    .pwdata_i         (pwdata),
    .prdata_o         (prdata),
    .pready_o         (pready),
    .pslverr_o        (pslverr),
    .clk_data_i       (clk_word),
    .rst_data_ni      (rst_word_n),
    .run_o            (run),
    .prbs15_o         (prbs15),
    .host_ready_o     (host_ready),
    .loopback_o       (loopback),
    .state_i          (state),
    .locked_i         (chk_locked),
    .flags_i          ({h1_none, noisy, range_fail, timeout}),
    .codes_i          (lane_codes),
    .h1_i             (h1_q),
    .h1_first_i       (h1_first),
    .h1_last_i        (h1_last),
    .errors_i         (chk_count),
    .scan_enable_o    (scan_enable),
    .scan_next_o      (scan_next),
    .scan_first_o     (scan_first),
    .scan_last_o      (scan_last),
    .scan_stride_o    (scan_stride),
    .scan_busy_i      (scan_busy),
    .scan_done_i      (scan_done),
    .scan_ready_i     (scan_ready),
    .scan_index_i     (scan_index),
    .scan_delta_i     (scan_delta),
    .scan_saturated_i (scan_saturated),
    .scan_errors_i    (scan_errors),
    .scan_locked_i    (scan_locked),
    .done_o           (done),
    .irq_o            (irq)
  );

endmodule
