`timescale 1ns / 1ps

// Register block on the host's pclk with an APB-style bus (no wait states, no errors). The
// control bits reach the data clock through two-flop synchronisers, since each is a level the
// host changes rarely and on its own. Status, codes and the error count come back as one
// snapshot through a handshake, so a read never mixes fields of different moments, and the
// margin-scan control and step result cross the same way in their own snapshots. The
// watchdog runs here because pclk keeps running when the lane's clk200 does not.
module rx_regs #(
  parameter int unsigned ScanWords = 64
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  input  logic        clk_data_i,
  input  logic        rst_data_ni,
  output logic        run_o,
  output logic        prbs15_o,
  output logic        host_ready_o,
  output logic        loopback_o,
  input  logic [2:0]  state_i,
  input  logic        locked_i,
  input  logic [11:0] flags_i,
  input  logic [23:0] codes_i,
  input  logic [4:0]  h1_i,
  input  logic [4:0]  h1_first_i,
  input  logic [4:0]  h1_last_i,
  input  logic [31:0] errors_i,

  output logic        scan_enable_o,
  output logic        scan_next_o,
  output logic [6:0]  scan_first_o,
  output logic [6:0]  scan_last_o,
  output logic [3:0]  scan_stride_o,
  input  logic        scan_busy_i,
  input  logic        scan_done_i,
  input  logic        scan_ready_i,
  input  logic [6:0]  scan_index_i,
  input  logic [6:0]  scan_delta_i,
  input  logic [3:0]  scan_saturated_i,
  input  logic [15:0] scan_errors_i,
  input  logic        scan_locked_i,

  output logic        done_o,
  output logic        irq_o
);

  localparam logic [7:0] AddrControl = 8'h00;
  localparam logic [7:0] AddrStatus  = 8'h04;
  localparam logic [7:0] AddrFlags   = 8'h08;
  localparam logic [7:0] AddrCodes   = 8'h0c;
  localparam logic [7:0] AddrH1      = 8'h10;
  localparam logic [7:0] AddrErrors  = 8'h14;
  localparam logic [7:0] AddrMargin  = 8'h18;
  localparam logic [7:0] AddrStep    = 8'h1c;
  localparam logic [7:0] AddrStepErr = 8'h20;

  localparam logic [2:0] StateMission = 3'd5;
  localparam logic [2:0] StateFailed  = 3'd6;

  localparam int unsigned StatusWidth = 3 + 1 + 12 + 24 + 5 + 5 + 5 + 32;
  localparam int unsigned MarginWidth = 1 + 1 + 7 + 7 + 4;
  localparam int unsigned StepWidth   = 1 + 1 + 1 + 7 + 7 + 4 + 16 + 1;

  // control register
  logic [3:0] control_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q <= '0;
    end else if (psel_i && penable_i && pwrite_i && paddr_i == AddrControl) begin
      control_q <= pwdata_i[3:0];
    end
  end

  // margin-scan control, to the data clock as one snapshot
  logic [MarginWidth-1:0] margin_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      margin_q <= '0;
    end else if (psel_i && penable_i && pwrite_i && paddr_i == AddrMargin) begin
      margin_q <= {pwdata_i[27:24], pwdata_i[22:16], pwdata_i[14:8], pwdata_i[1:0]};
    end
  end

  rx_cdc_bus #(
    .Width (MarginWidth)
  ) u_margin_cdc (
    .src_clk_i  (clk_i),
    .src_rst_ni (rst_ni),
    .src_data_i (margin_q),
    .dst_clk_i  (clk_data_i),
    .dst_rst_ni (rst_data_ni),
    .dst_data_o ({scan_stride_o, scan_last_o, scan_first_o, scan_next_o, scan_enable_o})
  );

  rx_sync u_run_sync (
    .clk_i  (clk_data_i),
    .rst_ni (rst_data_ni),
    .d_i    (control_q[0]),
    .q_o    (run_o)
  );

  rx_sync u_prbs15_sync (
    .clk_i  (clk_data_i),
    .rst_ni (rst_data_ni),
    .d_i    (control_q[1]),
    .q_o    (prbs15_o)
  );

  rx_sync u_host_sync (
    .clk_i  (clk_data_i),
    .rst_ni (rst_data_ni),
    .d_i    (control_q[2]),
    .q_o    (host_ready_o)
  );

  rx_sync u_loopback_sync (
    .clk_i  (clk_data_i),
    .rst_ni (rst_data_ni),
    .d_i    (control_q[3]),
    .q_o    (loopback_o)
  );

  // status snapshot from the data clock
  logic [StatusWidth-1:0] status;
  logic [2:0]             state;
  logic                   locked;
  logic [11:0]            flags;
  logic [23:0]            codes;
  logic [4:0]             h1, h1_first, h1_last;
  logic [31:0]            errors;

  rx_cdc_bus #(
    .Width (StatusWidth)
  ) u_status_cdc (
    .src_clk_i  (clk_data_i),
    .src_rst_ni (rst_data_ni),
    .src_data_i ({state_i, locked_i, flags_i, codes_i, h1_i, h1_first_i, h1_last_i, errors_i}),
    .dst_clk_i  (clk_i),
    .dst_rst_ni (rst_ni),
    .dst_data_o (status)
  );

  assign {state, locked, flags, codes, h1, h1_first, h1_last, errors} = status;

  // margin-scan step result from the data clock
  logic [StepWidth-1:0] step;
  logic                 scan_busy, scan_done, scan_ready, scan_locked;
  logic [6:0]           scan_index, scan_delta;
  logic [3:0]           scan_saturated;
  logic [15:0]          scan_errors;

  rx_cdc_bus #(
    .Width (StepWidth)
  ) u_step_cdc (
    .src_clk_i  (clk_data_i),
    .src_rst_ni (rst_data_ni),
    .src_data_i ({scan_busy_i, scan_done_i, scan_ready_i, scan_index_i, scan_delta_i,
                  scan_saturated_i, scan_errors_i, scan_locked_i}),
    .dst_clk_i  (clk_i),
    .dst_rst_ni (rst_ni),
    .dst_data_o (step)
  );

  assign {scan_busy, scan_done, scan_ready, scan_index, scan_delta, scan_saturated, scan_errors,
          scan_locked} = step;

  // data clock watchdog
  logic clock_missing;

  rx_watchdog u_watchdog (
    .clk_data_i  (clk_data_i),
    .rst_data_ni (rst_data_ni),
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .missing_o   (clock_missing)
  );

  // read mux
  logic done, failed;

  assign done   = (state == StateMission);
  assign failed = (state == StateFailed);

  always_comb begin
    prdata_o = '0;
    if (psel_i) begin
      unique case (paddr_i)
        AddrControl: prdata_o = {28'b0, control_q};
        AddrStatus:  prdata_o = {23'b0, clock_missing, 1'b0, locked, failed, done, 1'b0, state};
        AddrFlags:   prdata_o = {15'b0, clock_missing, 3'b0, flags[11:3], 1'b0, flags[2:0]};
        AddrCodes:   prdata_o = {2'b0, codes[23:18], 2'b0, codes[17:12], 2'b0, codes[11:6],
                                 2'b0, codes[5:0]};
        AddrH1:      prdata_o = {11'b0, h1_last, 3'b0, h1_first, 3'b0, h1};
        AddrErrors:  prdata_o = errors;
        AddrMargin:  prdata_o = {4'b0, margin_q[19:16], 1'b0, margin_q[15:9], 1'b0, margin_q[8:2],
                                 6'b0, margin_q[1:0]};
        AddrStep:    prdata_o = {9'b0, scan_delta, scan_saturated, scan_locked, scan_done,
                                 scan_busy, scan_ready, 1'b0, scan_index};
        AddrStepErr: prdata_o = {16'(ScanWords), scan_errors};
        default:     prdata_o = '0;
      endcase
    end
  end

  assign pready_o  = 1'b1;
  assign pslverr_o = 1'b0;
  assign done_o    = done;
  assign irq_o     = (|flags) || clock_missing;

endmodule
