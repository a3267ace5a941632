`timescale 1ps/1ps

// runs the model from EN to past handover, or the bridge alone for 64 cycles at fixed toggles
module hq_model_bench;

  localparam real CLOCK_PS  = 2000.0;
  localparam real PERIOD_PS = 31290.0;

  logic       en = 1'b0;
  logic       clk = 1'b0;
  logic [8:0] ncyc = 9'd96;
  logic       bridge_only = 1'b0;
  logic       level_in = 1'b0;
  logic       pol, clk_out, park, ready;
  logic [6:0] code;
  int         cycles;
  real        stop_us;

  hq_model model (
    .en          (en),
    .clk         (clk),
    .ncyc        (ncyc),
    .bridge_only (bridge_only),
    .force_in    (1'b1),
    .level_in    (level_in),
    .pol         (pol),
    .clk_out     (clk_out),
    .park        (park),
    .code        (code),
    .ready       (ready)
  );

  always #(CLOCK_PS / 2) clk = !clk;

  initial begin
    if ($value$plusargs("ncyc=%d", cycles)) ncyc = 9'(cycles);
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 10.0;
    if ($test$plusargs("bridge")) begin
      bridge_only = 1'b1;
      en = 1'b1;
      // level rises 5 ns in and toggles at the series resonance, as in the bridge testbench
      #5000;
      forever begin
        level_in = 1'b1;
        #(PERIOD_PS / 2);
        level_in = 1'b0;
        #(PERIOD_PS / 2);
      end
    end else begin
      #10000 en = 1'b1;
    end
  end

  initial begin
    #(stop_us * 1e6);
    $finish;
  end

  // sixty loaded periods after handover hold the core's settling and ten valid slicer periods
  initial begin
    if (!$test$plusargs("bridge")) begin
      @(posedge park);
      #(60 * PERIOD_PS);
      $finish;
    end
  end

endmodule
