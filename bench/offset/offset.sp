hoist-quartz comparator input offset

.include ../../build/netlist/hq_preamp.spice
.include ../../build/netlist/hq_latch.spice
.lib cornerMOSlv.lib mos_tt_mismatch
.param vdd=1.2

vdd vdd 0 {vdd}

* bias from a 10 uA sink with 1 Mohm output resistance
ib ib 0 10u
rib ib 0 1meg

* ramp of 80 mV/us at the sense node behind 500 ohm and 5 pF
vsense src 0 pwl(0 -10m 10n -10m 260n 10m)
rsense src inp 500
csense inp 0 5p
rref inn 0 500
cref inn 0 5p

* 500 MHz clock through a kit inverter
vclk clkin 0 pulse({vdd} 0 0.95n 50p 50p 0.95n 2n)
xdrv clk clkin vdd 0 sg13g2_inv_1

xpre vdd 0 inp inn outp_pre outn_pre ib vdd hq_preamp
xlat vdd 0 outp_pre outn_pre clk outp outn hq_latch

* next stage
cp outp 0 10f
cn outn 0 10f
xbufp bufp outp vdd 0 sg13g2_buf_1
xbufn bufn outn vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4

* start with the low decision so that the first high one ends the run
.ic v(outp)=0 v(outn)={vdd}

.control
* the run ends at the first high decision after 5 ns, which halves the average run time; the
* first evaluations after time zero are left out, as the measures below leave them out
stop when time > 5n
tran 100p 270n
delete all
stop when v(outp) > 0.9
resume
meas tran vin find v(inp) when v(outp)=0.6 rise=1 td=5n
meas tran vref find v(inn) when v(outp)=0.6 rise=1 td=5n
let vos_mv = (vin - vref)*1e3
echo "vos_mv = $&vos_mv"
.endc

.end
