* injection loop with the sequencer, preset at drive cycle 28 with the motional current at 0.1 mA
* and its peak; each case deck names its own build of the sequencer wrapper
.param ncyc=96 load=9 step_en=1 im_start=100u
.include ../common/board.spice

ven ensrc 0 {vdd}
ren ensrc en 1k

* the motional current circulates through lm in the operating point
iinit mid1 xp pwl(0 {im_start} 10p 0)

* buffers as ideal charge sharing leaves them after 28 drive cycles, and the latch inputs at the
* comparator's second-stage output level, which the operating point at ss_cold needs
.ic v(xhq.xana.b1)={0.055 * vdd} v(xhq.xana.b2)={0.205 * vdd} v(xhq.xana.b3)={0.490 * vdd}
+ v(xhq.xana.xcore.latp)=0.14 v(xhq.xana.xcore.latn)=0.14

.control
save time v(xp) v(xn) i(vim) v(xhq.pol) v(xhq.dec) v(xhq.arm) v(xhq.force) v(probe)
tran 100p 380n 0 100p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop_cases.dat v(xp) v(xn) i(vim) v(xhq.pol) v(xhq.dec) v(xhq.arm) v(xhq.force) v(probe)
.endc
