// tulbpsd_ctrl: reset sequencing and output pairing for the tulbpsd modulator.
// After rst_n rises (and while en is high) it holds the resonators in reset
// (res_rst_o) for 4 CLK cycles, lets the loop settle for 32 more, then raises
// dvalid_o. The modulator decides once each CLK half period; DOUT is captured
// on both CLK edges, half a period after each decision, and each rising edge
// presents the pair as dout_o[1:0], dout_o[1] being the earlier decision.
`timescale 1ns / 1ps

module tulbpsd_ctrl (
    input  logic       clk,        // 10 MHz bench clock CLK
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       en,         // run enable; low restarts the sequence
    input  logic       bit_i,      // DOUT of the macro
    output logic       res_rst_o,  // to the macro's RST, active high
    output logic [1:0] dout_o,     // [1] earlier decision, [0] later one
    output logic       dvalid_o    // dout_o holds settled decisions
);

  localparam int unsigned RESET_CYCLES = 4;
  localparam int unsigned SETTLE_CYCLES = 32;
  localparam int unsigned LAST = RESET_CYCLES + SETTLE_CYCLES;
  // the two synchroniser cycles count as the first two reset cycles
  localparam int unsigned SYNC_CYCLES = 2;

  // rst_n is asserted at once and released on a rising edge, two stages late.
  // en passes the same two stages, because it is asynchronous and so that a
  // restart by en runs the same 4 + 32 cycles as a release of rst_n.
  logic [SYNC_CYCLES-1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_q <= '0;
    else        sync_q <= {sync_q[SYNC_CYCLES-2:0], en};
  end
  wire run = sync_q[SYNC_CYCLES-1];

  // cycles since release, held at LAST
  logic [5:0] count_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                count_q <= '0;
    else if (!run)             count_q <= '0;
    else if (count_q != LAST[5:0] - SYNC_CYCLES[5:0]) count_q <= count_q + 6'd1;
  end

  // registered so that RST never glitches; falls on the 4th rising edge after rst_n
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      res_rst_o <= 1'b1;
      dvalid_o  <= 1'b0;
    end else begin
      res_rst_o <= !(run && count_q >= RESET_CYCLES[5:0] - SYNC_CYCLES[5:0] - 6'd1);
      dvalid_o  <= run && count_q == LAST[5:0] - SYNC_CYCLES[5:0] - 6'd1
                   || run && dvalid_o;
    end
  end

  // DOUT changes 0.6 to 3.0 ns after each CLK edge in the modulator runs, and
  // earlier at ff and -40 C; each decision is taken on the opposite edge, half a
  // period later
  logic early_q;                  // decision of the rising-edge phase, caught on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early_q <= 1'b0;
    else        early_q <= bit_i;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dout_o <= 2'b00;
    else        dout_o <= {early_q, bit_i};
  end

endmodule
