`timescale 1ns / 1ps

// Offset trim of the four speculative latches (ep, en, op, on) through the CTLE short, one latch
// at a time, with the other half's latches at full scale so that this half's mux keeps selecting
// the latch under trim. Codes -32 and +31 must decide 0 and 1, or the latch is flagged out of
// range. Because the latch remembers its last decision, every later vote follows a preset word
// that leaves it at 0 (-32) or at 1 (+31): a binary search on majority votes runs once after
// each, and the trim is the rounded mean of the two picks. Votes five codes either side, each
// after the preset that favours the wrong answer, must be near unanimous, or the latch is
// flagged noisy (data leaking through the short). A check code beyond the range is not voted.
module rx_offset_cal #(
  parameter int unsigned PresetWords = 1,
  parameter int unsigned SettleWords = 4,
  parameter int unsigned VoteWords   = 4,
  // Five codes are 2.5 sigma of 2 mV rms input noise at the smallest offset step (1.2 mV), so a
  // quiet latch passes the vote check whatever the seed.
  parameter int unsigned CheckCodes  = 5,
  parameter int unsigned Tolerance   = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic        clear_i,
  input  logic        word_valid_i,
  input  logic [31:0] word_i,
  output logic [23:0] codes_o,
  output logic        done_o,
  output logic [3:0]  range_fail_o,
  output logic [3:0]  noisy_o
);

  localparam int unsigned Votes      = VoteWords * 16;
  localparam int unsigned Half       = Votes / 2;
  localparam int unsigned VoteWidth  = $clog2(Votes + 1);
  localparam int unsigned CountWidth = $clog2(PresetWords + SettleWords + VoteWords + 1);

  localparam logic signed [6:0] CodeMin = -7'sd32;
  localparam logic signed [6:0] CodeMax = 7'sd31;
  // signed, so that the clamps below compare signed codes
  localparam logic signed [6:0] Check   = 7'(CheckCodes);
  localparam logic signed [6:0] Start   = (CodeMin + CodeMax) >>> 1;
  // (result + pick + 1) / 2 - Check is (result + pick - BelowMean) / 2
  localparam logic signed [7:0] BelowMean = 2 * Check - 1;

  typedef enum logic [2:0] {
    Idle,
    Preset,
    Settle,
    Vote,
    Decide,
    Done
  } state_e;

  typedef enum logic [2:0] {
    StepLow,
    StepHigh,
    StepSearch,
    StepCheckLow,
    StepCheckHigh
  } step_e;

  state_e                 state_q, state_d;
  step_e                  step_q, step_d;
  logic [1:0]             latch_q, latch_d;
  logic signed [6:0]      code_q, code_d, low_q, low_d, high_q, high_d, result_q, result_d;
  logic [VoteWidth-1:0]   ones_q, ones_d, ones_low_q, ones_low_d, ones_high_q, ones_high_d;
  logic [VoteWidth-1:0]   ones_min_q, ones_min_d, ones_max_q, ones_max_d;
  logic                   pass_q, pass_d;
  logic [CountWidth-1:0]  count_q, count_d;
  logic [3:0]             range_q, range_d, noisy_q, noisy_d;
  logic [23:0]            trimmed_q, trimmed_d, codes_q, codes_d;
  logic                   run_q;

  // votes of the half under trim: even bits for ep and en, odd bits for op and on
  logic [15:0] half_bits;
  logic [4:0]  half_ones;

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      half_bits[k] = latch_q[1] ? word_i[2*k] : word_i[2*k+1];
    end
    half_ones = '0;
    for (int k = 0; k < 16; k++) begin
      half_ones = half_ones + 5'(half_bits[k]);
    end
  end

  function automatic logic signed [6:0] midpoint(logic signed [6:0] low, logic signed [6:0] high);
    logic signed [6:0] total;
    total = low + high;
    return total >>> 1;
  endfunction

  // the sum of two codes plus one stays within 7 bits
  function automatic logic signed [6:0] rounded_mean(logic signed [6:0] first,
                                                     logic signed [6:0] second);
    logic signed [6:0] total;
    total = first + second + 7'sd1;
    return total >>> 1;
  endfunction

  // words of the state
  logic [CountWidth-1:0] words;
  logic                  last_word;

  always_comb begin
    unique case (state_q)
      Preset:  words = CountWidth'(PresetWords);
      Settle:  words = CountWidth'(SettleWords);
      default: words = CountWidth'(VoteWords);
    endcase
  end

  assign last_word = word_valid_i && (count_q == words - 1'b1);

  // search step
  logic signed [6:0]  low_next, high_next, picked, check_low, check_high, above_low;
  logic signed [7:0]  below_sum, below;
  logic [VoteWidth:0] sum_below, sum_above;
  logic               decides_one, near_low, last_step, low_one, high_one, start_pass;
  logic               skip_low, skip_high, finish;

  // The vote's code replaces one end of the interval. The end test and the pick are taken from
  // the registers for both outcomes, and the vote only selects, to keep the path to code_q short.
  assign decides_one = ones_q > VoteWidth'(Half);
  assign low_next    = decides_one ? low_q : code_q;
  assign high_next   = decides_one ? code_q : high_q;
  assign last_step   = decides_one ? (code_q - low_q == 7'sd1) : (high_q - code_q == 7'sd1);

  // nearer an even split: Half - low ones <= high ones - Half
  assign sum_below = ones_low_q + ones_q;
  assign sum_above = ones_q + ones_high_q;
  assign near_low  = decides_one ? (sum_below >= (VoteWidth + 1)'(Votes)) :
                                   (sum_above >= (VoteWidth + 1)'(Votes));
  assign picked    = near_low ? low_next : high_next;

  // Check codes. The lower one is taken from both picks in one 8-bit sum. A check code beyond
  // the range is skipped: clamped, it would sit next to the trip and call a quiet latch noisy.
  assign below_sum  = result_q + picked - BelowMean;
  assign below      = below_sum >>> 1;
  assign skip_low   = below < CodeMin;
  assign check_low  = below[6:0];
  assign above_low  = below[6:0] + 2 * Check;
  assign skip_high  = result_q + Check > CodeMax;
  assign check_high = result_q + Check;

  always_comb begin
    state_d     = state_q;
    step_d      = step_q;
    latch_d     = latch_q;
    code_d      = code_q;
    low_d       = low_q;
    high_d      = high_q;
    result_d    = result_q;
    ones_d      = ones_q;
    ones_low_d  = ones_low_q;
    ones_high_d = ones_high_q;
    ones_min_d  = ones_min_q;
    ones_max_d  = ones_max_q;
    pass_d      = pass_q;
    count_d     = count_q;
    range_d     = range_q;
    noisy_d     = noisy_q;
    trimmed_d   = trimmed_q;
    low_one     = 1'b0;
    high_one    = 1'b0;
    start_pass  = 1'b0;
    finish      = 1'b0;

    if (word_valid_i && (state_q == Preset || state_q == Settle || state_q == Vote)) begin
      count_d = last_word ? '0 : count_q + 1'b1;
    end

    unique case (state_q)
      Idle: begin
        if (run_i && !run_q) begin
          state_d   = Settle;
          step_d    = StepLow;
          latch_d   = '0;
          code_d    = CodeMin;
          count_d   = '0;
          range_d   = '0;
          noisy_d   = '0;
          trimmed_d = '0;
        end
      end

      Preset: begin
        if (last_word) begin
          state_d = Settle;
        end
      end

      Settle: begin
        if (last_word) begin
          state_d = Vote;
          ones_d  = '0;
        end
      end

      Vote: begin
        if (word_valid_i) begin
          ones_d = ones_q + VoteWidth'(half_ones);
        end
        if (last_word) begin
          state_d = Decide;
        end
      end

      Decide: begin
        state_d = Settle;
        unique case (step_q)
          StepLow: begin
            ones_min_d = ones_q;
            step_d     = StepHigh;
            code_d     = CodeMax;
          end

          StepHigh: begin
            ones_max_d = ones_q;
            low_one    = ones_min_q > VoteWidth'(Half);
            high_one   = decides_one;
            if (!low_one && high_one) begin
              state_d    = Preset;
              step_d     = StepSearch;
              pass_d     = 1'b0;
              start_pass = 1'b1;
            end else begin
              range_d[latch_q] = 1'b1;
              if (low_one && high_one) begin
                result_d = CodeMin;
              end else if (!low_one && !high_one) begin
                result_d = CodeMax;
              end else begin
                result_d = '0;
              end
              finish = 1'b1;
            end
          end

          StepSearch: begin
            state_d = Preset;
            low_d   = low_next;
            high_d  = high_next;
            if (decides_one) begin
              ones_high_d = ones_q;
            end else begin
              ones_low_d = ones_q;
            end
            if (!last_step) begin
              code_d = midpoint(low_next, high_next);
            end else if (!pass_q) begin
              result_d   = picked;
              pass_d     = 1'b1;
              start_pass = 1'b1;
            end else if (skip_low) begin
              // a trim this low is at least 23 codes below the top, so the upper check is voted
              result_d = rounded_mean(result_q, picked);
              step_d   = StepCheckHigh;
              code_d   = above_low;
            end else begin
              result_d = rounded_mean(result_q, picked);
              step_d   = StepCheckLow;
              code_d   = check_low;
            end
          end

          StepCheckLow: begin
            if (ones_q > VoteWidth'(Tolerance)) begin
              noisy_d[latch_q] = 1'b1;
            end
            if (skip_high) begin
              finish = 1'b1;
            end else begin
              state_d = Preset;
              step_d  = StepCheckHigh;
              code_d  = check_high;
            end
          end

          default: begin
            if (ones_q < VoteWidth'(Votes - Tolerance)) begin
              noisy_d[latch_q] = 1'b1;
            end
            finish = 1'b1;
          end
        endcase
      end

      default: begin
        // Done holds the trimmed codes until the next run
      end
    endcase

    // the latch is done: its code stays on the lane and the next latch starts
    if (finish) begin
      trimmed_d[latch_q*6 +: 6] = result_d[5:0];
      state_d                   = Settle;
      step_d                    = StepLow;
      code_d                    = CodeMin;
      if (latch_q == 2'd3) begin
        state_d = Done;
      end else begin
        latch_d = latch_q + 1'b1;
      end
    end

    // each search starts from the votes at -32 and +31
    if (start_pass) begin
      low_d       = CodeMin;
      high_d      = CodeMax;
      ones_low_d  = ones_min_q;
      ones_high_d = ones_max_d;
      code_d      = Start;
    end

    if (!run_i) begin
      state_d = Idle;
    end

    // a new training drops the last run's flags
    if (clear_i) begin
      range_d = '0;
      noisy_d = '0;
    end
  end

  // codes to the lane: the latch under trim, the other half forced, the rest trimmed
  logic [5:0] force_code, preset_code;
  logic       preset_one;

  assign force_code = latch_q[0] ? CodeMin[5:0] : CodeMax[5:0];

  // The preset goes out with the next state, so that codes_o holds it for exactly the words
  // that the Preset state counts whether or not a word arrives in every cycle.
  assign preset_one  = (step_d == StepCheckLow) || (step_d == StepSearch && pass_d);
  assign preset_code = preset_one ? CodeMax[5:0] : CodeMin[5:0];

  always_comb begin
    codes_d = trimmed_q;
    if (state_q == Preset || state_q == Settle || state_q == Vote || state_q == Decide) begin
      for (int j = 0; j < 4; j++) begin
        if (j[1] != latch_q[1]) begin
          codes_d[j*6 +: 6] = force_code;
        end
      end
      codes_d[latch_q*6 +: 6] = (state_d == Preset) ? preset_code : code_q[5:0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      step_q      <= StepLow;
      latch_q     <= '0;
      code_q      <= '0;
      low_q       <= '0;
      high_q      <= '0;
      result_q    <= '0;
      ones_q      <= '0;
      ones_low_q  <= '0;
      ones_high_q <= '0;
      ones_min_q  <= '0;
      ones_max_q  <= '0;
      pass_q      <= 1'b0;
      count_q     <= '0;
      range_q     <= '0;
      noisy_q     <= '0;
      trimmed_q   <= '0;
      codes_q     <= '0;
      run_q       <= 1'b0;
    end else begin
      state_q     <= state_d;
      step_q      <= step_d;
      latch_q     <= latch_d;
      code_q      <= code_d;
      low_q       <= low_d;
      high_q      <= high_d;
      result_q    <= result_d;
      ones_q      <= ones_d;
      ones_low_q  <= ones_low_d;
      ones_high_q <= ones_high_d;
      ones_min_q  <= ones_min_d;
      ones_max_q  <= ones_max_d;
      pass_q      <= pass_d;
      count_q     <= count_d;
      range_q     <= range_d;
      noisy_q     <= noisy_d;
      trimmed_q   <= trimmed_d;
      codes_q     <= codes_d;
      run_q       <= run_i;
    end
  end

  assign codes_o      = codes_q;
  assign done_o       = (state_q == Done);
  assign range_fail_o = range_q;
  assign noisy_o      = noisy_q;

endmodule
