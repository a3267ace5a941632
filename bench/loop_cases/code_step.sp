hoist-quartz injection loop across the code step from 31 to 32
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_code_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include loop_cases.spice
.end
