# hoist-quartz build, testbenches and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# the kit's own .spiceinit, which the sweeps' temperature points copy, finds its models through PDK
export PDK := ihp-sg13g2
CELLS := hq_bridge_leg hq_sense_bank hq_preamp hq_second_stage hq_trim_dac hq_latch hq_phase_gen hq_pierce hq_load_bank hq_slicer hq_bias
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
SEQUENCER := rtl/hq_sequencer.sv rtl/hq_clock_gate.sv
WRAPPERS := startup_sequencer handover_sequencer loop_code_sequencer loop_missed_sequencer loop_lead_sequencer
CONFIG := signoff/hoist_quartz.toml
CORNER ?= tt

.PHONY: all netlist layout plot rtl tests logic flow sequencer-energy signoff tools startup restart record-restart supply-en record-supply-en sweeps clean

all: netlist layout rtl

netlist: $(NETLISTS)

# xschem comments out the top .subckt, so it is restored for plain ngspice runs
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*+/+/' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# drawn leaf cells of the core and their schematics for LVS, which leave out the wire-load estimates
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := hq_preamp hq_second_stage hq_trim_dac hq_latch hq_sense_bank
GDS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

# the trim dac and the sense bank extracted with their parallel fingers merged, which the testbenches
# simulate in place of magic's finger-by-finger netlist
MERGED := build/layout/hq_trim_dac.merged.spice build/layout/hq_sense_bank.merged.spice

layout: $(GDS) $(addprefix build/netlist/,$(addsuffix .lvs.spice,$(DRAWN))) $(MERGED)

# magic stops at a script error without failing, so the written files are checked
$(GDS) &: layout/hq_core.tcl
	@mkdir -p build/layout
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@for gds in $(GDS); do test -s $$gds || { tail -20 build/layout/magic.log; echo "$$gds was not written"; exit 1; }; done

build/netlist/%.lvs.spice: build/netlist/%.spice
	sed '/ cparasitic /d' $< > $@

build/layout/%.merged.spice: build/layout/%.gds build/netlist/%.lvs.spice layout/merge.tcl
	signoff extract signoff/hq_core.toml -D merged= $* --to build/layout/extracted --out build/layout/extract/$* > build/layout/extract_$*.log 2>&1 || { tail -5 build/layout/extract_$*.log; exit 1; }
	tclsh layout/merge.tcl build/layout/extracted/$*.spice $@

# generates doc/layout_hq_core.png from the drawn cells
plot: $(GDS)
	rm -f doc/layout_hq_core.png
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl < /dev/null > build/layout/plot.log 2>&1
	@test -s doc/layout_hq_core.png || { tail -20 build/layout/plot.log; exit 1; }

rtl: $(addprefix build/rtl/,$(addsuffix .vvp,$(WRAPPERS))) build/rtl/bridge_code.vvp

build/rtl/startup_sequencer.vvp: $(SEQUENCER) bench/common/bench_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s bench_sequencer -o $@ $^

build/rtl/handover_sequencer.vvp: $(SEQUENCER) bench/common/bench_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DHANDOVER_PRESET -s bench_sequencer -o $@ $^

# the loop cases start at drive cycle 28, four cycles before the code steps from 31 to 32
LOOP_code := -DPRESET_CYCLE=28
LOOP_missed := -DPRESET_CYCLE=28 -DSUPPRESS_CYCLE=33
LOOP_lead := -DPRESET_CYCLE=28 -DLEAD_START=100

build/rtl/loop_%_sequencer.vvp: $(SEQUENCER) bench/common/bench_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(LOOP_$*) -s bench_sequencer -o $@ $^

build/rtl/bridge_code.vvp: bench/bridge/bridge_code.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s bridge_code -o $@ $^

tests:
	tclsh tests/run.tcl

# sequencer testbench around the bench's stand-in, then the reset test
logic: build/logic/sequencer_tb.vvp build/logic/reset_tb.vvp
	vvp -n build/logic/sequencer_tb.vvp
	vvp -n build/logic/reset_tb.vvp

build/logic/%.vvp: tests/logic/%.sv $(SEQUENCER)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s $* -o $@ $(SEQUENCER) $<

# the sequencer through the kit's stock OpenROAD flow, routed and timed at slow and fast
flow:
	tclsh flow/run.tcl

# the flow, then the routed netlist in the sequencer testbench and its power at the typ, slow and
# fast Liberty corners; writes model/sequencer_energy.csv, which the model's characterisation reads
sequencer-energy:
	tclsh flow/energy.tcl

# one testbench at one corner, for example: make bench-pierce CORNER=ss_cold
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# whole start-up at typical and its plot
# gnuplot for the plots, from Debian's gnuplot-nox where it is missing
tools:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

startup: all tools
	signoff sim $(CONFIG) startup --corner tt
	gnuplot -e "datafile='build/signoff/hoist_quartz.sim.startup/spec/startup/tt/startup.dat'" bench/startup/startup_plot.gp

# model sweeps outside CI: drive cycles at every corner, then temperature at 96 cycles for each
# process corner (about two hours of CPU), each from fresh runs; the tables and plots in doc/sweeps
# are committed
SWEEP_CORNERS := tt ss_cold ss_hot ff_hot
SWEEP_PROCESSES := tt ss ff

sweeps: all tools
	rm -rf build/sweep
	$(MAKE) -j4 $(addprefix sweep-cycles-,$(SWEEP_CORNERS))
	$(MAKE) -j3 $(addprefix sweep-temperature-,$(SWEEP_PROCESSES))
	tclsh bench/sweep/sweep.tcl tables
	gnuplot bench/sweep/sweep_plot.gp

sweep-cycles-%:
	tclsh bench/sweep/sweep.tcl cycles $*

sweep-temperature-%:
	tclsh bench/sweep/sweep.tcl temperature $*

# en falls during injection and rises again; the recorded result is committed, failures too
restart: all
	-signoff sim $(CONFIG) restart --corner tt > build/restart.log
	$(MAKE) record-restart

record-restart:
	{ echo "# recorded by make restart from the restart testbench at tt"; \
	  grep -E '^[a-z_0-9]+ = |^no |^error' build/signoff/hoist_quartz.sim.restart/spec/restart/tt/post.log; \
	  grep -E '^restart tt:' build/restart.log; } > bench/restart/restart_tt.log

# calibration code with EN 1 us after a supply ramp, at tt and ss_cold; the recorded result is
# committed, failures too
supply-en: all
	-signoff sim $(CONFIG) supply_en --corner tt,ss_cold > build/supply_en.log
	$(MAKE) record-supply-en

record-supply-en:
	{ echo "# recorded by make supply-en from the supply_en testbench at tt and ss_cold"; \
	  grep -E '^supply_en |^error|^row ' build/supply_en.log; } > bench/supply_en/supply_en.log

clean:
	rm -rf build
