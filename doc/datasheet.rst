hoist-quartz datasheet
======================

hoist-quartz is a 32 MHz crystal oscillator hard macro for IHP SG13G2. It starts the crystal by
self-timed energy injection: a comparator clocked at 500 MHz senses the zero crossings of the
motional current on a sense resistor in the low pin's path, and each decision toggles an H-bridge
across the crystal. Each pin transition runs in four steps through three 137 pF buffer
capacitors, so most of the pin charge is recycled. After NCYC drive cycles a current-starved CMOS
Pierce core takes over, and a slicer delivers CLK_OUT. The technique follows "Energy Efficient
Startup of Crystal Oscillators Using Stepwise Charging" (IEEE Journal of Solid-State Circuits,
2021), Sections II and III.

This is a first cut. Every figure comes from schematic netlists except the rows marked hq_core,
which simulate the drawn comparator and sense bank extracted. The comparator and the sense bank are drawn; the bridge
legs are not drawn yet.
The open items stand in ``signoff/pending``.

Ports
-----

========== ========= =====================================================================
Port       Direction Description
========== ========= =====================================================================
VDDB       supply    H-bridge legs, bootstrap circuits, sense bank and their gate drivers
VDD, VSS   supply    everything else, one ground for the whole macro
XP, XN     analog    crystal pins
EN         input     start request, asynchronous; low holds every block in reset and both
                     pins at VSS
CLK        input     500 MHz comparator and sequencer clock
IBIAS      input     10 uA reference current sunk by the macro
NCYC[8:0]  input     drive cycles before handover, 32 to 256 (96 by default)
LOAD[3:0]  input     load-bank units on each pin (9 for the 6 pF load of the bench crystal)
STEP_EN    input     high for four-step charging, low for direct charging (characterisation)
CLK_OUT    output    sliced clock
READY      output    high from the 34th rising edge of CLK_OUT after SHORT opens, low with EN
========== ========= =====================================================================

Operating conditions
--------------------

============================ =========================================================
Supply (VDD and VDDB)        1.08 to 1.32 V
Supplies to EN               EN must rise at least 1 us after VDD and VDDB have both
                             reached 1.08 V, so that the trim DAC's reference line has
                             charged before the calibration
Temperature                  -40 to 125 C
Devices                      sg13_lv only
Crystal                      32 MHz fundamental; characterised with Rm = 50 ohm,
                             Lm = 6.2 mH, Cm = 4 fF, C0 = 1.5 pF and 2 pF of pad and
                             board on each pin (loaded period 31.28 ns)
Corners                      tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
                             (1.08 V, 125 C), ff_hot (1.32 V, 125 C)
============================ =========================================================

Start-up sequence
-----------------

Times are counted from the rising edge of EN with NCYC = 96, as the start-up testbench at tt
gives them.

=================== ================ =========================================================
Phase               Time             What happens
=================== ================ =========================================================
Settle              0 to 20 ns       the sequencer leaves reset on CLK, raises CAL and enables
                                     the preamplifier; HOLD keeps both pins at VSS and the sense
                                     code is 64, so both comparator inputs sit at VSS
Calibration         20 to 104 ns     a 7-bit successive approximation of the trim DAC, 6 clocks
                                     a bit, finds the code whose trip level meets the inputs
Forced cycles       0.10 to 0.62 us  33 edges timed from CLK in half periods of 8, 8, 8, 8 and
                                     7 clocks; TRIM is the calibrated code plus 16 steps of lead
Self-timed cycles   0.62 to 3.11 us  each decision of the comparator, taken a lead above the
                                     reference, toggles the bridge; a timeout 7 clocks after the
                                     synchronised POL edge forces a missed transition and lowers
                                     the lead a step, held while DEC shows that the crossing has
                                     not come (up to 4 clocks after a forced edge, 1 after a
                                     decision); the sense code is min(cycle, 64), and the lead
                                     rises with the cycle from cycle 64
Pre-bias            from cycle 80    the Pierce bias and the slicer are enabled with SHORT
                                     closed across the core
Handover            3.11 us          the transition after cycle NCYC is not run; the pins and
                                     the load banks sit on B2 for 4 clocks (PARK), then every
                                     bridge switch opens
SHORT release       53 clocks later  SHORT opens near a peak of the motional current and CLK is
                                     gated off inside the sequencer
Valid clock         3.83 us          ten consecutive CLK_OUT periods lie within 500 ppm of the
                                     loaded period
READY               34th CLK_OUT     counted on CLK_OUT after SHORT opens
                    edge
=================== ================ =========================================================

When EN falls, every block is reset and both fast pull-downs hold the pins at VSS. A restart 100
ns after EN falls at cycle 18 gives a valid clock 1.99 us after EN rises again (``make
restart``, recorded before the calibration and the lead were added). A restart while the crystal
still rings at full amplitude is not characterised yet.

Performance
-----------

Figures from the CI run (``bash .ci/run`` on a clean clone) of the commit "Feed the offset
testbench's bias from 5 Mohm and 0.3 pF as the other testbenches do, and integrate it
trapezoidal at reltol 5e-4, where three seeds had stopped on a time step too small at IBIAS".
The source is the transistor schematic unless it says model or extracted (hq_core). The
decision delay runs from CLKC at half supply to DEC at half supply, the worse of both edges,
with CLKC from the kit's clock gate with 20 fF and DEC loaded by an and2_1, an inv_1 and 15 fF.
Rows marked (W) come instead from the CI run of the commit "Wait for a late decision before a
timeout, four clocks after a forced edge and one after a decision, so that the decisions take
the drive from the forced cycles at every corner"; the start-up sequence above is from the same
run. Rows marked (Q) come from the CI run of the commit "Give hq_core a quarter of the cores in
CI, its share of the CPU time, and the hoist_quartz configuration the rest", the offsets from
the offset testbench's gear deck.

=============================================== ============ ======= ======= ======= ======= ===========
Figure                                          Limit        tt      ss_cold ss_hot  ff_hot  Source
=============================================== ============ ======= ======= ======= ======= ===========
Clock valid from EN, whole circuit (us)         5            3.83                            startup (W)
Clock valid from EN (us)                        5            3.83    4.03    3.96    3.83    model (W)
Clock valid through the handover (us)           5            4.21    none    4.25    4.27    handover
Im 16 Pierce cycles after handover, ratio       0.9 or more  0.995   1.003   1.008   1.005   handover
Energy from EN to handover (nJ), not met        4 at tt      8.76                            model (W)
Bridge energy, four steps over direct           0.7          0.671   0.767   0.685   0.677   bridge
Model against transistors, bridge energy (%)    10           3.0     1.1     2.5     2.6     agreement
Pierce supply current (uA)                      120 at tt    98.3                            pierce
Negative resistance at the motional arm (ohm)   150 or more  356     354     236     306     pierce
Comparator offset sigma, untrimmed (mV)         1.5          1.09    0.86    1.23    2.39    offset (Q)
Offset after calibration, worst of 30 (mV)      0.35, 0.55   0.18    0.20    0.23    0.30    offset (Q)
Decision delay at 5 mV (ns)                     1.0          0.55    0.91    0.89    0.39    cmp_delay
Decision delay at 5 mV, extracted (ns)          1.0          0.66    1.15    1.08    0.45    hq_core
Missed segments, running clock, extracted       0            0       0       0       0       hq_core
Drive edges from a decision, start-up (%)       90           100     100     100     96.7    hq_core (Q)
Slicer cycles without one clean edge pair       0            0       0       0       0       slicer
Loop lag, worst of ten cycles (degrees)         50 at tt, 67 119     145     165     177     loop
Loop lag with the sequencer, extracted (deg.)   67           51      93      78      149     hq_core (Q)
=============================================== ============ ======= ======= ======= ======= ===========

"none" means that the run ended without ten valid periods. The start-up's
decided edges are the drive edges from ARM to PARK in a start-up from EN at 32 drive cycles (30
edges), with the drawn comparator and sense bank extracted. The offset limits after calibration
are the project's, two DAC steps at the corners they name. Rows that miss their limit are
listed, with their causes, in ``signoff/pending``: the loop lag at every corner, the bridge
energy at ss_cold, the offset at ff_hot and the handover rows that the table leaves short.

Energy
------

From EN to handover at tt the whole start-up draws 1.28 nJ from VDDB and 1.01 nJ from VDD on
transistors (startup testbench in the CI run marked (W) above). The model books 8.76 nJ in the
same run, which does not meet the specification's 4 nJ. Of it 6.69 nJ is the sequencer, taken from the routed
netlist's power at the typ Liberty corner (``make sequencer-energy``). Over the 64-cycle bridge
testbench at tt the four-step bridge takes 0.853 nJ: 0.431 nJ for the pins, 0.180 nJ lost in
the crystal, 0.094 nJ for the common gates and the sense bank and 0.149 nJ for the stepwise gates and
bootstraps. With EN low the trim DAC's reference branch draws about 5.6 uA from VDD, because its
gate line would take microseconds to charge at EN, and the DAC's switch gate level takes a copy
of its 5 uA bias diode more (sized, not simulated with EN low).

Plots
-----

.. image:: startup_tt.png

The whole start-up at tt: pins, motional current and CLK_OUT (``make startup``). The slicer is
enabled 16 cycles before handover, so CLK_OUT toggles while the bridge still drives the pins.

Layout
------

.. image:: layout_hq_core.png

The comparator and the sense bank drawn by ``layout/hq_core.tcl`` (``make layout``, plot by
``make plot``), from left to right the preamplifier (690 um2), the second stage (413 um2), the
trim DAC (8359 um2), the latch (405 um2) and the sense bank (1239 um2). The preamplifier's input pair sits in two rows in common centroid with
a dummy at each end, and its rppd loads are split in halves placed R1 R2 R2 R1; the second
stage's pair is interdigitated with dummies, and the DAC's 200 unit sources sit in ten rows
about its reference diode, each row with a substrate tie along the channel below it, above its
switches, their gate level and three rows of gate drivers. The latch is mirrored about its centre, with the kit's NOR2 and NAND2
cells as instances. The sense bank's seven switches sit in one band with each resistor segment
below its switch and a wide VSN bus under them all. ``signoff run signoff/hq_core.toml`` passes
its drc and lvs checks. The bridge legs are not drawn yet.

Drive cycles and temperature
----------------------------

``make sweeps`` (about two hours of CPU) characterises the blocks on transistors at each corner
and temperature through the model testbench, runs the model and writes ``doc/sweeps/cycles.csv``,
``doc/sweeps/temperature.csv`` and the plots below. The committed sweeps were run on the commit
"Set the co-simulated sequencer's output delay to the kit flip-flop's clock to Q, and give each
calibration bit six clocks so that it is decided on a settled trial code", with the model's
comparator on the clock grid, its calibration and lead, and a valid clock only where each pin
swings at least what the slicer testbench proves at that corner. Their energies still count the
sequencer as one kit flip-flop a register; with the routed netlist's power the model gives
8.27 nJ at tt and 96 cycles instead of 3.09 nJ.

.. image:: sweeps/cycles.png

Valid clock, energy to handover and motional current at handover against NCYC at every corner.
The clock now depends on the amplitude. At tt it is valid 0.79 us after handover at 96 cycles
(3.89 us from EN) and 0.63 us after it at 256, and at 32 cycles the pins never swing enough
(98 uA at handover) and no valid clock follows. At ss_cold no valid clock follows below 96
cycles (114 uA at 64), and at 96 cycles it is valid at 3.99 us with 160 uA. At ff_hot the
current reaches 116 uA at 32 cycles and 752 uA at 256, and the energy to handover passes 4 nJ
from 96 cycles on (the specification sets the energy at tt only).

.. image:: sweeps/temperature.png

The same figures against temperature at 96 cycles for each process corner, at 1.2 V (tt),
1.08 V (ss) and 1.32 V (ff). At tt the clock is valid 3.89 to 3.96 us from -40 to 85 C,
with 251 to 259 uA at handover. At ss it is valid at 3.98 to 4.02 us, and the current at
handover rises from 160 uA at -40 C to 282 uA at 85 C. Points without figures read "early"
where the loop testbench toggles before its trip level allows, which the model does not
represent (ff at -40 and 85 C), and "stopped" where a characterisation deck stopped on a time
step too small at XP (the loop deck at code 32, at 29 ns for tt at 125 C and at 203 ns for ff
at 27 C). At ff the clock is valid at 3.83 us at 0 C and 3.80 us at 125 C.

Rerunning a figure
------------------

============================================ ==================================================
Figure                                       Command
============================================ ==================================================
Every row at every corner                    ``bash .ci/run``
One testbench at one corner                  ``make bench-NAME CORNER=ss_cold``
Drive-cycle and temperature sweeps           ``make sweeps``
Whole start-up and its plot                  ``make startup``
Restart                                      ``make restart``
Sequencer testbench and reset test           ``make logic``
Sequencer flow                               ``make flow``
============================================ ==================================================
