`timescale 1ns / 1ps

// Missing data clock detector. A beat that toggles every BeatCycles edges of the word clock
// (clk200 divided by two) is synchronised into pclk, and its transitions are counted over a
// window of WindowCycles pclk cycles; fewer than MinBeats transitions in a window flags the
// data clock as missing. The beat must toggle slower than half the pclk rate, so pclk must be
// faster than 2 x 100 MHz / BeatCycles (6.25 MHz with the default).
module rx_watchdog #(
  parameter int unsigned BeatCycles   = 32,
  parameter int unsigned WindowCycles = 1024,
  parameter int unsigned MinBeats     = 8
) (
  input  logic clk_data_i,
  input  logic rst_data_ni,
  input  logic clk_i,
  input  logic rst_ni,
  output logic missing_o
);

  localparam int unsigned BeatWidth   = $clog2(BeatCycles);
  localparam int unsigned WindowWidth = $clog2(WindowCycles);
  localparam int unsigned EdgeWidth   = $clog2(WindowCycles + 1);

  // beat on the data clock
  logic [BeatWidth-1:0] divider_q;
  logic                 beat_q;

  always_ff @(posedge clk_data_i or negedge rst_data_ni) begin
    if (!rst_data_ni) begin
      divider_q <= '0;
      beat_q    <= 1'b0;
    end else begin
      divider_q <= divider_q + 1'b1;
      if (divider_q == BeatWidth'(BeatCycles - 1)) begin
        beat_q <= ~beat_q;
      end
    end
  end

  // transitions counted on pclk
  logic                   beat_sync, beat_last_q, missing_q;
  logic [WindowWidth-1:0] window_q;
  logic [EdgeWidth-1:0]   edges_q;

  rx_sync u_beat_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (beat_q),
    .q_o    (beat_sync)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      beat_last_q <= 1'b0;
      window_q    <= '0;
      edges_q     <= '0;
      missing_q   <= 1'b0;
    end else begin
      beat_last_q <= beat_sync;
      window_q    <= window_q + 1'b1;
      if (window_q == WindowWidth'(WindowCycles - 1)) begin
        missing_q <= (edges_q < EdgeWidth'(MinBeats));
        edges_q   <= '0;
      end else if (beat_sync != beat_last_q) begin
        edges_q <= edges_q + 1'b1;
      end
    end
  end

  assign missing_o = missing_q;

endmodule
