// Reset test of harvest_ctrl: every output must be known from reset on.
`timescale 1ns/1ps
module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pol = 1'b0, cond = 1'b0, full = 1'b0, test_mode = 1'b0;
  logic [8:0] test_period = 9'd246;
  logic       flip_req, discharge, rect_en, sample;
  logic [6:0] quarter;

  harvest_ctrl dut (.*);

  always #15259 clk = ~clk;

  int unknown_outputs = 0;
  int failures = 0;
  int discharge_clocks = 0;

  always @(posedge clk)
    if (rst_n && discharge) discharge_clocks++;

  task automatic sweep_outputs(input string when);
    logic [10:0] outputs;
    outputs = {flip_req, discharge, rect_en, sample, quarter};
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
  endtask

  initial begin
    #7000;
    rst_n = 1'b0;
    #10;
    sweep_outputs("in reset");
    if (discharge !== 1'b1 || rect_en !== 1'b0 || flip_req !== 1'b0) begin
      failures++;
      $display("reset values wrong: discharge %b rect_en %b flip_req %b", discharge, rect_en, flip_req);
    end

    #100000;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 600; cycle++) begin
      @(negedge clk);
      pol  = cycle % 246 < 123;
      cond = 1'b0;
      test_mode = cycle > 500;
      sweep_outputs($sformatf("at cycle %0d", cycle));
      if (discharge && rect_en) begin
        failures++;
        $display("rectifier enabled during the discharge at cycle %0d", cycle);
      end
    end

    // DISCHARGE AFTER RESET
    if (discharge_clocks != 8) begin
      failures++;
      $display("discharge of %0d clock periods after reset", discharge_clocks);
    end
    if (rect_en !== 1'b1) begin
      failures++;
      $display("rectifier not enabled after the discharge");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
