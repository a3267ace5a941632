transient that the simulator aborts at 2.6 us, under the startup testbench's control lines
.csparam vth=0.6
.csparam period=31.28n

* park rises at 1 us, and clk_out runs 4% fast, so no period is valid
.subckt sequence out
vpark park 0 pwl(0 0 1u 0 1.001u 1.2)
rpark park out 1k
.ends sequence
xhq parked sequence
rparked parked 0 1k
vclock clk_out 0 pulse(0 1.2 0 100p 100p 14.9n 30n)

* a node with no solution from 2.6 us on
bnone none 0 v={time > 2.6u ? (v(none) > 0.5 ? 0 : 1) : 0}
rnone none 0 1k

.control
let tstop = 2.5e-6
stop when time > $&tstop
tran 1n 5.05u 0 1n
.include ../../../bench/startup/pieces.control
echo transient ended at $&tnow
.endc
.end
