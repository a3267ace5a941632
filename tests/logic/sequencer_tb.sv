`timescale 1ps/1ps

module sequencer_tb;

  localparam time CLOCK          = 2000;
  localparam time HALF_PERIOD    = 15640;
  localparam time CRYSTAL_LAG    = 3500;
  localparam time SENSE_DELAY    = 4000;
  localparam time TOGGLE_DELAY   = 300;
  localparam time TRANSITION     = 2000;
  localparam time TRIM_SETTLE    = 3500;
  localparam time DEC_DELAY      = 1000;
  localparam time CORE_START     = 100000;
  localparam int  SETTLE_CLOCKS  = 8;
  localparam int  CAL_CLOCKS     = 6;
  localparam int  FORCED_HALVES  = 32;
  localparam int  PREBIAS_CYCLES = 16;
  localparam int  TIMEOUT_CLOCKS = 7;
  localparam int  LAG_CLOCKS     = 2;
  localparam int  DEFER_CLOCKS   = 4;
  localparam int  DEFER_DECIDED  = 1;
  localparam int  WAIT_CLOCKS    = 6;
  localparam int  PARK_CLOCKS    = 4;
  localparam int  SHORT_CLOCKS   = 53;
  localparam int  READY_CYCLES   = 32;
  localparam int  LEAD_CODE      = 16;
  localparam int  LEAD_MAX       = 24;
  localparam int  TRIM_ZERO_UV   = -6000;
  localparam int  TRIM_STEP_UV   = 140;
  localparam int  SIGMA_UV       = 1500;
  localparam int  PEAK_UV        = 8000;
  localparam int  LIMIT          = 1024;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pol = 1'b0;
  logic       dec = 1'b0;
  logic [8:0] ncyc = 9'd96;
  logic       clk_out;
  logic       arm, force_pol, level, run, hold, park;
  logic [6:0] code;
  logic       cal;
  logic [6:0] trim;
  logic       pre_en, pierce_en, slicer_en, connect, short_core, ready;

  hq_sequencer dut (.*);

  always #(CLOCK / 2) clk = !clk;

  int failures = 0;
  int listed_misses = 0;

  // a case that this testbench lists as missed: printed and counted apart, never as a failure
  task automatic listed_miss(input bit ok, input string what);
    if (!ok) begin
      listed_misses++;
      $display("LISTED MISS at %0t ps: %s", $time, what);
    end
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // stand-in for the macro's analog part
  // The real-number model replaces this block once it exists. The crystal's zero crossings are
  // spaced by its half period from the first forced edge, and VSN is a sine of a fixed peak
  // whose sign follows POL. The comparator evaluates on every clock a delayed VSN against
  // REF + Vtrip(trim) plus its own offset. A listed crossing finds the latch clock stopped, as
  // ARM held low leaves it in the macro, so dec holds and the comparator never arms. The
  // Pierce core runs once SHORT opens, and the slicer follows the pins.
  int   offset_uv = 0;
  int   peak_uv = PEAK_UV;
  int   missed_first = 0;
  int   missed_count = 0;
  bit   core_alive = 1'b1;
  bit   crystal_running = 1'b0;
  time  crystal_start, last_pol_edge;
  bit   latch_armed = 1'b0;
  bit   window_fresh = 1'b1;
  bit   window_listed = 1'b0;
  logic [6:0] trim_settled = 7'd64;
  bit   core_running = 1'b0;
  logic core_clock = 1'b0;

  function automatic int trip_uv(input logic [6:0] setting);
    return TRIM_ZERO_UV + TRIM_STEP_UV * int'(setting) + offset_uv;
  endfunction

  function automatic int nearest_crossing(input time at);
    return $rtoi($floor((real'(at) - real'(crystal_start)) / real'(HALF_PERIOD) + 0.5));
  endfunction

  function automatic bit listed(input int crossing);
    return crossing >= missed_first && crossing < missed_first + missed_count;
  endfunction

  function automatic real vsn_uv(input time at);
    real phase;
    phase = 3.141592653589793 * (real'(at) - real'(crystal_start)) / real'(HALF_PERIOD);
    return real'(peak_uv) * $sin(phase) * (pol ? 1.0 : -1.0);
  endfunction

  // a trial code reaches the latch's inputs about 2.3 ns after it changes in the whole start-up
  // at tt (longer at the slow corners); the stand-in takes 3.5 ns
  always @(trim) trim_settled <= #TRIM_SETTLE trim;

  always @(force_pol or level)
    if (force_pol) pol <= #TOGGLE_DELAY level;

  // the motional current lags the forced drive: its zero crossings came 2.8 to 4.4 ns after the
  // forced edges in the transistor start-up from EN (tt and ss_cold)
  always @(posedge pol)
    if (en && !crystal_running) begin
      crystal_running = 1'b1;
      crystal_start   = $time + CRYSTAL_LAG;
    end

  // sense falls at every pol edge, which clears the latch's arming; the window serves the next
  // crossing
  always @(pol) begin
    last_pol_edge = $time;
    latch_armed   = 1'b0;
    window_fresh  = 1'b1;
    window_listed = crystal_running && listed(nearest_crossing($time + 3 * HALF_PERIOD / 4));
  end

  // comparator records
  int  clocks;
  int  decision_count;
  int  last_decision_clock;
  int  first_decision;

  // evaluations on the comparator clock
  // During calibration both inputs sit at VSS. While armed, the first evaluation after the
  // sensing window opens cannot arm, and a decision while FORCE holds the drive flip-flop is lost.
  always @(posedge clk) begin
    real sample;
    time sample_time;
    #1;
    if (cal) dec <= #DEC_DELAY (trip_uv(trim_settled) > 0);
    if (!arm || !crystal_running) begin
      latch_armed = 1'b0;
    end else if ($time >= last_pol_edge + TRANSITION && !window_listed) begin
      sample_time = $time - SENSE_DELAY;
      sample      = vsn_uv(sample_time);
      // dec follows every evaluation in the sensing window and holds outside it
      dec <= #DEC_DELAY (sample < real'(trip_uv(trim_settled)));
      if (window_fresh) begin
        window_fresh = 1'b0;
      end else begin
        if (!latch_armed) begin
          if (sample > real'(trip_uv(trim_settled)))
            latch_armed = 1'b1;
        end else if (sample < real'(trip_uv(trim_settled))) begin
          latch_armed = 1'b0;
          if (!force_pol) begin
            pol <= #TOGGLE_DELAY !pol;
            if (decision_count == 0) first_decision = nearest_crossing($time);
            decision_count++;
            last_decision_clock = clocks;
          end
        end
      end
    end
  end

  always @(negedge short_core)
    if (connect && core_alive) core_running <= #CORE_START 1'b1;

  always @(posedge core_running)
    while (core_running) #(HALF_PERIOD) core_clock = !core_clock;

  assign clk_out = slicer_en && (run ? pol : core_running && core_clock);

  // records of one start
  int   rising_edges;
  int   force_count, timeout_count, moving_count;
  int   force_clock [LIMIT];
  logic force_level [LIMIT];
  logic pol_at_clock;
  int   hold_fall, cal_rise, cal_fall, arm_rise, arm_fall, park_rise, park_fall, short_fall, run_fall;
  int   prebias_edges, arm_fall_edges;
  time  last_rising_time, arm_fall_time;
  int   code_errors, trim_errors, cal_errors;
  int   clk_out_after_release, ready_edge;
  bit   ready_early;
  int   fast_edges_after, cycle_edges_after, cal_edges_after;
  logic previous_arm, previous_park, previous_short, previous_hold, previous_run, previous_cal;
  logic previous_prebias;
  int   calibrated;
  int   final_trim;
  int   last_moved;
  int   crossing_edges [LIMIT];
  int   crossing_moved [LIMIT];
  int   stray_edges;
  int   lead_model [LIMIT];
  int   pending_drops;
  int   drops;
  int   reference_e0, reference_acted;
  time  reference_time;
  int   pending_e0 [$];
  time  pending_time [$];
  bit   pending_forced [$];
  bit   reference_forced;
  int   allowed;
  int   run_length, longest_run, last_force_clock;
  int   timing_errors, race_errors;
  int   deferred;
  bit   dec_at [16];

  function automatic int lead_base(input int cycle);
    int base;
    if (cycle <= 64) return LEAD_CODE;
    base = LEAD_CODE * cycle / 64;
    return (base > LEAD_MAX) ? LEAD_MAX : base;
  endfunction

  function automatic int expected_trim(input int cycle);
    int sum;
    sum = calibrated + lead_model[cycle - 1];
    return (sum > 127) ? 127 : sum;
  endfunction

  // the largest code whose trip level, offset included, is not above the shorted inputs
  function automatic int expected_calibration;
    int numerator;
    numerator = -TRIM_ZERO_UV - offset_uv;
    if (numerator < 0) return 0;
    return (numerator / TRIM_STEP_UV > 127) ? 127 : numerator / TRIM_STEP_UV;
  endfunction

  task automatic clear_records;
    clocks = 0;
    rising_edges = 0;
    force_count = 0;
    timeout_count = 0;
    moving_count = 0;
    decision_count = 0;
    last_decision_clock = -100;
    first_decision = -1;
    hold_fall = -1;
    cal_rise = -1;
    cal_fall = -1;
    arm_rise = -1;
    arm_fall = -1;
    park_rise = -1;
    park_fall = -1;
    short_fall = -1;
    run_fall = -1;
    prebias_edges = -1;
    arm_fall_edges = -1;
    code_errors = 0;
    trim_errors = 0;
    cal_errors = 0;
    clk_out_after_release = 0;
    ready_edge = -1;
    ready_early = 1'b0;
    fast_edges_after = 0;
    cycle_edges_after = 0;
    cal_edges_after = 0;
    previous_arm = arm;
    previous_park = park;
    previous_short = short_core;
    previous_hold = hold;
    previous_run = run;
    previous_cal = cal;
    previous_prebias = pierce_en;
    calibrated = -1;
    final_trim = -1;
    last_moved = -1;
    for (int i = 0; i < LIMIT; i++) begin
      crossing_edges[i] = 0;
      crossing_moved[i] = 0;
      lead_model[i] = 0;
    end
    stray_edges = 0;
    lead_model[0] = LEAD_CODE;
    pending_drops = 0;
    drops = 0;
    reference_e0 = -100;
    reference_acted = -100;
    reference_time = 0;
    pending_e0.delete();
    pending_time.delete();
    pending_forced.delete();
    reference_forced = 1'b0;
    run_length = 0;
    longest_run = 0;
    last_force_clock = -100;
    timing_errors = 0;
    race_errors = 0;
    crystal_running = 1'b0;
    core_running = 1'b0;
    core_clock = 1'b0;
  endtask

  // the sequencer acts on a pol edge two clocks after the first clock that samples it
  always @(posedge clk) begin
    pol_at_clock = pol;
    if (en) begin
      clocks++;
      dec_at[clocks % 16] = dec;
      while (pending_e0.size() > 0 && pending_e0[0] + 2 <= clocks) begin
        reference_e0   = pending_e0.pop_front();
        reference_time = pending_time.pop_front();
        reference_forced = pending_forced.pop_front();
        run_length     = 0;
      end
    end
  end

  // every pol edge made by a decision, and the last forced edge, is a timing reference
  always @(pol)
    if (en && crystal_running) begin
      if (!force_pol || !previous_arm) begin
        pending_e0.push_back(clocks + 1);
        pending_time.push_back($time);
        pending_forced.push_back(force_pol);
      end
      if (previous_arm && arm) begin
        if (nearest_crossing($time) > FORCED_HALVES && nearest_crossing($time) < LIMIT)
          crossing_edges[nearest_crossing($time)]++;
        else
          stray_edges++;
      end
    end

  // A timeout due at clock due may wait while the sequencer's dec synchroniser, which acts on dec
  // as sampled two clocks earlier, still shows dec low, for at most DEFER_CLOCKS clocks when it is
  // timed from a forced edge and DEFER_DECIDED clocks when it is timed from a decision.
  function automatic bit deferral_ok(input int due, input int at, input bit forced);
    int limit;
    limit = forced ? DEFER_CLOCKS : DEFER_DECIDED;
    if (at < due || at > due + limit) return 1'b0;
    for (int j = due; j < at; j++)
      if (dec_at[(j - 2) % 16] !== 1'b0) return 1'b0;
    if (at < due + limit && dec_at[(at - 2) % 16] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // lead of the stand-in's own account, one value per drive cycle
  always @(posedge pol) if (en) begin
    rising_edges++;
    last_rising_time = $time;
    if (rising_edges < LIMIT) begin
      lead_model[rising_edges] = lead_model[rising_edges - 1] + lead_base(rising_edges)
                                 - lead_base(rising_edges - 1) - pending_drops;
      if (lead_model[rising_edges] < 0) lead_model[rising_edges] = 0;
    end
    pending_drops = 0;
  end

  // code n = min(cycle, 64) from 1 and the trim, settled half a period after each rising edge
  always @(negedge pol)
    if (en && rising_edges > 0 && rising_edges < LIMIT) begin
      if (code !== ((rising_edges >= 64) ? 7'd64 : 7'(rising_edges))) begin
        code_errors++;
        $display("FAIL at %0t ps: code %0d after %0d rising edges", $time, code, rising_edges);
      end
      if (trim !== 7'(expected_trim(rising_edges))) begin
        trim_errors++;
        if (trim_errors <= 4)
          $display("FAIL at %0t ps: trim %0d after %0d rising edges, expected %0d", $time, trim,
                   rising_edges, expected_trim(rising_edges));
      end
    end

  // outputs sampled mid-cycle
  always @(negedge clk) if (en) begin
    if (cal && (code !== 7'd64 || run !== 1'b0 || hold !== 1'b1 || arm !== 1'b0 || pre_en !== 1'b1))
      cal_errors++;
    if (force_pol && !hold) begin
      if (!previous_arm) begin
        if (force_count < LIMIT) begin
          force_clock[force_count] = clocks;
          force_level[force_count] = level;
        end
        force_count++;
      end else begin
        timeout_count++;

        // a run's first timeout counts from its reference edge, the others keep 8, 8, 8, 8, 7; the
        // last forced edge gets two clocks more for the loop lag, and each may wait for dec
        if (run_length == 0) begin
          allowed  = TIMEOUT_CLOCKS + (reference_forced ? LAG_CLOCKS : 0);
          deferred = clocks - (reference_e0 + allowed + 1);
          if (!deferral_ok(reference_e0 + allowed + 1, clocks, reference_forced)
              || $time - CLOCK / 2 - reference_time <= (allowed + 1 + deferred) * CLOCK
              || $time - CLOCK / 2 - reference_time > (allowed + 2 + deferred) * CLOCK) begin
            timing_errors++;
            $display("FAIL at %0t ps: timeout at clock %0d, %0t ps after its reference edge", $time,
                     clocks, $time - CLOCK / 2 - reference_time);
          end
        end else if (!deferral_ok(last_force_clock + (((run_length - 1) % 5 == 4) ? 7 : 8), clocks, 1'b1)) begin
          timing_errors++;
          $display("FAIL at %0t ps: timeout %0d of a run %0d clocks after the previous one", $time,
                   run_length + 1, clocks - last_force_clock);
        end
        run_length++;
        if (run_length > longest_run) longest_run = run_length;
        last_force_clock = clocks;

        // a force that finds pol already moved must follow a decision the sequencer has not seen
        if (level !== pol_at_clock) begin
          moving_count++;
          pending_drops++;
          drops++;
          // the force comes up to three quarters of a half period after the crossing it serves
          if (nearest_crossing($time - HALF_PERIOD / 4) < LIMIT)
            crossing_moved[nearest_crossing($time - HALF_PERIOD / 4)]++;
          last_moved = nearest_crossing($time);
        end else if (clocks - last_decision_clock < 1 || clocks - last_decision_clock > 2) begin
          race_errors++;
          $display("FAIL at %0t ps: force at clock %0d, %0d clocks after the last decision", $time,
                   clocks, clocks - last_decision_clock);
        end
      end
    end
    if (!previous_cal && cal) cal_rise = clocks;
    if (previous_cal && !cal) begin
      cal_fall   = clocks;
      calibrated = trim;
    end
    if (previous_hold && !hold) hold_fall = clocks;
    if (!previous_arm && arm) arm_rise = clocks;
    if (previous_arm && !arm) begin
      arm_fall       = clocks;
      arm_fall_edges = rising_edges;
      arm_fall_time  = $time;
    end
    if (previous_run && !run) run_fall = clocks;
    if (!previous_park && park) park_rise = clocks;
    if (previous_park && !park) park_fall = clocks;
    if (previous_short && !short_core) short_fall = clocks;
    if (!previous_prebias && pierce_en) prebias_edges = rising_edges;
    previous_arm     = arm;
    previous_park    = park;
    previous_short   = short_core;
    previous_hold    = hold;
    previous_run     = run;
    previous_cal     = cal;
    previous_prebias = pierce_en;
  end

  always @(posedge clk_out) if (en && short_fall >= 0) clk_out_after_release++;

  always @(posedge ready)
    if (en) begin
      ready_edge = clk_out_after_release;
      if (short_fall < 0) ready_early = 1'b1;
    end

  // clocks that must stop once short has opened, and the cycle clock after calibration
  always @(posedge dut.fast_clk) if (en && short_fall >= 0) fast_edges_after++;
  always @(posedge dut.cycle_clk) if (en && short_fall >= 0) cycle_edges_after++;
  always @(posedge dut.cycle_clk) if (en && cal_fall >= 0 && short_fall < 0) cal_edges_after++;

  task automatic check_reset(input string when);
    #1;
    check(arm === 1'b0 && force_pol === 1'b1 && level === 1'b0 && run === 1'b0 && hold === 1'b1
          && park === 1'b0 && code === 7'd1 && cal === 1'b0 && trim === 7'd64 && pre_en === 1'b0
          && pierce_en === 1'b0 && slicer_en === 1'b0 && connect === 1'b0 && short_core === 1'b0
          && ready === 1'b0,
          $sformatf("outputs not at their reset values %s", when));
    #(TOGGLE_DELAY);
    check(pol === 1'b0, $sformatf("pol not held low %s", when));
  endtask

  // one start from en to the end of the handover, then en low
  task automatic start(input int cycles, input int offset, input int peak, input int first,
                       input int count, input bit alive);
    int    expected;
    int    length;
    int    last_crossing;
    int    unserved;
    int    doubled;
    int    extra_timeouts;
    int    residual;
    string name;

    name = $sformatf("(%0d cycles, offset %0d uV, peak %0d uV, %0d missed from %0d)", cycles,
                     offset, peak, count, first);
    ncyc         = 9'(cycles);
    offset_uv    = offset;
    peak_uv      = peak;
    missed_first = first;
    missed_count = count;
    core_alive   = alive;
    check_reset($sformatf("before the start %s", name));
    @(negedge clk);
    clear_records();
    en = 1'b1;
    #(HALF_PERIOD * 2 * (cycles + 4) + 3000000);

    // calibration
    expected = 2 + 1 + SETTLE_CLOCKS + 7 * CAL_CLOCKS;
    check(cal_rise == 3 && cal_fall == expected,
          $sformatf("cal high from clock %0d to %0d, expected 3 to %0d %s", cal_rise, cal_fall,
                    expected, name));
    check(cal_errors == 0, $sformatf("%0d clocks of calibration with the bridge or code not held %s",
                                     cal_errors, name));
    check(calibrated == expected_calibration(),
          $sformatf("calibrated code %0d, expected %0d %s", calibrated, expected_calibration(), name));
    residual = trip_uv(7'(calibrated));
    if (calibrated > 0 && calibrated < 127)
      check(residual <= 0 && residual > -TRIM_STEP_UV,
            $sformatf("trip level %0d uV from the inputs after calibration %s", residual, name));
    check(cal_edges_after == cycles, $sformatf("%0d cycle clock edges after calibration %s",
                                               cal_edges_after, name));

    // settling and forced half periods of 8, 8, 8, 8 and 7 clocks
    check(hold_fall == expected, $sformatf("hold fell at clock %0d, expected %0d %s", hold_fall,
                                           expected, name));
    check(force_count == FORCED_HALVES + 1,
          $sformatf("%0d forced edges, expected %0d %s", force_count, FORCED_HALVES + 1, name));
    check(force_count > 0 && force_clock[0] == expected,
          $sformatf("first forced edge at clock %0d, expected %0d %s", force_clock[0], expected, name));
    for (int i = 0; i < force_count && i < LIMIT; i++) begin
      check(force_level[i] == !(i % 2), $sformatf("forced edge %0d at level %0b", i, force_level[i]));
      if (i > 0) begin
        length = ((i - 1) % 5 == 4) ? 7 : 8;
        check(force_clock[i] - force_clock[i - 1] == length,
              $sformatf("forced half period %0d of %0d clocks, expected %0d", i,
                        force_clock[i] - force_clock[i - 1], length));
      end
    end

    // arming
    check(arm_rise == force_clock[FORCED_HALVES],
          $sformatf("arm rose at clock %0d, last forced edge at %0d", arm_rise, force_clock[FORCED_HALVES]));
    check(arm_fall_edges == cycles,
          $sformatf("arm fell after %0d rising pol edges, expected %0d %s", arm_fall_edges, cycles, name));
    check(arm_fall_time - last_rising_time > 2 * CLOCK + CLOCK / 2
          && arm_fall_time - last_rising_time <= 3 * CLOCK + CLOCK / 2,
          $sformatf("arm fell %0t ps after the last rising pol edge", arm_fall_time - last_rising_time));
    check(rising_edges == cycles, $sformatf("%0d drive cycles, expected %0d %s", rising_edges, cycles, name));

    // one transition for every crossing from the first armed one to that of cycle ncyc
    last_crossing = 2 * cycles - 2;
    unserved = 0;
    doubled = 0;
    for (int k = FORCED_HALVES + 1; k <= last_crossing && k < LIMIT; k++) begin
      if (crossing_edges[k] == 0) unserved++;
      if (crossing_edges[k] > 1) doubled++;
    end
    check(unserved == 0 && doubled == 0 && stray_edges == 0,
          $sformatf("%0d crossings without a transition, %0d with more than one, %0d stray %s",
                    unserved, doubled, stray_edges, name));

    // timeouts
    check(timing_errors == 0 && race_errors == 0,
          $sformatf("%0d timeouts off their clock, %0d forces with no due decision %s",
                    timing_errors, race_errors, name));
    extra_timeouts = 0;
    for (int k = FORCED_HALVES + 2; k < LIMIT; k++)
      if (crossing_moved[k] > 0 && !listed(k)) extra_timeouts++;
    if (peak >= PEAK_UV) begin
      for (int k = first; k < first + count; k++)
        check(crossing_moved[k] == 1, $sformatf("listed crossing %0d not served by a timeout %s", k, name));
      check(extra_timeouts == 0, $sformatf("%0d timeouts at crossings that were not missed %s",
                                           extra_timeouts, name));
      check(longest_run >= count, $sformatf("longest run of forces %0d for %0d missed %s",
                                            longest_run, count, name));
      check(lead_model[cycles] == lead_base(cycles) - moving_count,
            $sformatf("lead %0d at the end after %0d timeouts %s", lead_model[cycles], moving_count, name));
    end

    // code, lead and pre-bias
    check(code_errors == 0, $sformatf("%0d code errors %s", code_errors, name));
    check(trim_errors == 0, $sformatf("%0d trim errors %s", trim_errors, name));
    check(code === ((cycles >= 64) ? 7'd64 : 7'(cycles)), $sformatf("final code %0d", code));
    check(trim === 7'(expected_trim(cycles)), $sformatf("final trim %0d, expected %0d %s", trim,
                                                         expected_trim(cycles), name));
    check(prebias_edges == cycles - PREBIAS_CYCLES,
          $sformatf("pre-bias after %0d rising edges, expected %0d", prebias_edges, cycles - PREBIAS_CYCLES));

    // handover
    check(park_rise == arm_fall + WAIT_CLOCKS,
          $sformatf("park rose %0d clocks after arm fell, expected %0d", park_rise - arm_fall, WAIT_CLOCKS));
    check(run_fall == park_rise, "run did not fall as park rose");
    check(park_fall - park_rise == PARK_CLOCKS,
          $sformatf("park held %0d clocks, expected %0d", park_fall - park_rise, PARK_CLOCKS));
    check(short_fall - park_fall == SHORT_CLOCKS,
          $sformatf("short opened %0d clocks after park, expected %0d", short_fall - park_fall, SHORT_CLOCKS));
    check(connect === 1'b1 && pierce_en === 1'b1 && slicer_en === 1'b1,
          "core not connected and biased after handover");
    check(short_core === 1'b0 && park === 1'b0 && run === 1'b0 && arm === 1'b0 && pre_en === 1'b0
          && cal === 1'b0, "bridge or comparator still enabled after handover");

    // clock gate off after release
    check(fast_edges_after == 0, $sformatf("%0d sequencer clock edges after release", fast_edges_after));
    check(cycle_edges_after == 0, $sformatf("%0d cycle clock edges after release", cycle_edges_after));

    // ready
    check(!ready_early, "ready rose before release");
    if (alive) begin
      check(ready === 1'b1, "ready low with the core running");
      check(ready_edge == READY_CYCLES + 2,
            $sformatf("ready rose on slicer edge %0d after release, expected %0d", ready_edge, READY_CYCLES + 2));
    end else begin
      check(ready === 1'b0, "ready high with no slicer clock");
    end

    $display("start %s: calibrated %0d, %0d decisions, %0d forces after arming of which %0d moved pol, longest run %0d, final trim %0d",
             name, calibrated, decision_count, timeout_count, moving_count, longest_run, trim);
    final_trim = trim;
    en = 1'b0;
    check_reset("as en falls");
    #(20 * CLOCK);
  endtask

  initial begin
    #(10 * CLOCK);
    check_reset("at time zero with en low");

    // offsets at zero and three sigma, runs of one to three missed decisions
    start(96, 0, PEAK_UV, 0, 0, 1'b1);
    start(96, 3 * SIGMA_UV, PEAK_UV, 81, 1, 1'b1);
    start(96, -3 * SIGMA_UV, PEAK_UV, 81, 2, 1'b1);
    start(96, 0, PEAK_UV, 151, 3, 1'b1);
    start(32, 0, PEAK_UV, 0, 0, 1'b1);
    start(256, 0, PEAK_UV, 0, 0, 1'b1);
    start(96, 0, PEAK_UV, 0, 0, 1'b0);

    // calibrated code near the top, so the sum saturates at 127
    start(96, -11000, PEAK_UV, 0, 0, 1'b1);
    check(calibrated + LEAD_CODE > 127 && final_trim == 127, "trim not saturated at 127");

    // calibrated code 0 and a sense peak below every trip level: each transition comes from a
    // timeout, and the lead runs down to zero and stays there
    start(96, 8000, 1500, 0, 0, 1'b1);
    check(calibrated == 0 && lead_model[96] == 0 && final_trim == 0 && decision_count == 0,
          $sformatf("lead not run down to zero: calibrated %0d, trim %0d, %0d decisions", calibrated,
                    trim, decision_count));

    // a sense peak below the lead: timeouts lower the lead until the comparator decides again.
    // Listed miss: a 3 mV peak is above the trip level of about 2.1 mV (calibrated code 42 and
    // 16 steps of lead), so the first armed crossing is decided and only two timeouts come.
    start(96, 0, 3000, 0, 0, 1'b1);
    listed_miss(drops > 2 && first_decision > 0 && first_decision < 50 && decision_count > 126,
                $sformatf("%0d timeouts, first decision at crossing %0d, %0d decisions with the peak below the lead",
                          drops, first_decision, decision_count));

    // the same with a 2 mV peak, which is below that trip level
    start(96, 0, 2000, 0, 0, 1'b1);
    check(drops > 2 && first_decision > 0 && first_decision < 50 && decision_count > 126,
          $sformatf("%0d timeouts, first decision at crossing %0d, %0d decisions with the peak below the lead",
                    drops, first_decision, decision_count));

    // en falls in the self-timed phase and rises again
    clear_records();
    ncyc = 9'd96;
    offset_uv = 0;
    peak_uv = PEAK_UV;
    missed_count = 0;
    en = 1'b1;
    #(HALF_PERIOD * 2 * 40);
    check(arm === 1'b1, "not armed at cycle 40");
    en = 1'b0;
    check_reset("as en falls during injection");
    #(100000);
    check_reset("after 100 ns with en low");
    start(96, 0, PEAK_UV, 0, 0, 1'b1);

    $display("listed_misses = %0d", listed_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
