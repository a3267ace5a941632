hoist-quartz model characterisation: comparator, bias and sequencer flip-flop energy per clock
.include header.spice
.include cells.spice

* supplies, metered apart
vpre vddpre 0 {vdd}
vlat vddlat 0 {vdd}
vbias vddbias 0 {vdd}
vidle vddidle 0 {vdd}
vtoggle vddtoggle 0 {vdd}
vlogic vdd 0 {vdd}

* bias, with the pierce and slicer branches into mid-rail loads
ibias vddbias ibias 10u
rbias vddbias ibias 10meg
xbias vddbias 0 ibias ib_pre ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* clock as in the loop testbench; the latch clock gate is open for the first 40 ns
bclk clksrc 0 v={vdd / 2} * (1 + tanh(12 * sin(3.141592653589793e9 * (time - 0.525e-9))))
rclk clksrc clk 50
vgate gatesrc 0 pwl(0 {vdd} 40.5n {vdd} 40.55n 0)
xbgate gate gatesrc vdd 0 sg13g2_buf_1
xgate clkc clk gate vddlat 0 sg13g2_lgcp_1
cclkc clkc 0 20f

* sense node 3 mV about the reference, reversed every 10 ns
vsense sense 0 pulse(3m -3m 5n 50p 50p 9.95n 20n)
rsense sense vsn 300
csense vsn 0 4p
rref ref 0 260
cref ref 0 4p

* trim dac at the zero code, 42
vtrimhigh trimhigh 0 {vdd}
xpre vddpre 0 ref vsn prep pren ib_pre vdd hq_preamp
xtrim vddpre 0 prep pren ibias low trimhigh low trimhigh low trimhigh low hq_trim_dac
xstage vddpre 0 prep pren latp latn ib_pre vdd hq_second_stage
xlatch vddlat 0 latp latn clkc dec decb hq_latch
cdec dec 0 15f
cdecb decb 0 5f

* sequencer flip-flops: one holds its data, one toggles on every clock
xidle qidle qidle_n clk low vdd vddidle 0 sg13g2_dfrbp_1
xtoggle qtoggle qtoggle_n clk qtoggle_n vdd vddtoggle 0 sg13g2_dfrbp_1
rlow low 0 1k
cqidle qidle 0 2f
cqtoggle qtoggle 0 2f

.control
tran 10p 80n
meas tran supply avg v(vdd) from=0.5n to=80n
meas tran preamp_a avg i(vpre) from=0.5n to=80n
meas tran bias_a avg i(vbias) from=0.5n to=80n
meas tran latch_open integ i(vlat) from=2n to=38n
meas tran latch_closed integ i(vlat) from=44n to=80n
meas tran idle_q integ i(vidle) from=2n to=38n
meas tran toggle_q integ i(vtoggle) from=2n to=38n
let i_preamp = -preamp_a
let i_bias = -bias_a
let e_latch_clock = -supply * (latch_open - latch_closed) / 18
let e_clock_gate = -supply * latch_closed / 18
let e_flop_clock = -supply * idle_q / 18
let e_flop_toggle = -supply * (toggle_q - idle_q) / 18
print i_preamp i_bias e_latch_clock e_clock_gate e_flop_clock e_flop_toggle
.endc
.end
