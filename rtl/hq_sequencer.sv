`timescale 1ps/1ps

module hq_sequencer #(
  parameter int SETTLE_CLOCKS  = 8,
  // clocks per trim bit: a trial code reaches the latch's inputs about 2.3 ns after its edge at
  // tt, later at ss_cold, so the bit is decided on the third evaluation after that edge, 5.7 ns
  // on, whose decision passes the two-stage synchroniser by the sixth edge
  parameter int CAL_CLOCKS     = 6,
  // 16 forced drive cycles take the current to about 50 uA, where the sense code is 16 and the
  // charge the sense switch injects at each transition drains within one clock
  parameter int FORCED_HALVES  = 32,
  parameter int PREBIAS_CYCLES = 16,
  // counted from the synchronised pol edge, so a missed transition is forced 16.3 to 18.3 ns
  // after the last one
  parameter int TIMEOUT_CLOCKS = 7,
  // the first armed half period lasts a half period, the 2.8 to 4.4 ns by which the motional
  // current lags the forced drive, and a loop lag, so its timeout waits two clocks more
  parameter int LAG_CLOCKS     = 2,
  // a due timeout waits while the comparator still finds vsn above its trip level, so a late
  // decision makes the edge: up to four clocks when it is timed from a forced edge (the last
  // forced edge or a timeout), whose phase the decisions need not share, and one clock when it
  // is timed from a decision, after which dec may hold a value from before that edge if the
  // latch clock has stopped since (arm low)
  parameter int DEFER_CLOCKS   = 4,
  parameter int DEFER_DECIDED  = 1,
  // the synchronised edge of cycle ncyc comes about two clocks after pol, so six more clocks
  // reach the instant of the transition that is not run
  parameter int WAIT_CLOCKS    = 6,
  parameter int PARK_CLOCKS    = 4,
  // short opens near the motional current peak; the current through short passes the connect
  // switches and the load banks, which shift its phase from the motional current
  parameter int SHORT_CLOCKS   = 53,
  parameter int READY_CYCLES   = 32,
  // the trim step is 0.12 mV at ss_cold and 0.27 mV at ff_hot, so 16 steps lead by 1.9 to 4.3 mV;
  // more fires the loop early at ff_hot, where the sense peak is 7.5 mV. From cycle 64 the lead
  // rises with the cycle to 1.5 times that.
  parameter int LEAD_CODE      = 16,
  parameter int LEAD_MAX       = 24
) (
  input  logic       clk,
  input  logic       en,
  input  logic       pol,
  input  logic       dec,
  input  logic [8:0] ncyc,
  input  logic       clk_out,
  output logic       arm,
  output logic       force_pol,
  output logic       level,
  output logic       run,
  output logic       hold,
  output logic       park,
  output logic [6:0] code,
  output logic       cal,
  output logic [6:0] trim,
  output logic       pre_en,
  output logic       pierce_en,
  output logic       slicer_en,
  output logic       connect,
  output logic       short_core,
  output logic       ready
);

  typedef enum logic [3:0] {
    OFF, SETTLE, CALIBRATE, FORCED, SELF, WAIT, PARKED, SHORTED, DONE
  } state_t;

  localparam int LEAD_LAST = 64 * LEAD_MAX / LEAD_CODE;

  state_t     state;
  logic [1:0] reset_sync;
  logic [1:0] pol_sync;
  logic       pol_seen;
  logic       reset_n;
  logic [5:0] count;
  logic       at_zero;
  logic [2:0] pattern;
  logic [5:0] forced_left;
  logic       edge_seen;
  logic       rising;
  logic       last_cycle;
  logic       timed_out;
  logic       first_half;
  logic       timeout_edge;
  logic [1:0] force_wait;
  logic [1:0] missed;
  logic [1:0] dec_fast;
  logic       due;
  logic [2:0] defer_left;
  logic       cal_step;
  logic [1:0] dec_sync;
  logic [6:0] cal_code;
  logic [6:0] trial_bit;
  logic       cycle_clk;
  logic [8:0] cycle;
  logic [9:0] cycle_ahead;
  logic       final_cycle;
  logic       prebias;
  logic [9:0] bias_ahead;
  logic       bias_due;
  logic [6:0] sense_code;
  logic [6:0] lead;
  logic [5:0] lead_fraction;
  logic       lead_up;
  logic [6:0] trim_sum;
  logic       fast_clk;
  logic       released;
  logic [1:0] release_sync;
  logic [4:0] slicer_cycles;

  // reset release
  always_ff @(posedge clk or negedge en)
    if (!en) reset_sync <= '0;
    else     reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // clk stops once short has opened, until en falls
  hq_clock_gate fast_gate (
    .clk       (clk),
    .enable    (!released),
    .gated_clk (fast_clk)
  );

  // pol comes from the drive flip-flop, asynchronous to clk
  always_ff @(posedge fast_clk or negedge reset_n)
    if (!reset_n) begin
      pol_sync <= '0;
      pol_seen <= 1'b0;
    end else begin
      pol_sync <= {pol_sync[0], pol};
      pol_seen <= pol_sync[1];
    end

  // dec, also asynchronous, for the timeout: high once vsn is below the comparator's trip level
  always_ff @(posedge fast_clk or negedge reset_n)
    if (!reset_n) dec_fast <= '0;
    else          dec_fast <= {dec_fast[0], dec};

  assign edge_seen  = pol_sync[1] != pol_seen;
  assign rising     = pol_sync[1] && !pol_seen;
  assign last_cycle = rising && final_cycle;

  // The timeout comes before the synchroniser can show the next decision, so in most half
  // periods force only repeats the level that a decision has just set. A forced edge reaches the
  // synchroniser on the clock after force and is seen two clocks later. An edge seen earlier
  // was made by a decision, so it counts as self-timed and the force as no timeout.
  assign timeout_edge = force_wait[1] && edge_seen && (pol_sync[1] == level);

  // 8, 8, 8, 8, 7 clocks average 7.8, so forced half periods sit within 0.3% of the crystal's
  function automatic logic [5:0] half_last(input logic [2:0] step);
    return (step == 3'd4) ? 6'd6 : 6'd7;
  endfunction

  logic [2:0] pattern_next;
  assign pattern_next = (pattern == 3'd4) ? 3'd0 : pattern + 3'd1;

  // fast domain
  // count runs down to zero, where the next step is taken and count is loaded for the one after;
  // at_zero marks zero a clock ahead, and no load is zero
  always_ff @(posedge fast_clk or negedge reset_n)
    if (!reset_n) begin
      state       <= OFF;
      count       <= '0;
      at_zero     <= 1'b0;
      pattern     <= '0;
      forced_left <= '0;
      arm         <= 1'b0;
      force_pol   <= 1'b1;
      level       <= 1'b0;
      timed_out   <= 1'b0;
      first_half  <= 1'b0;
      missed      <= '0;
      due         <= 1'b0;
      defer_left  <= 3'(DEFER_CLOCKS);
      cal_step    <= 1'b0;
      cal         <= 1'b0;
      force_wait  <= '0;
      released    <= 1'b0;
    end else begin
      count     <= count - 6'd1;
      force_pol <= 1'b0;
      at_zero   <= (count == 6'd1) && (state != OFF) && !((state == SELF) && edge_seen);

      // a trim bit is decided on the clock after this one
      cal_step <= (state == CALIBRATE) && (count == 6'd1);

      force_wait <= {force_wait[0], force_pol && timed_out};

      // timeouts wait here for the cycle clock, which takes them on its next edge
      if (rising)
        missed <= {1'b0, timeout_edge};
      else if (timeout_edge && missed != 2'd3)
        missed <= missed + 2'd1;

      case (state)
        OFF: begin
          state <= SETTLE;
          cal   <= 1'b1;
          count <= 6'(SETTLE_CLOCKS - 1);
        end
        SETTLE:
          if (at_zero) begin
            state <= CALIBRATE;
            count <= 6'(CAL_CLOCKS - 1);
          end
        CALIBRATE:
          if (at_zero) begin
            count <= 6'(CAL_CLOCKS - 1);
            if (trial_bit[0]) begin
              state       <= FORCED;
              cal         <= 1'b0;
              count       <= half_last(pattern);
              force_pol   <= 1'b1;
              level       <= 1'b1;
              forced_left <= 6'(FORCED_HALVES);
            end
          end
        FORCED:
          if (at_zero) begin
            count       <= half_last(pattern_next);
            force_pol   <= 1'b1;
            level       <= !level;
            pattern     <= pattern_next;
            forced_left <= forced_left - 6'd1;
            if (forced_left == 6'd1) begin
              state      <= SELF;
              arm        <= 1'b1;
              count      <= 6'(TIMEOUT_CLOCKS + LAG_CLOCKS);
              timed_out  <= 1'b0;
              first_half <= 1'b1;
              defer_left <= 3'(DEFER_CLOCKS);
            end
          end
        SELF:
          if (last_cycle) begin
            state <= WAIT;
            count <= 6'(WAIT_CLOCKS - 1);
            arm   <= 1'b0;
          end else if (edge_seen && !timeout_edge) begin
            // the edge was synchronised a clock ago
            count      <= first_half ? 6'(TIMEOUT_CLOCKS + LAG_CLOCKS - 2) : 6'(TIMEOUT_CLOCKS - 2);
            pattern    <= '0;
            timed_out  <= 1'b0;
            first_half <= 1'b0;
            due        <= 1'b0;
            // the first armed timeout is still timed from the last forced edge
            defer_left <= first_half ? 3'(DEFER_CLOCKS) : 3'(DEFER_DECIDED);
          end else if (!edge_seen && (at_zero || due)) begin
            if (!dec_fast[1] && defer_left != 3'd0) begin
              // the comparator has not yet seen the crossing: its decision is awaited
              due        <= 1'b1;
              defer_left <= defer_left - 3'd1;
            end else begin
              // further timeouts in a row keep the forced half-period pattern
              count      <= half_last(pattern);
              force_pol  <= 1'b1;
              level      <= !pol_sync[1];
              pattern    <= pattern_next;
              timed_out  <= 1'b1;
              due        <= 1'b0;
              defer_left <= 3'(DEFER_CLOCKS);
            end
          end
        WAIT:
          if (at_zero) begin
            state <= PARKED;
            count <= 6'(PARK_CLOCKS - 1);
          end
        PARKED:
          if (at_zero) begin
            state <= SHORTED;
            count <= 6'(SHORT_CLOCKS - 1);
          end
        SHORTED:
          if (at_zero) begin
            state    <= DONE;
            released <= 1'b1;
          end
        default: count <= count;
      endcase
    end

  // calibration and the drive-cycle registers share one gate, open on every clock while cal is
  // high and for one clock at each synchronised rising pol edge, so the drive-cycle registers
  // hold while cal is high
  hq_clock_gate cycle_gate (
    .clk       (clk),
    .enable    (cal || (rising && (state != OFF) && !released)),
    .gated_clk (cycle_clk)
  );

  // offset calibration
  // dec = 1 puts the trip level above the shorted inputs, so the trial bit is cleared
  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      dec_sync  <= '0;
      cal_code  <= 7'd64;
      trial_bit <= 7'd64;
    end else begin
      dec_sync <= {dec_sync[0], dec};
      if (cal_step) begin
        cal_code  <= (dec_sync[1] ? cal_code & ~trial_bit : cal_code) | (trial_bit >> 1);
        trial_bit <= trial_bit >> 1;
      end
    end

  // final_cycle is decided a whole drive cycle ahead from a count that runs two ahead, which
  // keeps the increment and the compare in separate 2 ns paths (ncyc must be 2 or more)
  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      cycle       <= '0;
      cycle_ahead <= 10'd2;
      final_cycle <= 1'b0;
    end else if (!cal) begin
      cycle       <= cycle + 9'd1;
      cycle_ahead <= cycle_ahead + 10'd1;
      final_cycle <= (cycle_ahead >= {1'b0, ncyc});
    end

  // the core's bias node needs about 0.3 us, so the core is biased well ahead of handover; the
  // compare is made a drive cycle ahead like final_cycle's (ncyc must exceed PREBIAS_CYCLES + 1)
  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      sense_code <= 7'd1;
      bias_ahead <= 10'(PREBIAS_CYCLES + 2);
      bias_due   <= 1'b0;
      prebias    <= 1'b0;
    end else if (!cal) begin
      sense_code <= (cycle >= 9'd63) ? 7'd64 : 7'(cycle + 9'd1);
      bias_ahead <= bias_ahead + 10'd1;
      bias_due   <= (bias_ahead >= {1'b0, ncyc});
      prebias    <= prebias || bias_due;
    end

  // lead
  // From cycle 64 the lead follows LEAD_CODE x cycle / 64 through a fraction that gains
  // LEAD_CODE each cycle, its carry being applied one cycle later. Each timeout takes a step
  // off, and the lead never goes below zero.
  logic [6:0] fraction_sum;
  logic [7:0] lead_sum;

  assign fraction_sum = {1'b0, lead_fraction} + 7'(LEAD_CODE);
  assign lead_sum     = {1'b0, lead} + {7'd0, lead_up} - {6'd0, missed};

  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      lead          <= 7'(LEAD_CODE);
      lead_fraction <= '0;
      lead_up       <= 1'b0;
    end else if (!cal) begin
      lead <= lead_sum[7] ? 7'd0 : lead_sum[6:0];
      if (cycle >= 9'd63) lead_fraction <= fraction_sum[5:0];
      lead_up <= (cycle >= 9'd63) && (cycle <= 9'(LEAD_LAST - 2)) && fraction_sum[6];
    end

  // trim is the calibrated code plus the lead, saturated, from the first rising pol edge on; the
  // lead then reaches the trim one drive cycle after it changes
  logic [7:0] trim_wide;

  assign trim_wide = {1'b0, cal_code} + {1'b0, lead};

  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n)     trim_sum <= '0;
    else if (!cal)    trim_sum <= trim_wide[7] ? 7'd127 : trim_wide[6:0];

  // ready domain, counted on the slicer clock once the release has crossed over
  always_ff @(posedge clk_out or negedge reset_n)
    if (!reset_n) begin
      release_sync  <= '0;
      slicer_cycles <= '0;
      ready         <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], released};
      if (release_sync[1] && !ready) begin
        slicer_cycles <= slicer_cycles + 5'd1;
        if (slicer_cycles == 5'(READY_CYCLES - 1)) ready <= 1'b1;
      end
    end

  // outputs
  assign hold       = (state == OFF) || cal;
  assign run        = (state == FORCED) || (state == SELF) || (state == WAIT);
  assign park       = (state == PARKED);
  assign connect    = (state == PARKED) || (state == SHORTED) || (state == DONE);
  assign pre_en     = cal || run;
  assign pierce_en  = prebias;
  assign slicer_en  = prebias;
  assign short_core = (prebias && run) || park || (state == SHORTED);
  assign code       = cal ? 7'd64 : sense_code;
  assign trim       = (cycle == 9'd0) ? cal_code : trim_sum;

endmodule
