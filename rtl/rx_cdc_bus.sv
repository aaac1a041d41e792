`timescale 1ns / 1ps

// Multi-bit crossing by a toggle handshake. The source captures its input into a holding
// register and toggles a request, which the destination synchronises before it copies the
// held value; the held value cannot change until the acknowledge has come back through its
// own synchroniser. The source launches a new snapshot as soon as the last one is
// acknowledged, so the destination always holds a recent, self-consistent copy.
module rx_cdc_bus #(
  parameter int unsigned Width = 8
) (
  input  logic             src_clk_i,
  input  logic             src_rst_ni,
  input  logic [Width-1:0] src_data_i,

  input  logic             dst_clk_i,
  input  logic             dst_rst_ni,
  output logic [Width-1:0] dst_data_o
);

  logic             req_q, ack_src;
  logic [Width-1:0] hold_q;

  logic             req_dst, seen_q;
  logic [Width-1:0] data_q;

  // source side
  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      req_q  <= 1'b0;
      hold_q <= '0;
    end else if (ack_src == req_q) begin
      req_q  <= ~req_q;
      hold_q <= src_data_i;
    end
  end

  rx_sync u_ack_sync (
    .clk_i  (src_clk_i),
    .rst_ni (src_rst_ni),
    .d_i    (seen_q),
    .q_o    (ack_src)
  );

  // destination side
  rx_sync u_req_sync (
    .clk_i  (dst_clk_i),
    .rst_ni (dst_rst_ni),
    .d_i    (req_q),
    .q_o    (req_dst)
  );

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      seen_q <= 1'b0;
      data_q <= '0;
    end else if (req_dst != seen_q) begin
      seen_q <= req_dst;
      data_q <= hold_q;
    end
  end

  assign dst_data_o = data_q;

endmodule
