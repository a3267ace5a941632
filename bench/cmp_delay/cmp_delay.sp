hoist-quartz comparator decision delay

.include ../../build/netlist/hq_preamp.spice
.include ../../build/netlist/hq_trim_dac.spice
.include ../../build/netlist/hq_second_stage.spice
.include ../../build/netlist/hq_latch.spice
.include ../../build/netlist/hq_bias.spice
.param vdd=1.2

* the trim code comes from the sequencer's calibration, run below with both inputs on the reference
.param trim=0 calibrate=0
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* supplies, split to read each block's current
vpre vddpre 0 {vdd}
vlat vddlat 0 {vdd}
vlog vddlog 0 {vdd}

* bias block from a 10 uA reference, with the pierce and slicer branches into mid-rail loads
ibias vddlog ibias 10u
rbias vddlog ibias 10meg
xbias vddlog 0 ibias ib ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* sense node and reference, 500 ohm and 5 pF each
.param on={1 - calibrate}
vsense src 0 pwl(0 {5m * on} 15n {5m * on} 15.05n {-5m * on} 55n {-5m * on} 55.05n {5m * on} 95n {5m * on}
+ 95.05n {-0.5m * on} 135n {-0.5m * on} 135.05n {0.5m * on})
rsense src inp 500
csense inp 0 5p
rref inn 0 500
cref inn 0 5p

* clock in bursts of five 500 MHz cycles, held low between them like a gated clock.
* the sense node settles for ten time constants while the clock is stopped, so the
* first edge of each burst sees the whole step against the opposite earlier decision.
vpulse pulse 0 pulse(0 1 0.95n 50p 50p 0.95n 2n)
vgate gate 0 pulse(0 1 0.45n 50p 50p 9.9n 40n)
bclk clkin 0 v={vdd}*(1-v(pulse)*v(gate))
xdrv clk clkin vddlog 0 sg13g2_inv_1

* trim code through kit buffers
vtrim6 trimsrc6 0 {vdd * bit(trim, 6)}
vtrim5 trimsrc5 0 {vdd * bit(trim, 5)}
vtrim4 trimsrc4 0 {vdd * bit(trim, 4)}
vtrim3 trimsrc3 0 {vdd * bit(trim, 3)}
vtrim2 trimsrc2 0 {vdd * bit(trim, 2)}
vtrim1 trimsrc1 0 {vdd * bit(trim, 1)}
vtrim0 trimsrc0 0 {vdd * bit(trim, 0)}
xbt6 trim6 trimsrc6 vddlog 0 sg13g2_buf_1
xbt5 trim5 trimsrc5 vddlog 0 sg13g2_buf_1
xbt4 trim4 trimsrc4 vddlog 0 sg13g2_buf_1
xbt3 trim3 trimsrc3 vddlog 0 sg13g2_buf_1
xbt2 trim2 trimsrc2 vddlog 0 sg13g2_buf_1
xbt1 trim1 trimsrc1 vddlog 0 sg13g2_buf_1
xbt0 trim0 trimsrc0 vddlog 0 sg13g2_buf_1

* the preamplifier's supply also feeds the trim dac and the second stage
xpre vddpre 0 inp inn outp_pre outn_pre ib vddpre hq_preamp
xtrim vddpre 0 outp_pre outn_pre ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hq_trim_dac
xstage vddpre 0 outp_pre outn_pre outp_stage outn_stage ib vddpre hq_second_stage
xlat vddlat 0 outp_stage outn_stage clk outp outn hq_latch

* next stage
cp outp 0 10f
cn outn 0 10f
xbufp bufp outp vddlog 0 sg13g2_buf_1
xbufn bufn outn vddlog 0 sg13g2_buf_1

.options method=gear reltol=1e-4

.control
* calibration: one bit a trial from the top over the first clock burst; a high decision means the
* trip level is above the input, so the bit is cleared
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam calibrate = 1
  alterparam trim = $trial
  reset
  tran 100p 12n
  meas tran decision find v(outp) at=11.9n
  let threshold = mean(v(vddlog)) / 2
  if decision < threshold
    set code = $trial
  end
end
echo "trim_code = $code"
alterparam calibrate = 0
alterparam trim = $code
reset
tran 5p 170n

* 5 mV steps
let half = mean(v(vddlog)) / 2
set half = "$&half"
meas tran clk_neg5 when v(clk)=$half rise=1 td=40.5n
meas tran out_neg5 when v(outn)=$half rise=1 td=40.5n
meas tran clk_pos5 when v(clk)=$half rise=1 td=80.5n
meas tran out_pos5 when v(outp)=$half rise=1 td=80.5n
let delay_neg5_ns = (out_neg5 - clk_neg5) * 1e9
let delay_pos5_ns = (out_pos5 - clk_pos5) * 1e9
let delay_ns = max(delay_neg5_ns, delay_pos5_ns)
echo "delay_neg5_ns = $&delay_neg5_ns"
echo "delay_pos5_ns = $&delay_pos5_ns"
echo "delay_ns = $&delay_ns"

* 0.5 mV steps
meas tran clk_neg05 when v(clk)=$half rise=1 td=120.5n
meas tran out_neg05 when v(outn)=$half rise=1 td=120.5n
meas tran clk_pos05 when v(clk)=$half rise=1 td=160.5n
meas tran out_pos05 when v(outp)=$half rise=1 td=160.5n
let delay_05_ns = max(out_neg05 - clk_neg05, out_pos05 - clk_pos05) * 1e9
echo "delay_05_ns = $&delay_05_ns"

* currents over one clocked burst
let preamp_current = -i(vpre) * 1e6
let latch_current = -i(vlat) * 1e6
meas tran preamp_ua avg preamp_current from=41n to=49n
meas tran latch_ua avg latch_current from=41n to=49n
.endc

.end
