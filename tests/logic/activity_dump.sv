`timescale 1ps/1ps

// one window of the sequencer testbench's first start on the routed netlist, written as a VCD
module activity_dump;

  localparam int IDLE_CLOCKS = 1000;

  string window;
  string path;
  time   start_at;
  int    clocks = 0;
  int    fast_edges = 0;
  int    cycle_edges = 0;
  int    slicer_edges = 0;
  bit    counting = 1'b0;

  always @(posedge sequencer_tb.clk) if (counting) clocks++;
  always @(posedge sequencer_tb.dut.fast_clk) if (counting) fast_edges++;
  always @(posedge sequencer_tb.dut.cycle_clk) if (counting) cycle_edges++;
  always @(posedge sequencer_tb.clk_out) if (counting) slicer_edges++;

  task automatic open_window;
    start_at = $time;
    $dumpfile(path);
    $dumpvars(0, sequencer_tb.dut);
    counting = 1'b1;
  endtask

  task automatic close_window;
    counting = 1'b0;
    if (!sequencer_tb.en) $fatal(1, "en fell inside window %0s", window);

    // the changes at the closing edge are written once time moves on
    #1;
    $dumpflush;
    $display("window %0s start_ps %0d stop_ps %0d clocks %0d fast_edges %0d cycle_edges %0d slicer_edges %0d",
             window, start_at, $time - 1, clocks, fast_edges, cycle_edges, slicer_edges);
    $finish;
  endtask

  // The outputs are sampled on falling clk, where the zero-delay netlist has settled, so each
  // window holds whole clock cycles. Edges on them would also catch the netlist's delta glitches.
  initial
    if ($value$plusargs("window=%s", window)) begin
      if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd= for window %0s", window);
      @(posedge sequencer_tb.en);
      if (window == "calibration") begin
        do @(negedge sequencer_tb.clk); while (!sequencer_tb.cal);
        open_window();
        do @(negedge sequencer_tb.clk); while (sequencer_tb.cal);
      end else if (window == "drive") begin
        do @(negedge sequencer_tb.clk); while (!sequencer_tb.cal);
        do @(negedge sequencer_tb.clk); while (sequencer_tb.cal);
        open_window();
        do @(negedge sequencer_tb.clk); while (!sequencer_tb.park);
      end else if (window == "idle") begin
        do @(negedge sequencer_tb.clk); while (!sequencer_tb.connect || sequencer_tb.short_core);
        open_window();
        repeat (IDLE_CLOCKS) @(negedge sequencer_tb.clk);
      end else begin
        $fatal(1, "unknown window %0s", window);
      end
      close_window();
    end

endmodule
