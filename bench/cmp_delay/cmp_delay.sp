hoist-quartz comparator decision delay, both edges of DEC

.include ../../build/netlist/hq_preamp.spice
.include ../../build/netlist/hq_trim_dac.spice
.include ../../build/netlist/hq_second_stage.spice
.include ../../build/netlist/hq_latch.spice
.include ../../build/netlist/hq_sense_bank.spice
.include ../../build/netlist/hq_bias.spice
.param vdd=1.2 vddb=1.2

* the trim code comes from the sequencer's calibration, run below with the sense node on the reference
.param trim=0 calibrate=0
.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

* the calibration clocks bursts of five 500 MHz cycles; the steps below take one clock every 10 ns
* with the gate held open
.param clock_period=2n gate_on=9.9n gate_period=40n

vdd vdd 0 {vdd}
vddb vddb 0 {vddb}

* bias from a 10 uA reference with the pierce and slicer branches into mid-rail loads
ibias vdd ibias 10u
rbias vdd ibias 5meg
cbias ibias 0 0.3p
xbias vdd 0 ibias ib ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* sense node on the bank at code 64 (37.5 ohm), fed through 1 kohm; 138 mV at the source is 5 mV at vsn.
* the input changes side 2 ns after each clock edge, so it stands 8 ns before the next one and every
* decision is the opposite of the last; the last two clocks see 0.5 mV
.param gain={1037.5 / 37.5 * (1 - calibrate)}
.param large={5m * gain} small={0.5m * gain}
vsense src 0 pwl(0 {large} 2.985n {large} 3.085n {-large} 12.985n {-large} 13.085n {large}
+ 22.985n {large} 23.085n {-large} 32.985n {-large} 33.085n {large}
+ 42.985n {large} 43.085n {-small} 52.985n {-small} 53.085n {small})
rsense src vsn 1k
vlow low 0 0
vhigh high 0 {vddb}
xbank vddb 0 vsn low low low low low low high hq_sense_bank
xcvsn vsn 0 cparasitic C=25f

* reference as the core draws it
xrref ref 0 0 rppd w=1u l=1u m=1 b=0
xcrefd ref 0 cap_cmim w=52u l=52u m=1
xcref ref 0 cparasitic C=25f

* clock with 30 ps edges through the kit's clock gate, as the phase generator clocks the latch
vclk clksrc 0 pulse(0 {vdd} 0.985n 30p 30p 0.97n {clock_period})
xbclk clkbuf clksrc vdd 0 sg13g2_buf_4
vgate gatesrc 0 pulse(0 {vdd} 0.2n 50p 50p {gate_on} {gate_period})
xbgate gate gatesrc vdd 0 sg13g2_buf_1
xgate clkc clkbuf gate vdd 0 sg13g2_lgcp_1
xcclk clkc 0 cparasitic C=20f

* trim code through kit buffers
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

* comparator as the core wires it: a decision when vsn falls below the reference plus the trip level
xpre vdd 0 ref vsn prep pren ib vdd hq_preamp
xtrim vdd 0 prep pren ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hq_trim_dac
xstage vdd 0 prep pren latp latn ib vdd hq_second_stage
xlatch vdd 0 latp latn clkc dec decb hq_latch
xcprep prep 0 cparasitic C=5f
xcpren pren 0 cparasitic C=5f

* decision loads as in the phase generator
xarmed armed dec vdd vdd 0 sg13g2_and2_1
xdecb decn dec vdd 0 sg13g2_inv_1
xcdec dec 0 cparasitic C=15f

.options method=gear reltol=1e-4

.control
* calibration: one bit a trial from the top, each on a fresh burst of five clocks; a high decision
* means the trip level is above the input, so the bit is cleared
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam calibrate = 1
  alterparam trim = $trial
  reset
  tran 100p 12n
  meas tran decision find v(dec) at=11.9n
  let threshold = mean(v(vdd)) / 2
  if decision < threshold
    set code = $trial
  end
end
echo "trim_code = $code"

* steps about the trimmed trip level, one clock every 10 ns from 0.985 ns
alterparam calibrate = 0
alterparam trim = $code
alterparam clock_period = 10n
alterparam gate_on = 1
alterparam gate_period = 2
reset
tran 5p 66n
let half = mean(v(vdd)) / 2
set half = "$&half"

* 5 mV: dec rises on the clocks at 10.985 and 30.985 ns and falls on those at 20.985 and 40.985 ns.
* the first clock at 0.985 ns is left out, because it decides from the operating point
meas tran clk_rise1 when v(clkc)=$half rise=1 td=10n
meas tran dec_rise1 when v(dec)=$half rise=1 td=10n
meas tran clk_fall1 when v(clkc)=$half rise=1 td=20n
meas tran dec_fall1 when v(dec)=$half fall=1 td=20n
meas tran clk_rise2 when v(clkc)=$half rise=1 td=30n
meas tran dec_rise2 when v(dec)=$half rise=1 td=30n
meas tran clk_fall2 when v(clkc)=$half rise=1 td=40n
meas tran dec_fall2 when v(dec)=$half fall=1 td=40n
let rise_ns = max(dec_rise1 - clk_rise1, dec_rise2 - clk_rise2) * 1e9
let fall_ns = max(dec_fall1 - clk_fall1, dec_fall2 - clk_fall2) * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"

* 0.5 mV, rising at 50.985 ns and falling at 60.985 ns, in seconds. these two may find no edge,
* because the drawn comparator follows neither step at ff_hot
meas tran rise05_s trig v(clkc) val=$half rise=1 td=50n targ v(dec) val=$half rise=1 td=50n
meas tran fall05_s trig v(clkc) val=$half rise=1 td=60n targ v(dec) val=$half fall=1 td=60n
.endc

.end
