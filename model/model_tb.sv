// Runs the real-number model and writes one decision a line: the CLK edge's time in ns and the bit.
`timescale 1ns / 1ps

module model_tb;

  reg clk = 1'b0;
  reg rst = 1'b1;
  wire dout;
  integer phases = 9000;
  integer reset_phases = 8;
  integer edge_count = 0;
  integer handle;
  reg [1023:0] out_path;
  real peak_u1 = 0.0;
  real peak_w2 = 0.0;

  tulbpsd_model dut (.clk(clk), .rst(rst), .dout(dout));

  initial begin
    void'($value$plusargs("phases=%d", phases));
    void'($value$plusargs("reset_phases=%d", reset_phases));
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("model_tb: no +out=FILE");
      $finish;
    end
    handle = $fopen(out_path, "w");
    if (handle == 0) begin
      $display("model_tb: can't write %0s", out_path);
      $finish;
    end
  end

  always #50 clk = ~clk;

  // decisions are read half a phase after their edge
  always @(clk) begin
    edge_count = edge_count + 1;
    if (edge_count == reset_phases) rst <= 1'b0;
    if (edge_count > reset_phases) begin
      if (dut.u1 > peak_u1) peak_u1 = dut.u1;
      if (-dut.u1 > peak_u1) peak_u1 = -dut.u1;
      if (dut.w2 > peak_w2) peak_w2 = dut.w2;
      if (-dut.w2 > peak_w2) peak_w2 = -dut.w2;
    end
    #25 $fdisplay(handle, "%0.3f %0d", $realtime - 25.0, dout);
    if (edge_count == phases) begin
      $fdisplay(handle, "# peak_u1_v %0.7f peak_w2_v %0.7f", peak_u1, peak_w2);
      $fclose(handle);
      $finish;
    end
  end

endmodule
