// Reset test of tulbpsd_ctrl: counts output bits that are X or Z at the checked instants.
`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD_NS = 50.0;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic bit_i = 1'b0;
  wire res_rst_o;
  wire [1:0] dout_o;
  wire dvalid_o;

  integer unknown_outputs = 0;
  integer checks = 0;
  integer seed = 7;

  tulbpsd_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bit_i(bit_i),
      .res_rst_o(res_rst_o),
      .dout_o(dout_o),
      .dvalid_o(dvalid_o)
  );

  always begin
    #(HALF_PERIOD_NS);
    if (clock_running) clk = ~clk;
  end

  // DOUT changes 1.6 ns after every edge, from a fixed-seed sequence
  always @(clk) begin
    if (clock_running) bit_i <= #1.6 $random(seed);
  end

  task automatic check(input string where);
    logic [3:0] outputs;
    outputs = {res_rst_o, dout_o, dvalid_o};
    checks = checks + 1;
    for (int i = 0; i < 4; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs = unknown_outputs + 1;
    end
    if ($isunknown(outputs))
      $display("%0.1f ns, %0s: res_rst_o %b dout_o %b dvalid_o %b",
               $realtime, where, res_rst_o, dout_o, dvalid_o);
  endtask

  // just after and just before every edge while the clock runs
  always @(clk) begin
    if (clock_running) begin
      #5 check("after edge");
      #40 check("before edge");
    end
  end

  initial begin
    // power-up reset with the clock stopped, so that a register without a
    // reset is still X when it is read
    #1 rst_n = 1'b0;
    #4 check("reset, no clock");
    #20 check("reset, no clock");
    #20 rst_n = 1'b1;
    #2 check("released, no clock");

    // the first edge after the release is a rising one
    clock_running = 1'b1;
    repeat (45) @(posedge clk);

    // en low for five cycles, then the sequence again
    #20 en = 1'b0;
    repeat (5) @(posedge clk);
    #20 en = 1'b1;
    repeat (45) @(posedge clk);

    // reset for three cycles with the clock running
    #20 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (45) @(posedge clk);
    #60;

    if (checks < 300) begin
      $display("reset_test: only %0d checks ran", checks);
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
