hoist-quartz comparator input offset, untrimmed and after calibration

.include ../../build/netlist/hq_preamp.spice
.include ../../build/netlist/hq_trim_dac.spice
.include ../../build/netlist/hq_second_stage.spice
.include ../../build/netlist/hq_latch.spice
.include ../../build/netlist/hq_bias.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.param vdd=1.2

* the untrimmed offset is taken at the zero code of a die without mismatch
.param trim=42 calibrate=0 span=10m rate=160k

.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

vdd vdd 0 {vdd}

* bias block from a 10 uA reference of 5 Mohm and 0.3 pF, with the pierce and slicer branches
* into mid-rail loads
ibias vdd ibias 10u
rbias vdd ibias 5meg
cbias ibias 0 0.3p
xbias vdd 0 ibias ib ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* ramp at the sense node behind 500 ohm and 5 pF, 160 mV/us untrimmed; both inputs rest on the
* reference during calibration, as the sequencer holds them. a clock of the untrimmed ramp is
* 0.32 mV, which adds under 0.01 mV to a sigma of 1 mV
vsense src 0 pwl(0 {-span * (1 - calibrate)} 10n {-span * (1 - calibrate)} {10n + 2 * span / rate} {span * (1 - calibrate)})
rsense src inp 500
csense inp 0 5p
rref inn 0 500
cref inn 0 5p

* 500 MHz clock through a kit inverter
vclk clkin 0 pulse({vdd} 0 0.95n 50p 50p 0.95n 2n)
xdrv clk clkin vdd 0 sg13g2_inv_1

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

* the ramp drives the preamplifier's reference input, so a rising ramp is a falling sense node
xpre vdd 0 inp inn outp_pre outn_pre ib vdd hq_preamp
xtrim vdd 0 outp_pre outn_pre ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hq_trim_dac
xstage vdd 0 outp_pre outn_pre outp_stage outn_stage ib vdd hq_second_stage
xlat vdd 0 outp_stage outn_stage clk outp outn hq_latch

* next stage
cp outp 0 10f
cn outn 0 10f
xbufp bufp outp vdd 0 sg13g2_buf_1
xbufn bufn outn vdd 0 sg13g2_buf_1

* gear at reltol 1e-4: trapezoidal integration stopped on a time step too small at ibias on some
* ff_hot seeds, at 2e-3 and at 5e-4 alike
.options method=gear reltol=1e-4

* start with the low decision so that the first high one ends the run
.ic v(outp)=0 v(outn)={vdd}

.control
* untrimmed: the run ends at the first high decision after 5 ns, which halves the average run
* time; the first evaluations after time zero are left out, as the measures below leave them out
stop when time > 5n
tran 100p 140n
delete all
stop when v(outp) > 0.9
resume
meas tran vin find v(inp) when v(outp)=0.6 rise=1 td=5n
meas tran vref find v(inn) when v(outp)=0.6 rise=1 td=5n
let vos_mv = (vin - vref)*1e3
echo "vos_mv = $&vos_mv"

* calibration as the sequencer runs it: both inputs on the reference, one bit a trial from the
* top; a high decision means the trip level is above the input, so the bit is cleared
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam calibrate = 1
  alterparam trim = $trial
  reset
  tran 100p 12n
  meas tran decision find v(outp) at=11.9n
  if decision < 0.6
    set code = $trial
  end
end
echo "trim_code = $code"

* the residual with the calibrated code, on a ramp of 20 mV/us so that the comparator's latency
* adds only 0.06 mV to it
alterparam calibrate = 0
alterparam span = 1e-3
alterparam rate = 20e3
alterparam trim = $code
reset
stop when time > 5n
tran 100p 120n
delete all
stop when v(outp) > 0.9
resume
meas tran vin_trimmed find v(inp) when v(outp)=0.6 rise=1 td=5n
meas tran vref_trimmed find v(inn) when v(outp)=0.6 rise=1 td=5n
let residual_mv = abs(vin_trimmed - vref_trimmed)*1e3
echo "residual_mv = $&residual_mv"
.endc

.end
