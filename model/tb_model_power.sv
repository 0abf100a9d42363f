// Harvest run of the sequencer on the real-number model, for the model bench and sweeps.
`timescale 1ns/1ps
module tb_model_power;

  localparam real HALF_CLOCK_NS = 1e9 / 32768.0 / 2.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pol, cond, full, flip_req, discharge, rect_en, sample;
  logic       test_mode = 1'b0;
  logic [8:0] test_period = 9'd0;
  logic [6:0] quarter;

  harvest_ctrl control (
      .clk, .rst_n, .pol, .cond, .full, .test_mode, .test_period,
      .flip_req, .discharge, .rect_en, .sample, .quarter
  );

  haivolt_model model (.flip_req, .discharge, .rect_en, .sample, .pol, .cond, .full);

  always #(HALF_CLOCK_NS) clk = ~clk;

  real eta = 0.8, vcell = 3.3, amplitude = 1.0, frequency = 133.0, settle = 0.04, window = 0.06;
  real test_from = 0.0;  // after reset, s
  real charge_start;
  int  forced_period, flips_start;

  initial begin
    void'($value$plusargs("eta=%f", eta));
    void'($value$plusargs("vcell=%f", vcell));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("settle=%f", settle));
    void'($value$plusargs("window=%f", window));
    void'($value$plusargs("test_from=%f", test_from));
    if ($value$plusargs("test_period=%d", forced_period)) test_period = forced_period[8:0];
    model.eta       = eta;
    model.vcell     = vcell;
    model.amplitude = amplitude;
    model.frequency = frequency;

    #1000 rst_n = 1'b0;
    #40000 rst_n = 1'b1;

    // test mode entered later waits for the end of a build-up
    if ($test$plusargs("test_period"))
      fork
        begin
          if (test_from > 0.0) begin
            #(test_from * 1e9);
            @(posedge rect_en);
          end
          test_mode = 1'b1;
        end
      join_none

    #(settle * 1e9);
    charge_start = model.charge;
    flips_start  = model.flips;
    model.peak   = 0.0;
    #(window * 1e9);
    $display("model_power_w = %.6e", (model.charge - charge_start) * vcell / window);
    $display("quarter_code = %0d", quarter);
    $display("flips_in_window = %0d", model.flips - flips_start);
    $display("peak_v = %.4f", model.peak);
    $finish;
  end

endmodule
