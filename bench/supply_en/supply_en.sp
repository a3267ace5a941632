hoist-quartz offset calibration with EN a set time after the supplies ramp up from zero
.include header.spice
.include cells.spice
.param ncyc=96 load=9 step_en=1
.param ramp=1 after=1u
.include $ROOT/bench/common/board.spice
.model hq_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_sequencer.vvp"] delay={tcq}
.include $ROOT/bench/common/cosim_delay.spice

* the supplies reach 1.08 V at 50 ns and go on at the same slope to the corner's level, and en
* rises the set time after that, or 10 ns into the run with the supplies up from time zero
.param reach=50n
.param ten={ramp > 0 ? reach + after : 10n}
ven ensrc 0 pwl(0 0 {ten} 0 {ten + 0.1n} {vdd})
ren ensrc en 1k

.csparam ramp={ramp}
.csparam reach={reach}
.csparam ten={ten}
.csparam after={after}
.csparam supply={vdd}
.csparam supply_bridge={vddb}

.control
save time v(en) v(xhq.cal) v(xhq.trim0) v(xhq.trim1) v(xhq.trim2) v(xhq.trim3) v(xhq.trim4)
+ v(xhq.trim5) v(xhq.trim6) v(xhq.xana.xcore.xtrim.ref) v(xhq.xana.xcore.xtrim.von)

* supplies and bias ramp together from zero
* board.spice holds them at their dc levels, so both the dc value, which sets the operating
* point, and a pwl for the transient are altered here
if ramp > 0
  let full = reach * supply / 1.08
  let full_bridge = reach * supply_bridge / 1.08
  alter @vdd[dc] = 0
  alter @vdd[pwl] = [ 0 0 $&full $&supply ]
  alter @vddb[dc] = 0
  alter @vddb[pwl] = [ 0 0 $&full_bridge $&supply_bridge ]
  alter @ibias[dc] = 0
  alter @ibias[pwl] = [ 0 0 $&full 10e-6 ]
end

* to the end of the calibration, about 110 ns after en
let tstop = ten + 150n
tran 100p $&tstop

* trim code once cal has fallen, before the first drive cycle adds the lead
let half = supply / 2
meas tran cal_rise when v(xhq.cal)=$&half rise=1 td=$&ten
meas tran cal_fall when v(xhq.cal)=$&half fall=1 td=$&ten
let sample = cal_fall + 1n
meas tran trim0 find v(xhq.trim0) at=$&sample
meas tran trim1 find v(xhq.trim1) at=$&sample
meas tran trim2 find v(xhq.trim2) at=$&sample
meas tran trim3 find v(xhq.trim3) at=$&sample
meas tran trim4 find v(xhq.trim4) at=$&sample
meas tran trim5 find v(xhq.trim5) at=$&sample
meas tran trim6 find v(xhq.trim6) at=$&sample
meas tran ref_en find v(xhq.xana.xcore.xtrim.ref) at=$&ten
meas tran von_en find v(xhq.xana.xcore.xtrim.von) at=$&ten
meas tran ref_end find v(xhq.xana.xcore.xtrim.ref) at=$&cal_fall
meas tran von_end find v(xhq.xana.xcore.xtrim.von) at=$&cal_fall

let code = (trim0 gt half) + 2 * (trim1 gt half) + 4 * (trim2 gt half) + 8 * (trim3 gt half)
+ + 16 * (trim4 gt half) + 32 * (trim5 gt half) + 64 * (trim6 gt half)
let cal_ns = (cal_fall - ten) * 1e9
let en_us = ten * 1e6
let after_us = after * 1e6
let ref_en_mv = ref_en * 1e3
let von_en_mv = von_en * 1e3
let ref_end_mv = ref_end * 1e3
let von_end_mv = von_end * 1e3
echo code = $&code
echo cal_ns = $&cal_ns
echo en_us = $&en_us
echo after_us = $&after_us
echo ref_en_mv = $&ref_en_mv
echo von_en_mv = $&von_en_mv
echo ref_end_mv = $&ref_end_mv
echo von_end_mv = $&von_end_mv
shell tclsh $ROOT/bench/tcl/cpu_time.tcl
.endc
.end
