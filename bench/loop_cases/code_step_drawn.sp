hoist-quartz injection loop across the code step from 31 to 32, drawn comparator and sense bank extracted
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_code_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include undrawn_cells.spice
.include loop_cases.spice
.end
