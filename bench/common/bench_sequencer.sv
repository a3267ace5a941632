`timescale 1ps/1ps

// hq_sequencer as the testbenches run it in d_cosim
//   default: probe is high for the clock on which the synchroniser shows a pol edge that a timeout
//   made
//   HANDOVER_PRESET: registers preset at time zero to drive cycle 93 of 96, with pol high and
//   calibration done at the nominal zero code; probe is high once handover is done
//   PRESET_CYCLE=N: the same preset at drive cycle N, before the pre-bias
//   SUPPRESS_CYCLE=N: arm is held low through the half period after the rising pol edge of
//   cycle N, so its decision is missed and the timeout must serve it
//   LEAD_START=N: the lead starts at N steps instead of its schedule
module bench_sequencer #(
  // trim code of a zero trip level on a nominal die
  parameter int ZERO_CODE = 42
) (
  input  logic       clk,
  input  logic       en,
  input  logic       pol,
  input  logic [8:0] ncyc,
  input  logic       clk_out,
  input  logic       dec,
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
  output logic       ready,
  output logic       cal,
  output logic [6:0] trim,
  output logic       probe
);

  logic arm_core;
  logic suppress;

  hq_sequencer dut (.*, .arm(arm_core));

  assign arm = arm_core && !suppress;

`ifdef SUPPRESS_CYCLE
  assign suppress = (dut.cycle == 9'(`SUPPRESS_CYCLE)) && pol;
`else
  assign suppress = 1'b0;
`endif

`ifdef HANDOVER_PRESET
  `define PRESET_CYCLE 93
`endif

`ifdef PRESET_CYCLE
  localparam int CYCLE = `PRESET_CYCLE;

  // lead after a drive cycle, as the sequencer forms it with no timeout
  function automatic int lead_at(input int cycle);
    int lead;
    if (cycle <= 64) return dut.LEAD_CODE;
    lead = dut.LEAD_CODE * cycle / 64;
    return (lead > dut.LEAD_MAX) ? dut.LEAD_MAX : lead;
  endfunction

  // ncyc is 96: the pre-bias is due from cycle 80 on. The motional current is at its peak at time
  // zero, so the last self-timed edge came about 3 ns before, and the timeout is set 17 ns after
  // that edge; an earlier one would beat the first decision and lock the forced pattern in.
  initial begin : preset
    int lead, trim_lead;

    // trim follows the lead one drive cycle late
`ifdef LEAD_START
    lead      = `LEAD_START;
    trim_lead = `LEAD_START;
`else
    lead      = lead_at(CYCLE);
    trim_lead = lead_at(CYCLE - 1);
`endif

    dut.reset_sync    = 2'b11;
    dut.pol_sync      = 2'b11;
    dut.pol_seen      = 1'b1;
    dut.state         = dut.SELF;
    dut.count         = 6'(dut.TIMEOUT_CLOCKS - 1);
    dut.at_zero       = 1'b0;
    dut.pattern       = 3'd0;
    dut.arm           = 1'b1;
    dut.force_pol     = 1'b1;
    dut.level         = 1'b1;
    dut.timed_out     = 1'b0;
    dut.first_half    = 1'b0;
    dut.force_wait    = 2'b00;
    dut.cal_step      = 1'b0;
    dut.cal           = 1'b0;
    dut.missed        = 2'd0;
    dut.dec_fast      = 2'b00;
    dut.due           = 1'b0;
    dut.defer_left    = 3'(dut.DEFER_DECIDED);
    dut.dec_sync      = 2'b00;
    dut.cal_code      = 7'(ZERO_CODE);
    dut.trial_bit     = 7'd0;
    dut.cycle         = 9'(CYCLE);
    dut.cycle_ahead   = 10'(CYCLE + 2);
    dut.final_cycle   = 1'b0;
    dut.sense_code    = 7'((CYCLE >= 64) ? 64 : CYCLE);
    dut.bias_ahead    = 10'(CYCLE + 18);
    dut.bias_due      = (CYCLE + 17 >= 96);
    dut.prebias       = (CYCLE + 16 >= 96);
    dut.lead          = 7'(lead);
    dut.lead_fraction = 6'((CYCLE >= 63) ? (dut.LEAD_CODE * (CYCLE + 1)) % 64 : 0);
    dut.lead_up       = (lead_at(CYCLE + 1) > lead_at(CYCLE));
    dut.trim_sum      = 7'((ZERO_CODE + trim_lead > 127) ? 127 : ZERO_CODE + trim_lead);
    dut.released      = 1'b0;
    dut.release_sync  = 2'b00;
    dut.slicer_cycles = 5'd0;
    dut.ready         = 1'b0;
  end

`endif

`ifdef HANDOVER_PRESET
  assign probe = (dut.state == dut.DONE);
`else
  assign probe = dut.timeout_edge;
`endif

endmodule
