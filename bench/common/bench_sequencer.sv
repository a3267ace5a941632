`timescale 1ps/1ps

// hq_sequencer as the testbenches run it in d_cosim
//   default: probe is high for the clock on which a timeout forces pol
//   HANDOVER_PRESET: registers preset at time zero to drive cycle 93 of 96, with pol high;
//   probe is high once handover is done
module bench_sequencer (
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
  output logic       ready,
  output logic       probe
);

  hq_sequencer dut (.*);

`ifdef HANDOVER_PRESET
  initial begin
    dut.reset_sync    = 2'b11;
    dut.pol_sync      = 2'b11;
    dut.pol_seen      = 1'b1;
    dut.state         = dut.SELF;
    dut.count         = 6'd2;
    dut.limit         = 6'd7;
    dut.arm           = 1'b1;
    dut.force_pol     = 1'b1;
    dut.level         = 1'b1;
    dut.cycle         = 9'd93;
    dut.cycle_ahead   = 10'd95;
    dut.final_cycle   = 1'b0;
    dut.code          = 7'd64;
    dut.bias_ahead    = 10'd111;
    dut.bias_due      = 1'b1;
    dut.prebias       = 1'b1;
    dut.released      = 1'b0;
    dut.release_sync  = 2'b00;
    dut.slicer_cycles = 5'd0;
    dut.ready         = 1'b0;
  end

  assign probe = (dut.state == dut.DONE);
`else
  assign probe = (dut.state == dut.SELF) && (dut.count == dut.TIMEOUT_CLOCKS - 1)
                 && !dut.edge_seen && !dut.last_cycle;
`endif

endmodule
