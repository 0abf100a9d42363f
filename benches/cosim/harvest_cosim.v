// Single-vector shell of harvest_ctrl for ngspice's d_cosim, which reorders separate ports.
`timescale 1ns/1ns
module harvest_cosim (
    input  wire [14:0] inputs,     // clk rst_n pol cond full test_mode test_period[8:0]
    output wire [10:0] outputs    // flip_req discharge rect_en sample quarter[6:0]
);

  harvest_ctrl control (
      .clk        (inputs[14]),
      .rst_n      (inputs[13]),
      .pol        (inputs[12]),
      .cond       (inputs[11]),
      .full       (inputs[10]),
      .test_mode  (inputs[9]),
      .test_period(inputs[8:0]),
      .flip_req   (outputs[10]),
      .discharge  (outputs[9]),
      .rect_en    (outputs[8]),
      .sample     (outputs[7]),
      .quarter    (outputs[6:0])
  );

endmodule
