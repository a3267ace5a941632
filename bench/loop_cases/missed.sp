hoist-quartz injection loop with the decision of cycle 33 suppressed
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_missed_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include loop_cases.spice
.end
