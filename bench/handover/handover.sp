hoist-quartz handover from the model's state four drive cycles before, at 96 cycles
.include header.spice
.include cells.spice
.param ncyc=96 load=9 step_en=1
.include initial_state.spice
.include $ROOT/bench/common/board.spice
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/handover_sequencer.vvp"] delay={tcq}
.include $ROOT/bench/common/cosim_delay.spice

ven ensrc 0 {vdd}
ren ensrc en 1k

* the motional current circulates through lm in the operating point, and a current through rm
* alone leaves the motional capacitor at its voltage; both sources are gone after 10 ps
iinit mid1 xp pwl(0 {im_start} 10p 0)
icharge mid3 mid2 pwl(0 {charge_start} 10p 0)

.ic v(xhq.xana.b1)={b1_start} v(xhq.xana.b2)={b2_start} v(xhq.xana.b3)={b3_start}
.ic v(xp)={xp_start} v(xn)={xn_start}

* the phase generator's armed and seen flip-flops, master and slave, as the model left them;
* the sequencer's outputs are still low in the operating point, so ARM low clears both again
* until the outputs come up at about 1.1 ns
.ic v(xhq.xana.xphase.xf11.net4)={armed_start * vdd} v(xhq.xana.xphase.xf11.net5)={armed_start * vdd}
.ic v(xhq.xana.xphase.xf11.net6)={(1 - armed_start) * vdd} v(xhq.xana.xphase.xf11.net2)={(1 - armed_start) * vdd}
.ic v(xhq.xana.xphase.xf9.net4)={seen_start * vdd} v(xhq.xana.xphase.xf9.net5)={seen_start * vdd}
.ic v(xhq.xana.xphase.xf9.net6)={(1 - seen_start) * vdd} v(xhq.xana.xphase.xf9.net2)={(1 - seen_start) * vdd}

.control
save time v(xp) v(xn) i(vim) v(clk_out) v(ready) v(xhq.park) v(xhq.short) v(probe) v(xhq.pol)
+ v(xhq.xana.xphase.armed) v(xhq.arm) v(xhq.run)
tran 100p 1.4u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata handover.dat v(xp) v(xn) i(vim) v(clk_out) v(ready) v(xhq.park) v(xhq.short) v(probe) v(xhq.pol)
+ v(xhq.xana.xphase.armed) v(xhq.arm) v(xhq.run)
* cpu time of the run
shell tclsh $ROOT/bench/tcl/cpu_time.tcl
.endc
.end
