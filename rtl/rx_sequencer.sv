`timescale 1ns / 1ps

// Start-up sequence of the receiver: bias wait, offset calibration with the CTLE outputs
// shorted, a wait for the host to report that it sends PRBS, the h1 search, then mission.
// Each training state counts words and stops in Failed with its own flag when it runs past
// its time-out, and a flag raised by the calibration or the search stops it too. Clearing
// the run bit returns it to Idle from any state; the lane's clock divider is never touched.
// Mission errors count from the first lock, and again from the first lock after a margin scan.
module rx_sequencer #(
  parameter int unsigned BiasWords          = 256,
  parameter int unsigned CalTimeoutWords    = 2048,
  parameter int unsigned HostTimeoutWords   = 8192,
  parameter int unsigned SearchTimeoutWords = 2048
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       word_valid_i,
  input  logic       run_i,
  input  logic       host_ready_i,
  input  logic       cal_done_i,
  input  logic       cal_fail_i,
  input  logic       search_done_i,
  input  logic       search_fail_i,
  input  logic       chk_locked_i,
  input  logic       scan_busy_i,
  output logic [2:0] state_o,
  output logic       start_o,
  output logic       cal_run_o,
  output logic       search_run_o,
  output logic       mission_o,
  output logic       mission_restart_o,
  output logic       mission_count_o,
  output logic       cal_o,
  output logic       calb_o,
  output logic [2:0] timeout_o
);

  localparam int unsigned LongestA   = (BiasWords > CalTimeoutWords) ? BiasWords : CalTimeoutWords;
  localparam int unsigned LongestB   = (HostTimeoutWords > SearchTimeoutWords) ?
                                       HostTimeoutWords : SearchTimeoutWords;
  localparam int unsigned TimerWidth = $clog2(((LongestA > LongestB) ? LongestA : LongestB) + 1);

  typedef enum logic [2:0] {
    Idle    = 3'd0,
    Bias    = 3'd1,
    Cal     = 3'd2,
    Host    = 3'd3,
    Search  = 3'd4,
    Mission = 3'd5,
    Failed  = 3'd6
  } state_e;

  state_e                state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [2:0]            timeout_q, timeout_d;
  logic                  counting_q, counting_d;
  logic                  cal_q, calb_q;
  logic                  expired;

  always_comb begin
    unique case (state_q)
      Bias:    expired = timer_q == TimerWidth'(BiasWords);
      Cal:     expired = timer_q == TimerWidth'(CalTimeoutWords);
      Host:    expired = timer_q == TimerWidth'(HostTimeoutWords);
      Search:  expired = timer_q == TimerWidth'(SearchTimeoutWords);
      default: expired = 1'b0;
    endcase
  end

  always_comb begin
    state_d    = state_q;
    timeout_d  = timeout_q;
    counting_d = counting_q;
    timer_d    = (word_valid_i && !expired) ? timer_q + 1'b1 : timer_q;

    unique case (state_q)
      Idle: begin
        if (run_i) begin
          state_d   = Bias;
          timeout_d = '0;
        end
      end

      Bias: begin
        if (expired) begin
          state_d = Cal;
        end
      end

      Cal: begin
        if (cal_done_i && cal_fail_i) begin
          state_d = Failed;
        end else if (cal_done_i) begin
          state_d = Host;
        end else if (expired) begin
          timeout_d[0] = 1'b1;
          state_d      = Failed;
        end
      end

      Host: begin
        if (host_ready_i) begin
          state_d = Search;
        end else if (expired) begin
          timeout_d[1] = 1'b1;
          state_d      = Failed;
        end
      end

      Search: begin
        if (search_done_i && search_fail_i) begin
          state_d = Failed;
        end else if (search_done_i) begin
          state_d    = Mission;
          counting_d = 1'b0;
        end else if (expired) begin
          timeout_d[2] = 1'b1;
          state_d      = Failed;
        end
      end

      Mission: begin
        // count errors from the first lock at the chosen code
        if (scan_busy_i) begin
          counting_d = 1'b0;
        end else if (chk_locked_i) begin
          counting_d = 1'b1;
        end
      end

      default: begin
        // Failed holds its flags until the run bit is cleared
      end
    endcase

    if (!run_i) begin
      state_d    = Idle;
      counting_d = 1'b0;
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Idle;
      timer_q    <= '0;
      timeout_q  <= '0;
      counting_q <= 1'b0;
      cal_q      <= 1'b0;
      calb_q     <= 1'b1;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      timeout_q  <= timeout_d;
      counting_q <= counting_d;
      cal_q      <= (state_d == Cal);
      calb_q     <= (state_d != Cal);
    end
  end

  assign state_o           = state_q;
  assign start_o           = (state_q == Idle) && run_i;
  assign cal_run_o         = (state_q == Cal);
  assign search_run_o      = (state_q == Search);
  assign mission_o         = (state_q == Mission);
  assign mission_restart_o = (state_q == Search) && (state_d == Mission);
  assign mission_count_o   = counting_q;
  assign cal_o             = cal_q;
  assign calb_o            = calb_q;
  assign timeout_o         = timeout_q;

endmodule
