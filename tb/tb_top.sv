`timescale 1ns / 100fs

// Testbench top: rx_ctrl clocked either by the bench's clk200 or by a behavioural model of the
// lane's divide-by-8, which only power-on reset clears
module tb_top (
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

  input  logic        bench_clk200,
  input  logic        ck1600,
  input  logic        por_n,
  input  logic        use_divider,

  input  logic [7:0]  d_even,
  input  logic [7:0]  d_odd,
  output logic [5:0]  off_ep,
  output logic [5:0]  off_en,
  output logic [5:0]  off_op,
  output logic [5:0]  off_on,
  output logic [4:0]  h1,
  output logic        cal,
  output logic        calb,
  output logic        done,
  output logic        irq
);

  logic [2:0] divider_q;
  logic       clk200;

  always_ff @(posedge ck1600 or negedge por_n) begin
    if (!por_n) begin
      divider_q <= '0;
    end else begin
      divider_q <= divider_q + 1'b1;
    end
  end

  assign clk200 = use_divider ? divider_q[2] : bench_clk200;

  rx_ctrl u_ctrl (
    .pclk    (pclk),
    .prst_n  (prst_n),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .clk200  (clk200),
    .d_even  (d_even),
    .d_odd   (d_odd),
    .off_ep  (off_ep),
    .off_en  (off_en),
    .off_op  (off_op),
    .off_on  (off_on),
    .h1      (h1),
    .cal     (cal),
    .calb    (calb),
    .done    (done),
    .irq     (irq)
  );

endmodule
