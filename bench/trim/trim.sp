hoist-quartz trim dac: static trip level over the codes

.include ../../build/netlist/hq_preamp.spice
.include ../../build/netlist/hq_trim_dac.spice
.include ../../build/netlist/hq_second_stage.spice
.include ../../build/netlist/hq_latch.spice
.include ../../build/netlist/hq_bias.spice
.param vdd=1.2 trim=0

.func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}

vdd vdd 0 {vdd}

* bias block from a 10 uA reference, with the pierce and slicer branches into mid-rail loads
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 ibias ib ib_pierce ib_slicer hq_bias
vpie ib_pierce_load 0 {vdd / 2}
rpie ib_pierce_load ib_pierce 10k
vsli ib_slicer_load 0 {vdd / 2}
rsli ib_slicer_load ib_slicer 10k

* sense node and reference at vss behind their resistors
vsense src 0 0
rsense src vsn 500
rref ref 0 500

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

xpre vdd 0 ref vsn prep pren ib vdd hq_preamp
xtrim vdd 0 prep pren ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hq_trim_dac
xstage vdd 0 prep pren latp latn ib vdd hq_second_stage
xlatch vdd 0 latp latn clk dec decb hq_latch
vclk clk 0 0

.control
* gain from 1 mV on the sense node, at the zero code
alterparam trim = 42
reset
op
let first = v(prep) - v(pren)
let stage_first = v(latp) - v(latn)
set first = "$&first"
set stage_first = "$&stage_first"
alter vsense dc = -1m
op
let gain = (v(prep) - v(pren) - $first) / 1e-3
let stage_gain = (v(latp) - v(latn) - $stage_first) / (v(prep) - v(pren) - $first)
set gain = "$&gain"
echo "preamp_gain = $gain"
echo "second_stage_gain = $&stage_gain"
alter vsense dc = 0

* trip level of each code: the sense node level at which the preamplifier outputs cross
set previous = 0
set step_min = 1
set step_max = 0
set zero_code = -1
set code = 0
repeat 128
  alterparam trim = $code
  reset
  op
  let level = (v(prep) - v(pren)) / $gain * 1e3
  if $code = 0
    echo "vtrip_low_mv = $&level"
    set low = "$&level"
  else
    let step = level - $previous
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    if $previous < 0 and level >= 0
      let crossing = $code - level / step
      set zero_code = "$&crossing"
    end
  end
  if $code = 127
    echo "vtrip_high_mv = $&level"
    let step = (level - $low) / 127
    echo "step_mv = $&step"
  end
  set previous = "$&level"
  let next = $code + 1
  set code = "$&next"
end
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "zero_code = $zero_code"
.endc

.end
