`timescale 1ns / 1ps

// Sweep of the h1 code from 0 to 31 with the PRBS checker counting errors at each code. Every
// code restarts the checker, waits for the lane and the lock to settle, then counts a fixed
// number of words. The error count is cleared when the search starts, so a count that
// saturated before it cannot hide errors. A code is error-free when the count did not move and the checker is
// locked at the end, so a code that never locked counts as errored. The result is the centre
// of the longest error-free run, rounded down (15 when all 32 codes are error-free), or a
// flag when there is no error-free code.
module rx_h1_search #(
  parameter int unsigned SettleWords = 8,
  parameter int unsigned CountWords  = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic        clear_i,
  input  logic        chk_valid_i,
  input  logic        chk_locked_i,
  input  logic [31:0] chk_count_i,
  output logic        chk_restart_o,
  output logic        chk_clear_o,
  output logic [4:0]  h1_o,
  output logic        done_o,
  output logic        none_o,
  output logic [4:0]  first_o,
  output logic [4:0]  last_o
);

  localparam int unsigned CountWidth = $clog2(SettleWords + CountWords + 1);

  typedef enum logic [2:0] {
    Idle,
    Start,
    Settle,
    Count,
    Judge,
    Done
  } state_e;

  state_e                state_q, state_d;
  logic [4:0]            code_q, code_d, h1_q, h1_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic [31:0]           base_q, base_d;
  logic [5:0]            run_length_q, run_length_d, best_length_q, best_length_d;
  logic [4:0]            run_start_q, run_start_d, best_start_q, best_start_d;
  logic                  none_q, none_d, clean_q, clean_d, run_q, restart, clear;
  logic [5:0]            new_length;
  logic [4:0]            centre;

  always_comb begin
    state_d       = state_q;
    code_d        = code_q;
    h1_d          = h1_q;
    count_d       = count_q;
    base_d        = base_q;
    run_length_d  = run_length_q;
    run_start_d   = run_start_q;
    best_length_d = best_length_q;
    best_start_d  = best_start_q;
    none_d        = none_q;
    clean_d       = clean_q;
    restart       = 1'b0;
    clear         = 1'b0;
    new_length    = '0;
    centre        = '0;

    unique case (state_q)
      Idle: begin
        if (run_i && !run_q) begin
          state_d = Start;
          clear   = 1'b1;
          code_d  = '0;
        end
      end

      Start: begin
        h1_d    = code_q;
        restart = 1'b1;
        count_d = '0;
        state_d = Settle;
      end

      Settle: begin
        if (chk_valid_i) begin
          if (count_q == CountWidth'(SettleWords - 1)) begin
            base_d  = chk_count_i;
            count_d = '0;
            state_d = Count;
          end else begin
            count_d = count_q + 1'b1;
          end
        end
      end

      Count: begin
        if (chk_valid_i) begin
          if (count_q == CountWidth'(CountWords - 1)) begin
            // the checker counts the next word in this cycle, so the code is judged now
            clean_d = (chk_count_i == base_q) && chk_locked_i;
            state_d = Judge;
          end else begin
            count_d = count_q + 1'b1;
          end
        end
      end

      Judge: begin
        if (clean_q) begin
          new_length   = run_length_q + 1'b1;
          run_length_d = new_length;
          if (run_length_q == '0) begin
            run_start_d = code_q;
          end
          if (new_length > best_length_q) begin
            best_length_d = new_length;
            best_start_d  = (run_length_q == '0) ? code_q : run_start_q;
          end
        end else begin
          run_length_d = '0;
        end

        if (code_q == 5'd31) begin
          state_d = Done;
          if (best_length_d == '0) begin
            none_d = 1'b1;
            h1_d   = '0;
          end else begin
            centre = best_start_d + 5'((best_length_d - 1'b1) >> 1);
            h1_d   = centre;
          end
        end else begin
          code_d  = code_q + 1'b1;
          state_d = Start;
        end
      end

      default: begin
        // Done holds the result until the next run
      end
    endcase

    if (!run_i) begin
      state_d = Idle;
    end

    // a new search or a new training drops the last result
    if (clear || clear_i) begin
      h1_d          = '0;
      run_length_d  = '0;
      run_start_d   = '0;
      best_length_d = '0;
      best_start_d  = '0;
      none_d        = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Idle;
      code_q        <= '0;
      h1_q          <= '0;
      count_q       <= '0;
      base_q        <= '0;
      run_length_q  <= '0;
      run_start_q   <= '0;
      best_length_q <= '0;
      best_start_q  <= '0;
      none_q        <= 1'b0;
      clean_q       <= 1'b0;
      run_q         <= 1'b0;
    end else begin
      state_q       <= state_d;
      code_q        <= code_d;
      h1_q          <= h1_d;
      count_q       <= count_d;
      base_q        <= base_d;
      run_length_q  <= run_length_d;
      run_start_q   <= run_start_d;
      best_length_q <= best_length_d;
      best_start_q  <= best_start_d;
      none_q        <= none_d;
      clean_q       <= clean_d;
      run_q         <= run_i;
    end
  end

  assign chk_restart_o = restart;
  assign chk_clear_o   = clear;
  assign h1_o          = h1_q;
  assign done_o        = (state_q == Done);
  assign none_o        = none_q;
  assign first_o       = best_start_q;
  assign last_o        = (best_length_q == '0) ? '0 : 5'(best_start_q + best_length_q - 1'b1);

endmodule
