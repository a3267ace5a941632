hoist-quartz model characterisation: pierce core current, negative resistance and amplitude
.include header.spice
.include cells.spice
.param fs=31.97meg


vcore vdd_core 0 {vdd}
vlogic vdd 0 {vdd}

* oscillating core with its crystal, as in the pierce testbench, for the supply current and,
* with the motional arm opened, the negative resistance
iref vdd ibias 10u
rref vdd ibias 10meg
xbias vdd 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpre ib_pre_load 0 {vdd / 2}
rpre ib_pre_load ib_pre 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k
xcore vdd_core 0 xp xn ib_pierce vdd vdd 0 hq_pierce
xbankp vdd 0 xp vdd vdd 0 0 vdd hq_load_bank
xbankn vdd 0 xn vdd vdd 0 0 vdd hq_load_bank
rm xp m1 50
lm m1 m2 6.2m
cm m2 xn 4f
c0 xp xn 1.5p
cpadp xp 0 2p
cpadn xn 0 2p
istart m2 xp pwl(0 0.3m 10p 0)
itest xn xp dc 0 ac 1

* short closed, for the resistance between the pins while it is
irefs vdd ibiass 10u
rrefs vdd ibiass 10meg
xbiass vdd 0 ibiass ib_pres ib_pierces ib_slicers hq_bias
rpres ib_pre_load ib_pres 10k
rslis ib_slicer_load ib_slicers 10k
xcores vdd 0 xps xns ib_pierces vdd vdd vdd hq_pierce
xbankps vdd 0 xps vdd vdd 0 0 vdd hq_load_bank
xbankns vdd 0 xns vdd vdd 0 0 vdd hq_load_bank
c0s xps xns 1.5p
cpadps xps 0 2p
cpadns xns 0 2p
itests xns xps dc 0 ac 1

* released core with no crystal: a small differential current step at 500 ns shows its bias
* loop settling
irefr vdd ibiasr 10u
rrefr vdd ibiasr 10meg
xbiasr vdd 0 ibiasr ib_prer ib_piercer ib_slicerr hq_bias
rprer ib_pre_load ib_prer 10k
rslir ib_slicer_load ib_slicerr 10k
xcorer vdd 0 xpr xnr ib_piercer vdd vdd 0 hq_pierce
xbankpr vdd 0 xpr vdd vdd 0 0 vdd hq_load_bank
xbanknr vdd 0 xnr vdd vdd 0 0 vdd hq_load_bank
c0r xpr xnr 1.5p
cpadpr xpr 0 2p
cpadnr xnr 0 2p
istep xnr xpr pwl(0 0 500n 0 500.1n 0.2u)
bdr dr 0 v=v(xpr) - v(xnr)

* the motional arm replaced by a sinusoidal current, at three amplitudes
.subckt driven xp xn vdd amplitude=1m
iref vdd ibias 10u
rref vdd ibias 10meg
xbias vdd 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpre ib_pre_load 0 {vdd / 2}
rpre ib_pre_load ib_pre 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k
xcore vdd 0 xp xn ib_pierce vdd vdd 0 hq_pierce
xbankp vdd 0 xp vdd vdd 0 0 vdd hq_load_bank
xbankn vdd 0 xn vdd vdd 0 0 vdd hq_load_bank
c0 xp xn 1.5p
cpadp xp 0 2p
cpadn xn 0 2p
idrive xn xp sin(0 {amplitude} {fs})
.ends driven
vddd vddd 0 {vdd}
xda xpa xna vddd driven amplitude=0.3m
xdb xpb xnb vddd driven amplitude=1m
xdc xpc xnc vddd driven amplitude=3m

* in-phase part of the pin voltage over the last ten periods, 688.2 to 1001 ns
bqa qa 0 v=(v(xpa) - v(xna)) * sin({2 * pi * fs} * time)
bqb qb 0 v=(v(xpb) - v(xnb)) * sin({2 * pi * fs} * time)
bqc qc 0 v=(v(xpc) - v(xnc)) * sin({2 * pi * fs} * time)

.control
tran 0.1n 1001n
meas tran core_a avg i(vcore) from=500.5n to=1001n
meas tran inphase_a integ v(qa) from=688.2n to=1001n
meas tran inphase_b integ v(qb) from=688.2n to=1001n
meas tran inphase_c integ v(qc) from=688.2n to=1001n
let rneg_a = -2 * inphase_a / (312.8e-9 * 0.3e-3)
let rneg_b = -2 * inphase_b / (312.8e-9 * 1e-3)
let rneg_c = -2 * inphase_c / (312.8e-9 * 3e-3)
let i_pierce = -core_a
print i_pierce rneg_a rneg_b rneg_c
meas tran step_before avg v(dr) from=450n to=500n
meas tran step_after avg v(dr) from=980n to=1001n
let step_most = step_before + 0.9 * (step_after - step_before)
meas tran step_time when v(dr)=$&step_most cross=1 td=500n
* a critically damped pair reaches 90% of its step at 3.89 over its natural frequency; the tail,
* which sets when the slicer's periods settle, is weighed more than at the half-way point
let settle_rate = 3.89 / (step_time - 500.1e-9)
print step_before step_after settle_rate
alter cm = 1e-24
ac lin 1 31.97meg 31.97meg
let rneg_small = -real(v(xp) - v(xn))
let r_short = 1 / real(1 / (v(xps) - v(xns)))
print rneg_small r_short
.endc
.end
