// Wake, fast-charge and band controller of the Gurneyband driver.
`timescale 1ns / 1ps

module gb_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic band,     // 0 S state, 1 X state
    output logic bias_en,
    output logic fc,
    output logic drv_hi,
    output logic xband,
    output logic rdy
);

  localparam int FAST_CYCLES  = 3;
  localparam int READY_CYCLES = 8;

  logic       reset_meta;
  logic       reset_sync_n;
  logic       en_q;
  logic       gate_enable;
  logic       gated_clk;
  logic       band_q;
  logic [3:0] count;

  // EN REGISTER
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) en_q <= 1'b0;
    else en_q <= en;
  end

  // CLOCK GATE
  // The gate stays open while awake, so the edge that sees en low still
  // reaches the state registers. It also stays open until the reset
  // synchroniser has released, which needs two edges.
  assign gate_enable = en_q | bias_en | ~reset_sync_n;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(gate_enable)
  );

  // RESET SYNCHRONISER
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // WAKE SEQUENCE
  // Outputs come straight from flops so the analog controls never glitch.
  always_ff @(posedge gated_clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      bias_en <= 1'b0;
      fc      <= 1'b0;
      rdy     <= 1'b0;
      band_q  <= 1'b0;
      count   <= '0;
    end else if (!en_q) begin
      bias_en <= 1'b0;
      fc      <= 1'b0;
      rdy     <= 1'b0;
      count   <= '0;
    end else if (!bias_en || band != band_q) begin
      // wake, or a band change that moves the driver current
      bias_en <= 1'b1;
      fc      <= 1'b1;
      rdy     <= 1'b0;
      band_q  <= band;
      count   <= 4'd1;
    end else begin
      if (count != READY_CYCLES) count <= count + 4'd1;
      fc  <= count < FAST_CYCLES;
      rdy <= count == READY_CYCLES;
    end
  end

  // BAND SELECT
  // Asleep, band passes without a register so the switches settle before
  // the next wake and the band costs no clock power.
  assign xband  = reset_sync_n & (bias_en ? band_q : band);
  assign drv_hi = xband;

endmodule
