// The d_cosim shell of harvest_ctrl (harvest_cosim.v), started in the harvest bench's steady swing
// instead of from reset: conducting from VP, 110 clock periods after a flip that followed a COND fall,
// with the vibration's period (246 clock periods at 133 Hz) loaded. The bench holds rst_n high and starts the piezo at the
// matching voltage, 0.3 ms before its current reverses (scripts/harvest.py). The next rising POL edge
// opens a new interval and the one after it loads the period again, as in a run from rest.
// COND's synchroniser starts low: the first clock edge comes at the start, where the operating point
// has COND low for some 30 ns, and a synchroniser started high read that as COND falling and flipped
// 0.24 ms before the current's reversal. Started low it reads COND rising, which changes nothing in
// CONDUCT. POL is high from the start, so its synchroniser starts high and sees no rising edge.
`timescale 1ns/1ns
module harvest_cosim_warm (
    input  wire [14:0] inputs,     // clk rst_n pol cond full test_mode test_period[8:0]
    output wire [10:0] outputs    // flip_req discharge rect_en sample quarter[6:0]
);

  harvest_cosim shell (.inputs(inputs), .outputs(outputs));

  /* verilator lint_off ENUMVALUE */
  initial begin
    shell.control.state         = 3'd5;        // CONDUCT
    shell.control.timer         = 9'd110;
    shell.control.count         = 9'd110;
    shell.control.period        = 9'd246;
    shell.control.period_valid  = 1'b1;
    shell.control.interval_open = 1'b0;
    shell.control.lost_short    = 1'b0;
    shell.control.pumps         = 3'd0;
    shell.control.cond_flip     = 1'b1;
    shell.control.cond_seen     = 1'b1;
    shell.control.flip_req      = 1'b0;
    shell.control.discharge     = 1'b0;
    shell.control.rect_en       = 1'b1;
    shell.control.pol_sync      = 2'b11;
    shell.control.pol_last      = 1'b1;
    shell.control.cond_sync     = 2'b00;
    shell.control.cond_last     = 1'b0;
    shell.control.full_sync     = 2'b00;
    shell.control.prescale      = 5'd0;
    shell.control.sample        = 1'b0;
  end
  /* verilator lint_on ENUMVALUE */

endmodule
