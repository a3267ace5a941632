`timescale 1ps/1ps

module reset_tb;

  logic       clk = 1'bx;
  logic       en = 1'bx;
  logic       pol = 1'bx;
  logic       dec = 1'bx;
  logic [8:0] ncyc = 'x;
  logic       clk_out = 1'bx;
  logic       arm, force_pol, level, run, hold, park;
  logic [6:0] code;
  logic       cal;
  logic [6:0] trim;
  logic       pre_en, pierce_en, slicer_en, connect, short_core, ready;

  hq_sequencer dut (.*);

  function automatic int unknown_bits;
    logic [30:0] outputs;
    int count = 0;
    outputs = {arm, force_pol, level, run, hold, park, code, cal, trim, pre_en, pierce_en,
               slicer_en, connect, short_core, ready};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  int unknowns;

  // every input unknown, then en low with the others still unknown
  initial begin
    #10000;
    if (unknown_bits() == 0) $fatal(1, "outputs known before reset, so the test proves nothing");
    en = 1'b0;
    #1000;
    unknowns = unknown_bits();

    // unknown clocks must not disturb the reset
    repeat (4) begin
      clk = 1'b0;
      clk_out = 1'b0;
      #1000;
      clk = 1'bx;
      clk_out = 1'bx;
      #1000;
      clk = 1'b1;
      clk_out = 1'b1;
      #1000;
      if (unknown_bits() > unknowns) unknowns = unknown_bits();
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
