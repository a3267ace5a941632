hoist-quartz injection loop with the lead started at 100 steps, drawn comparator and sense bank extracted
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_lead_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include undrawn_cells.spice
.include loop_cases.spice
.end
