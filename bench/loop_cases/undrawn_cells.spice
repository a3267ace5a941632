* cells not drawn yet, from their schematics, for the testbenches of the drawn core
.include ../../build/netlist/hq_bridge_leg.spice
.include ../../build/netlist/hq_phase_gen.spice
.include ../../build/netlist/hq_pierce.spice
.include ../../build/netlist/hq_load_bank.spice
.include ../../build/netlist/hq_slicer.spice
.include ../../build/netlist/hq_bias.spice

* the co-simulated sequencer needs the looser truncation error of the whole-circuit testbenches
.options xtrtol=7
