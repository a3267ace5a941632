Design notes
============

Failures met while building the first cut, each with its cause and fix.

Bridge leg
----------

Bootstrap capacitor emptied at turn-on
   The top-plate PMOS opened while the gate pull-down was still on, because ENB lagged EN by
   50 to 70 ps. The gate is now released from a delayed EN through a cascode, and the PMOS is
   turned on by a small capacitor from ENB, so release comes first at turn-on and last at
   turn-off.

Bottom plate driven below VSS
   The floating bottom plate was pulled below VSS while the turn-off PMOS fought its pull-down.
   The bottom-plate reset is now held until the gate is up (a third inverter), and the turn-off
   PMOS is weak (0.15/1 um).

Bulk on the lower terminal forward-biased
   With the switch bulk on its lower terminal, 556 uA flowed from VDDB into B1 whenever the pin
   crossed a buffer voltage. The bulk is back on VSS, which costs body effect on the upper
   buffers (see the open items).

xschem netlist error 10
   Pins of neighbouring switch columns sat on the same point. The column pitch is now 1300.

Sense codes 6% low
   The switch resistances came out lower than planned. The resistors were lengthened to centre
   the error, which is now within 3% at tt.

Sense switch kicked VSN by its channel charge
   The fast pull-down's driver was quicker than the sense switch's, so the pull-down let go
   before the 288 um sense switch had closed. The switch's channel charge then landed on the
   floating pin and VSN and drained through the bank, and at code 16 VSN was still 29 mV high
   1 ns after PDS (tt, no motional current). The switch is now 192 um (3.2 ohm) with a driver
   twice as strong, and the pull-down is released through a weak 0.5/0.5 um PMOS about 0.6 ns
   after PDS, so the charge drains through the pull-down. The rsil segments of the bank were
   shortened to re-centre the codes around the larger switch resistance.

Sense node slower than 1 ns with current flowing (open)
   When the pull-down lets go, the pin and VSN start from VSS and rise to Im times Rsense with
   the sense-node pole (about 0.7 ns at code 16 and 3 ns at code 4). That pole alone leaves a
   quarter of Im times Rsense at 1 ns, so at code 16 VSN is 1.5 mV short at 50 uA and 4.3 mV
   short at 100 uA while the kick itself is down to 1.2 mV. No size of the sense switch reaches 1 mV there,
   because the pole is set by the pad, C0 and the code. The lag budget already counts this pole.

Stepwise switches starved of gate drive
   The bootstrap capacitor was only 1.6 times the gate and wiring it drove, and at turn-on the
   bottom plate was released before its follower conducted, because the follower's gate is the
   boosted gate itself. The plate then floated below VSS and took the boost with it. At ss_cold
   the gate came up only as the 0.62 ns window closed, and the buffers never charged (energy
   ratio 0.998). B1 now uses a plain 48 um NMOS driven from VDDS. B2 and B3 use 40 um switches
   with an 18 um square capacitor (0.49 pF, about seven times the load), and a 3 um NMOS on the
   on level ties each bottom plate to the lower terminal before the gate is up.

Stepwise switches slow at ss_cold (open)
   At ss_cold the phase generator holds each step enable high for much less than the 0.6 ns
   that the leg was sized for: about 0.35 ns for C1 and D3, 0.45 ns for C2 and D2, and 0.3 ns
   for C3 and D1 (the bridge testbench's four-step half run for 72 ns with the buffers preset
   to their cycle-40 levels). A bootstrapped gate starts to rise only 0.15 to 0.2 ns after its
   enable, because the link kick waits for the first inverter and the cascode holds the gate
   low until the second. With the old sizes the C3 gate peaked at 0.63 V, so the rising pin
   took no charge from B3, and the falling pin stopped 0.19 V above B3 at the end of D3. The
   bootstrap capacitor was also too small for the gate it drove, which left the B3 gates
   0.85 VDD above their sources at ss_cold.

   The bridge testbench at ss_cold gave, for each sizing of the B2 and B3 switches:

   =======  ==========================================================  =====  ========  =======
   Attempt  Change from the row above                                   Ratio  Stepwise  B3 at
                                                                               (nJ)      c40 (V)
   =======  ==========================================================  =====  ========  =======
   before   18 um capacitors, top-to-gate PMOS 4 um, follower 6 um      0.827  0.080     0.41
   1        25 um capacitors, top-to-gate PMOS 8 um, follower 12 um,    0.788  0.116     0.574
            bottom-plate tie 6 um, link capacitor 7 um, second
            inverter 8/4 um
   1b       switches 60 um instead of 40 um                             0.789  0.126     0.583
   2        as 1 with the second inverter back at 4/2 um and 30 um      0.767  0.108     0.610
            capacitors on B3 (kept)
   3        first inverter skewed to 1.5/4 um, cascode 6 um, second     0.770  0.119     0.648
            inverter 8/2 um, B3 top-to-gate PMOS 12 um and follower
            16 um
   =======  ==========================================================  =====  ========  =======

   Attempt 2 is kept. The wider second inverter of attempt 1 cost 0.17 pJ per cycle of gate
   energy and settled no step further. Attempt 3 settled the pins better (0.439 against
   0.447 nJ) but spent more on the gates, and it gave 0.688 at ff_hot, where the gate energy
   grows with the supply. The larger capacitors raise the B3 gates to 0.93 VDD above their
   sources at ss_cold and cost no energy on the schematic. Wider switches only add gate charge,
   because the enable windows, not the channel resistance, limit the steps. The leg alone does
   not reach 0.7 at ss_cold, so the next step is C3 and D1 windows of at least 0.45 ns at
   ss_cold from the phase generator.

   In the CI run that followed, the loop testbench at ss_cold gave a worst lag of 261 degrees
   against 151 before, with the mean at 102 degrees (98) and the growth at +0.14 uA per cycle
   (-0.08), and the start-up at tt a valid clock at 4.01 us (3.91) with 188 uA at handover
   (175).

   With the bridge_leg testbench's 0.62 ns windows and the buffers at a quarter, a half and
   three quarters of VDD, the B3 steps now settle to 0.80 (C3) and 0.71 (D3) at ss_cold,
   against 0.49 and 0.19 before. D1 settles to only 0.50 there, because its plain NMOS keeps
   about 0.2 V of overdrive with B1 at VDD/4. Within the 64 cycles B1 stays below 0.05 V, so
   the bridge testbench does not see it, but the B1 switches need a bootstrap or more width
   before the buffers reach their final levels (open).

   The leg sits inside the injection loop. In the loop testbench at tt the kept sizing gives a
   worst lag of 141.0 degrees, a mean of 70.3 degrees and a growth of 1.39 uA per cycle,
   against 141.8, 72.8 and 1.27 before. Attempt 3 gave 141.2, 71.4 and 1.36.

Bootstrap capacitance above the 0.15 pF budget (open)
   Each B2 switch carries about 60 fF of gate and 0.94 pF of bootstrap capacitance, and each
   B3 switch 1.35 pF. The charge drawn each cycle follows the gate load rather than the
   capacitor, because the top plate only tops up what it shared with the gate. The stepwise
   term at tt still rose from 0.126 to 0.149 nJ (budget 0.10 nJ) with the wider top-to-gate
   PMOS, follower and bottom-plate tie. The capacitors take about 3,100 um2 in each leg (1,300
   before), and the kit model has no bottom-plate parasitic, so the term will grow once the
   cell is drawn.

Off leakage into the sensing pin and VSN (open)
   At ff_hot 3.4 uA leaks into the sensing pin and VSN (4.1 uA with every buffer at VDDB),
   against 200 nA. About half comes through the other leg's off sense switch, which holds its
   pin at VDDB across 192 um, and half through the sensing leg's off stepwise switches. Both
   paths sit at VGS = 0, so only longer channels or a smaller total width can close the gap.

Bridge testbench stopped at cycle 47
   With the new switches the four-step run stopped at tt with "timestep too small" on XP at
   1.477 us. The testbench now uses gear integration, which takes about 30 minutes of CPU per
   corner instead of 14.

Figures of this cut, on the schematic:

=========================================  ========  ============  ===========
Figure                                     Corner    Testbench     Value
=========================================  ========  ============  ===========
Kick peak, code 16 / code 4                tt        bridge_leg    64 / 85 mV
Kick 1 ns after PDS, code 16 / code 4      tt        bridge_leg    1.2 / 3.7 mV
VSN minus Im Rsense at 1 ns, code 16       tt        bridge_leg    -1.5 mV (50 uA), -4.3 mV (100 uA)
VSN minus Im Rsense at 1 ns, code 4        tt        bridge_leg    -16 mV (50 uA), -36 mV (100 uA)
Sense code error, codes 1 to 64            tt        bridge_leg    2.8%
Sense switch resistance                    tt        bridge_leg    3.2 ohm
Step settling at 0.6 ns, worst step        tt        bridge_leg    0.93 (D1)
Step settling at 0.6 ns, worst step        ss_cold   bridge_leg    0.50 (D1)
Energy ratio                               tt        bridge        0.671
Energy ratio                               ss_cold   bridge        0.767
Energy ratio                               ss_hot    bridge        0.685
Energy ratio                               ff_hot    bridge        0.676
B1, B2, B3 at cycle 40                     tt        bridge        0.027, 0.204, 0.594 V
B1, B2, B3 at cycle 40                     ss_cold   bridge        0.035, 0.229, 0.610 V
B1, B2, B3 at cycle 40                     ss_hot    bridge        0.022, 0.173, 0.523 V
B1, B2, B3 at cycle 40                     ff_hot    bridge        0.042, 0.241, 0.661 V
Off leakage into pin and VSN               ff_hot    bridge_leg    3.4 uA (4.1 uA, buffers at VDDB)
=========================================  ========  ============  ===========

The bridge and bridge_leg figures come from `signoff sim` runs of the commit "Return the
bootstrap drivers to their old sizes, whose faster versions cost more gate energy than they
saved", except the off leakage, which is from the cut before (0.84 was its worst step). The
CI run of the cut before gave 0.675 at tt, 0.827 at ss_cold, 0.686 at ss_hot and 0.657 at
ff_hot.

Pierce core, slicer and bias
----------------------------

NMOS-only amplifier short of negative resistance at ss_hot
   At 125 C the NMOS gm/Id is capped near 20 and its output conductance was 0.14 mS, which gave
   151 ohm. The core is now a complementary inverter on a bypassed current-source node, with
   L = 0.5 um.

PMOS body on VDD cost headroom at ss_cold
   The body effect raised VSG by about 0.1 V. The core PMOS body is tied to its source node.

Inductor initial current ignored
   ngspice ignores an inductor's ic without uic. The testbenches drive the motional current
   through Lm from a current source in the operating point and release it after 10 ps.

Pierce bias slow to settle
   The 43 pF bypass on the core's current-source node charges in about 0.3 us from EN, longer
   than the four drive cycles of pre-bias first planned. The sequencer enables the core 16
   drive cycles (0.5 us) before handover.

Comparator and phase generator
------------------------------

Latch reset missing with a running clock
   The two delay inverters (L = 1 um) gave about 1 ns, so NOR(CLK, delayed CLK) never rose and
   the latch was never reset. A testbench with a burst clock hid this. The delay inverters are
   L = 0.6 um, which gave 0.51 ns of delay and 0.54 ns of reset at tt (0.2 um since "Drawn latch
   kept its last decision at ss_hot" below).

Low preamplifier gain
   With the input pair's well on its source, the pair had too little drain-source voltage at a
   0.26 V output level and the gain was 2.9. The well is tied to VDD, which raised the tail to
   0.52 V, and the load resistors could then be raised for a gain of 5.1.

Stepwise enables C1 and C3 never switched on
   The delay-line steps were 0.4 ns and the late tap copy added 280 ps, so the on windows
   closed. The steps are now L = 1.65 um, the gap inverters L = 0.25 um, with wider PMOS to
   balance rise and fall.

Gap between PDF and PDS
   A three-input NOR closed PDS 57 ps (89 ps at ss_cold) after PDF opened, which left the
   sensing pin floating. An OR2 now precomputes the enable into a NOR2, for an overlap of 41 to
   80 ps.

Loop toggles early at ff_hot (open)
   In the loop testbench at ff_hot the comparator fires with VSN still 3 to 9 mV above REF, up
   to 2 ns before the motional current reverses, so the drive turns about every 10 ns and the
   worst lag reads 359 degrees. The comparator alone has no such offset at ff_hot (-0.06 mV on
   the offset testbench without mismatch, 0.13 mV at tt). A copy of the loop run with the
   comparator's inner nodes saved shows the cause. The preamplifier outputs swing by about
   280 mV in common mode at every latch clock (about 120 mV in reset, 400 mV while the latch
   evaluates), and while the latch evaluates their difference falls to about a third of its
   value in reset (-8 mV against -27 mV with VSN at 8 mV), so the latch decides on a few
   millivolts that its own kickback has shaped. REF also moves by plus and minus 1.5 mV with
   the clock. The fix belongs in the comparator (isolation between the 17.6 kohm preamplifier
   outputs and the latch's input pair, or a lower output impedance), and it is the suspect for
   the 4.7 mV offset sigma at ff_hot as well. Six times the wire load on the preamplifier
   outputs (30 fF) was tried in a copy and did not remove it: the comparator still fired at 3
   to 7 mV above REF and two crossings were missed.

Offset testbench
   ngspice refuses a ``.meas ... at=`` that uses another measure's result, so the measures
   moved into the control section. A sample could also start with OUTP high from the operating
   point, which ``.ic`` prevents.

Subcircuit ports cut short
   xschem wraps a long ``.subckt`` line onto a ``*+`` line when it comments out the top cell,
   so the phase generator lost six ports. The netlist rule restores that continuation too.

Simulation
----------

Whole-circuit runs too slow
   The first handover run did not finish 2 us in 30 minutes. A 30 ns profile of it took 2338
   time points. Holding the clock low cut that to 694, and stopping only the latch clock cut
   it to 1293, so the clocked latch costs about 70 points per clock cycle and the clock into
   the co-simulated sequencer about 40. The latch clock is now gated off through forced cycles
   and the first two clocks of each transition, which also saves latch energy. The solver runs
   trapezoidal integration with reltol 2e-3, abstol 0.1 nA and vntol 10 uV instead of gear at
   reltol 1e-3, which took the same profile from about 60 s to 25 s of CPU.

Extracted cells over the CI budget (open)
   With the five drawn cells extracted in every testbench of hoist_quartz.toml, an offset
   sample took 5.1 min of CPU at tt against 0.5 to 1 min on the schematics, because Magic's
   netlist of the trim DAC holds 289 transistors, one a finger, where the schematic has 33
   devices. A CI run with them was stopped by hand after 58 minutes, before any loop testbench
   had started. ``layout/merge.tcl`` now merges the parallel fingers of the extracted trim DAC
   and sense bank into one device of ng fingers each (78 and 28 devices, every capacitor kept),
   which halves the offset sample (2.7 min), but the whole configuration would still take well
   over an hour. hoist_quartz.toml therefore keeps the schematics, and hq_core.toml runs the
   drawn comparator and sense bank extracted in cmp_delay, cmp_follow, loop_code and loop_lead.
   The offset rows, the handover and the whole start-up are not run on the drawn cells.

CI over its hour
   The CI run of the commit "Extract the trim DAC and the sense bank for their finger merge with
   the merged netlists taken away, so that a clean build does not need them first" took 98
   minutes and failed, because the model testbench at tt did not finish in its 30 minutes. The
   block characterisation for the model (about 12 minutes of CPU a corner) ran three times at
   each corner, in the model, handover and agreement testbenches. The offset deck integrated by
   gear at reltol 1e-4, which took 106 s a seed at tt against 35 s by trapezoidal integration at
   the configuration's 2e-3, with the untrimmed offset within 0.003 mV and the same code. The
   comparator characterisation stepped at 10 ps, 150 s against 39 s at 50 ps with the trip level
   within 0.3 uV. With both configurations at full priority, the start-up took 55 minutes of CPU
   against 24 in an earlier, quieter run. The three testbenches now share one characterisation a
   corner in build/characterise, keyed on the corner's header, the netlists and the sources, so
   the first to ask runs it and the others wait. The offset deck runs trapezoidal at the
   configuration's tolerances, the comparator deck at 50 ps, and .ci/run started hq_core.toml at
   nice 10 (replaced since by a split of the cores, "Simulations sharing cores"). On two seeds
   each at ss_cold and ff_hot the trapezoidal offset moved by up to one
   clock of the ramp (0.16 mV) and the code by up to two steps. In a later CI run three of the
   120 offset seeds then stopped on a time step too small at IBIAS, which the deck fed from
   10 Mohm with no capacitance, and at ff_hot seed 18 the untrimmed offset came out 0.63 mV from
   its gear figure. With IBIAS from 5 Mohm and 0.3 pF, as in the other testbenches, and reltol
   5e-4, those three seeds ran through, but in the CI run of the commit "Feed the offset
   testbench's bias from 5 Mohm and 0.3 pF as the other testbenches do, and integrate it
   trapezoidal at reltol 5e-4, where three seeds had stopped on a time step too small at IBIAS"
   two other ff_hot seeds stopped the same way. That CI run took 62 minutes, with two runs of the
   supply_en testbench beside it for its last 20. The offset deck is back on gear at reltol
   1e-4, with the 5 Mohm and 0.3 pF bias and the 160 mV/us ramp, which ran both seeds through in
   69 and 85 s; at about 75 s a seed against 40 s it adds some 70 minutes of CPU, which was not
   run in CI here. A 50 ps step in the bridge
   characterisation was tried and not kept, because the switch conductances moved by up to 11%.

   The next CI run (commit "Time both edges of DEC in the decision-delay testbench with the
   clock gate and the phase generator's loads of hq_analog, and drive the latch's outputs down
   directly from the other side's node and up through their own inverters with a hold pair, in
   the schematic and the layout") took 70 minutes, and hq_core's loop testbenches, starved at
   nice 10, did not finish in their 30 minutes. The start-up took 46 minutes of CPU. The
   agreement testbench now reads the bridge testbench's run through the same shared results
   (both list the model testbench's cells, so their keys agree), the untrimmed offset ramp runs
   at 160 mV/us, whose clock of 0.32 mV adds under 0.01 mV to a sigma of 1 mV, and the code-step
   and high-lead loop cases run once, in hq_core.toml on the drawn comparator, where hq_core's
   loop testbenches may take 60 minutes.

Simulations sharing cores (open)
   Two CI runs of the commits "Tie every source row of the trim DAC to the substrate along its
   length, so that no part of its N+ Activ lies more than 20 um from a tie" and "State the tie's
   spacing from the end taps as the 0.5 um of Activ that the layout draws" took 75 minutes each and
   failed: hq_core's start-up from EN (handoff) at tt had not finished after its 60 minutes. Both
   configurations ran at -j 8, hq_core.toml at nice 10, so up to 16 simulations shared the 8 cores
   and hq_core's got a core mostly when hoist_quartz's left one idle. Sharing a core also costs CPU
   time: copies of one offset seed (tt, seed 1, run here outside signoff) took 78.8 s of CPU alone,
   89.7 s on average with eight side by side and 126.6 s with sixteen. .ci/run now splits the
   cores, with both configurations at the same priority: hq_core.toml takes a quarter and starts
   its testbenches longest first (its rows follow the locked cmp_delay row in order of run time),
   and hoist_quartz.toml takes the rest. With three eighths for hq_core (commit "Split the cores
   between the two sign-off configurations in CI, ...") hq_core ended in 42 minutes, with
   hoist_quartz on its 5 slots short of its offset seeds, whose cores would then have stood idle;
   that run was stopped at 44 minutes. With a quarter (the CI run of the commit "Give hq_core a
   quarter of the cores in CI, its share of the CPU time, and the hoist_quartz configuration the
   rest") CI passed in 86 minutes, hq_core ending in 63: hoist_quartz's handover and agreement runs
   wait without CPU for the characterisation and bridge runs they share, so it ran about 5
   simulations on average in its 6 slots for its first 50 minutes. It now takes one slot more, and
   the CI run of the commit "Give the hoist_quartz configuration one CI slot more than its share of
   the cores, for its runs that wait without CPU for shared runs" passed in 75 minutes with the
   same figures. The testbenches took about 530 minutes of CPU in the 86-minute run, so no split
   brings CI under its 60 minutes on 8 cores; the offset seeds are the largest share (136.6 minutes
   for 120). At gear reltol 5e-4 they took 58% of the CPU time, but on 30 seeds each at ss_cold and
   ff_hot the calibrated code moved by one or two steps on 7 seeds, and ff_hot seed 17 left 0.66 mV
   after calibration, over its limit, against 0.18 mV at 1e-4, so the deck stays at 1e-4.

Sparse solver slow on the whole circuit (open)
   A 60 ns profile of the loop testbench at tt took 127 s of CPU with ngspice's default sparse
   solver and 74 s with KLU (1152 time points and about 5500 iterations either way), so every
   configuration now solves with KLU. Without the clock the same profile takes 649 points and
   1663 iterations. Of the difference, the bench clock's edges cost about 470 points (each
   PULSE corner is a breakpoint) and the latch's evaluations about 1800 iterations. The bench
   clock is now shaped by tanh, which sets no breakpoints: the profile kept 681 points and
   70 s, and the whole loop testbench at tt fell from 7.6 to 4.7 minutes (the second figure
   with less load on the machine). Looser abstol and vntol changed nothing. The latch clock
   runs only while ARM and SENSE are both high, which keeps it off through the forced cycles.
   The whole start-up with the pulse clock had not finished after 85 minutes of CPU.

XSPICE tightened the truncation error
   ngspice sets trtol to 1 whenever a netlist holds XSPICE devices, so every testbench with
   the co-simulated sequencer or code counter ran seven times tighter on truncation error than
   the others. The bridges and the sequencer need no such limit, so the options now set
   xtrtol=7, the default of the analog circuit. A 200 ns profile of the start-up went from
   4753 to 2390 time points, 18928 to 11685 Newton iterations and 190 to 128 s of CPU, and the
   whole start-up under trapezoidal integration ran past the 2.08 us where it had stopped on a
   time step too small. Decks without XSPICE devices (the loop testbench) are unchanged.

Five iterations for every time point
   With the bench clock running, each time point takes 3.5 to 5 Newton iterations, against 2
   with the clock held, even for a single inverter driven by a sine. Nearly all of the CPU time
   goes into evaluating about 960 PSP transistors (three quarters of the profile samples in the
   psp103 model and its maths library). Slower clock edges, looser tolerances, gear, and a
   200 ps step limit changed the count by 15% at most. The start-up now ends at its tenth valid
   slicer period instead of at a fixed 4.5 us, and it took 36 minutes in CI.

Start-up over its CPU budget (open)
   The start-up at tt took 40 minutes of CPU (user time of `signoff sim` startup at tt, with
   two to four other simulations on the machine) against 36 minutes of wall time in CI and a
   budget of 30. A run with pauses every 100 ns, nearly alone on the machine, spent 36 s per
   100 ns through the forced cycles (4.7 iterations per time point) and 43 to 51 s per 100 ns
   once the loop ran (7.1 iterations per point), about 1200 points per 100 ns either way. That
   run stopped at 1.64 us on a time step too small, which the CI run's pause times do not meet.
   The loop testbench at tt takes 29059 iterations and 4090 points. Holding the bench clock
   gives 7653 iterations, and running the clock with ARM low gives 14052, so the 500 MHz clock
   into the comparator's clock gate costs about 1.7 iterations per point for the whole netlist
   and the latch's evaluations about 3.3. The latch alone (preamplifier, latch, a 32 MHz input)
   takes 5.7 iterations per point clocked and 2.0 held. Its tolerances did not move the count
   (reltol, vntol, abstol, gmin, itl4 and clock edges from tanh(3 sin) to tanh(12 sin) all
   within 3%), 20 fF more on its clock nodes saved 27% but slows the reset, which the ss_hot
   offset needs, and is not taken. On the loop testbench a step limit of 150 ps took 24% more
   iterations, gear 32% more (200 ps with gear 109%), and 300 ps and 1 ns with trapezoidal
   integration stopped on a time step too small at XP. A clock gate in the co-simulated
   sequencer instead of the kit cell in the analog netlist saved 14% of the iterations through
   the forced cycles and 7% in the loop (first microsecond of the start-up), too little for a
   change of the architecture's partition. The start-up's CPU time is now printed by the
   testbench itself (cpu_min, read from /proc after the transient) so that CI records it.


Start-up loop
-------------

Self-timed loop stalled at 12 uA
   In the first whole start-up the four forced cycles built 12.9 uA, and from cycle 5 nearly
   every toggle came from the 24 ns timeout, so the drive fell off resonance and the current
   never grew. The wide sense switch (288 um) injects its channel charge as it closes, which
   kicked VSN to +385 mV. With the code at 5 (480 ohm) that charge drains through the sense
   bank and the pin capacitance with about 2.6 ns, so VSN stayed positive about 3 ns past the
   current's zero crossing, and the saturated preamplifier took as long again to recover.
   The forced cycles now run to cycle 16 (about 50 uA), where the code is 16 and the same
   charge drains in under 1 ns. A smaller sense switch, or the fast pull-down held a step
   longer, would also cure it at low codes.

Self-timed loop lags by about 100 degrees
   With 16 forced cycles the current reached 58.5 uA and the loop then toggled on decisions,
   but each POL edge came 6 to 8.4 ns after the current's zero crossing (tt, 1.1 us debug run
   of the start-up testbench), because the decision crossed two clock edges (latch, then
   sequencer) before POL moved. The toggle now lives in the phase generator: DEC clocks a drive
   flip-flop through the ARMED latch, and the sequencer only arms, forces and counts through a
   synchroniser. The loop testbench at tt then gave 0.4 ns from DEC to POL and a mean lag of
   80 degrees, worst 122 degrees.

Reference node kicked by the latch
   The latch's reset and evaluate edges swing the preamplifier outputs by about 250 mV, and the
   preamplifier's gate-drain capacitance carries that back to its inputs. VSN has the pin
   behind it, but the reference had only its 260 ohm resistor and 25 fF of wire, so it moved by
   -3 to +2 mV with each clock and the preamplifier passed that on as a clock-synchronous
   offset (loop testbench at tt, inner nodes saved). A 4 pF cap_cmim on the reference, about
   what the pin adds to VSN, brought the swing to 0.8 mV.

Decisions come 1 to 5 ns after the crossing (open)
   With the reference quiet the comparator still decides 1 to 5 ns after the current's zero
   crossing in the loop testbench at tt. A static step at the comparator alone is decided
   from 1 mV, so the cause is the preamplifier's output pole (17.7 kohm with about 65 fF,
   1.15 ns) added to the sampling. At 0.1 mA and code 32 the sense signal moves 1.5 mV/ns, so
   the preamplifier reports the crossing about 1.5 ns late and the sample can cost a whole
   clock more. The preamplifier already draws its 45 uA budget, so a faster one needs a
   smaller output capacitance (a cascode, or a shorter input pair, which costs offset).

Phase generator late to the B2 step
   POL reached the B2 switch's gate 1.25 ns after its edge at tt and 1.71 ns at ss_cold,
   because D0 drives the first step, its late copy and the rail gates from a minimum inverter,
   and the B2 gates pass a NOR3 and an OR2 in series. D0 now comes from an inv_4 and the B2
   gates are nor3_2 and or2_2, which gives 1.13 ns and 1.50 ns (phase generator testbench).
   Gap inverters at L = 0.13 um saved only 11 ps at tt and left 78 ps of non-overlap at
   ff_hot, so they stay at 0.25 um (149 ps at ff_hot).

First self-timed decision missed
   In the loop testbench at tt the first self-timed decision after the forced edge came 9.6 ns
   after its crossing, and with the tanh bench clock the next one was missed altogether, so
   the pins crossed 243 degrees late before the loop settled. With the inner nodes saved, the
   falling pin was still at 0.32 V when the sense switch closed after the forced edge, so VSN
   jumped to 289 mV and was still 14 mV at the current's zero crossing. The step pulses were
   runts (next note). With full steps the first decision comes 7.6 ns late and the worst lag
   is 118 degrees (VSN kick 203 mV). Open.

Runt step pulses
   The step gates C1, C3, D1 and D3 and the pull-up gates came from nor3_1 cells, whose three
   series PMOS charge the leg's input inverter and 15 fF of wire too slowly for the 0.45 ns
   window, so C1 and C3 peaked at 0.7 V. The B1 and B3 switches then hardly conducted, the
   rising pin never reached B3, and the falling pin was at 0.12 V instead of VSS when the
   sense switch closed, which kicked VSN by 95 mV in steady state (loop testbench at tt, inner
   nodes saved). The phase generator testbench loads each output with 10 fF and had not shown
   it. These gates are now nor3_2. In the loop testbench at tt the mean lag fell from 79 to 63
   degrees and the worst from 243 to 118, and the growth rose from 1.34 to 1.83 uA per cycle.

Longer steps cross later
   Steps of about 0.8 ns (delay-line inverters at L = 2.0 and 2.3 um instead of 1.65 um) let
   each step settle further, but the mean lag rose from 62 to 70 and 72 degrees (loop testbench
   at tt, netlist copies). Both pins approach B2 from opposite sides in the middle step and
   cross only when the third step starts, so the crossing moves with the step length. The
   delay line stays at 1.65 um.

Faster preamplifier costs offset
   A 47.5 uA tail with 14 kohm loads keeps the gain and the output level and shortens the
   output pole by about a quarter. It lowered the mean lag from 62.5 to 59.3 degrees (loop
   testbench at tt), but the untrimmed offset rose from 1.46 to 1.57 mV sigma at tt, over its
   1.5 mV limit, so the preamplifier stays at 35 uA.

Latch kept its last decision at ss_hot
   At ss_hot 23 of 30 offset samples gave no decision within the ramp, and the loop testbench
   stopped after one self-timed transition. With the inner nodes saved, the reset pulse there
   lasted about 0.3 ns and left LN and the input pair's drains at 70 to 100 mV, so each
   evaluation started with a head start for the last decision and held it against 3 mV of
   input. The reset starts when the delayed clock falls, and the two delay inverters took
   0.5 ns at tt and more at ss_hot. At L = 0.45 um instead of 0.6 um they leave a longer
   reset: all 30 samples decide at ss_hot (1.47 mV sigma) and the loop keeps running there
   (netlist copy of the loop testbench). At tt the offset and the decision delay are unchanged, but the loop's mean lag
   rose from 62 to 73 degrees, and the whole start-up gave a valid clock 3.91 us after EN with
   Im 175 uA at handover, against 4.16 us and 217 uA before (`signoff sim` runs at tt).
   Reset devices of 1 um instead of 0.5 um also fixed ss_hot (1.46 mV) and gave 3.81 us and
   252 uA in the start-up, but at tt the latch then decided "crossed" with VSN 7 mV above the
   reference, so some toggles came before the crossing and the start-up needed 25 timeouts.
   The larger reset devices probably kick the preamplifier outputs harder (not checked), and
   the shorter delay stays.

Drawn latch kept its last decision at ss_hot
   The extracted latch, clocked without a break at 500 MHz, kept its last decision at ss_hot.
   Its wiring (2.5 fF on CLKM, 2.8 fF on CLKD and the NOR2's inputs) slowed the two delay
   inverters of 0.3 um / 0.45 um, so CLKD fell 0.67 ns after CLK against 0.47 ns on the
   schematic. RST was then high for 0.29 ns and reached only 0.93 V, LP and LN stayed above
   0.81 V and XP and XN above 0.89 V, and 14 of 24 decisions on a 5 mV input were wrong. At
   ss_cold the reset lasted 0.47 ns and left XP and XN at 0.31 V, because their reset devices
   also drain the tail node (11.6 fF of wire and the pair's sources) through the input pair,
   and the cmp_delay testbench took 7.4 ns to follow the 0.5 mV step. The delay inverters are
   now L = 0.2 um and the four reset devices 1 um wide. The schematic's reset line is the
   extracted 13 fF.

   Dropping the extension (RST = NOT CLK) resets fully as well, but the extracted comparator
   needed 1.19 ns at ss_cold and 1.14 ns at ss_hot for the 0.5 mV step before the change,
   longer than the 1 ns of clock high, so a shorter extension is kept. With L = 0.2 um and
   0.5 um reset devices the nodes need 0.43 ns after RST rises at ss_hot, out of 0.66 ns. The
   1 um devices need 0.28 ns. The reset and the decisions were measured on the extracted latch
   alone, driven through 14 kohm and 25 fF per side at 0.14 V with 5 mV alternating every
   10 ns, and clocked through the kit's buf_4 and lgcp_1 with 20 fF (a deck outside the
   project, 60 ns per run):

   ==================  =========  ========  ===========  ===========  ===============
   Corner              RST high   RST peak  LP, LN low   XP, XN low   Below 50 mV
   ==================  =========  ========  ===========  ===========  ===============
   tt                  0.79 ns    1.22 V    0 mV         0 mV         0.18 ns
   ss_cold             0.70 ns    1.10 V    0 mV         1 mV         0.26 ns
   ss_hot              0.66 ns    1.09 V    0 mV         3 mV         0.28 ns
   ff_hot              0.83 ns    1.33 V    0 mV         0 mV         0.15 ns
   ff, 1.32 V, -40 C   0.86 ns    1.34 V    0 mV         0 mV         0.13 ns
   ff, 1.08 V, 125 C   0.78 ns    1.09 V    0 mV         1 mV         0.19 ns
   ==================  =========  ========  ===========  ===========  ===============

   "Below 50 mV" is the worst time from RST's rise until LP, LN, XP and XN are all below 50 mV.
   The extracted comparator with the trim DAC's gate level (see "Drawn trim DAC slowed the
   preamplifier outputs") gives, in ``signoff run signoff/hq_core.toml`` of the commit "Merge
   the latch's reset repair":

   ==============================  =======  =======  =======  =======
   Figure                          tt       ss_cold  ss_hot   ff_hot
   ==============================  =======  =======  =======  =======
   Decision delay, 5 mV (ns)       0.51     0.86     0.85     0.35
   Decision delay, 0.5 mV (ns)     0.66     1.42     1.09     0.55
   Calibrated trim code            30       34       33       26
   Missed segments, cmp_follow     0        0        0        0
   ==============================  =======  =======  =======  =======

   The wider reset devices did not move the untrimmed offset on the schematic offset
   testbench at tt (samples 1 to 3: 2.88, 0.95 and 1.28 mV against 3.03, 0.64 and 1.27 mV
   before). The latch alone now decides one way on plus and minus 5 mV at its own inputs at tt
   and ff (8 and 14 wrong of 24), where the earlier drawing followed, so the new drawing has
   several millivolts of its own offset. Its clock band moved with the shorter gates, and CLKM
   now couples 0.03 fF to LN where it coupled to LP. Behind the preamplifier and the second
   stage that offset is under a millivolt at the input and the calibration takes it out, but
   its cause is not traced (open).

DEC falls late through the set-reset latch (open)
   The cmp_delay testbench clocks the latch through the kit's clock gate with 20 fF, as
   hq_analog does, loads DEC with the phase generator's and2_1 and inv_1 and 15 fF of wire, and
   times both edges of DEC from decisions that alternate 5 mV either side of the calibrated trip
   level. With the NAND set-reset latch the extracted comparator's DEC falls 1.15 ns after
   CLKC at ss_cold (rises 0.99 ns) and 1.08 ns at ss_hot (rises 0.94 ns), because a falling DEC
   waits for RESETN, then for DECB to rise through one NAND, and then for the other NAND's
   series NMOS to discharge the DEC load. Tried on the extracted comparator, with the outcome at
   ss_cold:

   - a nand2_2 in place of each nand2_1: 1.11 ns;
   - two NOR forms of the output latch: 1.02 and 1.06 ns with ss devices and bcs passives;
   - each output pulled down directly from the other side's StrongARM node and up through its
     own set or reset inverter, with a cross-coupled hold pair: 0.93 ns (0.89 ns at ss_hot,
     0.985 ns with ss devices and bcs passives). Its CI run (commit "Time both edges of DEC in
     the decision-delay testbench with the clock gate and the phase generator's loads of
     hq_analog, and drive the latch's outputs down directly from the other side's node and up
     through their own inverters with a hold pair, in the schematic and the layout") left 17 of
     60 calibrated offsets at tt and ss_cold over 0.35 mV, about 0.34 mV at every seed at tt
     and 0.8 to 0.9 mV at ff_hot, and the loop testbench at ff_hot fitted a latency of -3.3 ns.
     A pull-down that starts to conduct into a high output couples its Miller charge into its
     gate, so the node of the side that lost the last decision rose more slowly and the
     comparator favoured its last decision (seed 7 at tt: residual 0.459 mV and code 37,
     against 0.179 mV and code 35 with the NAND latch);
   - the same pull-downs gated through an inverter from RESETN and SETN: residual 0.179 mV and
     code 35 at that seed, and 0.10 and 0.14 mV (tt) and 0.10 and 0.10 mV (ff_hot) on seeds 1
     and 2, but 1.013 ns at ss_cold and 0.946 ns at ss_hot extracted, the latch 586 um2.

   Timing each node of the extracted latch at ss_cold (a copy of the testbench's deck with
   probes) splits the falling edge into 177 ps from CLKC to the reset line's fall, 431 ps to LN
   at half supply, 223 ps to RESETN, 81 ps to DECB and 237 ps to DEC. Scaling devices of the
   extracted netlist one group at a time showed that the tail, the reset line's pull-down and
   the cross-coupled PMOS set how soon LN climbs, and that the DEC NAND is too weak for its
   load. The fourth attempt, drawn and run in CI (commit "Speed the latch's decision for the
   decision delay at the slow corners, and shunt every node of the offset deck with 0.01 fF"):
   the tail doubled to 8 um, the cross-coupled PMOS to 4 um, a 3 um NMOS on the reset line
   gated by CLK, the set and reset inverters at 2 um / 1.8 um, and a second NAND of the kit
   nand2_1's sizes beside the one that drives DEC (latch 499 um2, DRC and LVS clean).

   - Extracted decision delay 0.52 (tt), 0.92 (ss_cold, rising 0.79), 0.84 (ss_hot) and
     0.34 ns (ff_hot); no missed segments in cmp_follow. The same netlist scaled back to a 4 um
     tail gave 1.01 ns at ss_cold, so the doubled tail carries the gain.
   - Schematic offset testbench (``signoff sim`` of that commit's latch, ss_hot, 30 seeds):
     1.42 mV sigma (1.23 mV with the old latch in CI), calibrated residuals 0.07 to 0.23 mV,
     so no hysteresis. The CI run was stopped before its own offset figures.
   - But loop_code at ss_cold lost every decision: 0% of 23 drive edges, against 100% with the
     old latch. After the forced cycles DEC stays low from 181 ns to the end of the run, so
     every half period ends on a timeout (not traced; a reset pulse that no longer clears the
     larger nodes at ss_cold, or a trip level moved by the larger tail's kickback, are the
     first suspects). At ff_hot 53.8% of the edges were decided, and the high-lead case
     passed its row.

   The change was withdrawn, because loop_decided held at ss_cold before it. The next steps
   are to find why DEC sticks low in the loop at ss_cold with the faster latch, with the
   loop_code deck at ss_cold as the test, before the latch is changed again. In a ``signoff sim``
   of the offset testbench at ff_hot, an intermediate drawing stopped on a time step too small at IBIAS on one ff_hot offset seed on
   gear integration; the ngspice shunt option of 0.01 fF per node let that seed run through
   (a copy of its deck), but the offset deck is left as it was with the latch it was run on.
   On the extracted comparator, DEC follows neither of the testbench's 0.5 mV steps at ff_hot.

Start-up stopped by a time step too small
   With the new stepwise switches the whole start-up stopped at 2.08 us with "timestep too
   small" on XP under trapezoidal integration (CI run), as the bridge testbench had at cycle
   47. Up to the stop the loop worked: Im grew from 60 uA at cycle 16 to 143 uA at cycle 64,
   about 1.75 uA per self-timed cycle, with one timeout. With xtrtol=7 (see Simulation) the
   same netlist ran to the end under trapezoidal integration: valid clock 3.91 us after EN,
   Im 207 uA at handover, 52 minutes of CPU on a loaded machine (a copy of the CI run's deck).
   With the nor3_2 step gates it gave 4.16 us and 217 uA, and the run ended at 4.20 us
   (`signoff sim` startup at tt).

Handover
--------

Slicer periods drift after SHORT opens
   In the first handover run the motional current held at 0.27 mA and CLK_OUT started at once,
   but its period ran 80 ps short and crept back over about 25 cycles. The cause is the core's
   drain DC level, which rises about 40 mV once the oscillation swings (the starved pull-up
   limits only the rising edges) and returns through the 100 kohm feedback with about 300 ns.
   SHORT also opened 2.3 ns after the current peak. The feedback resistor is now 50 kohm, which
   costs 5 ohm of negative resistance at ss_hot, and the drift then dies out in about five
   cycles.

SHORT opened at the current peak left a large offset
   Opening SHORT 48 clocks after the last decision, at the peak of the motional current, left
   112 mV of differential offset, against 4 mV at 49 clocks. The current through SHORT passes
   the connect switches and the load banks, which shift its phase by about 27 degrees from the
   motional current. The count was then 49, and its spread over corners and clock phase is an
   open item.

SHORT count moved with the new sequencer
   The sequencer now parks the pins half a period after the synchronised edge of cycle NCYC
   instead of at the decision that would have started the next cycle. The old count then
   opened SHORT 4.3 ns before the current peak and left 232 mV of differential offset (handover
   testbench at tt). At 52 clocks the offset was 125 mV and at 53 clocks 0.4 mV, with the first
   valid slicer period 288 ns after handover, so the count is 53.

Settling feedback switched in after SHORT (open)
   The slicer periods after handover stay outside 500 ppm for 0.3 to 0.6 us while the
   differential DC of the pins drifts. In the start-up at tt the drift moved the period by up
   to 2000 ppm and the clock became valid 0.88 us after handover. About 5 kohm closed across the
   core for 300 ns after SHORT opens, as planned, was tried in copies of the handover testbench
   (an ideal switch and 5 kohm between the core's gate and drain). At tt the DC settled within
   100 ns (under 1 mV 170 ns after release), but when the switch opened the pins' DC stepped by
   38 mV and drifted back with the core's own bias loop, so the first valid period came 349 ns
   after handover against 162 ns without it. At ss_cold it did not help either, because there
   the slicer misses cycles at 173 uA (the swing is below what the slicer needs), not because of
   the offset. The feedback was not built. The drift follows the core's current-source node and
   its 43 pF bypass as well as the 50 kohm feedback, and is an open item with the handover's CLK
   phase sweep.

Sequencer
---------

Timeout meets the first self-timed transition
   The forced edges fall on the crystal's zero crossings, and the comparator toggles POL one
   loop lag after a crossing. The first self-timed half period therefore lasts a half period
   plus the lag, about 19.6 to 21.5 ns, while the timeout fires 20 to 22 ns after the last
   forced edge. In the sequencer testbench (lag 4 ns) the timeout forces the first self-timed
   transition in every start, within a clock of the comparator's decision. FORCE sets POL to
   the level that the decision would have given, so the transition is only early, but it
   spends the first armed half period on a forced edge. The testbench accepts a timeout within
   two clocks of a due decision and fails any other. The start-up testbench recorded one
   timeout, and whether it came at this place in the run was not checked.

Critical path through the cycle compare
   With the compare of cycle + 1 against NCYC inside the state machine's next-state logic,
   the routed sequencer missed 2 ns by 0.48 ns at the slow corner. The last cycle is now
   decided one drive cycle ahead, from a second count that runs two cycles ahead, so the
   increment and the compare lie in separate register-to-register paths. The pre-bias compare
   of cycle + 17 against NCYC then missed by 0.09 ns, and it is now made a drive cycle ahead
   from its own count in the same way. The flow then closes with 0.06 ns of setup slack and
   0.12 ns of hold slack (`make flow`). An Icarus comparison of the two sequencers, with one
   decision in eleven missed, gave the same outputs on every clock at NCYC 32, 96 and 256.

Clock gate latch on the register tree
   The tree builder balances the latch of each clock gate with the registers, so its clock
   comes about 0.25 ns later than the clock at the gate's AND cell. The enable then meets the
   gating check with little margin. The kit's integrated clock gates are on the platform's
   list of cells not to use, so the gate was a latch and an AND cell until calibration was added
   (see Clock gating check and setup after calibration was added).

Model
-----

The real-number model (model/hq_model.sv) integrates the motional arm, C0 and the two pins on
a fixed 5 ps step (2 ps for the 64-cycle bridge run) and runs rtl/hq_sequencer.sv itself. Each
leg ties its pin to one source at a time through a conductance, in the switch windows measured
after a toggle, and the buffers lose the charge that their switches carry.

The comparator evaluates on every rising CLK while the latch clock is open, which is from the
first low phase of CLK after SENSE rises until SENSE falls. Its input is the sensed motional
current times the bank's resistance, 2400 ohm over the code, against a trip level over REF. An
evaluation above the trip level sets ARMED once an earlier evaluation of the same window has
been seen, and an evaluation below it while armed toggles POL one latency later. The sequencer
RTL times out a missed decision itself. A positive trip level (offset plus lead) makes a toggle
before its crossing possible.

The Pierce core is a negative resistance in series with the motional arm that falls with
amplitude. Once SHORT opens, the pin difference low-passed by a pole at half the loop's natural
frequency drives a differential current back into the pins, which gives the critically damped
bias loop. The release offset itself comes from the pin equations, as the pins leave SHORT at
whatever phase of the motional current the sequencer's count gives. The slicer places an edge
where the pin difference crosses its threshold, but only where both pins swung at least the
swing that the slicer testbench proves (80 mV peak to peak) over the period before it.

The model testbench characterises every block on transistors at its corner before each run, so
no figure is carried from one corner or one testbench to another.

===========================  ===================================================================
Parameter                    Source
===========================  ===================================================================
trip_level                   comparator deck: a ramp of 0.1 mV/ns up and down about REF, the
                             mean of the two sense voltages at which DEC changes
latency                      loop testbench at code 32, cut to 220 ns: the median time from the
                             first clock edge after the sensed current fell through the trip
                             level to the POL toggle, the changeover after the forced edge left out
settle_rate                  Pierce deck: a released core with no crystal and a 0.2 uA
                             differential step, 3.89 over the time to 90% of the step
slicer_swing                 slicer deck: the pins' swing at the slicer testbench's own drive,
                             which must give no bad cycle
===========================  ===================================================================

The latency is checked on the loop testbench at code 16 (a 15 mV sense peak at 0.1 mA), which the
model testbench prints as latency_code16_ns and latency_check_deg.

Step windows from the phase generator's outputs came early
   The first characterisation took each step's window from the phase generator's outputs. The
   leg's input inverter and gate drivers delay each switch by 0.1 to 0.3 ns, so the model's
   steps started early and settled less. Its bridge energy over 64 cycles came to 1.03 nJ at tt,
   against 0.86 nJ from the bridge testbench's four-step run in the CI run. Each window and
   conductance now comes from the switch's own current, metered at each leg's buffer, pull-up
   and ground terminals and cut at a tenth of its peak. The rising and falling pins of one
   transition are taken from the two legs, because the falling pin's first step starts 0.15 ns
   earlier as POL rises than as it falls.

Sequencer energy six times the kit flip-flop estimate (open)
   The model charged the energy of one sg13g2_dfrbp_1 in SPICE for each sequencer register,
   19.4 fJ a clock at tt with its data held and 30.7 fJ more for each toggle, on the 26 registers
   that it counted on CLK and the 17 on the drive-cycle clock. Clock trees and logic were not
   counted. The model now takes the routed netlist's energies from ``model/sequencer_energy.csv``,
   which ``make sequencer-energy`` writes in about 3 minutes. The whole sequencer testbench runs
   on the routed netlist with the kit's cell models (0 failures), and three windows of its first
   start (NCYC 96, no missed decision) are written as VCD files: calibration (50 clocks with CAL
   high), drive (1496 clocks from CAL falling to PARK, with 96 drive-cycle clock edges) and idle
   (1000 clocks after SHORT opens, both gates closed). OpenSTA reads each with the routed netlist
   and its extracted parasitics at the typ, slow and fast Liberty corners. The cells are grouped
   by clock into the tree ahead of the gates with the reset synchroniser, each gate, everything
   behind each gate and the READY counter on CLK_OUT. A logic cell goes with the registers that
   it feeds.

   On every CLK edge while EN is high the model charges the idle energy, and on top of it the
   fast domain's energy until release, or the energy of both gated domains while CAL is high. The
   drive-cycle domain is charged on each of its clock edges after calibration, the READY counter
   on each rising CLK_OUT and the leakage over time. ss_cold reads the slow corner (125 C) and
   ff_hot the fast corner (-40 C), because the kit has no others.

   In the model testbench at tt the sequencer now takes 6.22 nJ from EN to handover instead of
   1.03 nJ, and the start-up 8.27 nJ instead of 3.09 nJ, so the row startup_energy (4 nJ) is not
   met (``signoff sim`` runs energy_model_tt_before and energy_model_tt, before and after the
   change). While driving, the routed netlist draws 3.60 pJ a clock at typ, against about 0.5 pJ
   for 26 kit flip-flops. Its clock trees take 2.13 pJ of that: 1.05 pJ behind the fast gate,
   0.64 pJ ahead of the gates and 0.44 pJ in five delay buffers that the tree builder inserted to
   balance the reset synchroniser's two registers against the gated trees. Every buffer of the
   trees is an sg13g2_buf_8, 41 in all, with 14 small dummy loads. The 35 registers of the fast
   domain take 1.02 pJ and their logic 0.33 pJ. The tree ahead of the gates keeps drawing 0.59 mW
   after release for as long as CLK runs.

   The netlist runs without cell delays, so glitches are not counted. The activity is that of the
   testbench's stand-in for the analog part, not of the model's own start-up. OpenSTA keeps the
   constraint's rate on the clock trees ahead of the gates, which is right for CLK while EN is
   high and puts CLK_OUT at 32 MHz.

===========================================================  ========  ========  ========
Energy of the routed sequencer                               typ       slow      fast
===========================================================  ========  ========  ========
Each CLK cycle while EN is high, both gates closed (pJ)      1.176     0.935     1.477
Fast domain, each CLK cycle until release (pJ)               2.424     1.933     3.035
Both gated domains, each CLK cycle with CAL high (pJ)        6.003     4.768     7.513
Drive-cycle domain, each of its clock edges (pJ)             4.675     3.759     5.870
READY counter, each rising CLK_OUT (pJ)                      0.565     0.456     0.704
Leakage (uW)                                                 0.19      0.89      0.41
===========================================================  ========  ========  ========

Register clock energy counted twice by OpenSTA
   The kit's Liberty gives some input pins, among them the clock, data and reset pins of every
   register, conditional internal_power groups and one without a condition that repeats one of
   them as the default. OpenSTA adds the default to the conditional groups, so an idle
   sg13g2_dfrbpq_1 came to 53 fJ a clock at typ. The power analysis reads a copy of each Liberty
   without these 57 default groups, which gives 21 fJ, against 19.4 fJ for sg13g2_dfrbp_1 in
   SPICE. The closed clock gate, whose clock pin has no such default, gives 16 fJ a clock against
   14.5 fJ in SPICE.

VSN kick not modelled (open)
   In the loop testbench the first decision after the forced edge is late (115 degrees at tt)
   and the next one is missed, because the transition after the forced edge kicks VSN. The model
   has no kick, so it misses a decision only where the sensed current never rises above the trip
   level in a window. The model testbench prints lag_first_deg and loop_missed.

Buffers higher in the model (open)
   At cycle 40 of the 64-cycle run the model holds B1 at 0.144 V against 0.061 V on
   transistors, and B2 at 0.349 V against 0.254 V, although the bridge energy agrees within 5%
   at tt. The switches' gate charge, which kicks both pins by about 50 mV as a transition
   starts, is not modelled, and a constant conductance over each window spreads the charge
   differently from a switch that turns on over 0.2 ns.

Figures of the model testbench, from `signoff sim` runs of the commits "Read a model run
without slicer edges as one without a valid clock, and describe the model's comparator, core and
slicer" (ss_cold, ss_hot) and "Record the model's comparator and handover-start failures in the
design notes" (tt, ff_hot), which changes no figure of the model. At ff_hot the model does not
run, so only the block figures stand:

===========================================  ============  ============  ============  ============
Figure                                       tt            ss_cold       ss_hot        ff_hot
===========================================  ============  ============  ============  ============
Trip level over REF (mV)                     0.026         0.018         0.027         0.128
Latency, clock edge to POL, code 32 (ns)     3.02          3.87          3.69          -1.04
Latency at code 16 (ns)                      3.03          3.76          3.66          0.97
Mean lag, current reversal to POL (deg)      44.2          54.8          48.3          -0.8
First decision after the forced edge (deg)   115           103           147           111
Pull-up delay after POL (ns)                 2.67          3.37          4.29          2.46
Leg capacitance on each pin (pF)             0.61          0.53          0.59          0.70
Pierce negative resistance (ohm)             356           354           236           306
Pierce amplitude where it falls to Rm (mA)   0.90          0.84          0.78          0.76
Core bias loop (Mrad/s)                      15.4          12.0          14.2          21.0
Slicer threshold (mV)                        -3.5          2.2           0.2           -16.5
Smallest swing the slicer alone takes (mV)   13            13            13            30
Im at handover (uA)                          172           73            63
Pin offset after release (mV)                -15.9         -13.3         -5.7
Clock valid from EN (us)                     3.72          none          none
Energy from EN to handover (nJ)              2.78          2.23          2.13
Sequencer share of that energy (nJ)          0.96          0.77          0.77
B1 at cycle 40 (V)                           0.117         0.108         0.103
B2 at cycle 40 (V)                           0.323         0.308         0.295
B3 at cycle 40 (V)                           0.654         0.622         0.588
===========================================  ============  ============  ============  ============

The agreement testbench gives 0.890 nJ from the model against 0.855 nJ from the bridge
testbench's four-step run at tt (4.1%), and 0.832 against 0.828 nJ at ss_cold (0.5%). At
cycle 40 the model holds B1, B2 and B3 at 0.144, 0.349 and 0.633 V against 0.061, 0.254 and
0.581 V on transistors at tt. The agreement testbench was not run at ss_hot or ff_hot.

Layout
------

The preamplifier and the latch are drawn by ``layout/hq_core.tcl`` in Magic. Devices are
painted in bands, each a row of diffusions with its gate contacts on levels above it and one
Metal2 track a net in the channel below. Metal3 columns, one a net, run over the bands and join
the tracks and gate buses, and the ports are labelled on them. The latch is mirrored about its
centre column, and the kit's NOR2 and NAND2 cells sit in one row below it, the left NAND2
mirrored.

Wire-load estimates refused by LVS
   The schematics carry ``cparasitic`` wire loads, which LVS refuses as ideal elements. LVS
   compares against ``build/netlist/CELL.lvs.spice``, the netlist without them, and in
   simulation the extracted wiring takes their place.

Load resistors without EXTBlock
   Magic writes no EXTBlock over a painted rppd, so the deck found no resistor. The cell sets
   the property ``MASKHINTS_EXTBLOCK`` over the four load strips.

Input-pair dummies compared as devices
   With the gate on VDD and both ends on TAIL, the dummies were compared as a third device.
   Only a device with all three terminals on one net is dropped, so the dummy gates are on TAIL.

Minimum areas and notches
   Substrate taps 0.3 um wide missed the pSD area (pSD.k), columns reached at one point missed
   the Metal3 area, and short tracks the Metal2 area. Via pads of 0.3 um on a 0.2 um track left
   0.1 um notches, and gate levels 0.50 um apart left 0.20 um between via pads. Taps are now
   0.5 um wide, columns at least 0.8 um and tracks at least 0.75 um long, vias on a track are
   bare cuts, and the levels are 0.52 um apart.

Latch reset lost in the extracted netlist
   With every column to the right of the devices, CLKM and CLKD carried 20 and 13 fF of wiring
   and LN and LP 37 fF. The delay inverters then took about 1 ns, NOR(CLK, CLKD) never rose at
   tt, and the comparator never decided. The columns now lie over the devices, the tracks are
   0.2 um wide, and the delay inverters share one band just above the reset gate's pins, which
   leaves 2.5 fF on CLKM and 2.8 fF on CLKD.

Systematic offset from unbalanced wiring
   The first compact latch decided for LN whatever its input at tt. RESETN coupled 1.6 fF into
   LP against 0.6 fF from SETN into LN, and TAIL coupled 1.2 fF into INP against 0.6 fF into
   INN, which kicked the preamplifier's outputs apart by about 15 mV. The mirrored nets of the
   latch now share one track from either side (XN and XP, LN and LP, SETN and RESETN), the
   columns that cross them are mirrored, and a VDD bus lies between the input pair's stripes and
   its gate buses, which span the whole pair. The same was done for the preamplifier's pair.

Offset left at ff_hot
   With the gate bus of LP below that of LN in one cross-coupled band and above it in the other,
   the 0.5 mV step of the cmp_delay testbench was not resolved at ff_hot, where the
   preamplifier's gain is about 3, and the failed measure voided the run. With the schematic
   latch both steps were resolved, and so they were with the extracted latch stripped of its
   wiring capacitance, so the imbalance was in the latch's wiring. Both bands now have the LP bus
   below the LN bus. LN then carries 9.8 fF of wiring against 8.7 fF on LP, but the 0.5 mV step
   is resolved at every corner, at ff_hot only after 2.4 ns, so the offset that the wiring
   leaves is still close to 0.5 mV there. With the LN bus below in both bands the offset turned
   the other way and grew, and crossing the columns of LN and LP, so that both buses share one
   level, made it larger too.

The decision delay on the extracted cells is 0.52 ns at tt, 0.97 ns at ss_cold, 0.93 ns at
ss_hot and 0.36 ns at ff_hot, against 1.0 ns. The margin at ss_cold is small, and most of the
loss against the schematic's 0.72 ns is the wiring on LN, LP, XN and XP (8 to 10 fF each).

Sequencer calibration and timeouts
----------------------------------

Timeouts ahead of every decision
   With the first armed timeout timed like any other, 7 clocks after the synchronised edge of
   the last forced edge, every start in the sequencer testbench turned into a run of timeouts
   from the first armed half period to handover, with no decision at all. The forced edges fall
   on the zero crossings, while a decision comes a loop lag after its crossing, so the first
   armed half period lasts a half period plus that lag. The timeout came first, and the run that
   followed kept the crystal's half period, so each forced edge landed on the clock on which the
   comparator would have decided and cleared its arming. Each timeout also took a step off the
   lead, which made the decisions later still, and the lead ran down to zero. The first armed
   timeout now waits two clocks more (LAG_CLOCKS), and a run that starts after a decision is
   timed from that decision, so its forced edges come after the next decision and not before it.

Timeout before the synchroniser shows the decision
   The timeout fires 16.3 to 18.3 ns after the last POL edge, while a decision on time comes
   15.6 ns after it and reaches the sequencer 2 to 4 ns and one clock later. So FORCE fires in
   almost every self-timed half period, where it only repeats the level that the decision has
   set (158 forces and no moved edge in the testbench's first start). Counting each of these as
   a timeout would lower the lead every half period and hold every run on the CLK grid. The
   sequencer therefore counts a timeout only when the POL edge that FORCE makes is seen, which
   is exactly three clocks after FORCE. An edge seen before that came from a decision, and it
   restarts the timeout as a self-timed edge.

Start-up from EN held on the forced pattern at the slow corners
   In the start-up from EN with the drawn comparator and sense bank extracted (handoff
   testbench, 32 drive cycles, one corner a `signoff sim` run of the commit "Add a start-up from
   EN to PARK at 32 drive cycles to hq_core, with the drawn comparator and sense bank extracted,
   and its row of drive edges from a decision"), none of the 30 drive edges from ARM to PARK came
   from a decision at ss_cold and ss_hot, 13 did at ff_hot and all 30 at tt. The loop testbench
   with the sequencer had missed it, because its preset starts in the self-timed state. The
   forced edges do not fall on the zero crossings: the motional current lags the forced drive,
   and its crossings came 2.8 to 3.1 ns (tt) and 4.1 to 4.4 ns (ss_cold) after the forced POL
   edges. At ss_cold the first armed timeout fired 1.9 ns after its crossing and DEC rose 2.9 ns
   after it. Every later timeout followed the forced pattern 15.5 ns on, 2.0 to 2.5 ns after the
   next crossing, and DEC rose 0.5 to 0.7 ns after the POL edge that the timeout had made, too
   late to toggle. Each timeout took a step off the lead, so the decisions fell further behind.
   A first armed timeout four clocks longer (LAG_CLOCKS 4) gave 30 of 30 decided edges at
   ss_cold and ss_hot, but it left every later run on the pattern, where a decision a fraction of
   a nanosecond late still loses. With the sense peak below the trip level it would also put a
   run's timeouts about 6 ns (ss_cold) to 7.6 ns (tt) after their crossings, as estimated from
   the crossing times above and not run on transistors, and the sequencer testbench's start 9
   failed its one-edge-per-crossing check. It was not kept. The sequencer now reads DEC through
   its own two-stage synchroniser, and a due timeout waits while DEC is low, since the comparator
   then still finds VSN above its trip level and the crossing has not come. In a first cut every
   timeout waited up to 4 clocks, and the handoff testbench gave 30 of 30 decided edges at every
   corner (`signoff sim` runs of the commit "Wait with a due timeout while the comparator has not
   yet seen its crossing, so that the decisions take the drive from the forced cycles at every
   corner"), but in that commit's CI run the loop with the decision of cycle 33 suppressed lost
   1.35 uA a cycle at tt (it had gained 2.31). With ARM held low the latch clock stops, and DEC
   keeps the value of the evaluations just after the last edge, when the sense switch's kick
   holds VSN above the trip level; the timeout waited its 4 clocks, came about 12 ns after the
   missed crossing, and the run that followed drove against the current. Waiting only after a
   forced edge then cured that, but left 80% at ff_hot, where decisions jitter by about 2 ns
   about the 7-clock timeout of a decided edge. A timeout timed from a forced edge (the last
   forced edge or a timeout) now waits up to 4 clocks, and one timed from a decision 1 clock.
   The handoff testbench gives 30 of 30 decided edges at tt, ss_cold and ss_hot and 28 of 30 at
   ff_hot, and the suppressed decision gains 2.19 uA a cycle at tt and 0.86 uA at ss_cold
   (`signoff sim` runs, one corner a run, of the commit "Wait for a late decision before a
   timeout, four clocks after a forced edge and one after a decision, so that the decisions take
   the drive from the forced cycles at every corner"). The sequencer testbench's stand-in now
   lags its crystal 3.5 ns behind the forced drive and reports DEC on every evaluation; with it
   the earlier sequencer decided none of the 158 armed edges of the first start. The routed
   sequencer closes with 0.080 ns of setup slack (`make flow`), and its energy per fast clock
   rises from 2.42 to 2.74 pJ at typ (`make sequencer-energy`). That commit's CI run gave the
   same handoff and loop_missed figures, a whole start-up at tt with no timeout after the forced
   cycles (a valid clock at 3.83 us, against 4.05 us with 11 timeouts before), and 8.76 nJ from
   the model at tt (8.29 nJ before). In the same run the loop testbench with the sequencer
   (loop_code) stopped at ff_hot on a time step too small at 143 ns, so it gave no ff_hot
   figure; not traced yet.

Clock gating check and setup after calibration was added
   With a third clock gate for the calibration registers, the routed sequencer missed the
   gating check of the cycle gate by 0.22 ns at the slow corner. The tree builder balanced each
   gate's latch with the register leaves through six delay buffers, so the latch opened about
   0.8 ns after the clock edge at its and cell, and its output changed while that clock was high.
   Folding calibration into the cycle gate left the same 0.26 ns shortfall, so the gate is now
   the kit's integrated cell (sg13g2_lgcp_1), instantiated for synthesis although the platform
   keeps it from the mappers, and the tree builder takes its clock pin into the tree. The
   register paths then missed setup by 0.08 to 0.25 ns one after another: the clock count to a
   trim bit's enable, the timeout count to the lead, the POL edge through the timeout branches to
   the state and limit registers, and the lead to the trim sum. The trim bit's enable is now a
   register set a clock ahead, the window for a forced edge comes from FORCE through two
   registers, the count and limit pair became one count that runs down to zero with its zero
   marked a clock ahead, CAL is a register of its own, and the drive-cycle registers hold on CAL
   instead of on the POL edge, which had a fan-out of about 40.
   The lead and trim sums are given two clocks, because their registers take a value only at a
   rising POL edge and their inputs settle three or more clocks before it. The flow then closes
   with 0.069 ns of setup slack, on the enable of the cycle gate, and 0.115 ns of hold slack
   (`make flow`).

Forced pattern locked in by the preset
   In the loop testbench with the sequencer at tt, from drive cycle 28, all 24 transitions were
   counted as timeouts, so the lead fell from 28 steps to 4 within twelve cycles. The preset put
   the first timeout 12 ns after time zero, about 1 ns before the first decision, and once an edge
   counts as a timeout the next ones follow the 8 and 7 clock pattern from it. Each FORCE then
   came about 1 ns before its decision and moved POL, so the run never returned to self-timing.
   Counting an edge that comes with a rise of DEC as self-timed broke the lock, but it also kept
   the lead where a rise of DEC comes without arming, which the sequencer testbench rejects, so
   it was not kept. The preset now times its first timeout from the last self-timed edge, about
   3 ns before time zero.

Trim DAC reference settled only microseconds after EN
   The loop testbench with the sequencer tripped about 4 mV lower than the loop testbench at the
   same trim code at ss_cold, and the preamplifier's output common mode stood 43 mV higher. Its
   operating point has PRE_EN low, like the start-up from EN, and the DAC's reference diode
   charges about 10 pF of unit gates (200 fingers of 1 um by 4 um) from 0.7 uA, which takes about
   3 us. Calibration at EN would have searched with almost no DAC current. The reference branch
   now runs from its own 5 uA mirror of the IBIAS line and is not switched by EN, so its gate
   line is settled whenever the bias current flows. The cost is about 5.6 uA from VDD while EN is
   low. The step at ss_cold fell from 0.138 to 0.120 mV (trim testbench), because the reference
   is no longer a copy of the preamplifier's own bias diode.

Testbenches
-----------

Lags read as most of a period
   The lag measure paired each event with the latest reference before it, so a toggle 1 ns
   before its zero crossing counted as nearly a half period in the model's characterisation
   (ff_hot, 10.4 ns) and as a whole period in the loop testbench (360 degrees at ff_hot). Each
   pins crossing and each toggle is now signed against the nearest zero crossing of the same
   direction, and the rows bound its magnitude. The loop testbench's worst lag at ff_hot then
   reads 133 degrees with a mean of 32, and its growth of 3.76 uA per cycle was unchanged. A
   crossing more than half a period after the last zero crossing is left out, since its own zero
   crossing lies past the end of the run.

First transition of the loop testbench
   The loop testbench's worst lag at tt (141 degrees) is its first self-timed decision, 10 ns
   after the zero crossing, and the next decision is missed. The transition from the bench's
   forced edge is the first that the legs make, and its D1 window leaves the falling pin at
   380 mV where later transitions reach 130 mV, so the sense switch closes with the pin at
   240 mV and VSN decays from 148 mV over 9 ns through the buffer. In the whole start-up at tt
   the first self-timed transitions, after sixteen forced cycles, lag 63 and 86 degrees, like
   the rest. A D1 window of about 0.3 ns, whose gate reaches only 0.77 V at tt, is the weak step.

Start-up stopped on a time step
   After the lead was cut to 16 trim steps the whole start-up at tt stopped at 0.89 us on a time
   step too small, with no cause recorded (CI run of the commit "Draw the trim DAC's new
   reference branch, and list the new rows and the bootstrap links' missing DC path"), and the
   piece loop quit at once as it should. Copies of that run's deck passed the point with a
   relative tolerance of 1e-3 and ran on to 1.25 us; copies with the step held to 50 ps and with
   gear integration were stopped unfinished, so whether they pass it is not known. The start-up
   testbench now sets reltol to 1e-3 for itself.
   With the sequencer's output delay set and six clocks a calibration bit, the same testbench at
   1e-3 stopped at 2.70 us, 0.9 ns into a piece, on a time step of 1.25e-22 s, again with no
   cause recorded. Copies of that deck at 1.5e-3 and 2e-3 ran to their tenth valid period in
   28.2 and 28.7 minutes of CPU, with seven other simulations on the machine. The run is
   deterministic for a given deck, so the stop is not chance from run to run, but any change to
   the netlist or the steps can move it; the testbench now runs at 1.5e-3. The two tolerances
   did not agree closely on the loop: 238 uA at handover with 5 timeouts and a valid clock at
   3.77 us at 1.5e-3, 183 uA with 12 timeouts and 4.06 us at 2e-3. The clocked comparator
   decides on which side of its trip level VSN lies at each 2 ns edge, and a small difference
   in VSN can move a decision by a whole clock, after which the runs part.

Sequencer outputs a nanosecond late in the testbenches
   d_cosim delays every output of the co-simulated logic by its parameter ``delay``, 1 ns unless
   set, and the testbenches' models did not set it. Every sequencer output (ARM, FORCE, LEVEL,
   the codes and TRIM) reached its kit buffer a nanosecond after its clock edge, where the kit's
   flip-flop takes 0.13 to 0.29 ns. In the whole start-up at tt the trial codes of the
   calibration then reached the latch 1 ns late and the search ended at code 31, 11 codes (about
   2 mV) below the comparator's zero code, which took most of the lead away. The first
   self-timed decision came after the timeout's FORCE and every later edge was forced. The
   models now set ``delay`` to the flip-flop's clock to Q at its lightest load in the kit's
   libraries (``bench/common/cosim_delay.spice``: 0.19 ns typical, 0.29 ns slow, 0.13 ns fast,
   chosen by the supply). With it the loop testbench with the sequencer at tt gave 66 degrees at
   worst and 2.26 uA per cycle (68 degrees and 2.16 uA before; ``signoff sim`` of loop_code at
   tt), and the start-up's self-timed edges came without timeouts through its first 0.9 us.

Calibration decided on an unsettled trial code
   With the output delay set, the start-up's calibration at tt ended at code 48 against the
   schematic's zero code of 42. A trial code reaches the latch's inputs about 2.3 ns after its
   clock edge (the second stage's outputs crossed zero 2.3 ns after the code moved from 32 to
   48), and with four clocks a bit the search decided on the first evaluation after the edge,
   1.7 ns on. The trial of 48 was kept, and the bits below it could only bring the code back to
   48. The search now takes six clocks a bit and decides on the third evaluation, 5.7 ns after
   the edge (CAL is high for 50 clocks, 100 ns, instead of 36). The sequencer testbench's
   stand-in for the comparator now applies a trial code 3.5 ns after it changes; with four
   clocks a bit the same testbench ends its calibration at code 31 against 42 and fails.

Self-timed cycles run on the timeout's pattern in the start-up
   In the whole start-up at tt with the lead of 16 steps, 158 transitions after the forced
   cycles were counted as timeouts (PROBE), against 3 with 24 steps. Each decision comes shortly
   after the timeout's FORCE, which then makes the edge, and further timeouts follow the 8 and 7
   clock pattern, so the drive is timed by CLK at the phase of the first timeout and the lead
   runs down to zero. The current still reached 320 uA at handover and the clock was valid at
   4.02 us (CI run of the commit "Take the handover hold and core gain off the pending list,
   met at every corner, and give the other handover rows their figures"), but the loop is not
   self-timed there.
   The cause was the sequencer's nanosecond of output delay in the testbenches and the
   calibration that it upset (the two notes above). With the output delay set, and still four
   clocks a calibration bit (code 48), the whole start-up at tt counted no timeout after the
   forced cycles, Im reached 284 uA at handover and the clock was valid at 3.90 us
   (``signoff sim`` at tt, 29.9 minutes of CPU).

Loop with the sequencer losing current at ff_hot (open)
   In the loop testbench with the sequencer at ff_hot the pins cross about 100 degrees ahead of
   their zero crossings on average, 8 timeouts come in twelve cycles and the current falls by
   2.0 uA a cycle, while the plain loop testbench at the same trim code grows it by 3.4 uA a
   cycle with a mean lag of 27 degrees. The two differ in the code (28 and rising against 32),
   the sense peak (8.6 against 7.5 mV) and the sequencer's FORCE after each edge. It was not
   traced in this run; the model, whose comparator trips at the static level, gives a valid clock
   at ff_hot.

Agreement testbench lost the output delay
   The agreement testbench writes its four-step deck from the bridge testbench's lines into its
   run folder, where the bridge deck's include of ``../common/cosim_delay.spice`` named no file,
   so its ngspice run stopped at every corner in the CI run of the commit "List the start-up
   energy that the routed sequencer's power puts over its limit, and say that the sweeps'
   energies predate it". The script now writes that include with the project's path.

Start-up testbench that stopped advancing
   A transient aborted with "Timestep too small" returns to the control loop at the same time
   point, and each resume then returned at once, so the loop ran until the bench's time limit.
   The control lines are now one file that the deck includes, and each piece must end later
   than the last one or the run quits with an error after the simulator's own message. The
   number of pieces is bounded too. tests/cases/stall holds a small deck whose node has no
   solution from 2.6 us under the same control lines.

Comparator isolation and trim
-----------------------------

The preamplifier no longer drives the latch. Its outputs feed a second stage
(``hq_second_stage``), a PMOS pair of 4 um / 0.3 um on a 20 uA tail mirrored from the
preamplifier's own bias diode, with cascodes whose gates are on VSS and 14 kohm rppd loads at
about 0.14 V. The latch's kickback now lands on the second stage's outputs, which recover with
about 0.4 ns (14 kohm and about 30 fF), and the cascodes keep it off the preamplifier. The trim DAC (``hq_trim_dac``)
sinks binary-weighted currents from the preamplifier outputs. A set bit takes its current from
PREN instead of PREP, and 42 fixed units always sink from PREN, so code 42.5 is the zero and the
trip level rises with the code. Its unit current is mirrored from the preamplifier's bias diode.
At the hq_analog level an OR2 opens the comparator's clock gate for LATCH_EN or CAL.

Latch kickback on the preamplifier outputs
   With the latch on the preamplifier outputs, a static 2 mV input at ff_hot gave 1.9 mV
   between them at the end of the reset instead of the 6.2 mV of the gain alone, and the
   difference fell to about 2.6 mV while the latch evaluated, because the outputs never settled
   between clocks (17.7 kohm with about 65 fF). A second stage between them isolates the
   preamplifier, as described above.

Second stage without cascodes
   The first second stage (10 kohm loads, no cascodes) still moved the preamplifier outputs by
   1.2 mV at the decision instant at ff_hot, 0.39 mV input-referred, because its drains swing
   by about 0.5 V with each latch clock and the pair's gate-drain capacitance carried that
   back. With the cascodes the movement is 0.44 mV at ff_hot (0.14 mV input-referred), 0.1 mV
   at tt (0.02 mV) and under 0.05 mV at ss_cold and ss_hot. These figures come from a
   preamplifier, second stage and latch with a static 2 mV input and a running clock, compared
   at the end of the reset and 0.2 ns into the evaluation; that bench is not kept in the project.

Loop testbench stopped in its operating point at ss_cold
   With the second stage and the trim DAC the loop testbench failed at ss_cold before time
   zero (gmin and source stepping both failed; the bridge leg's floating C2_LINK node is singular
   there, as it was before). Holding the latch inputs at the second stage's output level in the
   initial condition lets it converge; node sets, gmin, step counts and a separate operating point
   did not, and a shunt of 1 Gohm on every node did but was not taken, because it changes the
   whole testbench.

Drawn trim DAC slowed the preamplifier outputs
   With the drawn trim DAC in the comparator, DEC followed the falling crossing of a 32 MHz,
   8 mV sine 5.7 to 6.9 ns late at tt, against 2.8 to 4.2 ns with the schematic DAC, and the
   self-timed loop ran on timeouts. The preamplifier's output averaged over a clock period
   lagged the input by 4.3 ns with a gain of 3.0 (1.6 ns and 5.0 on the schematic), and swapping
   the DAC alone between its drawn and schematic netlists moved the whole difference. The DAC's
   switches had their gates on VDD, so they conducted in triode and each source node followed
   its output. The array's source wiring (S6 128 fF, S5 106 fF, SF 91 fF, about 450 fF in all)
   was then a load on the preamplifier outputs, on top of the preamplifier's own 17.7 kohm.
   The switch gates now swing between VSS and VON, which a copy of the 5 uA bias diode sets
   through a replica of the bit 6 switch and 30 kohm of rppd. Each source node then sits 0.12 to
   0.28 V up (S6 lowest), below the outputs at 0.27 to 0.31 V, and the large bits' switches work
   as cascodes. Fourteen kit inverters on VON drive the gates, and a 14 um2 NMOS holds VON while
   they switch. With the drawn DAC, DEC came 2.5 to 3.6 ns after the falling crossing at tt
   (rising 4.1 ns), and the DAC is 8359 um2 instead of 6430. These figures come from a private
   deck of the extracted comparator as the core wires it, with the trim from a burst-clock
   calibration, which is not kept in the project. The gate level adds 5 uA to what the DAC
   draws from VDD, also while EN is low. In the loop with the sequencer (loop_code) and the
   drawn comparator and sense bank extracted, the share of drive edges that come from a
   decision rose from 91% at tt, none at ss_cold and ss_hot and 44% at ff_hot to 100% at tt,
   ss_cold and ss_hot and 83% at ff_hot, with the repaired latch as well (``signoff sim`` of
   the commits "Save FORCE in the loop case testbenches, print the share of drive edges that
   came from a decision in loop_code, and add the loop_decided row at 90% or more" and "Merge
   branch 'decided'").

High lead armed by the sense switch's kick (open)
   With the lead started at 100 steps (loop_lead at ss_cold), TRIM saturates at 127, about
   11.7 mV above REF and above the sense peak, so every half period should end on a timeout
   that lowers the lead. With the repaired comparator extracted, the sense switch's kick
   (VSN peaks at hundreds of millivolts when PDS closes) arms the comparator, and its decay
   through the trip level gives a decision 9.5 to 10 ns after each edge. Most half periods then
   end early, few timeouts come to lower the lead, and the current falls by 0.22 uA a cycle
   (hq_core's loop_lead), where the schematics gain 1.04 uA with 19 timeouts. The slower
   comparator before the trim DAC's repair did not follow the kick's decay. A smaller kick, or
   an early edge that lowers the lead as a timeout does, would mend it.

Trim step follows the pair's transconductance (open)
   The input-referred step is the unit current over the input pair's transconductance. The unit
   current is nearly the same at every corner (0.85 uA into the reference diode), but the pair's
   transconductance is 1.24 times its tt value at ss_cold, 0.79 times at ss_hot and 0.65 times
   at ff_hot, so the step is sized at ss_cold and grows from there:

   =========  ==========  ==================  =========  =========
   Corner     Step (mV)   Range (mV)          Zero code  Smallest step
   =========  ==========  ==================  =========  ================
   tt         0.171       -7.27 to +14.45     42.43      0.126
   ss_cold    0.138       -5.86 to +11.65     42.32      0.044
   ss_hot     0.215       -9.23 to +18.11     42.35      0.100
   ff_hot     0.265       -11.36 to +22.26    42.44      0.210
   =========  ==========  ==================  =========  ================

   (trim testbench, ``signoff sim signoff/hoist_quartz.toml trim --corner CORNER``.) The code is
   monotonic at every corner, and the smallest step is always from code 63 to 64. A lead code
   that gives 4 mV at tt gives 3.2 mV at ss_cold and 6.2 mV at ff_hot, which is close to the
   sense peak there (see the loop figures below). Two unit currents that follow the pair were
   tried on a copy of the cell and not taken: a tenth-size replica of the input pair driven by
   32 mV across an rppd (step 0.20 to 0.35 mV; its transconductance rose at ff_hot where the
   pair's fell, probably because its drains sit lower than the preamplifier outputs), and a
   current set by an rhigh over an rppd through two source followers (0.18 to 0.32 mV, because
   the followers' gate-source voltages differ by up to 80 mV). A trim pair in parallel with the
   input pair would follow exactly, but its tail current raised the preamplifier outputs and
   cut the gain to 1.2 at ss_hot.

Loop early at ff_hot with a 6 mV lead (open)
   With the trim code at 66 (23 codes of lead, 3.9 mV at tt) the loop testbench at ff_hot, where
   the same code is 6.2 mV, fired with VSN still 6 to 9 mV above REF from the third self-timed
   cycle on, the lags walked from +17 to -143 degrees and the run stopped at 203 ns on a time
   step too small at XP. At code 56 (3.6 mV at ff_hot) it ran to the end with lags of -42 to
   +92 degrees. A lead code must suit every corner until the step follows the pair.

Decision at 0.5 mV lost on the drawn cells at ff_hot
   The hq_core configuration simulates the extracted preamplifier and latch with the second stage
   and the trim DAC from their schematics. At the zero code of the schematic (42) the 0.5 mV
   step upwards was never decided at ff_hot, because the drawn cells keep about 0.5 mV of
   offset from their wiring (see "Offset left at ff_hot" above), and the failed measure voided
   the run. The cmp_delay testbench now runs the sequencer's calibration before its steps, as
   the product does, and measures the delays with the calibrated code.

Offset at ff_hot (open)
   The untrimmed offset sigma at ff_hot fell from 4.67 to 2.47 mV with the second stage, against
   1.5 mV, while the gain ahead of the latch is only 5.1 there (3.83 and 1.33). On the first ten
   seeds at ff_hot, where this cell gives 2.98 mV, a second stage pair of 8 um / 0.5 um gave
   2.72 mV, the same with 24 fF of cap_cmim on each output 2.75 mV, and with 20 kohm loads as
   well 1.81 mV, but that last stage has 100 to 130 MHz of bandwidth, which would add about 1 ns
   to the loop's latency by its pole. None was taken. The gain is the lever, which points at the latch's own
   offset over too little gain at ff_hot (not separated by simulation).

Current over the budget (open)
   The preamplifier, the trim DAC and the second stage draw 69 uA at tt and 66 to 72 uA at the
   other corners (cmp_delay testbench), against 50 uA for the preamplifier. The preamplifier
   alone drew 45 to 50 uA before, so the second stage's 20 uA could not fit. The drawn
   preamplifier was kept unchanged so that its layout still holds.

Figures of the comparator, from ``signoff sim`` runs on the schematic unless noted:

============================================  ========  ========  ========  ========
Figure                                        tt        ss_cold   ss_hot    ff_hot
============================================  ========  ========  ========  ========
Preamplifier gain (trim)                      5.24      6.58      4.42      3.83
Second stage gain (trim)                      1.64      1.92      1.48      1.33
Supply of preamplifier, DAC and stage (uA)    69.4      66.2      66.9      71.9
Decision delay at 5 mV (ns)                   0.376     0.600     0.616     0.266
Decision delay at 0.5 mV (ns)                 0.484     0.941     0.808     0.330
Decision delay at 5 mV, drawn cells (ns)      0.497     0.852     0.831     0.344
Decision delay at 0.5 mV, drawn cells (ns)    0.620     1.287     1.105     0.414
Untrimmed offset sigma, 30 seeds (mV)         1.12      0.94      1.29      2.47
Offset after calibration, worst of 30 (mV)    0.22      0.27      0.31      0.42
============================================  ========  ========  ========  ========

The rows for the drawn cells come from ``signoff run signoff/hq_core.toml``, which simulates the
extracted preamplifier and latch with the second stage and the trim DAC from their schematics;
the configuration ended in SIGNOFF FAIL until those two cells were drawn (see "Second stage and
trim DAC layout" below). The untrimmed
offset sigma was 1.46, 0.86, 1.47 and 4.67 mV before the second stage.

The loop testbench gave the following (``signoff sim signoff/hoist_quartz.toml loop --corner
CORNER``, worst and mean lag in degrees, growth in uA per cycle). Before is the commit "Measure
each lag against the nearest zero crossing of the same direction, signed", without the second
stage and with no lead, and after has trim code 66.

==============  ======================  ==========================================
Corner          Before                  After
==============  ======================  ==========================================
tt              141, 70.3, 1.39         118, 51.1, 2.63
ss_cold         148, 86.8, 0.14         144, 76.6, 1.28
ss_hot          not run                 164, 76.6, 1.14
ff_hot          133, 31.7, 3.76         none, time step too small at 203 ns
==============  ======================  ==========================================

With the same testbench, code 72 (4.0 mV) at ss_cold gave 143, 55.3 and 1.64, with two toggles
about 120 degrees early, and code 56 (3.6 mV) at ff_hot gave 92, 32.5 and 3.38. Code 62 at
ff_hot stopped at 171 ns on a time step too small at CLK. The growth over the ideal (3.85 uA at 1.2 V, 3.47 uA
at 1.08 V, 4.24 uA at 1.32 V) is 0.68 at tt, 0.37 at ss_cold (0.47 with code 72) and 0.80 at
ff_hot with code 56, against 0.8 and 0.55. The worst lag at tt and ss_cold is the first
self-timed decision after the forced edge, whose transition leaves VSN at 160 to 290 mV (see
"First self-timed decision missed"); from the third cycle on the lag stays within 34 to 60
degrees at tt and 61 to 84 degrees at ss_cold. The comparator decides 3 to 4 ns after VSN
crosses the trip level on the loop's 1.5 mV/ns slope: up to 2 ns of sampling, the preamplifier's
output pole (about 1.2 ns), the second stage and the latch.

Model comparator and handover start
-----------------------------------

Loop lag paired with the opposite crossing
   The loop characterisation paired each rising POL with a falling zero crossing of the
   motional current. POL in fact rises, and XP with it, about 4 ns after the current rises
   through zero, so every lag read as a lead of about half a period less its true value (a mean
   of -8.7 ns at tt against a lag of 3.8 ns, 44 degrees). A rising POL is now paired with a
   rising crossing, as the loop testbench's own figures pair the pins.

Model clock valid whatever the amplitude
   The model's clock came 0.43 to 0.45 us after handover at every corner and drive-cycle count,
   from 57 to 371 uA. After SHORT opened the pins had no DC path, so the release offset stayed
   constant and did not move the slicer's edges, and the slicer gave edges from any swing. The
   core's bias loop now pulls the offset back, critically damped at the rate that the Pierce
   deck measures (15.4 Mrad/s at tt, 12.0 at ss_cold), and the slicer gives no edge unless both
   pins swung the slicer testbench's 80 mV over the period before. At tt the model's clock is now
   valid 0.69 us after handover, against 1.04 us on transistors from the same state.

Slicer resolved less in its own deck than in the circuit
   The slicer deck's ladder of smaller drives gave clean edges down to 13 mV peak to peak on each
   pin at tt and ss_cold, with the pins biased through 100 kohm from a shorted core. In the
   handover testbench at ss_cold the pins swing 36 mV at 69 uA and the slicer gives no valid
   period at all. The ladder is printed (slicer_smallest_mv) but the model takes the swing of
   the slicer testbench's own drive, which the row slicer_80mv proves.

Handover started from the crystal equations
   The handover testbench started from 275 uA at tt and 174 uA at ss_cold, from the ideal growth
   per cycle, against 188 uA in the whole start-up and 77 uA in the model at ss_cold. It is now a
   command bench that characterises the blocks and runs the model at its own corner, and starts
   from the model's motional current, capacitor voltage, pins, buffers and ARMED two clocks after
   the synchronised POL edge of cycle 93, where the sequencer's preset stands. The motional
   capacitor's voltage (about 200 V at tt) is set by a current through Rm alone in the operating
   point, which leaves the current through the arm untouched.

First decision lost at the handover's start (open)
   The model's state at the preset instant lies 1.7 ns (tt) and 0.1 ns (ss_cold) before the next
   zero crossing, with ARMED set. In the transistor run every sequencer output is low in the
   operating point and comes up only at 1.1 ns, so ARM clears the ARMED and SEEN flip-flops that
   the deck presets, the decision is missed and the timeout toggles POL about 10 ns after the
   crossing. With today's timeout of 8 clocks after the synchronised edge the loop then stays on
   timeouts until handover, a drive cycle later than in the model. The sequencer outputs must
   hold their preset values in the operating point for the state to carry.

Settling after SHORT opens (open)
   In the handover testbench at tt (``signoff sim`` of the commit "Set the co-simulated
   sequencer's output delay to the kit flip-flop's clock to Q, and give each calibration bit
   six clocks so that it is decided on a settled trial code") SHORT opens 0.9 ns before a peak
   of the motional current, as planned, yet the pins' differential mean over the first period
   is 183 mV; it is 50 mV ten periods later, and the clock is valid 1.19 us after handover. The
   offset is not the phase of the release: as the core starts to amplify, the drain's swing
   grows and its mean moves (the inverter's current is starved on one side and exponential on
   the other), and the 50 kohm loop follows at about 150 ns an e-fold. Two netlist copies of
   that run added the switched feedback of the architecture, 5 kohm of rhigh (1 um by 3.4 to
   3.7 um) through an NMOS of 2 um / 0.13 um across the core. Switched on for 300 ns from a
   bench source, it brought the offset under 3 mV from the third to the ninth period, but
   switching it off moved the drain's mean again (36 mV, and one period 5% long), and the
   clock was valid 1.16 us after handover. With its gate held at VDD while SHORT is closed and
   then falling through 150 kohm into 1 pF (150 ns), the offset swung to -55 mV at the fourth
   period as the feedback faded and was under 3 mV from the fourteenth; valid 1.03 us after
   handover. Neither is taken. A fade much slower than the loop, or a feedback that sets the
   drain's mean rather than the difference, is the next step.

Pins swing unequally on transistors (open)
   Sixteen periods after handover at tt the pins swing 104 mV (XP) and 187 mV (XN) on
   transistors at 167 uA, while the model's pins swing alike, about 140 mV each at 172 uA. The
   model's smaller swing is therefore too high, and it gives a valid clock at lower currents
   than the circuit would.

Latency below zero at ff_hot (open)
   At ff_hot the loop testbench toggles POL up to 3.2 ns before the motional current reverses,
   with a mean lag of 0 and a static trip level of 0.13 mV. The fitted latency is -1.04 ns, which
   no clocked comparator can have, so the model refuses to run there. The early toggles come from
   the latch's kickback on the preamplifier's outputs, which the static comparator deck does not
   see.

Second stage and trim DAC layout
--------------------------------

The second stage and the trim DAC are drawn by ``layout/hq_core.tcl`` in the same bands and
columns as the preamplifier and the latch, and ``make layout`` writes them with the other drawn
cells.

The second stage's input pair is one diffusion of 1 um / 0.3 um fingers in the order ABBA, each
unit two fingers about its drain, with a dummy tied to TAIL at either end. The two cascodes lie
side by side in the band below the pair. The loads follow the preamplifier's arrangement of
series halves (R1 R2 R2 R1, 13.5 um each) directly under the cascodes, with their output ends at
the OUTN and OUTP columns, and the bias and enable bands are at the bottom. A VSS column runs
between OUTN and OUTP. The outputs are coupled by 0.4 fF, against 2.0 fF in a first drawing
with the loads at the bottom and the two output columns side by side.

The trim DAC's current sources are 200 fingers of 1 um / 4 um in ten rows. Every row is one
diffusion of two-finger units about shared VSS sources, and each unit is one letter of
``dac(rows)``. The reference diode fills the middle of the two centre rows (15 and 16 fingers).
Bits 3 to 6 and 20 of the fixed source's 21 units sit in the outer rows, whose patterns are
palindromes and repeat mirrored about the centre, so their centroids lie at the centre of the
array, where the reference sits. Bits 0 to 2 and the last fixed unit take the ends of the centre
rows. Every row ends in dummies tied to the region beside them (VSS, or REF and S0 at the ends
of the centre row, whose end fingers are single), so LVS drops them. Each row has a substrate tap
at either end and a p+ tie along the channel below it, 0.35 um from the diffusion and contacted
under every VSS source stripe (see "Source rows far from a substrate tie").

The switches are four diffusions of two bits each, each under its two bits' columns, with the
sg13g2_inv_1 cells in three rows below: the seven complements on VDD, then the drivers of the
OUTP switches and those of the OUTN switches, both on VON. Every other diffusion has OUTP at
its ends, so the two outputs carry the same diffusion and nearly the same wiring (6.61 and
5.22 fF). Each bit's switch gates, inverter pins and five columns (TRIM, GN, its source, GP and
TRIMB) share 2.5 um of width, so the same gate of every diffusion takes one level and every
inverter pin one track. The gaps between the inverters carry Metal1 rails and NWell, and the
rails run on in Metal1 to the supply columns at the left of the rows. The gate level's bias
copy, replica and decoupling sit in two bands above the rows, and its 30 kohm lies right of
the columns in two rppd halves.

================  ==========  ================  ================
Cell              Area (um2)  OUTP wiring (fF)  OUTN wiring (fF)
================  ==========  ================  ================
hq_preamp         690.76      22.9              23.7
hq_second_stage   413.27      3.20              3.43
hq_trim_dac       8358.6      6.61              5.22
hq_latch          404.87      2.95              3.09
================  ==========  ================  ================

The area is signoff's ``CELL.area_um2``. The wiring is the sum of Magic's capacitors on the net
in ``build/extracted/CELL.spice``, as written by ``signoff extract signoff/hq_core.toml``.

``signoff run signoff/hq_core.toml -j 2`` ends in SIGNOFF PASS with all four cells drawn. DRC is
clean in the kit's deck (antenna rules are not run), LVS matches, and the cmp_delay testbench
runs on the extracted netlists of all four cells:

============================================  ========  ========  ========  ========
Figure                                        tt        ss_cold   ss_hot    ff_hot
============================================  ========  ========  ========  ========
Decision delay at 5 mV (ns)                   0.501     0.867     0.841     0.345
Decision delay at 0.5 mV (ns)                 0.658     1.681     1.117     0.499
Calibrated trim code                          35        40        37        33
============================================  ========  ========  ========  ========

The planted fault ``tests/faults/stage_cascode_gate_vdd.patch`` straps the gate of the OUTP
cascode to VDD. LVS of hq_second_stage catches it, because VDD then has one PMOS gate more and
VSS one fewer than the schematic.

Calibrated code below the schematic's zero code
   With the schematic second stage and DAC the calibration settles at 42. With all four cells
   drawn it settles 5 to 9 codes lower, which is about 1.2 mV at the input at tt. The first drawing
   of both cells, with the second stage's loads at the bottom and its output columns side by
   side, settled at 43 to 47 and took 3.67 ns for the 0.5 mV step at ss_cold. The shift was not traced
   to one part of the wiring. The calibration removes it, but a code that is set as an offset
   from the zero code, such as the loop's lead code, moves with it.

Short gate buses in the switch band
   A gate bus whose contact almost meets its via is shorter than the 0.35 um that the Metal1
   area rule (M1.d) needs at the bus height of 0.26 um. The switch diffusions start 1.2 um to
   the left of the TRIM0 column, which keeps every bus in the band above that length.

Source rows far from a substrate tie
   Each source row is one diffusion of 97 um whose only ties were the taps at its ends, so the
   middle of a row lay about 49 um from a tie, where the kit allows 20 um from any part of N+
   Activ (LU.b). The kit's KLayout deck passed the cell, because it flags only a diffusion that
   lies wholly more than 20 um from every tie. Each row now has a p+ tie along its length in the
   channel below it, contacted under every VSS source stripe. Its pSD keeps 0.3 um from the gates
   (pSD.j), its ends lie within 4.4 um of a contact (LU.d1), so the centre row's tie stops short
   under its end dummies, and its ends keep 0.5 um from the end taps, because Magic's pSD
   otherwise bridges a tie and an end tap across the diffusion's corner and puts the end region
   of the diffusion on VSS.

Unused area under the DAC
   The source array sets the DAC's width at about 99 um, while the switches, the bias band and
   the inverters below it take less than 20 um of that width, so roughly 80 by 20 um under the
   array is empty. The bands are stacked in one column, so the switches cannot sit beside the array
   without tracks that cross them.

Sense bank layout
-----------------

The sense bank (``hq_sense_bank``) is drawn by ``layout/hq_core.tcl`` in the same bands and
columns as the comparator cells. The seven switches share one band, bit 0 at the left and bit 6
at the right, with one gate level for each switch and the wide bits' levels nearest the
diffusion. The 24, 48 and 96 um switches are 6, 12 and 24 fingers of 4 um.

Each segment hangs below its own switch. Its upper contact lies under a Metal2 strap that joins
the switch's drains, so a segment net is only that strap and the drain contacts. The 33.74 um
rsil segment of bit 2 is folded into three pieces of 11.245 um joined in Metal1, which LVS merges
into one resistor. The lower ends of all segments reach down in Metal2 to the VSN bus, 2 um of
Metal2 and Metal3 joined by a Via2 array across the bank. The sense current returns through the
switches' sources, so VSS is a Metal2 sheet over the whole switch band with Via1 along every
source contact. Magic writes EXTBlock over the rsil segments itself, and the two rppd segments
carry ``MASKHINTS_EXTBLOCK`` as the load resistors do.

The level shifters of bits 4 to 6 lie above the switches in a pull-up band on VDDB and a
pull-down band. Each bit sits under its own three columns (S, select and switch), so the three
bits share their gate levels and tracks. The second inverter of a bit is 1, 2 or 4 parallel
fingers of 1 um (PMOS) and 0.5 um (NMOS).

=========  =======  ====================================================
Port       Layer    Label
=========  =======  ====================================================
VDDB       Metal3   top of its column, over the level shifters
VSS        Metal2   VSS sheet, at the bit 6 end
VSN        Metal3   VSN bus, at the bit 6 end
S0 to S3   Metal3   top of each column, at the switch band's gate levels
S4 to S6   Metal3   top of each column, over the level shifters
=========  =======  ====================================================

``signoff run signoff/hq_core.toml -j 2 --out build/signoff/sense_run`` ends in SIGNOFF PASS with
the sense bank among the drawn cells. The figures below are from that run. The wiring is the sum
of Magic's capacitors on the net in the run's ``netlists/hq_sense_bank.spice``.

=============================  =============
Figure                         Value
=============================  =============
Area (``area_um2``)            1238.7 um2
Wiring, all nets               105.6 fF
Wiring on VSN                  9.05 fF
Wiring on segment_6            18.8 fF
Wiring on segment_0 to 3       0.9 to 2.9 fF
=============================  =============

VSN carries less wiring than the schematic's 15 fF estimate. No testbench of hq_core.toml
includes the bank, so the extracted bank is not simulated.

Segment contacts close to the drain contacts
   In the first drawing the segments' upper contacts lay 0.15 um below the ends of the drain
   contacts in Metal1, against the 0.18 um of M1.b (11 markers). The segments now start 0.05 um
   lower. LVS matched on the first attempt.

Empty area under the switches
   The 13 um of bit 6's switch and the 16 um of the longest segments set the bank at about 36 by
   35 um, and the space beside the narrow segments and to the right of bit 6's segment is empty.
   Segments laid along x in rows under the band would take less height but lengthen the segment
   nets. That was not tried.
