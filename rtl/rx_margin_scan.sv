`timescale 1ns / 1ps

// Voltage margin scan in mission: the four offset codes step together by a signed delta from
// their trimmed values, from a first to a last delta at a given stride, while the PRBS
// checker counts errors. Each step restarts the checker, lets the lane settle, counts a fixed
// number of words and holds its result (delta, errors, lock, and the latches whose code
// saturated at an end of its range) until the host toggles the next bit. The trimmed codes
// are on the lane between steps and after the scan, which ends by restarting the checker.
module rx_margin_scan #(
  parameter int unsigned SettleWords = 8,
  parameter int unsigned CountWords  = 64
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        mission_i,
  input  logic        enable_i,
  input  logic        next_i,
  input  logic [6:0]  first_i,
  input  logic [6:0]  last_i,
  input  logic [3:0]  stride_i,
  input  logic [23:0] trimmed_i,
  input  logic        chk_valid_i,
  input  logic        chk_locked_i,
  input  logic [31:0] chk_count_i,
  output logic        chk_restart_o,
  output logic        chk_clear_o,
  output logic        chk_count_en_o,
  output logic [23:0] codes_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        ready_o,
  output logic [6:0]  index_o,
  output logic [6:0]  delta_o,
  output logic [3:0]  saturated_o,
  output logic [15:0] errors_o,
  output logic        locked_o
);

  localparam int unsigned CountWidth = $clog2(SettleWords + CountWords + 1);

  localparam logic signed [7:0] CodeMin = -8'sd32;
  localparam logic signed [7:0] CodeMax = 8'sd31;

  typedef enum logic [2:0] {
    Idle,
    Start,
    Settle,
    Count,
    Judge,
    Ready,
    Restore,
    Done
  } state_e;

  state_e                state_q, state_d;
  logic signed [6:0]     delta_q, delta_d;
  logic [6:0]            index_q, index_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic [31:0]           base_q, base_d;
  logic                  next_seen_q, next_seen_d, ready_q, ready_d;
  logic signed [6:0]     held_delta_q, held_delta_d;
  logic [3:0]            held_saturated_q, held_saturated_d;
  logic [15:0]           held_errors_q, held_errors_d;
  logic                  held_locked_q, held_locked_d;
  logic [23:0]           codes_q, codes_d;

  // codes of this step, clamped to the code range
  logic [23:0] shifted;
  logic [3:0]  saturated;

  for (genvar j = 0; j < 4; j++) begin : gen_shift
    logic signed [7:0] sum;

    assign sum          = 8'(signed'(trimmed_i[j*6 +: 6])) + 8'(delta_q);
    assign saturated[j] = (sum > CodeMax) || (sum < CodeMin);
    assign shifted[j*6 +: 6] = (sum > CodeMax) ? CodeMax[5:0] :
                               (sum < CodeMin) ? CodeMin[5:0] : sum[5:0];
  end

  // next delta, and whether this step was the last
  logic              ascending, last_step;
  logic [3:0]        stride;
  logic signed [7:0] up_delta, down_delta, next_delta;
  logic [31:0]       difference;

  // both directions in parallel, so the direction only selects
  assign ascending  = signed'(last_i) >= signed'(first_i);
  assign stride     = (stride_i == '0) ? 4'd1 : stride_i;
  assign up_delta   = 8'(delta_q) + 8'(stride);
  assign down_delta = 8'(delta_q) - 8'(stride);
  assign next_delta = ascending ? up_delta : down_delta;
  assign last_step  = ascending ? (up_delta > 8'(signed'(last_i))) :
                                  (down_delta < 8'(signed'(last_i)));
  assign difference = chk_count_i - base_q;

  always_comb begin
    state_d          = state_q;
    delta_d          = delta_q;
    index_d          = index_q;
    count_d          = count_q;
    base_d           = base_q;
    next_seen_d      = next_seen_q;
    ready_d          = ready_q;
    held_delta_d     = held_delta_q;
    held_saturated_d = held_saturated_q;
    held_errors_d    = held_errors_q;
    held_locked_d    = held_locked_q;
    chk_restart_o    = 1'b0;
    chk_clear_o      = 1'b0;

    unique case (state_q)
      Idle: begin
        if (enable_i && mission_i) begin
          state_d     = Start;
          delta_d     = first_i;
          index_d     = '0;
          ready_d     = 1'b0;
          next_seen_d = next_i;
          chk_clear_o = 1'b1;
        end
      end

      Start: begin
        chk_restart_o = 1'b1;
        count_d       = '0;
        state_d       = Settle;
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
            // the checker counts the next word in this cycle, so the step is held now
            held_delta_d     = delta_q;
            held_saturated_d = saturated;
            held_errors_d    = (difference > 32'hffff) ? 16'hffff : difference[15:0];
            held_locked_d    = chk_locked_i;
            state_d          = Judge;
          end else begin
            count_d = count_q + 1'b1;
          end
        end
      end

      Judge: begin
        ready_d = 1'b1;
        state_d = Ready;
      end

      Ready: begin
        if (next_i != next_seen_q) begin
          next_seen_d = next_i;
          ready_d     = 1'b0;
          count_d     = '0;
          if (last_step) begin
            state_d = Restore;
          end else begin
            delta_d = next_delta[6:0];
            index_d = index_q + 1'b1;
            state_d = Start;
          end
        end
      end

      Restore: begin
        // words decided at the last step's codes drain before the checker restarts
        if (chk_valid_i) begin
          if (count_q == CountWidth'(SettleWords - 1)) begin
            chk_restart_o = 1'b1;
            chk_clear_o   = 1'b1;
            state_d       = Done;
          end else begin
            count_d = count_q + 1'b1;
          end
        end
      end

      default: begin
        // Done holds the last result until the enable bit is cleared
        if (!enable_i) begin
          state_d = Idle;
        end
      end
    endcase

    if (!enable_i && state_q != Idle && state_q != Restore && state_q != Done) begin
      state_d = Restore;
      ready_d = 1'b0;
      count_d = '0;
    end

    if (!mission_i) begin
      state_d = Idle;
      ready_d = 1'b0;
    end
  end

  // the lane sees shifted codes only while a step settles and counts
  always_comb begin
    codes_d = trimmed_i;
    if (state_d == Start || state_d == Settle || state_d == Count || state_d == Judge) begin
      codes_d = shifted;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Idle;
      delta_q          <= '0;
      index_q          <= '0;
      count_q          <= '0;
      base_q           <= '0;
      next_seen_q      <= 1'b0;
      ready_q          <= 1'b0;
      held_delta_q     <= '0;
      held_saturated_q <= '0;
      held_errors_q    <= '0;
      held_locked_q    <= 1'b0;
      codes_q          <= '0;
    end else begin
      state_q          <= state_d;
      delta_q          <= delta_d;
      index_q          <= index_d;
      count_q          <= count_d;
      base_q           <= base_d;
      next_seen_q      <= next_seen_d;
      ready_q          <= ready_d;
      held_delta_q     <= held_delta_d;
      held_saturated_q <= held_saturated_d;
      held_errors_q    <= held_errors_d;
      held_locked_q    <= held_locked_d;
      codes_q          <= codes_d;
    end
  end

  assign chk_count_en_o = (state_q == Settle) || (state_q == Count) || (state_q == Judge);
  assign codes_o        = codes_q;
  assign busy_o         = (state_q != Idle) && (state_q != Done);
  assign done_o         = (state_q == Done);
  assign ready_o        = ready_q;
  assign index_o        = index_q;
  assign delta_o        = held_delta_q;
  assign saturated_o    = held_saturated_q;
  assign errors_o       = held_errors_q;
  assign locked_o       = held_locked_q;

endmodule
