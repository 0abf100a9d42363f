// Self-checking bench of harvest_ctrl around the real-number power-stage model.
`timescale 1ns/1ps
module tb_sequence;

  localparam real CLOCK = 32768.0;
  localparam real HALF_CLOCK_NS = 1e9 / CLOCK / 2.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic [8:0] test_period = '0;
  logic       pol, cond, full, flip_req, discharge, rect_en, sample;
  logic [6:0] quarter;

  harvest_ctrl dut (
      .clk, .rst_n, .pol, .cond, .full, .test_mode, .test_period,
      .flip_req, .discharge, .rect_en, .sample, .quarter
  );

  haivolt_model model (.flip_req, .discharge, .rect_en, .sample, .pol, .cond, .full);

  always #(HALF_CLOCK_NS) clk = ~clk;

  int  failures = 0;
  real normal_error = 0.0;
  real test_error = 0.0;
  realtime entered;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic wait_s(input real seconds);
    #(seconds * 1e9);
  endtask

  // Restart the macro on a fresh piezo whose current starts at the given phase.
  task automatic start(input real amplitude, input real vcell, input real frequency, input real phase,
                       input real eta);
    rst_n = 1'b0;
    model.amplitude = amplitude;
    model.vcell     = vcell;
    model.frequency = frequency;
    model.eta       = eta;
    model.phase     = phase - 2.0 * 3.141592653589793 * frequency * model.now;
    model.voltage   = 0.0;
    model.charge    = 0.0;
    model.peak      = 0.0;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  function automatic real power(input real charge_before, input real seconds);
    return (model.charge - charge_before) * model.vcell / seconds;
  endfunction

  // Net power over a window once the sequence has settled.
  task automatic harvest(input real settle, input real window, output real watts);
    real charge_before;
    wait_s(settle);
    charge_before = model.charge;
    wait_s(window);
    watts = power(charge_before, window);
  endtask

  real watts, expected, charge_before, highest;
  real period_error = 0.0;

  // Every period the register loads must be the vibration's, never the logic's own timing.
  always @(dut.period)
    if (rst_n && dut.period_valid && model.amplitude > 0.0)
      period_error = $max(period_error, $abs(dut.period - CLOCK / model.frequency));

  // DISCHARGE LENGTH AND RECTIFIER
  // Every discharge lasts exactly eight clock periods once reset is released, and the rectifier is
  // never enabled while it lasts.
  int discharge_clocks = 0;
  int discharges = 0;

  always @(posedge clk)
    if (rst_n && discharge) discharge_clocks++;

  always @(negedge discharge) begin
    discharges++;
    check(discharge_clocks == 8, $sformatf("discharge of %0d clock periods", discharge_clocks));
    discharge_clocks = 0;
  end

  always @(discharge or rect_en)
    #1 check(!(discharge && rect_en), "rectifier enabled during a discharge");

  initial begin
    // TYPICAL HARVEST
    start(1.0, 3.3, 133.0, 0.0, 0.80);
    harvest(30e-3, 30e-3, watts);
    expected = 2.0 * 133.0 * 23e-9 * 3.3 * (2.0 * 1.0 - 0.2 * 3.3);
    $display("note: typical harvest %.2f uW, ideal sequence %.2f uW", watts * 1e6, expected * 1e6);
    check(watts > 0.85 * expected, "typical harvest below 85% of the ideal sequence");
    check(dut.period >= 245 && dut.period <= 248, $sformatf("period register %0d at 133 Hz", dut.period));

    // LOW AMPLITUDE START-UP, SEVERAL PHASES
    for (int upper = 0; upper < 2; upper++)
      for (int index = 0; index < 4; index++) begin
        start(0.8, upper ? 3.6 : 3.3, 133.0, index * 1.5708, 0.70);
        harvest(60e-3, 20e-3, watts);
        $display("note: 0.8 V harvest %.2f uW into %.1f V, phase %0d", watts * 1e6, model.vcell, index);
        check(watts > 1e-6, "no harvest at 0.8 V");
      end

    // QUARTER CODE, NORMAL MODE
    for (real period_ms = 6.0; period_ms <= 9.001; period_ms += 0.25) begin
      real counts;
      start(1.0, 3.3, 1e3 / period_ms, 0.0, 0.80);
      wait_s(40e-3);
      counts = CLOCK * period_ms * 1e-3;
      normal_error = $max(normal_error, $abs(quarter - counts / 4.0));
      check($abs(quarter - counts / 4.0) <= 1.0, $sformatf("quarter %0d at %.2f ms", quarter, period_ms));
    end

    // QUARTER CODE, TEST MODE
    test_mode = 1'b1;
    for (int code = 197; code <= 295; code++) begin
      test_period = code[8:0];
      @(posedge clk);
      @(negedge clk);
      test_error = $max(test_error, $abs(quarter - code / 4.0));
    end
    check(test_error <= 1.0, "test-mode quarter code");
    test_mode = 1'b0;

    // FULL DURING BUILD-UP
    start(1.2, 3.55, 133.0, 0.0, 0.85);
    wait_s(40e-3);
    @(negedge rect_en);
    model.vcell = 3.61;
    model.peak = 0.0;
    wait_s(20e-3);
    $display("note: highest pin after FULL in build-up %.3f V", model.peak);
    check(model.peak <= 3.61 + 1.0, "pin above VOUT + 1.0 V after FULL in build-up");
    check(dut.flip_req == 1'b0 && rect_en == 1'b1, "flipping or rectifier off while full");
    charge_before = model.charge;
    model.vcell = 3.45;
    harvest(40e-3, 20e-3, watts);
    check(watts > 1e-6, "no harvest after FULL cleared");

    // RESET DURING A FLIP
    start(1.0, 3.3, 133.0, 0.0, 0.80);
    wait_s(40e-3);
    @(posedge flip_req);
    #3500;
    rst_n = 1'b0;
    #10;
    check(discharge == 1'b1 && flip_req == 1'b0 && rect_en == 1'b0, "reset does not short the piezo at once");
    #50000;
    rst_n = 1'b1;
    repeat (7) @(posedge clk);
    check(discharge == 1'b1, "discharge shorter than eight clocks after reset");
    harvest(40e-3, 20e-3, watts);
    check(watts > 10e-6, "harvest does not resume after reset");

    // AMPLITUDE STEPS
    start(0.8, 3.3, 133.0, 0.0, 0.80);
    highest = 0.0;
    for (int stage = 0; stage < 3; stage++) begin
      model.amplitude = stage == 1 ? 1.2 : 0.8;
      harvest(30e-3, 20e-3, watts);
      $display("note: %.2f uW after a step to %.1f V", watts * 1e6, model.amplitude);
      check(watts > 1e-6, "no harvest after an amplitude step");
    end

    // DISCHARGE ENDING AT A CURRENT ZERO
    for (int index = 0; index < 8; index++) begin
      start(0.8, 3.3, CLOCK / 257.5, 0.0, 0.80);
      // Shift the current so that it crosses zero as the reset discharge ends.
      model.phase = 3.141592653589793 / 2.0 + index * 3.141592653589793 / 8.0
                    - 2.0 * 3.141592653589793 * model.frequency * (model.now + 8.0 / CLOCK);
      harvest(90e-3, 20e-3, watts);
      $display("note: %.2f uW after a discharge at phase %0d/8 of a current zero", watts * 1e6, index);
      check(watts > 1e-6, "no harvest after a discharge at a current zero");
    end

    // STOPPED AND RESTARTED VIBRATION
    start(1.0, 3.3, 133.0, 0.0, 0.80);
    wait_s(30e-3);
    model.amplitude = 0.0;
    wait_s(60e-3);
    model.amplitude = 1.0;
    harvest(50e-3, 20e-3, watts);
    check(watts > 10e-6, "no harvest after the vibration restarted");

    // TEST MODE ENTERED DURING A BUILD-UP
    // A forced period 9% short arrives after the timer has passed its quarter code.
    start(1.0, 3.3, 133.0, 0.0, 0.80);
    wait_s(40e-3);
    @(negedge flip_req);
    repeat (58) @(posedge clk);
    test_period = 9'd224;
    test_mode = 1'b1;
    model.peak = 0.0;
    entered = $realtime;
    @(posedge rect_en);
    check($realtime - entered < 0.1e6, "build-up not ended at once after test mode was entered");
    wait_s(20e-3);
    $display("note: highest pin after test mode entered in a build-up %.3f V", model.peak);
    check(model.peak <= 3.3 + 1.0, "pin above VOUT + 1.0 V after test mode entered in a build-up");
    test_mode = 1'b0;

    // CHARGED PIEZO AT RESET
    start(1.0, 3.3, 133.0, 0.0, 0.80);
    model.voltage = 3.3;
    harvest(40e-3, 20e-3, watts);
    check(watts > 10e-6, "no harvest from a charged piezo");

    $display("discharges = %0d", discharges);
    check(discharges >= 20, "too few discharges checked");
    $display("period_error_counts = %.2f", period_error);
    check(period_error <= 2.0, "period register loaded an interval off the vibration's");
    $display("normal_error_lsb = %.3f", normal_error);
    $display("test_error_lsb = %.3f", test_error);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
