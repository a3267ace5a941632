`timescale 1ps/1ps

module hq_sequencer #(
  parameter int SETTLE_CLOCKS  = 8,
  // 16 forced drive cycles take the current to about 50 uA, where the sense code is 16 and the
  // charge the sense switch injects at each transition drains within one clock
  parameter int FORCED_HALVES  = 32,
  parameter int PREBIAS_CYCLES = 16,
  // counted from the synchronised pol edge, so a missed half period is forced after the latest
  // self-timed toggle and before the next crossing
  parameter int TIMEOUT_CLOCKS = 8,
  // the synchronised edge of cycle ncyc comes about two clocks after pol, so six more clocks
  // reach the instant of the transition that is not run
  parameter int WAIT_CLOCKS    = 6,
  parameter int PARK_CLOCKS    = 4,
  // short opens near the motional current peak; the current through short passes the connect
  // switches and the load banks, which shift its phase from the motional current
  parameter int SHORT_CLOCKS   = 53,
  parameter int READY_CYCLES   = 32
) (
  input  logic       clk,
  input  logic       en,
  input  logic       pol,
  input  logic [8:0] ncyc,
  input  logic       clk_out,
  output logic       arm,
  output logic       force_pol,
  output logic       level,
  output logic       run,
  output logic       hold,
  output logic       park,
  output logic [6:0] code,
  output logic       pre_en,
  output logic       pierce_en,
  output logic       slicer_en,
  output logic       connect,
  output logic       short_core,
  output logic       ready
);

  typedef enum logic [2:0] {
    OFF, SETTLE, FORCED, SELF, WAIT, PARKED, SHORTED, DONE
  } state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic [1:0] pol_sync;
  logic       pol_seen;
  logic       reset_n;
  logic [5:0] count;
  logic [2:0] pattern;
  logic [5:0] limit;
  logic [5:0] forced_left;
  logic       edge_seen;
  logic       rising;
  logic       last_cycle;
  logic       cycle_clk;
  logic [8:0] cycle;
  logic [9:0] cycle_ahead;
  logic       final_cycle;
  logic       prebias;
  logic [9:0] bias_ahead;
  logic       bias_due;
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

  assign edge_seen  = pol_sync[1] != pol_seen;
  assign rising     = pol_sync[1] && !pol_seen;
  assign last_cycle = rising && final_cycle;

  // 8, 8, 8, 8, 7 clocks average 7.8, so forced half periods sit within 0.3% of the crystal's
  function automatic logic [5:0] half_last(input logic [2:0] step);
    return (step == 3'd4) ? 6'd6 : 6'd7;
  endfunction

  logic [2:0] pattern_next;
  assign pattern_next = (pattern == 3'd4) ? 3'd0 : pattern + 3'd1;

  // fast domain
  always_ff @(posedge fast_clk or negedge reset_n)
    if (!reset_n) begin
      state       <= OFF;
      count       <= '0;
      limit       <= 6'(SETTLE_CLOCKS - 1);
      pattern     <= '0;
      forced_left <= '0;
      arm         <= 1'b0;
      force_pol   <= 1'b1;
      level       <= 1'b0;
      released    <= 1'b0;
    end else begin
      count     <= count + 6'd1;
      force_pol <= 1'b0;
      case (state)
        OFF: begin
          state <= SETTLE;
          count <= '0;
          limit <= 6'(SETTLE_CLOCKS - 1);
        end
        SETTLE:
          if (count == limit) begin
            state       <= FORCED;
            count       <= '0;
            limit       <= half_last(pattern);
            force_pol   <= 1'b1;
            level       <= 1'b1;
            forced_left <= 6'(FORCED_HALVES);
          end
        FORCED:
          if (count == limit) begin
            count       <= '0;
            force_pol   <= 1'b1;
            level       <= !level;
            pattern     <= pattern_next;
            limit       <= half_last(pattern_next);
            forced_left <= forced_left - 6'd1;
            if (forced_left == 6'd1) begin
              state <= SELF;
              arm   <= 1'b1;
              limit <= 6'(TIMEOUT_CLOCKS - 1);
            end
          end
        SELF:
          if (last_cycle) begin
            state <= WAIT;
            count <= '0;
            limit <= 6'(WAIT_CLOCKS - 1);
            arm   <= 1'b0;
          end else if (edge_seen) begin
            count <= '0;
          end else if (count == limit) begin
            force_pol <= 1'b1;
            level     <= !pol_sync[1];
          end
        WAIT:
          if (count == limit) begin
            state <= PARKED;
            count <= '0;
            limit <= 6'(PARK_CLOCKS - 1);
          end
        PARKED:
          if (count == limit) begin
            state <= SHORTED;
            count <= '0;
            limit <= 6'(SHORT_CLOCKS - 1);
          end
        SHORTED:
          if (count == limit) begin
            state    <= DONE;
            released <= 1'b1;
          end
        default: count <= count;
      endcase
    end

  // drive-cycle domain, clocked once per synchronised rising pol edge
  hq_clock_gate cycle_gate (
    .clk       (clk),
    .enable    (rising && (state != OFF) && !released),
    .gated_clk (cycle_clk)
  );

  // final_cycle is decided a whole drive cycle ahead from a count that runs two ahead, which
  // keeps the increment and the compare in separate 2 ns paths (ncyc must be 2 or more)
  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      cycle       <= '0;
      cycle_ahead <= 10'd2;
      final_cycle <= 1'b0;
    end else begin
      cycle       <= cycle + 9'd1;
      cycle_ahead <= cycle_ahead + 10'd1;
      final_cycle <= (cycle_ahead >= {1'b0, ncyc});
    end

  // the core's bias node needs about 0.3 us, so the core is biased well ahead of handover; the
  // compare is made a drive cycle ahead like final_cycle's (ncyc must exceed PREBIAS_CYCLES + 1)
  always_ff @(posedge cycle_clk or negedge reset_n)
    if (!reset_n) begin
      code       <= 7'd1;
      bias_ahead <= 10'(PREBIAS_CYCLES + 2);
      bias_due   <= 1'b0;
      prebias    <= 1'b0;
    end else begin
      code       <= (cycle >= 9'd63) ? 7'd64 : 7'(cycle + 9'd1);
      bias_ahead <= bias_ahead + 10'd1;
      bias_due   <= (bias_ahead >= {1'b0, ncyc});
      prebias    <= prebias || bias_due;
    end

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
  assign hold       = (state == OFF) || (state == SETTLE);
  assign run        = (state == FORCED) || (state == SELF) || (state == WAIT);
  assign park       = (state == PARKED);
  assign connect    = (state == PARKED) || (state == SHORTED) || (state == DONE);
  assign pre_en     = (state == SETTLE) || run;
  assign pierce_en  = prebias;
  assign slicer_en  = prebias;
  assign short_core = (prebias && run) || park || (state == SHORTED);

endmodule
