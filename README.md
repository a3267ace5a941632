# hoist-quartz

hoist-quartz is a 32 MHz crystal oscillator hard macro for IHP SG13G2 that gives a valid clock
within 5 us of EN, for a duty-cycled processor whose reference must come up quickly after each
wake. An H-bridge injects energy into the crystal at the zero crossings of its own motional
current, which a clocked comparator senses on a binary sense resistor bank. Each pin transition
goes in four steps through three 137 pF buffer capacitors held near a quarter, a half and three
quarters of the supply, so most of the pin charge is recycled. After a programmed number of
drive cycles a current-starved CMOS Pierce core takes over. A decision of the comparator clocks
a drive flip-flop in the phase generator directly, and the SystemVerilog sequencer only arms
that flip-flop, forces the first sixteen drive cycles from CLK and counts cycles through a
synchroniser. The technique follows "Energy Efficient Startup of Crystal Oscillators Using
Stepwise Charging" (IEEE Journal of Solid-State Circuits, 2021), Sections II and III. The macro
uses sg13_lv devices only, at 1.08 to 1.32 V and -40 to 125 C.

```
            VDDB                                   VDD
             |                                      |
   XP ---+---+--------------------------+----------+------------ XP
         |   hq_bridge_leg (P)          |  hq_pierce, SHORT        |
         |   pull-up, fast pull-down,   |                          |
         |   sense pull-down, 6 stepwise switches (B2, B3 boosted) |
         |        |  |  |                            hq_load_bank |
         |       137 pF x3 (B1, B2, B3)              hq_load_bank |
   XN ---+-- hq_bridge_leg (N) ---------+----------+------------ XN
              | sense pull-downs                           |
             VSN -- hq_sense_bank 37.5 ohm .. 2.4 kohm     hq_slicer -> CLK_OUT
              |
   hq_preamp -> hq_latch (CLK 500 MHz, gated) -> DEC -> drive flip-flop (hq_phase_gen) -> POL -> legs
                                                          ^ ARM, FORCE, LEVEL, code      | POL
                                                          hq_sequencer (synchronised) <--+
```

## Results

Every figure below is from transistors, simulated on the schematic netlists (no layout is drawn
yet), or from the real-number model characterised on them at the same corner. Unless the row
names another run, it comes from the CI run (`bash .ci/run` on a clean clone) of the commit
"Shape the bench clock without breakpoints, give the start-up 110 minutes, list the loop rows and
open items". The model and agreement rows come from `signoff sim` runs of the commit "Print the
rail step's delay in place of the step pitch" at tt and ss_cold. The model's figures at ss_hot and
ff_hot come from the commit "Drop the model's debugging hooks for preset buffers and waveform
traces", which changes no figure, and the agreement testbench was not run there. A row in
`signoff/pending` is not met yet, and its reason is given there.

| Figure | Specification's limit | Result | Testbench |
|---|---|---|---|
| Clock valid from EN, model, every corner | 5 us | 3.47 (tt), 3.48 (ss_cold) and 3.48 us (ss_hot), none at ff_hot, where the loop toggles before the current reverses | model |
| Im at handover, model | reported | 167 (tt), 64 (ss_cold), 71 (ss_hot), 3 uA (ff_hot) | model |
| B1, B2, B3 at cycle 40 of the start-up, model | reported | 0.146, 0.352, 0.629 V (tt) | model |
| Clock valid from EN, whole circuit at 96 cycles | 5 us | no figure: the run stopped at 2.08 us (cycle 65) with a time step too small on XP | startup, tt |
| Im at cycles 8, 16, 32 and 64 of the start-up | reported | 31, 60, 87 and 143 uA, one timeout | startup, tt (up to the stop) |
| Lag from the Im zero crossing to the pins crossing, worst of ten cycles | 50 degrees at tt, 67 at every corner (project rows) | 243 (tt, mean 79), 174 (ss_cold, mean 107); no figure at ss_hot and ff_hot | loop |
| Im gained per drive cycle at 0.1 mA | reported | 1.34 uA (tt), -0.52 uA (ss_cold) | loop |
| Im 16 Pierce cycles after handover over Im at handover | 0.9 or more | 1.006 (tt), 1.008 (ss_hot), 1.005 (ff_hot); no figure at ss_cold | handover |
| Clock valid through the handover, from EN (project row) | 5 us | 3.98 (tt), 4.17 (ss_hot), 3.88 us (ff_hot); none by the end of the run at ss_cold | handover |
| Im at end of run over Im at release (project row) | 1 or more | 1.019 (tt), 1.014 (ss_hot), 1.010 (ff_hot) | handover |
| Pin DC error in the first period after release | reported | 3.9 (tt), 12 (ss_cold), 118 (ss_hot), 22 mV (ff_hot) | handover |
| Bridge energy, four steps over direct, 64 cycles | 0.7 (stretch 0.6) | 0.680 (tt), 0.848 (ss_cold), 0.690 (ss_hot), 0.663 (ff_hot) | bridge |
| B1, B2, B3 at cycle 40 | reported | 0.065, 0.262, 0.576 V (tt) | bridge |
| Energy from EN to handover | 4 nJ (stretch 3 nJ), tt | 2.81 nJ: VDDB 1.19, VDD 1.62, of which the sequencer 0.96 (estimated from a kit flip-flop) | model, tt |
| Bridge energy over 64 cycles, model against transistors | 10% | 4.1% (tt, 0.890 against 0.855 nJ), 0.5% (ss_cold, 0.832 against 0.828 nJ) | agreement |
| Pierce supply current | 120 uA at tt | 98.3 uA | pierce |
| Negative resistance at the motional arm | 150 ohm | 236 (ss_hot) to 356 ohm (tt) | pierce |
| Comparator offset sigma, untrimmed, 30 seeds | 1.5 mV | 1.46 (tt), 0.84 (ss_cold), 3.43 mV (ff_hot, 25 samples); 23 of 30 samples undecided at ss_hot | offset |
| Decision delay at 5 mV | 1.0 ns, extracted | 0.72 ns (ss_cold, schematic; the core is not drawn yet) | cmp_delay |
| Decision delay at 0.5 mV | reported | 1.06 ns (ss_cold) | cmp_delay |
| Slicer cycles without one clean edge pair, 80 mV | 0 | 0 at every corner | slicer |
| Failed checks in the sequencer testbench, six starts (RTL around the bench's stand-in) | 0 | 0 | logic (`signoff sim signoff/hoist_quartz.toml logic --corner tt`) |
| Unknown output bits after reset from unknown inputs (RTL) | 0 | 0 | logic (same run) |
| Routed sequencer, worst setup slack at slow and fast, 5% derate | 0 ns or more | -0.092 ns (slow) | flow (`make flow`) |
| Routed sequencer, worst hold slack at slow and fast, 5% derate | 0 ns or more | 0.115 ns | flow (`make flow`) |
| Routed sequencer, detailed-route violations | 0 | 0 | flow (`make flow`) |
| Restart 100 ns after EN falls at cycle 18, 32 cycles | reported | valid clock 1.99 us after EN rises again, Im 145 uA at handover | restart, tt (`make restart`, recorded in bench/restart/restart_tt.log) |

The bridge testbench splits its energy as follows at ss_hot and ss_cold (nJ over 64 cycles, four
steps); bench/bridge prints the same terms at every corner.

| Term | ss_hot | ss_cold |
|---|---|---|
| Pins | 0.369 | 0.550 |
| Crystal | 0.136 | 0.141 |
| Common gates and sense bank | 0.072 | 0.073 |
| Stepwise gates and bootstraps | 0.097 | 0.080 |
| Total | 0.674 | 0.844 |

### Run time

CPU time of one run on one core of this machine, from the CI run above unless noted. The whole
start-up misses its 30-minute budget by far.

| Testbench | Simulated | CPU time |
|---|---|---|
| startup, tt | stopped at 2.08 us of 4.5 us | about 50 min, so the whole run needs nearly two hours |
| handover, each corner | 1.4 us | about 20 min |
| bridge, each corner (gear) | 2.04 us, two runs side by side | about 35 to 45 min |
| loop, tt | 0.36 us | 4.7 min (signoff sim, lightly loaded) |
| restart, tt | 3.0 us | 49 min (signoff sim, loaded) |
| pierce, slicer, cmp_delay | | under 1 min each |
| offset | one seed | 10 to 25 s |
| model, each corner | the characterisation decks (loop 0.22 us, bridge 0.13 us, pierce 1 us, comparator, slicer) and the model to 4.3 us | 9.5 to 10.2 min (signoff sim, every corner) |
| agreement, each corner | the bridge testbench's four-step run (2.04 us), the bridge characterisation and the model's 64-cycle run | 19.3 min (tt), 19.6 min (ss_cold), signoff sim |

The CI run took 56 minutes of wall time on 8 cores, and only because the start-up stopped early.
Both misses stand in `signoff/pending` as run-time.

## Sequencer

The sequencer counts drive cycles on the synchronised rising edges of POL and hands over at
NCYC. It stops its own clock once SHORT has opened, and the clock starts again when EN falls.
READY is counted on CLK_OUT: the release crosses into the CLK_OUT domain through a two-stage
synchroniser, and READY rises on the 32nd edge after that, so on the 34th rising edge of
CLK_OUT after SHORT opens. READY falls at once with EN. It does not fall if CLK_OUT stops after
it has risen (see `signoff/pending`).

The sequencer testbench (`tests/logic/sequencer_tb.sv`) runs the RTL in Icarus around its own
stand-in for the analog part, until the real-number model replaces it. The stand-in holds a
crystal whose zero crossings follow the first forced edge at the bench crystal's half period,
a comparator that toggles POL 4 ns after each crossing while armed, a Pierce core that starts
100 ns after SHORT opens and a slicer that follows the pins. It counts every failed check and
prints the count as `failures`.

| Start | NCYC | Missed decision | Pierce core |
|---|---|---|---|
| 1 | 96 | none | runs |
| 2 | 96 | crossing 81 | runs |
| 3 | 32 | none | runs |
| 4 | 256 | none | runs |
| 5 | 96 | none | dead (no CLK_OUT after release) |
| 6 | 96 | none | runs, after EN fell near cycle 40 and rose 100 ns later |

Each start checks the reset values, the settling time, the 8, 8, 8, 8, 7 clock pattern of the
33 forced edges, arming, the sense code after each rising edge, pre-bias at NCYC minus 16, the
drive-cycle count, the WAIT, PARK and SHORT counts, the stopped clocks after release and
READY. A timeout must either serve a missed decision 20 to 22 ns after the last POL edge
or come within two clocks of a due decision (see the design notes). The reset test
(`tests/logic/reset_tb.sv`) drives every input unknown, takes EN low and counts the output
bits that stay unknown, also while unknown clocks toggle.

## Running it

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice 45 with the Icarus co-simulation libraries, xschem, Icarus Verilog, tclsh and the IHP
SG13G2 kit under `PDK_ROOT`. The sequencer's flow needs Yosys, OpenROAD, KLayout and the
OpenROAD flow scripts with their ihp-sg13g2 platform under `FLOW_HOME`. The plot of the start-up needs gnuplot (Debian's gnuplot-nox).
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make startup` | netlists every cell, runs the whole start-up from EN at tt and writes `doc/startup_tt.png` |
| `bash .ci/run` | what CI runs: builds from source, runs `make tests`, then `signoff run` on each configuration in `signoff/` |
| `make tests` | known-answer tests of the waveform measurements, the model's figures and the flow's report reader (prints `N passed, N failed`) |
| `make logic` | the sequencer testbench and the reset test in Icarus |
| `make flow` | the sequencer through the OpenROAD flow in `build/flow`, then its slack and route violations |
| `make bench-NAME CORNER=ss_cold` | one testbench at one corner |
| `make restart` | EN falls during injection and rises again; the result is recorded in `bench/restart/restart_tt.log` |

## Files

| Folder | Contents |
|---|---|
| design/ | leaf cells as xschem schematics, hq_core.spice and hq_analog.spice above them |
| rtl/ | hq_sequencer.sv and its clock gate |
| flow/ | the OpenROAD flow's configuration, constraints and driver script for hq_sequencer |
| model/ | the real-number model hq_model.sv and its top for Icarus |
| bench/loop/ | the injection loop from a forced edge, the quick test of every change to the loop |
| bench/model/ | the model testbench and its characterisation decks |
| bench/agreement/ | the bridge testbench's four-step run against the model's 64-cycle run |
| bench/ | ngspice testbenches, one folder each, and the Tcl measurements in bench/tcl |
| signoff/ | hoist_quartz.toml, hq_core.toml (the drawn core, not drawn yet), the locked limits copies and the pending list |
| tests/ | known-answer tests, the sequencer testbenches in logic/, cases/, fixtures/ and planted faults in faults/ |
| doc/ | design review, design notes and plots |
