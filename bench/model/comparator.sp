hoist-quartz model characterisation: comparator and bias currents, latch clock energy and trip level
.include header.spice
.include cells.spice

* supplies, metered apart
vpre vddpre 0 {vdd}
vlat vddlat 0 {vdd}
vbias vddbias 0 {vdd}
vlogic vdd 0 {vdd}

* bias, with the pierce and slicer branches into mid-rail loads
ibias vddbias ibias 10u
rbias vddbias ibias 10meg
xbias vddbias 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* clock as in the loop testbench; the latch clock gate is open for the first 40 ns and
* again from 90 ns
bclk clksrc 0 v={vdd / 2} * (1 + tanh(12 * sin(3.141592653589793e9 * (time - 0.525e-9))))
rclk clksrc clk 50
vgate gatesrc 0 pwl(0 {vdd} 40.5n {vdd} 40.55n 0 90n 0 90.05n {vdd})
xbgate gate gatesrc vdd 0 sg13g2_buf_1
xgate clkc clk gate vddlat 0 sg13g2_lgcp_1
cclkc clkc 0 20f

* sense node 3 mV about the reference, reversed every 10 ns, then a slow ramp from
* -8 to 8 mV and back, at 0.1 mV/ns, for the trip level
vsense sense 0 pwl(0 3m 5n 3m 5.05n -3m 15n -3m 15.05n 3m 25n 3m 25.05n -3m 35n -3m 35.05n 3m
+ 45n 3m 45.05n -3m 55n -3m 55.05n 3m 65n 3m 65.05n -3m 75n -3m 75.05n 3m 85n 3m 85.05n -8m
+ 100n -8m 260n 8m 420n -8m)
rsense sense vsn 300
csense vsn 0 4p
rref ref 0 260
cref ref 0 4p

* trim dac at a static code, 42 (the zero) unless the characterisation sets another
.param trim=42
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}
vtrim6 trim6 0 {vdd * bit(trim, 6)}
vtrim5 trim5 0 {vdd * bit(trim, 5)}
vtrim4 trim4 0 {vdd * bit(trim, 4)}
vtrim3 trim3 0 {vdd * bit(trim, 3)}
vtrim2 trim2 0 {vdd * bit(trim, 2)}
vtrim1 trim1 0 {vdd * bit(trim, 1)}
vtrim0 trim0 0 {vdd * bit(trim, 0)}
xpre vddpre 0 ref vsn prep pren ib_pre vdd hq_preamp
xtrim vddpre 0 prep pren ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hq_trim_dac
xstage vddpre 0 prep pren latp latn ib_pre vdd hq_second_stage
xlatch vddlat 0 latp latn clkc dec decb hq_latch
cdec dec 0 15f
cdecb decb 0 5f

.control
tran 50p 420n
meas tran supply avg v(vdd) from=0.5n to=80n
meas tran preamp_a avg i(vpre) from=0.5n to=80n
meas tran bias_a avg i(vbias) from=0.5n to=80n
meas tran latch_open integ i(vlat) from=2n to=38n
meas tran latch_closed integ i(vlat) from=44n to=80n
let i_preamp = -preamp_a
let i_bias = -bias_a
let e_latch_clock = -supply * (latch_open - latch_closed) / 18
let e_clock_gate = -supply * latch_closed / 18
print i_preamp i_bias e_latch_clock e_clock_gate
* trip level: the sense voltage over the reference where the decision changes, mean of the
* rising and the falling ramp
let half = v(vdd)[0] / 2
meas tran trip_up_time when v(dec)=$&half cross=1 td=100n
meas tran trip_down_time when v(dec)=$&half cross=1 td=260n
meas tran vsn_up find v(vsn) at=trip_up_time
meas tran ref_up find v(ref) at=trip_up_time
meas tran vsn_down find v(vsn) at=trip_down_time
meas tran ref_down find v(ref) at=trip_down_time
let trip_level = (vsn_up - ref_up + vsn_down - ref_down) / 2
print trip_level
.endc
.end
