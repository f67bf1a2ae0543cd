// Self-checking testbench of tulbpsd_ctrl around the real-number model of the modulator.
`timescale 1ns / 1ps

module ctrl_bench;

  localparam real HALF_PERIOD_NS = 50.0;
  localparam int RESET_RISES = 4;
  localparam int VALID_RISES = 36;
  // en is caught by a two-stage synchroniser, so the outputs follow it late
  localparam int EN_LATENCY_RISES = 3;
  localparam logic [7:0] PATTERN = 8'b0001_0111;  // 1,1,1,0,1,0,0,0 from bit 0

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  wire model_dout;
  wire bit_i;
  wire res_rst_o;
  wire [1:0] dout_o;
  wire dvalid_o;

  integer failures = 0;
  integer decisions_file;

  // model decisions
  logic rise_decision, fall_decision;
  logic rise_known = 1'b0, fall_known = 1'b0;
  integer ones = 0, zeros = 0;
  integer model_checks = 0;

  // sequence timing
  logic tracking = 1'b0;
  integer rises = 0;
  logic en_low = 1'b0;
  integer rises_en_low = 0;

  // driven sequence
  logic use_pattern = 1'b0;
  logic pattern_bit = 1'b0;
  real pattern_delay_ns = 1.6;
  integer pattern_edges = 0;
  integer pattern_checks = 0;

  tulbpsd_model model (
      .clk(clk),
      .rst(res_rst_o),
      .dout(model_dout)
  );

  // the model delays its own dout by 1.6 ns, so it is wired straight through
  assign bit_i = use_pattern ? pattern_bit : model_dout;

  tulbpsd_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bit_i(bit_i),
      .res_rst_o(res_rst_o),
      .dout_o(dout_o),
      .dvalid_o(dvalid_o)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL %0.1f ns: %0s", $realtime, message);
  endtask

  // decision log, read from the model half a phase after each edge
  always @(clk) begin
    if ($realtime > 0.0) begin
      logic rising;
      rising = clk;
      #25;
      $fdisplay(decisions_file, "%0.1f %s %b", $realtime - 25.0, rising ? "rise" : "fall", model_dout);
      if (rising) begin
        rise_decision = model_dout;
        rise_known = !use_pattern;
      end else begin
        fall_decision = model_dout;
        fall_known = !use_pattern;
      end
      if (!res_rst_o && model_dout === 1'b1) ones = ones + 1;
      if (!res_rst_o && model_dout === 1'b0) zeros = zeros + 1;
    end
  end

  // sequence timing, 5 ns after each rising edge
  always @(posedge clk) begin
    if (tracking) rises = rises + 1;
    if (en_low) rises_en_low = rises_en_low + 1;
    #5;
    if (!rst_n && res_rst_o !== 1'b1) fail("res_rst_o low in reset");
    if (!rst_n && dvalid_o !== 1'b0) fail("dvalid_o high in reset");
    if (tracking) begin
      if (res_rst_o !== (rises < RESET_RISES))
        fail($sformatf("res_rst_o %b at rising edge %0d after release", res_rst_o, rises));
      if (dvalid_o !== (rises >= VALID_RISES))
        fail($sformatf("dvalid_o %b at rising edge %0d after release", dvalid_o, rises));
    end
    if (en_low && rises_en_low >= EN_LATENCY_RISES) begin
      if (res_rst_o !== 1'b1)
        fail($sformatf("res_rst_o %b at rising edge %0d with en low", res_rst_o, rises_en_low));
      if (dvalid_o !== 1'b0)
        fail($sformatf("dvalid_o %b at rising edge %0d with en low", dvalid_o, rises_en_low));
    end
  end

  // pairs against the model log: the previous rising edge's decision, then the falling edge's
  always @(posedge clk) begin
    #5;
    if (dvalid_o === 1'b1 && rise_known && fall_known) begin
      model_checks = model_checks + 1;
      if (dout_o !== {rise_decision, fall_decision})
        fail($sformatf("dout_o %b, model decided %b then %b", dout_o, rise_decision, fall_decision));
    end
  end

  // driven sequence: the decision of pattern edge n goes out pattern_delay_ns after it
  always @(clk) begin
    if ($realtime > 0.0 && use_pattern) begin
      pattern_bit <= #(pattern_delay_ns) PATTERN[pattern_edges % 8];
      pattern_edges = pattern_edges + 1;
    end
  end

  always @(posedge clk) begin
    integer edge_number;
    #5;
    edge_number = pattern_edges - 1;
    if (use_pattern && edge_number >= 2 && dvalid_o === 1'b1) begin
      logic [1:0] expected;
      expected = {PATTERN[(edge_number - 2) % 8], PATTERN[(edge_number - 1) % 8]};
      pattern_checks = pattern_checks + 1;
      if (dout_o !== expected)
        fail($sformatf("dout_o %b against %b, pattern edge %0d, DOUT %0.1f ns after the edge",
                       dout_o, expected, edge_number, pattern_delay_ns));
    end
  end

  task automatic release_at_next_rise();
    @(posedge clk);
    #20;
    rises = 0;
    tracking = 1'b1;
  endtask

  initial begin
    decisions_file = $fopen("decisions.log", "w");
    if (decisions_file == 0) begin
      $display("ctrl_bench: can't write decisions.log");
      $fatal(1);
    end

    // reset, then the model's own bitstream
    repeat (3) @(posedge clk);
    release_at_next_rise();
    rst_n = 1'b1;
    repeat (120) @(posedge clk);
    if (model_checks < 80) fail($sformatf("only %0d pairs checked against the model", model_checks));
    if (ones < 20 || zeros < 20) fail($sformatf("model gave %0d ones and %0d zeros", ones, zeros));

    // en low for six cycles restarts the sequence
    #20;
    tracking = 1'b0;
    rises_en_low = 0;
    en = 1'b0;
    en_low = 1'b1;
    repeat (6) @(posedge clk);
    #10;
    en_low = 1'b0;
    release_at_next_rise();
    en = 1'b1;
    model_checks = 0;
    repeat (60) @(posedge clk);
    if (model_checks < 20) fail($sformatf("only %0d pairs checked after the restart", model_checks));

    // the driven sequence at 1.6 ns, then at 0.6 ns (hold, ff_hot) and 3.0 ns (ss_cold)
    #10;
    use_pattern = 1'b1;
    repeat (32) @(posedge clk);
    #10 pattern_delay_ns = 0.6;
    repeat (32) @(posedge clk);
    #10 pattern_delay_ns = 3.0;
    repeat (32) @(posedge clk);
    #10;
    if (pattern_checks < 90) fail($sformatf("only %0d pairs checked against the pattern", pattern_checks));

    // a second reset through rst_n, with the pattern still driven
    #10 rst_n = 1'b0;
    tracking = 1'b0;
    repeat (3) @(posedge clk);
    release_at_next_rise();
    rst_n = 1'b1;
    repeat (45) @(posedge clk);
    #10;

    $fclose(decisions_file);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
