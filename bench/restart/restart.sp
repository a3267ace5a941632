hoist-quartz restart: EN falls during injection and rises again, 32 drive cycles
.param vdd=1.2 vddb=1.2 ncyc=32 load=9 step_en=1
.include ../common/board.spice
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_sequencer.vvp"] delay={tcq}
.include ../common/cosim_delay.spice

* en high for about 17 drive cycles, low for 100 ns, then high again
ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
ren ensrc en 1k

.control
save time v(xp) v(xn) i(vim) v(en) v(clk_out) v(xhq.pol) v(xhq.park)
tran 100p 3.0u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata restart.dat v(xp) v(xn) i(vim) v(en) v(clk_out) v(xhq.pol) v(xhq.park)
.endc
.end
