// Sequencer timing of one flip for the build-up bench, as harvest_ctrl times a flip after conduction.
`timescale 1ns/1ns
module buildup_timing (
    input  wire [1:0] inputs,    // clk cond
    output wire [1:0] outputs    // flip_req rect_en
);

  localparam [8:0] QUARTER_CLOCKS = 9'd62;   // (246 + 2) / 4 at 133 Hz

  wire clk  = inputs[1];
  wire cond = inputs[0];

  reg [1:0] cond_sync = 2'b00;
  reg       cond_last = 1'b0;
  reg       flipped   = 1'b0;
  reg       flip_req  = 1'b0;
  reg       rect_en   = 1'b1;
  reg [8:0] timer     = 9'd0;

  assign outputs = {flip_req, rect_en};

  // The first COND fall requests the flip; harvest_ctrl registers it one clock after the two
  // synchroniser stages, and holds RECT_EN low for the quarter code from the same edge.
  always @(posedge clk) begin
    cond_sync <= {cond_sync[0], cond};
    cond_last <= cond_sync[1];
    flip_req  <= 1'b0;
    timer     <= timer + 9'd1;

    if (!flipped && cond_last && !cond_sync[1]) begin
      flipped  <= 1'b1;
      flip_req <= 1'b1;
      rect_en  <= 1'b0;
      timer    <= 9'd0;
    end else if (flipped && !rect_en && timer == QUARTER_CLOCKS - 9'd1) begin
      rect_en <= 1'b1;
    end
  end

endmodule
