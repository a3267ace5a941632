* testbench board around hoist_quartz: supplies, crystal, clock, bias and static inputs
* the deck gives ncyc, load, step_en and the en source

.include hoist_quartz.spice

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

* clock and bias
* a smooth clock source sets no simulator breakpoints; its edges take about 60 ps
bclk clksrc 0 v={vdd / 2} * (1 + tanh(12 * sin(3.141592653589793e9 * (time - 0.525e-9))))
rclk clksrc clk 50
ibias vdd ibias 10u
rbias vdd ibias 10meg

* static inputs
vstep stepsrc 0 {vdd * step_en}
rstep stepsrc step_en 1k
vload3 loadsrc3 0 {vdd * bit(load, 3)}
vload2 loadsrc2 0 {vdd * bit(load, 2)}
vload1 loadsrc1 0 {vdd * bit(load, 1)}
vload0 loadsrc0 0 {vdd * bit(load, 0)}
rload3 loadsrc3 load3 1k
rload2 loadsrc2 load2 1k
rload1 loadsrc1 load1 1k
rload0 loadsrc0 load0 1k
vncyc8 ncycsrc8 0 {vdd * bit(ncyc, 8)}
vncyc7 ncycsrc7 0 {vdd * bit(ncyc, 7)}
vncyc6 ncycsrc6 0 {vdd * bit(ncyc, 6)}
vncyc5 ncycsrc5 0 {vdd * bit(ncyc, 5)}
vncyc4 ncycsrc4 0 {vdd * bit(ncyc, 4)}
vncyc3 ncycsrc3 0 {vdd * bit(ncyc, 3)}
vncyc2 ncycsrc2 0 {vdd * bit(ncyc, 2)}
vncyc1 ncycsrc1 0 {vdd * bit(ncyc, 1)}
vncyc0 ncycsrc0 0 {vdd * bit(ncyc, 0)}
rncyc8 ncycsrc8 ncyc8 1k
rncyc7 ncycsrc7 ncyc7 1k
rncyc6 ncycsrc6 ncyc6 1k
rncyc5 ncycsrc5 ncyc5 1k
rncyc4 ncycsrc4 ncyc4 1k
rncyc3 ncycsrc3 ncyc3 1k
rncyc2 ncycsrc2 ncyc2 1k
rncyc1 ncycsrc1 ncyc1 1k
rncyc0 ncycsrc0 ncyc0 1k

xhq vddb vdd 0 xp xn en clk ibias step_en load3 load2 load1 load0
+ ncyc8 ncyc7 ncyc6 ncyc5 ncyc4 ncyc3 ncyc2 ncyc1 ncyc0 clk_out ready probe hoist_quartz
cout clk_out 0 20f
cready ready 0 20f
cprobe probe 0 1f
