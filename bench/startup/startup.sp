hoist-quartz whole start-up from EN at 96 drive cycles
.param vdd=1.2 vddb=1.2 ncyc=96 load=9 step_en=1
.include ../common/board.spice
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice

ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd})
ren ensrc en 1k

* for the scan below, the same references that the post script uses: half the supply, and the
* loaded period of the bench crystal (motional 6.2 mH and 4 fF, 1.5 pF shunt, 6 pF load)
.csparam vth={vdd / 2}
.csparam period={2 * 3.141592653589793 * sqrt(6.2m * 4f) / (1 + 4f / (2 * (1.5p + 6p)))}

* a tighter relative tolerance than the other testbenches' own: with the six-clock calibration
* the transient stopped on a time step too small at 2.70 us at 1e-3 and ran through at 1.5e-3 and
* 2e-3 (design notes, "Start-up stopped on a time step")
.options reltol=1.5e-3

.control
save time v(xp) v(xn) i(vim) v(en) v(clk_out) v(xhq.pol) v(xhq.park) v(probe) v(vdd) i(vdd) v(vddb) i(vddb)
* the transient ends at the tenth slicer period within 500 ppm of the loaded period after
* handover, or 5.05 us after time zero, whichever comes first
let tstop = 2.5e-6
stop when time > $&tstop
tran 100p 5.05u 0 100p
.include pieces.control
echo transient ended at $&tnow
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.dat v(xp) v(xn) i(vim) v(en) v(clk_out) v(xhq.pol) v(xhq.park) v(probe) v(vdd) i(vdd) v(vddb) i(vddb)
* cpu time of the run
shell tclsh $ROOT/bench/tcl/cpu_time.tcl
.endc
.end
