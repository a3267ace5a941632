hoist-quartz injection loop with the lead started at 100 steps, above the sense peak
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_lead_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include loop_cases.spice
.end
