// Flip sequencer of the Haivolt harvester: period measurement, flip requests and build-up timing.
module harvest_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pol,           // VP above VN
    input  logic       cond,          // an active diode conducts
    input  logic       full,          // cell at its upper threshold
    input  logic       test_mode,
    input  logic [8:0] test_period,
    output logic       flip_req,
    output logic       discharge,
    output logic       rect_en,
    output logic       sample,
    output logic [6:0] quarter
);

  localparam logic [8:0] LOST_LONG  = 9'd511;
  localparam logic [8:0] LOST_SHORT = 9'd450;
  localparam logic [8:0] DISCHARGE_CLOCKS = 9'd8;
  localparam logic [8:0] SETTLE_CLOCKS = 9'd16;   // from the start of a discharge
  localparam logic [2:0] LAST_PUMP = 3'd7;
  localparam logic [9:0] PEAK_LATENCY = 10'd6;

  typedef enum logic [2:0] {
    EMPTY,      // piezo emptied across its terminals
    ACQUIRE,    // open swing, waiting for a rising POL edge
    HIGH,       // open swing, VP above VN
    LOW,        // open swing, timing the peak of VN
    BUILDUP,    // rectifier off after a flip
    CONDUCT,    // waiting for the end of conduction
    HOLD        // cell full, no flips
  } state_t;

  state_t     state;
  logic [8:0] period;
  logic [8:0] count;
  logic [8:0] timer;
  logic [2:0] pumps;
  logic       period_valid;
  logic       interval_open;   // the running interval may be loaded
  logic       cond_flip;       // the last flip followed a COND fall
  logic       cond_seen;       // COND has risen since the last flip
  logic       lost_short;      // the next lost-period limit is the short one
  logic [4:0] prescale;

  // SYNCHRONISERS
  logic [1:0] pol_sync, cond_sync, full_sync;
  logic       pol_last, cond_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pol_sync  <= '0;
      cond_sync <= '0;
      full_sync <= '0;
      pol_last  <= 1'b0;
      cond_last <= 1'b0;
    end else begin
      pol_sync  <= {pol_sync[0], pol};
      cond_sync <= {cond_sync[0], cond};
      full_sync <= {full_sync[0], full};
      pol_last  <= pol_sync[1];
      cond_last <= cond_sync[1];
    end

  logic pol_rise, pol_fall, cond_fall, cond_now, full_now;
  assign pol_rise  = pol_sync[1] & ~pol_last;
  assign pol_fall  = ~pol_sync[1] & pol_last;
  assign cond_fall = ~cond_sync[1] & cond_last;
  assign cond_now  = cond_sync[1];
  assign full_now  = full_sync[1] & ~test_mode;

  // DERIVED TIMES
  logic [8:0] period_used;
  logic [9:0] period_rounded;
  logic [6:0] quarter_time;
  logic [7:0] half_time;
  logic [8:0] lost_limit;
  logic       lost, harvesting, interval_good;

  assign period_used  = test_mode ? test_period : period;
  assign period_rounded = {1'b0, period_used} + 10'd2;
  assign quarter_time   = period_rounded[9] ? 7'h7f : period_rounded[8:2];
  assign half_time    = period_used[8:1];
  assign quarter      = quarter_time;
  assign lost_limit   = lost_short ? LOST_SHORT : LOST_LONG;
  assign lost         = (count >= lost_limit) & (state != EMPTY);
  assign harvesting   = (state == BUILDUP) | (state == CONDUCT);

  // An interval measures the vibration only if no flip timed by this logic lies inside it, and
  // never from an edge while a discharge loads the piezo or just after it.
  assign interval_good = (~harvesting | cond_flip) & ~((state == ACQUIRE) & (timer < SETTLE_CLOCKS));

  // FLIP DECISIONS
  // The first flip lands midway through the low half of the open swing, where count + timer
  // reaches the period, so an offset swing is still flipped at its peak. Both POL edges arrive
  // about three clocks late, hence the six clocks taken off.
  logic flip_request_cond, flip_request_own, timed_out, at_peak;

  assign at_peak           = {1'b0, count} + {1'b0, timer} >= {1'b0, period_used} - PEAK_LATENCY;

  assign timed_out         = timer == {1'b0, half_time} - 9'd1;
  assign flip_request_cond = (state == CONDUCT) & cond_fall & ~full_now;
  assign flip_request_own  = ((state == LOW) & at_peak & ~full_now)
                           | ((state == CONDUCT) & timed_out & ~cond_seen & (pumps != LAST_PUMP) & ~full_now);

  // PERIOD MEASUREMENT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count         <= '0;
      period        <= '0;
      period_valid  <= 1'b0;
      interval_open <= 1'b0;
      lost_short    <= 1'b0;
    end else begin
      if (pol_rise | lost) count <= 9'd1;
      else if (count != '1) count <= count + 9'd1;

      if (pol_rise & interval_open & interval_good & (count != '1)) begin
        period       <= count;
        period_valid <= 1'b1;
      end

      if (lost) begin
        lost_short   <= ~lost_short;
        period_valid <= 1'b0;
      end

      if (state == EMPTY | lost | flip_request_own) interval_open <= 1'b0;
      else if (pol_rise) interval_open <= interval_good;
    end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= EMPTY;
      timer     <= '0;
      pumps     <= '0;
      cond_flip <= 1'b0;
      cond_seen <= 1'b0;
      flip_req  <= 1'b0;
      discharge <= 1'b1;
      rect_en   <= 1'b0;
    end else begin
      flip_req <= 1'b0;
      timer    <= (timer == '1) ? timer : timer + 9'd1;
      if (cond_now) cond_seen <= 1'b1;

      if (flip_request_cond | flip_request_own) begin
        state     <= BUILDUP;
        timer     <= 9'd0;
        flip_req  <= 1'b1;
        rect_en   <= 1'b0;
        cond_flip <= flip_request_cond;
        cond_seen <= 1'b0;
        pumps     <= flip_request_cond ? 3'd0 : pumps + 3'd1;
      end else if (lost | (harvesting & full_now)
                   | ((state == CONDUCT) & timed_out & ~cond_seen & (pumps == LAST_PUMP))) begin
        // The rectifier is disabled for the whole discharge, because a diode still conducting
        // when the discharge switch closes would return current from the cell through it.
        state     <= EMPTY;
        timer     <= 9'd0;
        discharge <= 1'b1;
        rect_en   <= 1'b0;
      end else begin
        case (state)
          EMPTY:
            if (timer == DISCHARGE_CLOCKS - 9'd1) begin
              discharge <= 1'b0;
              rect_en   <= 1'b1;
              if (full_now) state <= HOLD;
              else state <= ACQUIRE;
            end
          ACQUIRE:
            if (full_now) state <= HOLD;
            else if (pol_rise & (period_valid | test_mode | (interval_open & (count != '1)))) begin
              state <= HIGH;
              pumps <= 3'd0;
            end
          HIGH:
            if (full_now) state <= HOLD;
            else if (pol_fall) begin
              state <= LOW;
              timer <= 9'd0;
            end
          LOW:
            if (full_now) state <= HOLD;
          BUILDUP:
            // at or past the code, so a shorter period forced during the build-up still ends it
            if ({1'b0, timer} + 10'd1 >= {3'b0, quarter_time}) begin
              state   <= CONDUCT;
              rect_en <= 1'b1;
            end
          CONDUCT: ;
          HOLD:
            if (!full_now) state <= ACQUIRE;
          default: state <= EMPTY;
        endcase
      end
    end

  // MONITOR SAMPLING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prescale <= '0;
      sample   <= 1'b0;
    end else begin
      prescale <= prescale + 5'd1;
      sample   <= prescale == '1;
    end

endmodule
