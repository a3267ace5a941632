`timescale 1ps/1ps

module hq_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  // The kit's integrated gate is instantiated although the platform keeps it from the mappers,
  // because the tree builder takes its clock pin into the tree. A separate latch was balanced with
  // the registers, and its output then changed after the clock had risen at the and cell.
  sg13g2_lgcp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
