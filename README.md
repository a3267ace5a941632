# hoist-quartz

hoist-quartz is a 32 MHz crystal oscillator hard macro for IHP SG13G2 that gives a valid clock
within 5 us of EN, for a duty-cycled processor whose reference must come up quickly after each
wake. An H-bridge injects energy into the crystal at the zero crossings of its own motional
current, which a clocked comparator senses on a binary sense resistor bank. Each pin transition
goes in four steps through three 137 pF buffer capacitors held near a quarter, a half and three
quarters of the supply, so most of the pin charge is recycled. After a programmed number of
drive cycles a current-starved CMOS Pierce core takes over. A decision of the comparator clocks
a drive flip-flop in the phase generator directly, and the SystemVerilog sequencer only trims the
comparator's offset at EN, arms that flip-flop, forces the first sixteen drive cycles from CLK and
counts cycles through a synchroniser. The comparator trips a programmed lead above the reference,
so each decision comes ahead of the current's reversal by about the loop's own latency. The technique follows "Energy Efficient Startup of Crystal Oscillators Using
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
   hq_preamp + hq_trim_dac -> hq_second_stage -> hq_latch (CLK 500 MHz, gated) -> DEC -> drive flip-flop
                 ^ TRIM[6:0]                                      |  (hq_phase_gen) -> POL -> legs
                 |                                                v DEC          ^ ARM, FORCE, LEVEL, code
                 +------------------------------------------------------ hq_sequencer (synchronised POL, DEC)
```

## Results

Every analog figure below is from transistors, simulated on the schematic netlists, or from the
real-number model characterised on them at the same corner, unless it says extracted. The drawn
comparator (preamplifier, trim DAC, second stage and latch) and sense bank are simulated on their
extracted netlists in the testbenches of `signoff/hq_core.toml`: the decision delay, the decisions
on a running clock and the loop with the sequencer. Unless a row names another run, every row
comes from the CI run (`bash .ci/run` on a clean clone) of the commit "Feed the offset
testbench's bias from 5 Mohm and 0.3 pF as the other testbenches do, and integrate it
trapezoidal at reltol 5e-4, where three seeds had stopped on a time step too small at IBIAS",
whose hq_core configuration ended in SIGNOFF OPEN and hoist_quartz configuration in SIGNOFF FAIL,
because two offset seeds at ff_hot stopped on a time step too small. The offset rows come from
the gear deck (design notes, "CI over its hour") in the run marked (Q). The decision delay
is timed from CLKC at half supply to DEC at half supply on both edges, with CLKC from the kit's
clock gate with 20 fF and DEC loaded by an and2_1, an inv_1 and 15 fF, as in hq_analog. The
sequencer's figures come from its RTL in Icarus and from its routed netlist.
Rows marked (W) come instead from the CI run of the commit "Wait for a late decision before a
timeout, four clocks after a forced edge and one after a decision, so that the decisions take
the drive from the forced cycles at every corner", whose two configurations ended in SIGNOFF
OPEN, with only rows of `signoff/pending` failing; the rows without the mark were not changed
by that commit's circuits. Rows marked (Q) come from the CI run of the commit "Give hq_core a
quarter of the cores in CI, its share of the CPU time, and the hoist_quartz configuration the
rest", whose two configurations ended in SIGNOFF OPEN, with only rows of `signoff/pending`
failing. A row in `signoff/pending` is not met yet, and its reason is given there.

| Figure | Specification's limit | Result | Testbench |
|---|---|---|---|
| Clock valid from EN, whole circuit at 96 cycles | 5 us | 3.83 us | startup, tt (W) |
| Im at cycle 8 and at handover, timeouts after the forced cycles | reported | 27.7 and 263 uA, 0 timeouts | startup, tt (W) |
| Energy from EN to handover, whole circuit | reported | VDDB 1.28 nJ, VDD 1.01 nJ | startup, tt (W) |
| Clock valid from EN, model, every corner | 5 us | 3.83 (tt), 4.03 (ss_cold), 3.96 (ss_hot), 3.83 us (ff_hot) | model (W) |
| Im at handover, model | reported | 241 (tt), 155 (ss_cold), 176 (ss_hot), 308 uA (ff_hot) | model (W) |
| Energy from EN to handover, model | 4 nJ (stretch 3 nJ), tt | 8.76 nJ, of which the sequencer 6.69 nJ from its routed netlist's power (not met) | model, tt (W) |
| Comparator latency, clock edge to POL, fitted at code 32 | reported | 3.11 (tt), 3.89 (ss_cold), 3.81 (ss_hot), 2.93 ns (ff_hot) | model |
| Bridge energy over 64 cycles, model against transistors | 10% | 3.0 (tt), 1.1 (ss_cold), 2.5 (ss_hot), 2.6% (ff_hot) | agreement |
| Lag from the Im zero crossing to the pins crossing, worst of ten cycles from one forced edge | 50 degrees at tt, 67 at every corner (project rows) | 119 (tt, mean 61), 145 (ss_cold, mean 88), 165 (ss_hot, mean 83), 177 (ff_hot, mean -2) degrees | loop |
| Im gained per drive cycle at 0.1 mA, over the ideal | reported | 1.96 uA, 0.51 (tt); 0.58 uA, 0.17 (ss_cold); 0.80 uA, 0.23 (ss_hot); -0.36 uA, -0.08 (ff_hot) | loop |
| Lag with the sequencer across the code step from 31 to 32, worst, drawn comparator and sense bank extracted | 67 degrees (project row) | 51 (tt, mean 39), 92 (ss_cold, mean 80), 78 (ss_hot, mean 68), 149 (ff_hot, mean -78, 17 timeouts) degrees | loop_code in hq_core (Q) |
| Drive edges from ARM to PARK that come from a decision rather than a timeout, start-up from EN at 32 drive cycles, drawn comparator and sense bank extracted | 90% (project row) | 100 (tt), 100 (ss_cold), 100 (ss_hot), 96.7% (ff_hot), 30 edges each | handoff in hq_core (Q) |
| Drive edges from a decision rather than a timeout, with the sequencer from drive cycle 28 across the code step, drawn comparator and sense bank extracted | 90% (project row) | 100 (tt), 100 (ss_cold), 100% (ss_hot), 29.2% (ff_hot, 7 of 24) | loop_code in hq_core (Q) |
| Im gained per cycle with the decision of cycle 33 suppressed | 0 or more (project row) | 2.19 (tt), 0.86 uA (ss_cold) | loop_missed (W) |
| Im gained per cycle with the lead started at 100 steps, above the sense peak, drawn comparator and sense bank extracted | 0 or more (project row) | -0.22 uA (ss_cold), 8 timeouts, the sense switch's kick arming the comparator | loop_lead in hq_core |
| Im 16 Pierce cycles after handover over Im at handover, from the model's state | 0.9 or more | 0.995 (tt), 1.003 (ss_cold), 1.008 (ss_hot), 1.005 (ff_hot), from 224, 138, 164, 303 uA at handover | handover |
| Clock valid through the handover, from EN (project row) | 5 us | 4.21 (tt), none (ss_cold, no valid clock), 4.25 (ss_hot), 4.27 us (ff_hot) | handover |
| Im at end of run over Im at release (project row) | 1 or more | 1.021 (tt), 1.010 (ss_cold), 1.014 (ss_hot), 1.011 (ff_hot) | handover |
| Model's clock valid against the transistors' from its state (project row) | 10% | 9.0 (tt), none (ss_cold, no valid clock), 6.0 (ss_hot), 10.3% (ff_hot) | handover |
| READY's rise less the end of the first ten valid periods (project row) | 0 ns or more | 125 (tt), none (ss_cold, no valid clock), none (ss_hot), 0.33 ns (ff_hot) | handover (W) |
| Bridge energy, four steps over direct, 64 cycles | 0.7 (stretch 0.6) | 0.671 (tt), 0.767 (ss_cold), 0.685 (ss_hot), 0.677 (ff_hot) | bridge |
| B1, B2, B3 at cycle 40 | reported | 0.027, 0.204, 0.594 V (tt) | bridge |
| Pierce supply current | 120 uA at tt | 98.3 uA | pierce |
| Negative resistance at the motional arm | 150 ohm | 356 (tt), 354 (ss_cold), 236 (ss_hot), 306 ohm (ff_hot) | pierce |
| Comparator offset sigma, untrimmed, 30 seeds | 1.5 mV | 1.09 (tt), 0.86 (ss_cold), 1.23 (ss_hot), 2.39 mV (ff_hot), gear deck | offset (Q) |
| Comparator offset after the 7-bit calibration, worst of 30 seeds | 0.35 mV (tt, ss_cold), 0.55 mV (ss_hot, ff_hot) (project rows) | 0.18 (tt), 0.20 (ss_cold), 0.23 (ss_hot), 0.30 mV (ff_hot), gear deck | offset (Q) |
| Decision delay at 5 mV, CLKC to DEC at half supply, worse of both edges, schematics | 1.0 ns | 0.55 (tt), 0.91 (ss_cold), 0.89 (ss_hot), 0.39 ns (ff_hot) | cmp_delay |
| Decision delay at 5 mV, CLKC to DEC at half supply, worse of both edges, extracted comparator | 1.0 ns | 0.66 (tt, rising 0.58), 1.15 (ss_cold, rising 0.99), 1.08 (ss_hot, rising 0.94), 0.45 (ff_hot, rising 0.39) ns | cmp_delay in hq_core |
| Segments of eight whose decision is on the wrong side, 5 mV either side of the trip level, running 500 MHz clock, extracted comparator | 0 (project row) | 0, 0, 0, 0 (tt, ss_cold, ss_hot, ff_hot) | cmp_follow in hq_core |
| Slicer cycles without one clean edge pair, 80 mV | 0 | 0, 0, 0, 0 (tt, ss_cold, ss_hot, ff_hot) | slicer |
| Failed checks in the sequencer testbench, twelve starts (RTL around the bench's stand-in) | 0 | 0, and start 10 a listed miss (`signoff/pending`) | logic (W) |
| Unknown output bits after reset from unknown inputs (RTL) | 0 | 0 | logic (W) |
| Routed sequencer, worst setup slack at slow and fast, 5% derate | 0 ns or more | 0.080 ns | flow (W) |
| Routed sequencer, worst hold slack at slow and fast, 5% derate | 0 ns or more | 0.117 ns | flow (W) |
| Routed sequencer, detailed-route violations | 0 | 0 | flow (W) |
| Planted faults (Pierce source doubled, sense code one cycle late, second stage cascode gate on VDD in the layout) | caught | all three caught | faults |
| Restart 100 ns after EN falls at cycle 16, 32 cycles | reported | valid clock 1.92 us after EN rises again, Im 136 uA at handover, pins within 1.9 mV of VSS while EN is low | restart, tt (`make restart` of the commit "Run the start-up at a relative tolerance of 1.5e-3, where the six-clock calibration's deck runs through in 28 minutes, let a temperature sweep point record a loop that toggles early, and give the loop rows their attempts", recorded in bench/restart/restart_tt.log) |

![Start-up at tt](doc/startup_tt.png)

The plot shows the pins, the motional current and CLK_OUT of the whole start-up at tt, from the
CI run marked (W) above (`bench/startup/startup_plot.gp` on its startup.dat). The slicer is enabled 16
cycles before handover, so CLK_OUT toggles from about 2.6 us while the bridge still drives the
pins.

The bridge testbench splits its energy as follows (nJ over 64 cycles, four steps, from the
bridge runs named in the table above); bench/bridge prints the same terms at every corner.

| Term | tt | ss_cold | ss_hot |
|---|---|---|---|
| Pins | 0.431 | 0.447 | 0.348 |
| Crystal | 0.180 | 0.142 | 0.137 |
| Common gates and sense bank | 0.093 | 0.072 | 0.071 |
| Stepwise gates and bootstraps | 0.149 | 0.108 | 0.115 |
| Total | 0.853 | 0.769 | 0.672 |

![Drawn comparator](doc/layout_hq_core.png)

The comparator's four cells and the sense bank are drawn by `layout/hq_core.tcl`: from left to
right the preamplifier (690 um2), the second stage (413 um2), the trim DAC (8359 um2), the latch
(405 um2) and the sense bank (1239 um2), DRC clean in the kit's KLayout deck and matched by LVS
(the drc and lvs checks of `signoff run signoff/hq_core.toml`). The DAC's 200 unit current
sources of 1 um by 4 um sit in ten rows with the reference diode in the middle, each row with a
substrate tie along the channel below it, and its switches' gate level and three rows of kit
inverters lie below them. The bridge legs are not drawn yet. The testbenches of
hoist_quartz.toml still simulate the schematics, because with the drawn cells extracted its run
would take well over an hour (design notes, "Extracted cells over the CI budget").

### Run time

CPU time of the testbenches in the CI run marked (Q), which took 86 minutes of wall time on 8
cores. The figures were sampled from /proc every 20 s during that run by a throw-away script
outside the project, so a process shorter than 20 s is missed, and they are summed over the runs
of each testbench; each run is a single ngspice thread, and no two shared a core.

| Configuration and testbench | Runs | CPU time | Simulated |
|---|---|---|---|
| hoist_quartz offset | 120 seeds | 136.6 min, 0.7 to 1.5 a seed | untrimmed ramp, calibration and trimmed ramp, gear at reltol 1e-4 |
| hoist_quartz bridge | 4 corners | 75.6 min, 17.3 to 20.9 a corner | 2.04 us, the four-step and direct runs side by side, shared with agreement |
| hq_core handoff | 4 corners | 69.3 min, 15.7 to 19.0 a corner | start-up from EN to PARK at 32 drive cycles, drawn comparator and sense bank extracted |
| hoist_quartz model, handover and agreement | 4 corners each | 112.4 min | the shared characterisation a corner (the loop testbench cut to 0.22 us at codes 32 and 16, bridge 0.13 us, pierce 1 us, comparator 0.42 us at two trim codes, slicer 0.65 us), the model to 10 us and 1.4 us of transistors from the model's state; whichever asks first runs the characterisation |
| hoist_quartz startup | tt | 50.3 min | to the tenth valid slicer period |
| hq_core loop_code | 4 corners | 22.9 min | the loop with the sequencer from drive cycle 28 |
| hoist_quartz loop | 4 corners | 18.9 min | 0.36 us |
| hq_core cmp_delay and cmp_follow | 4 corners each | 21.6 min | |
| hoist_quartz loop_missed | tt and ss_cold | 9.9 min | 0.38 us with the sequencer |
| hoist_quartz cmp_delay, pierce, slicer | 4 corners each | 6.7 min | |
| hq_core loop_lead | ss_cold | 5.6 min | |

That is about 530 minutes of CPU, so the whole of CI takes at least 66 minutes on 8 cores,
over the 60-minute limit (`signoff/pending`, ci-time); the CI run of the commit "Give the
hoist_quartz configuration one CI slot more than its share of the cores, for its runs that wait
without CPU for shared runs" passed in 75 minutes, with the same figures as the run marked (Q).
CI runs both configurations at once and splits the cores between them, because simulations
that share a core take more CPU time each: hq_core.toml takes a quarter of them and
hoist_quartz.toml the rest and one slot more, for its model, handover and agreement runs that
wait without CPU for the runs they share (design notes, "Simulations sharing cores"). The
flow's OpenROAD runs (about 6 minutes of wall time) and the logic testbench were not sampled.
`make supply-en` (two decks of the whole circuit to the end of the calibration, about 10 min of
CPU a corner) is not part of CI.

## Sequencer

The sequencer leaves reset two clocks after EN rises and first trims the comparator's offset.
It raises CAL, holds HOLD high and RUN low and sets the sense code to 64, so both comparator
inputs sit at VSS, enables the preamplifier and waits 8 clocks for it to settle. A successive
approximation then finds the 7-bit trim in 6 clocks a bit, starting from code 64: the trial code
is set on one clock edge, the evaluation after the third edge decides it, 5.7 ns after the code
changed, and DEC reaches the register through a two-stage synchroniser by the sixth. DEC = 1 puts the trip level above the
inputs and clears the trial bit, so the result is the largest code whose trip level is not above
them. CAL is high for 50 clocks (100 ns), and the first forced edge comes on the clock on which
CAL falls.

The forced cycles follow as before, 33 edges at half periods of 8, 8, 8, 8 and 7 clocks, and the
loop is armed at the last one. From the first rising POL edge on, TRIM is the calibrated code
plus a lead code, saturated at 127. The lead is applied during the forced cycles already, where
ARM is low and it has no effect, so that the trim DAC has settled long before the first armed
evaluation instead of stepping at it. The lead starts at 16 steps, 1.9 mV at ss_cold and 4.3 mV
at ff_hot, because the trim DAC's step follows the input pair's transconductance and a larger
lead fires the loop early at ff_hot. From cycle 64 it follows 16 x cycle / 64, which reaches 24
steps at cycle 96 and stays there. Each
timeout takes one step off, and the lead never goes below zero. The lead reaches TRIM one drive
cycle after it changes.

A timeout is due 7 clocks after the synchronised POL edge, which is 16.3 to 18.3 ns after the
edge. A second timeout in a row is due 8 clocks after the first, and a run continues in the 8, 8,
8, 8, 7 pattern, so a run of missed decisions keeps the drive at the crystal's half period. The
first armed half period is longer than the others, because the motional current lags the forced
drive (its zero crossings come 2.8 to 4.4 ns after the forced edges in the start-up from EN), and
its timeout is due two clocks more. A due timeout waits while DEC, through its own two-stage
synchroniser on CLK, is low, that is while the comparator still finds VSN above its trip level
and the crossing that the half period serves has not come: up to 4 clocks when it is timed from
a forced edge (the last forced edge or a timeout), whose phase the decisions need not share, and
1 clock when it is timed from a decision, after which DEC may still hold a value from before
that edge if the latch clock has stopped since (ARM low). A decision that comes just after the
timeout was due therefore makes the edge, and FORCE fires when DEC is high or the wait is over.
FORCE can still fire a clock or two before the synchroniser shows a decision's edge, and
then only repeats the level that the decision has set. The edge that a FORCE makes is seen
exactly three clocks after it, and an edge seen earlier came from a decision. Only a FORCE
followed by its own edge counts as a timeout, lowers the lead and continues the run, and only
such a FORCE raises PROBE in the start-up testbench.

| Clock | Registers |
|---|---|
| CLK, gated off once SHORT has opened | reset, POL and DEC synchronisers, state, clock count, half-period pattern, forced-edge count, ARM, FORCE, LEVEL, timeout flags and the wait for DEC |
| CLK, gated open while CAL is high | calibration's DEC synchroniser, trial bit, calibrated code |
| CLK, one edge for each synchronised rising POL edge | drive-cycle count, handover and pre-bias compares, sense code, lead, TRIM |
| CLK_OUT | release synchroniser, slicer-cycle count, READY |

| Parameter | Value | Meaning |
|---|---|---|
| SETTLE_CLOCKS | 8 | preamplifier settling before the first trial code |
| CAL_CLOCKS | 6 | clocks a trim bit, decided on the third evaluation after the trial code |
| FORCED_HALVES | 32 | forced half periods after the first forced edge |
| TIMEOUT_CLOCKS | 7 | clocks from the synchronised POL edge to a timeout |
| LAG_CLOCKS | 2 | further clocks for the first armed half period |
| DEFER_CLOCKS, DEFER_DECIDED | 4, 1 | clocks that a timeout timed from a forced edge, or from a decision, waits at most while DEC is low |
| LEAD_CODE, LEAD_MAX | 16, 24 | lead up to cycle 64 and its ceiling, in trim steps |
| PREBIAS_CYCLES | 16 | drive cycles of Pierce and slicer bias before handover |
| WAIT_CLOCKS, PARK_CLOCKS, SHORT_CLOCKS | 6, 4, 53 | handover counts |
| READY_CYCLES | 32 | CLK_OUT cycles from the synchronised release to READY |

The sequencer hands over at NCYC, stops its own clock once SHORT has opened, and the clock starts
again when EN falls. READY is counted on CLK_OUT: the release crosses into the CLK_OUT domain
through a two-stage synchroniser, and READY rises on the 32nd edge after that, so on the 34th
rising edge of CLK_OUT after SHORT opens. READY falls at once with EN. It does not fall if
CLK_OUT stops after it has risen, because no clock is left to time CLK_OUT: CLK is gated off
after handover to save its energy, and a watchdog on CLK would cost several flip-flops at
500 MHz for as long as the oscillator runs (see `signoff/pending`).

The sequencer testbench (`tests/logic/sequencer_tb.sv`) runs the RTL in Icarus around its own
stand-in for the analog part, until the real-number model replaces it. The stand-in's crystal
has its zero crossings at the bench crystal's half period from 3.5 ns after the first forced
edge, as the motional current lags the forced drive on transistors, and VSN is a sine of a fixed
peak whose sign follows POL. Its comparator evaluates on every clock, from 2 ns after each POL
edge, the VSN of 4 ns before against REF + Vtrip(TRIM) plus its own offset, with Vtrip = -6 mV +
0.14 mV x TRIM, and reports DEC 1 ns after each evaluation, from a trim that settles in 1.8 ns.
It arms on an evaluation above the trip level, never on the first one after the 2 ns that follow
each POL edge, and toggles POL on the first one below it. The half period that serves a listed
crossing has its latch clock stopped, as ARM held low leaves it in the macro, so DEC holds and
no decision comes; a decision while FORCE is high is lost. A Pierce core starts 100 ns after
SHORT opens, and a slicer follows the pins. The testbench counts every failed check and prints
the count as `failures`, and prints a listed miss apart, as `listed_misses`.

| Start | NCYC | Offset | Sense peak | Missed decisions | Pierce core |
|---|---|---|---|---|---|
| 1 | 96 | 0 | 8 mV | none | runs |
| 2 | 96 | +4.5 mV (+3 sigma) | 8 mV | crossing 81 | runs |
| 3 | 96 | -4.5 mV (-3 sigma) | 8 mV | crossings 81 and 82 | runs |
| 4 | 96 | 0 | 8 mV | crossings 151 to 153 | runs |
| 5 | 32 | 0 | 8 mV | none | runs |
| 6 | 256 | 0 | 8 mV | none | runs |
| 7 | 96 | 0 | 8 mV | none | dead (no CLK_OUT after release) |
| 8 | 96 | -11 mV | 8 mV | none (TRIM saturates at 127) | runs |
| 9 | 96 | +8 mV | 1.5 mV | every one (the peak is below every trip level) | runs |
| 10 | 96 | 0 | 3 mV | those before the lead has fallen below the peak | runs |
| 11 | 96 | 0 | 2 mV | those before the lead has fallen below the peak | runs |
| 12 | 96 | 0 | 8 mV | none | runs, after EN fell near cycle 40 and rose 100 ns later |

Each start checks the reset values, the 50 clocks of CAL with the bridge held and the code at
64, the calibrated code (the trip level within one step at or below the inputs, or the end of the
range), the 8, 8, 8, 8, 7 clock pattern of the 33 forced edges, arming, the sense code and TRIM
after each rising edge against the testbench's own account of the lead, pre-bias at NCYC minus
16, the drive-cycle count, the WAIT, PARK and SHORT counts, the stopped clocks after calibration
and release, and READY. Every zero crossing from the first armed one to that of cycle NCYC must
get exactly one POL edge. A run's first timeout must come on the 8th clock after the first
clock that samples its reference edge (the 10th for the last forced edge), and later ones 8, 8,
8, 8, 7 clocks apart; each may come up to 4 clocks later (1 when timed from a decision), on the
first clock whose DEC, as the sequencer's synchroniser has it, is high. A FORCE that does not move POL must come one or two
clocks after a decision. At a normal sense peak the timeouts must serve every listed crossing and no other but the
first armed one, and the lead must end at its planned value less the timeouts. Start 8 must end with
TRIM at 127, start 9 with the lead and TRIM at 0, and in starts 10 and 11 the comparator must
decide again before crossing 50, after more than two timeouts. Start 10 is a listed miss: its
3 mV peak is above the trip level of about 2.1 mV (calibrated code 42 and 16 steps of lead), so
the first armed crossing is decided and only two timeouts come; start 11 has the peak below that
level. The reset test (`tests/logic/reset_tb.sv`) drives every input unknown,
takes EN low and counts the output bits that stay unknown, also while unknown clocks toggle.

## Running it

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice 45 with the Icarus co-simulation libraries, xschem, Icarus Verilog, tclsh and the IHP
SG13G2 kit under `PDK_ROOT`. The layout needs Magic 8.3. The sequencer's flow needs Yosys, OpenROAD, KLayout and the
OpenROAD flow scripts with their ihp-sg13g2 platform under `FLOW_HOME`. The plot of the start-up needs gnuplot (Debian's gnuplot-nox).
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the preamplifier, the trim DAC, the second stage, the latch and the sense bank in Magic and writes `build/layout/CELL.gds` |
| `make plot` | generates `doc/layout_hq_core.png` from the drawn cells |
| `make startup` | netlists every cell, runs the whole start-up from EN at tt and writes `doc/startup_tt.png` |
| `bash .ci/run` | what CI runs: builds from source, runs `make tests`, then `signoff run` on each configuration in `signoff/` |
| `make tests` | known-answer tests of the waveform measurements, the model's figures and the flow's report reader (prints `N passed, N failed`) |
| `make logic` | the sequencer testbench and the reset test in Icarus |
| `make flow` | the sequencer through the OpenROAD flow in `build/flow`, then its slack and route violations |
| `make sequencer-energy` | the flow, then the sequencer testbench on the routed netlist and its power at the typ, slow and fast Liberty corners, written to `model/sequencer_energy.csv` for the model (about 3 minutes) |
| `make bench-NAME CORNER=ss_cold` | one testbench at one corner |
| `make restart` | EN falls during injection and rises again; the result is recorded in `bench/restart/restart_tt.log` |
| `make supply-en` | the calibration with EN 1 us after a 50 ns supply ramp, at tt and ss_cold; the result is recorded in `bench/supply_en/supply_en.log` |
| `make sweeps` | the model over drive cycles at every corner and over temperature at 96 cycles (about two hours of CPU); writes the tables and plots in `doc/sweeps/` |

## Files

| Folder | Contents |
|---|---|
| design/ | leaf cells as xschem schematics, hq_core.spice and hq_analog.spice above them |
| rtl/ | hq_sequencer.sv and its clock gate |
| flow/ | the OpenROAD flow's configuration, constraints and driver script for hq_sequencer |
| model/ | the real-number model hq_model.sv and its top for Icarus |
| bench/loop/ | the injection loop from a forced edge, the quick test of every change to the loop |
| bench/loop_cases/ | the injection loop with the sequencer from drive cycle 28: a suppressed decision on the schematics, and the code step from 31 to 32 and a lead above the sense peak on the drawn comparator (hq_core.toml) |
| bench/trim/ | the trim DAC's trip level over its 128 codes (run by hand) |
| bench/model/ | the model testbench and its characterisation decks (its loop deck is bench/loop cut short at run time) |
| bench/bridge/ | the bridge and buffers over 64 drive cycles, four steps and direct side by side, with the energy terms |
| bench/agreement/ | the four-step half of the bridge testbench's run, which the two testbenches share at each corner, against the model's 64-cycle run |
| bench/supply_en/ | the offset calibration with EN a set time after the supplies ramp up, against the supplies up from time zero (`make supply-en`) |
| bench/sweep/ | the model's drive-cycle and temperature sweeps and their plots |
| bench/ | ngspice testbenches, one folder each, and the Tcl measurements in bench/tcl |
| layout/ | hq_core.tcl, the Magic script that draws the core's leaf cells (so far the comparator's four cells and the sense bank), and plot.tcl |
| signoff/ | hoist_quartz.toml, hq_core.toml (the drawn core: the comparator so far), the locked limits copies and the pending list |
| tests/ | known-answer tests, the sequencer testbenches in logic/, cases/ (among them a small deck that the start-up testbench's control lines must stop on), fixtures/ and planted faults in faults/ |
| doc/ | datasheet, design review, design notes and plots |
