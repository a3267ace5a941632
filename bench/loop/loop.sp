hoist-quartz injection loop from a forced edge, 0.1 mA, code held at 32
.param vdd=1.2 vddb=1.2 step_en=1 code=32 load=9
.param im_start=100u
.param period=31.29n
* trim dac: code 42.5 is the zero on a die without mismatch, and each code adds 0.12 to 0.27 mV
* (ss_cold to ff_hot) to the trip level; the bench has no mismatch, so the code is the zero plus
* the sequencer's 16 codes of lead
.param trim=58
* the forced edge comes 45 degrees after the rising zero crossing of the motional current
.param t_force={period / 4 + period / 8}
.include ../../design/hq_core.spice
.include ../../design/hq_analog.spice

.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vddb}

* bench crystal and board
lm xp mid1 6.2m
cm mid1 mid2 4f
rm mid2 mid3 50
vim mid3 xn 0
c0 xp xn 1.5p
cpadp xp 0 2p
cpadn xn 0 2p

* the motional current starts at its negative peak, against xn held high by pol low: it
* circulates through lm in the operating point
iinit xp mid1 pwl(0 {im_start} 10p 0)

* clock and bias
* a smooth clock source sets no simulator breakpoints; its edges take about 60 ps
bclk clksrc 0 v={vdd / 2} * (1 + tanh(12 * sin(3.141592653589793e9 * (time - 0.525e-9))))
rclk clksrc clk 50
ibias vdd ibias 10u
rbias vdd ibias 10meg

* forced edge: level rises under force, then force falls and arm rises
vlevel levelsrc 0 pwl(0 0 {t_force} 0 {t_force + 50p} {vdd})
vforce forcesrc 0 pwl(0 {vdd} {t_force + 2n} {vdd} {t_force + 2.05n} 0)
varm armsrc 0 pwl(0 0 {t_force + 2n} 0 {t_force + 2.05n} {vdd})
xblevel level levelsrc vdd 0 sg13g2_buf_1
xbforce force forcesrc vdd 0 sg13g2_buf_1
xbarm arm armsrc vdd 0 sg13g2_buf_1

* static inputs
vhigh highsrc 0 {vdd}
xbrun run highsrc vdd 0 sg13g2_buf_1
xbpre pre_en highsrc vdd 0 sg13g2_buf_1
xbstep step_en highsrc vdd 0 sg13g2_buf_1
rlow low 0 1k
xbhold hold low vdd 0 sg13g2_buf_1
xbpark park low vdd 0 sg13g2_buf_1
xbpie pierce_en low vdd 0 sg13g2_buf_1
xbsli slicer_en low vdd 0 sg13g2_buf_1
xbcon connect low vdd 0 sg13g2_buf_1
xbsho short low vdd 0 sg13g2_buf_1
xbcal cal low vdd 0 sg13g2_buf_1
vcode6 codesrc6 0 {vdd * bit(code, 6)}
vcode5 codesrc5 0 {vdd * bit(code, 5)}
vcode4 codesrc4 0 {vdd * bit(code, 4)}
vcode3 codesrc3 0 {vdd * bit(code, 3)}
vcode2 codesrc2 0 {vdd * bit(code, 2)}
vcode1 codesrc1 0 {vdd * bit(code, 1)}
vcode0 codesrc0 0 {vdd * bit(code, 0)}
xbc6 code6 codesrc6 vdd 0 sg13g2_buf_1
xbc5 code5 codesrc5 vdd 0 sg13g2_buf_1
xbc4 code4 codesrc4 vdd 0 sg13g2_buf_1
xbc3 code3 codesrc3 vdd 0 sg13g2_buf_1
xbc2 code2 codesrc2 vdd 0 sg13g2_buf_1
xbc1 code1 codesrc1 vdd 0 sg13g2_buf_1
xbc0 code0 codesrc0 vdd 0 sg13g2_buf_1
vload3 loadsrc3 0 {vdd * bit(load, 3)}
vload2 loadsrc2 0 {vdd * bit(load, 2)}
vload1 loadsrc1 0 {vdd * bit(load, 1)}
vload0 loadsrc0 0 {vdd * bit(load, 0)}
xbl3 load3 loadsrc3 vdd 0 sg13g2_buf_1
xbl2 load2 loadsrc2 vdd 0 sg13g2_buf_1
xbl1 load1 loadsrc1 vdd 0 sg13g2_buf_1
xbl0 load0 loadsrc0 vdd 0 sg13g2_buf_1
vtrim6 trimsrc6 0 {vdd * bit(trim, 6)}
vtrim5 trimsrc5 0 {vdd * bit(trim, 5)}
vtrim4 trimsrc4 0 {vdd * bit(trim, 4)}
vtrim3 trimsrc3 0 {vdd * bit(trim, 3)}
vtrim2 trimsrc2 0 {vdd * bit(trim, 2)}
vtrim1 trimsrc1 0 {vdd * bit(trim, 1)}
vtrim0 trimsrc0 0 {vdd * bit(trim, 0)}
xbt6 trim6 trimsrc6 vdd 0 sg13g2_buf_1
xbt5 trim5 trimsrc5 vdd 0 sg13g2_buf_1
xbt4 trim4 trimsrc4 vdd 0 sg13g2_buf_1
xbt3 trim3 trimsrc3 vdd 0 sg13g2_buf_1
xbt2 trim2 trimsrc2 vdd 0 sg13g2_buf_1
xbt1 trim1 trimsrc1 vdd 0 sg13g2_buf_1
xbt0 trim0 trimsrc0 vdd 0 sg13g2_buf_1

xana vddb vdd 0 xp xn ibias clk arm force level run hold park step_en
+ code0 code1 code2 code3 code4 code5 code6 pre_en pierce_en slicer_en connect short load0 load1 load2 load3
+ cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 pol clk_out dec hq_analog
cout clk_out 0 20f

* buffers as ideal charge sharing leaves them after 32 drive cycles. the latch inputs start at
* the second stage's output level and the bootstrap links of the open stepwise switches at their
* supply, without which the operating point at ss_cold finds no solution
.ic v(xana.b1)={0.060 * vdd} v(xana.b2)={0.218 * vdd} v(xana.b3)={0.507 * vdd}
+ v(xana.xcore.latp)=0.14 v(xana.xcore.latn)=0.14
+ v(xana.xcore.xlegp.c2_link)={vddb} v(xana.xcore.xlegp.c3_link)={vddb}
+ v(xana.xcore.xlegp.d2_link)={vddb} v(xana.xcore.xlegp.d3_link)={vddb}
+ v(xana.xcore.xlegn.c2_link)={vddb} v(xana.xcore.xlegn.c3_link)={vddb}
+ v(xana.xcore.xlegn.d2_link)={vddb} v(xana.xcore.xlegn.d3_link)={vddb}

.control
save time v(xp) v(xn) i(vim) v(pol) v(xana.xcore.vsn) v(dec) v(arm)
tran 100p 360n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.dat v(xp) v(xn) i(vim) v(pol) v(xana.xcore.vsn) v(dec) v(arm)
.endc
.end
