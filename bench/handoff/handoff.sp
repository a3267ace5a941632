hoist-quartz start-up from EN to PARK at 32 drive cycles, drawn comparator and sense bank extracted
* the hand-off from the forced cycles to the comparator comes at drive cycle 16 whatever NCYC is;
* 32, the smallest NCYC, leaves 30 drive edges from ARM to PARK
.param vdd=1.2 vddb=1.2 ncyc=32 load=9 step_en=1
.include ../common/board.spice
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice
.include ../loop_cases/undrawn_cells.spice

* supplies already up, EN rising at 20 ns
ven ensrc 0 pwl(0 0 20n 0 20.1n {vdd})
ren ensrc en 1k

.control
save time v(xp) v(xn) i(vim) v(en) v(xhq.pol) v(xhq.dec) v(xhq.arm) v(xhq.force) v(xhq.park) v(probe)
* PARK rises about 1.11 us after time zero
tran 100p 1.2u 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata handoff.dat v(xp) v(xn) i(vim) v(en) v(xhq.pol) v(xhq.dec) v(xhq.arm) v(xhq.force) v(xhq.park) v(probe)
.endc
.end
