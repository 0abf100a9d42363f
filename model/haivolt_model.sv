// Real-number model of the Haivolt power stage, polarity comparator and cell monitor.
`timescale 1ns/1ps
module haivolt_model (
    input  logic flip_req,
    input  logic discharge,
    input  logic rect_en,
    input  logic sample,
    output logic pol,
    output logic cond,
    output logic full
);

  localparam real PI = 3.141592653589793;

  // PARAMETERS, SET BY THE BENCH
  real capacitance   = 23e-9;     // piezo, F
  real frequency     = 133.0;     // vibration, Hz
  real amplitude     = 1.0;       // open-circuit amplitude, V
  real phase         = 0.0;       // of the piezo current, rad
  real vcell         = 3.3;       // cell, V
  real eta           = 0.80;      // flip efficiency
  real flip_time     = 7.07e-6;   // half a ring, s
  real discharge_res = 2.0e3;     // rectifier's discharge path across the piezo at tt, ohm
  real hysteresis    = 10e-3;     // polarity comparator, V
  real full_high     = 3.60;      // monitor thresholds, V
  real full_low      = 3.50;
  real step          = 0.25e-6;   // time step, s

  // STATE, READ BY THE BENCH
  real voltage       = 0.0;       // VP - VN, V
  real charge        = 0.0;       // delivered to the cell, C
  real peak          = 0.0;       // largest |VP - VN| with the rectifier off, V
  real now           = 0.0;       // s
  int  flips         = 0;

  real flip_start, flip_from, current;
  logic flipping = 1'b0, flip_req_last = 1'b0, discharging = 1'b0;

  initial begin
    pol  = 1'b0;
    cond = 1'b0;
    full = 1'b0;
  end

  always #(step * 1e9) begin
    now     = now + step;
    current = 2.0 * PI * frequency * capacitance * amplitude * $cos(2.0 * PI * frequency * now + phase);

    // FLIP
    // Once started, a flip runs to its end whatever FLIP_REQ and DISCHARGE do.
    if (flip_req && !flip_req_last && !flipping) begin
      flipping   = 1'b1;
      flip_start = now;
      flip_from  = voltage;
      flips      = flips + 1;
    end
    flip_req_last = flip_req;
    discharging   = discharge && !flipping;

    if (flipping) begin
      if (now - flip_start >= flip_time) begin
        voltage  = -eta * flip_from;
        flipping = 1'b0;
      end else begin
        voltage = flip_from * $cos(PI * (now - flip_start) / flip_time)
                  * $pow(eta, (now - flip_start) / flip_time);
      end
    end else if (discharging) begin
      voltage = voltage + (current - voltage / discharge_res) * step / capacitance;
    end else begin
      voltage = voltage + current * step / capacitance;
    end

    // RECTIFIER
    cond = 1'b0;
    if (rect_en && !flipping && !discharging) begin
      if (voltage > vcell) begin
        charge  = charge + (voltage - vcell) * capacitance;
        voltage = vcell;
        cond    = 1'b1;
      end else if (voltage < -vcell) begin
        charge  = charge + (-vcell - voltage) * capacitance;
        voltage = -vcell;
        cond    = 1'b1;
      end
    end
    if (!rect_en && (voltage > peak || -voltage > peak)) peak = voltage > 0.0 ? voltage : -voltage;

    // COMPARATORS
    if (voltage > hysteresis / 2.0) pol = 1'b1;
    else if (voltage < -hysteresis / 2.0) pol = 1'b0;
    if (sample) begin
      if (vcell > full_high) full = 1'b1;
      else if (vcell < full_low) full = 1'b0;
    end
  end

endmodule
