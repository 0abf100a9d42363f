// Harvest run of the sequencer on the real-number model, for the model bench and sweeps.
`timescale 1ns/1ps
module tb_model_power;

  localparam real HALF_CLOCK_NS = 1e9 / 32768.0 / 2.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pol, cond, full, flip_req, discharge, rect_en, sample;
  logic [6:0] quarter;

  harvest_ctrl control (
      .clk, .rst_n, .pol, .cond, .full, .test_mode(1'b0), .test_period(9'd0),
      .flip_req, .discharge, .rect_en, .sample, .quarter
  );

  haivolt_model model (.flip_req, .discharge, .rect_en, .sample, .pol, .cond, .full);

  always #(HALF_CLOCK_NS) clk = ~clk;

  real eta = 0.8, vcell = 3.3, amplitude = 1.0, settle = 0.04, window = 0.06;
  real charge_start;

  initial begin
    void'($value$plusargs("eta=%f", eta));
    void'($value$plusargs("vcell=%f", vcell));
    void'($value$plusargs("amplitude=%f", amplitude));
    model.eta       = eta;
    model.vcell     = vcell;
    model.amplitude = amplitude;

    #1000 rst_n = 1'b0;
    #40000 rst_n = 1'b1;
    #(settle * 1e9);
    charge_start = model.charge;
    #(window * 1e9);
    $display("model_power_w = %.6e", (model.charge - charge_start) * vcell / window);
    $finish;
  end

endmodule
