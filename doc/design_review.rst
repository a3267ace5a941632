Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked concrete
cases through it by reading and hand calculation, with nothing simulated. A second reading of
the plan added cases R1 to R6. Every finding below held for the plan. The table gives the failing
case, the fix and the testbench or run that covers it. A status of *open* means the covering work
is not built yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - In the first cycles the falling pin settled from B1 through the sense bank (9.9 ns at
       2.4 kohm), Cdiff kicked VSN by up to 0.47 V and the B1 residue outlasted blanking, so
       the comparator fired at once or never. Code 0 left the bank open.
     - serious
     - The falling pin finishes through its fast pull-down, the sense pull-down closes only with
       both pins at the rails, and the code starts at 1.
     - startup (Im at cycle 8, timeout toggles after cycle 4)
     - partly: the pins are at the rails when sensing starts, but the sense switch kicks VSN
       with its own channel charge (design notes)
   * - 2
     - In cycles 1 to 4 the sense-node pole adds 26 to 63 degrees of lag, so early toggles remove
       energy, and 1 mV of signal is one offset sigma.
     - serious
     - Forced drive cycles timed from CLK (8, 8, 8, 8 and 7 clocks), DEC accepted only after
       VSN was seen above the reference in the same half period. Four forced cycles proved too
       few on transistors (see the design notes), so self-timing starts at cycle 17.
     - startup at tt; ss_cold with offset forced to 3 sigma is open
     - partly: the whole start-up at tt gives a valid clock 3.91 us after EN (`signoff sim`),
       but the self-timed loop lags 73 degrees on average at tt (loop testbench) against 50
   * - 3
     - At ss_cold an untrimmed offset above about 0.7 mV stalls the 1/n ramp near 0.1 mA.
     - serious
     - Offset calibration at EN with a 5-bit trim DAC at the preamplifier output.
     - calibration and its start-up runs
     - open
   * - 4
     - Counting pin charge alone, the bridge energy ratio came out 0.74 to 0.80 with gate drive
       and crystal energy, and a mid-rail transmission gate has no overdrive at ss_cold.
     - serious
     - Every stepwise switch is an NMOS bootstrapped to a constant VGS of VDD from its lower
       terminal, and switch widths are chosen on the total bridge energy.
     - bridge (pins, crystal, gate and stepwise terms apart, every corner)
     - terms printed
   * - 5
     - 30 to 40 flip-flops at 500 MHz cost 1.6 to 2.2 nJ against 0.15 nJ booked.
     - serious
     - Only the counters and synchronisers run on CLK; the cycle counter and code step through
       a clock gate once per rising POL.
     - model energy from the routed netlist's power at each corner (``make sequencer-energy``,
       model testbench), row startup_energy
     - covered, not met: the sequencer takes 6.22 of 8.27 nJ to handover at tt (``signoff sim``
       run energy_model_tt, design notes), mostly in its clock trees
   * - 6
     - Parking the pins on B2 at handover left the core input 100 to 140 mV below its trip
       point at ss_cold, so no clock came for about 200 ns.
     - serious
     - The bridge opens with the pins at the rails and the core connects with SHORT closed;
       with R3 the pins are first taken to B2 together with the load banks.
     - handover (pin DC error at release, first valid period, every corner)
     - covered at tt, ss_hot and ff_hot; open at ss_cold
   * - 7
     - At ss_cold growth is 1.9 uA per cycle, so 0.18 mA at handover and only 0.06 mA at 32 cycles.
     - minor
     - Budgets corrected; the lag per corner goes into the model.
     - model sweep of 32 to 256 cycles
     - covered: doc/sweeps (``make sweeps``); at ss_cold the model hands over at 72 uA at 32
       cycles and 160 uA at 96, with no valid clock below 96 cycles
   * - 8
     - A latch that just meets 1.0 ns at 5 mV cannot resolve the first sub-millivolt sample within
       a 1 ns evaluate phase at ss_cold.
     - serious
     - The latch evaluates for 1.5 ns of each period and must resolve 0.5 mV in it at ss_cold.
     - cmp_delay (delay at 0.5 mV)
     - covered
   * - 9
     - The whole start-up took 45 minutes of CPU, beyond the 30-minute aim of CI.
     - minor
     - The start-up run is budgeted at 30 minutes of CPU and recorded.
     - startup CPU time in the README
     - open: the start-up takes 36 minutes in CI (see run-time in the pending list)
   * - 10
     - At ff_hot the off switches leak about 0.5 uA into the sensing path.
     - serious
     - Leakage budget of 200 nA at ff_hot; self-timing starts at cycle 17. The first cut leaks
       3.8 uA at ff_hot (bridge_leg testbench), so the fix is not done.
     - bridge_leg leakage at ff_hot
     - open
   * - 11
     - The sequencer could only start from reset, so a handover bench would run the bank at
       600 ohm with 0.28 mA flowing.
     - minor
     - The handover testbench presets the registers from its own wrapper module.
     - handover at every corner
     - covered
   * - R1
     - The handover row passes with a dead Pierce core: Im decays with 248 us, so it holds 99.8%
       after 16 cycles, and no other transistor row tests the handover outside tt.
     - serious
     - The handover testbench also holds the clock valid by 5 us from EN and requires Im at the
       end of the run above Im at release.
     - rows handover_clock_valid and handover_core_gain, every corner
     - rows in place; met at tt, ss_hot and ff_hot
   * - R2
     - SHORT opens on the 2 ns clock grid, up to 1 ns off the Im peak, and the self-biased core
       loop can ring at about 2 MHz, so the pin offset may take 1 to 2 us to settle.
     - serious
     - The feedback resistor is 50 kohm, so the drift dies out in about five cycles, and SHORT
       opens at the count that left the least offset at tt. A sweep of the CLK phase in the
       handover testbench and a settling row are still needed.
     - handover (pin DC error at release) at one clock phase
     - open
   * - R3
     - The load banks hold no charge during injection, so connecting them pulls the pins to
       about 0.12 V and the starved core needs over 100 ns to reach its trip point.
     - serious
     - At handover both pins and both load banks are connected to B2 for a few clock cycles
       (PARK), with SHORT closed, before the bridge opens, as in the reference design (Section
       III-D).
     - handover (pin DC error, first valid period)
     - covered at tt, ss_hot and ff_hot; open at ss_cold
   * - R4
     - A 9-clock timeout fires before the first self-timed decision and reverses it.
     - serious
     - The timeout fires 8 clocks after the synchronised POL edge and only forces POL to the
       level the sequence expects, and every transition clears ARMED, so only one toggle happens
       per half period (findings 12 and 13).
     - startup (timeout toggles after cycle 4), loop
     - covered
   * - R5
     - With one configuration of kind models, a faulty layout of the core would pass every row.
     - serious
     - A configuration of kind analog for hq_core, with the decision delay on the extracted
       netlist. It stands with no layout until the core is drawn.
     - signoff/hq_core.toml
     - open: the layout is not drawn
   * - R6
     - Forced cycles cannot overwrite a crystal that still rings, so closely spaced wakes build
       up its current.
     - serious
     - Not yet fixed for a crystal at full amplitude. A restart 100 ns after EN falls at cycle
       18 adds to the old oscillation and gives a valid clock 1.99 us after EN rises again.
     - restart (recorded in bench/restart/restart_tt.log)
     - open at full amplitude (ringing-restart)

A review of the revised toggle path added cases 12 to 17.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - DEC holds its last value while the latch clock is stopped, so arming from "SENSE high
       and DEC low" after a FORCE would see the previous window and toggle on residue about one
       start in four.
     - serious
     - Two kit flip-flops beside the drive flip-flop, sampled after each evaluation and held
       clear while SENSE or ARM is low: the first marks that one evaluation has passed, the
       second sets ARMED only on a later evaluation that finds VSN above the reference.
     - loop, started from a FORCE edge, every corner
     - covered
   * - 13
     - A timeout 12 clocks after the synchronised edge drove the missed half period's polarity
       into the next one, which then never armed.
     - serious
     - The timeout is 7 clocks from the synchronised edge (finding 18), and FORCE sets POL to
       the expected level instead of toggling it.
     - loop_missed, the loop with the sequencer and the decision of cycle 33 suppressed, at tt
       and ss_cold (row loop_missed_growth)
     - covered
   * - 14
     - The code register stepped 1.4 to 2.5 ns after SENSE rose, so the bank switched inside
       the sensing window and its channel charge could toggle the bridge.
     - serious
     - The code reaches the bank through kit latches in the phase generator that are open only
       while SENSE is low.
     - loop_code, the loop with the sequencer from drive cycle 28 across the code step from 31
       to 32 (row loop_code_step_lag)
     - covered by the testbench; the row is met at tt and not at ss_cold
   * - 15
     - SHORT opens on the 2 ns grid up to 11.5 degrees off the Im peak, and the 50 kohm bias
       loop keeps 60% of the resulting offset after 100 ns.
     - serious
     - About 5 kohm of feedback for the first 300 ns after SHORT opens, and a row on the offset
       with the CLK phase swept.
     - handover with four CLK phases
     - open (handover-phase in signoff/pending)
   * - 16
     - The lag budget of 38 degrees left out the sense-node pole and gave the phase generator
       too little time.
     - minor
     - Budget 45 to 50 degrees at tt and 61 to 67 at ss_cold, held by two rows of the loop
       testbench.
     - loop_lag_typical, loop_lag
     - rows in place, not met
   * - 17
     - ARMED set 3.4 to 5.4 ns after the POL edge of cycle NCYC, before the sequencer could
       react, so the transition after NCYC ran into PARK.
     - minor
     - ARM low clears ARMED, and ARM drops on the synchronised edge of cycle NCYC.
     - handover, startup (drive cycles)
     - covered

A review of the loop lead added cases 18 to 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 18
     - A timeout 8 clocks after the synchronised edge lands 85 to 110 degrees behind a missed
       crossing at ss_cold, and back-to-back timeouts slip 50 degrees each, so one miss costs
       about four cycles of growth and a sense peak below the lead stalls the current.
     - serious
     - The timeout fires 7 clocks after the synchronised edge, a second timeout in a row follows
       the 8 and 7 clock pattern, and each timeout lowers the lead one step.
     - loop_missed at tt and ss_cold, loop_lead (lead started at 100 steps) at ss_cold, the
       sequencer testbench's runs of missed decisions
     - covered
   * - 19
     - A 3 mV lead at ss_cold leaves 68 degrees of lag, and a DAC step that follows the pair's
       transconductance shrinks the lead in the cold.
     - minor
     - A lead of about 4 mV at every corner, with a step that does not shrink in the cold.
     - trim testbench (step per corner), loop testbench (lead and growth over the ideal)
     - open: the step is 0.12 mV at ss_cold and 0.27 mV at ff_hot, so the 16-step lead is
       1.9 to 4.3 mV; a larger lead fires the loop early at ff_hot
   * - 20
     - After cycle 64 the code stops while the current grows, so the lead angle falls and the
       lag climbs to 60 to 71 degrees by cycle 96 at ss_cold.
     - minor
     - The lead code rises with the cycle count from cycle 64, to 1.5 times its base.
     - sequencer testbench (lead after cycle 64)
     - covered in the logic; no loop testbench at code 64 with 0.25 mA yet
   * - 21
     - Offset plus lead span -4.5 to +7.5 mV in steps under 0.2 mV, which a 5-bit DAC cannot
       cover, and an adder that wraps puts a die at the top of the range 12 mV low.
     - minor
     - A 7-bit DAC of about 0.14 mV steps over -6 to +12 mV, and a saturating sum.
     - offset testbench with the calibration (rows offset_trimmed, offset_trimmed_hot), the
       sequencer testbench's saturation at both ends
     - covered; the start-up with the offset at plus and minus 3 sigma is not run yet
   * - 22
     - A loop testbench that holds one code at one amplitude cannot fit a trip level and a
       latency apart, and a fixed latency cannot give the misses of finding 18.
     - minor
     - The model's trip level comes from a static comparator testbench at two trim codes, its
       latency is fitted on the loop testbench and checked at code 16, and it samples on the
       2 ns grid with the arming rule and the sequencer's own timeout.
     - model testbench (latency at codes 32 and 16)
     - covered


Simulating the drawn comparator extracted on a running clock added cases 23 and 24, and timing
DEC in both directions with the top level's loads added case 25.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 23
     - At ss_hot the drawn latch's delayed clock fell 0.67 ns after CLK, leaving 0.3 ns of
       reset, so the latch kept its last decision.
     - serious
     - Delay inverters at L = 0.2 um, reset devices of 1 um.
     - cmp_follow (decisions_missed)
     - covered
   * - 24
     - The drawn trim DAC's triode switches loaded the preamplifier with 450 fF of source
       wiring, so decisions came 2.6 ns late and timeouts made the drive edges.
     - serious
     - Switch gates on a replica level, so the switches saturate.
     - loop_code (loop_decided), cmp_follow
     - covered
   * - 25
     - With the top level's loads DEC falls 1.15 ns after CLKC at ss_cold, through two NANDs of
       the set-reset latch.
     - serious
     - None yet: faster output stages gave hysteresis or stayed over 1 ns, and a faster
       StrongARM (0.92 ns) lost the loop's decisions at ss_cold (design notes).
     - cmp_delay (decision_delay, both edges of DEC)
     - open
   * - 26
     - Start-up from EN: forced edges came 2.8 to 4.4 ns before the current's crossings, so at
       ss_cold and ss_hot every timeout beat its decision.
     - serious
     - A timeout waits for DEC: 4 clocks after a forced edge, 1 after a decision.
     - handoff (startup_decided), logic
     - covered
