`timescale 1ps/1ps

module sequencer_tb;

  localparam time CLOCK          = 2000;
  localparam time HALF_PERIOD    = 15640;
  localparam time DECISION_LAG   = 4000;
  localparam time TOGGLE_DELAY   = 300;
  localparam time TRANSITION     = 2000;
  localparam time CORE_START     = 100000;
  localparam int  SETTLE_CLOCKS  = 8;
  localparam int  FORCED_HALVES  = 32;
  localparam int  PREBIAS_CYCLES = 16;
  localparam int  TIMEOUT_CLOCKS = 8;
  localparam int  WAIT_CLOCKS    = 6;
  localparam int  PARK_CLOCKS    = 4;
  localparam int  SHORT_CLOCKS   = 53;
  localparam int  READY_CYCLES   = 32;
  localparam int  LIMIT          = 1024;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pol = 1'b0;
  logic [8:0] ncyc = 9'd96;
  logic       clk_out;
  logic       arm, force_pol, level, run, hold, park;
  logic [6:0] code;
  logic       pre_en, pierce_en, slicer_en, connect, short_core, ready;

  hq_sequencer dut (.*);

  always #(CLOCK / 2) clk = !clk;

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // records of one start
  int   clocks;
  int   rising_edges;
  int   force_count, timeout_count, decision_count;
  int   force_clock [LIMIT];
  logic force_level [LIMIT];
  int   timeout_clock [LIMIT];
  time  timeout_delay [LIMIT];
  bit   timeout_moves [LIMIT];
  int   decision_clock [LIMIT];
  bit   decision_missed [LIMIT];
  logic pol_at_clock;
  time  edge_at_clock;
  int   hold_fall, arm_rise, arm_fall, park_rise, park_fall, short_fall, run_fall;
  int   prebias_edges, arm_fall_edges;
  time  last_rising_time, arm_fall_time;
  int   code_errors;
  int   clk_out_after_release, ready_edge;
  bit   ready_early;
  int   fast_edges_after, cycle_edges_after;
  logic previous_arm, previous_park, previous_short, previous_hold, previous_run;
  logic previous_prebias;

  // stand-in for the macro's analog part
  // The real-number model replaces this block once it exists. Until then the bench holds a
  // crystal whose zero crossings are spaced by its half period from the first forced edge, a
  // comparator that toggles the drive flip-flop one lag after each crossing while armed, a
  // Pierce core that runs once SHORT opens, and a slicer that follows the pins.
  int  missed_crossing = 0;
  bit  core_alive = 1'b1;
  bit  crystal_running = 1'b0;
  time crystal_start, last_pol_edge;
  int  crossing;
  bit  core_running = 1'b0;
  logic core_clock = 1'b0;

  always @(force_pol or level)
    if (force_pol) pol <= #TOGGLE_DELAY level;

  always @(posedge pol)
    if (en && !crystal_running) begin
      crystal_running = 1'b1;
      crystal_start   = $time;
      crossing        = 1;
    end

  always @(pol) last_pol_edge = $time;

  // decisions on the comparator clock
  // A crossing within one transition of the last pol edge finds the armed latch clear, as a
  // crossing does that a forced transition has already served.
  always @(posedge clk) begin
    #1;
    if (crystal_running && $time >= crystal_start + crossing * HALF_PERIOD + DECISION_LAG) begin
      if (arm && crossing != missed_crossing
          && crystal_start + crossing * HALF_PERIOD > last_pol_edge + TRANSITION)
        pol <= #TOGGLE_DELAY !pol;
      if (arm && decision_count < LIMIT) begin
        decision_clock[decision_count]  = clocks;
        decision_missed[decision_count] = (crossing == missed_crossing);
        decision_count++;
      end
      crossing++;
    end
  end

  always @(negedge short_core)
    if (connect && core_alive) core_running <= #CORE_START 1'b1;

  always @(posedge core_running)
    while (core_running) #(HALF_PERIOD) core_clock = !core_clock;

  assign clk_out = slicer_en && (run ? pol : core_running && core_clock);

  task automatic clear_records;
    clocks = 0;
    rising_edges = 0;
    force_count = 0;
    timeout_count = 0;
    decision_count = 0;
    hold_fall = -1;
    arm_rise = -1;
    arm_fall = -1;
    park_rise = -1;
    park_fall = -1;
    short_fall = -1;
    run_fall = -1;
    prebias_edges = -1;
    arm_fall_edges = -1;
    code_errors = 0;
    clk_out_after_release = 0;
    ready_edge = -1;
    ready_early = 1'b0;
    fast_edges_after = 0;
    cycle_edges_after = 0;
    previous_arm = arm;
    previous_park = park;
    previous_short = short_core;
    previous_hold = hold;
    previous_run = run;
    previous_prebias = pierce_en;
    crystal_running = 1'b0;
    core_running = 1'b0;
    core_clock = 1'b0;
  endtask

  always @(posedge clk) begin
    pol_at_clock  = pol;
    edge_at_clock = last_pol_edge;
    if (en) clocks++;
  end

  always @(posedge pol) if (en) begin
    rising_edges++;
    last_rising_time = $time;
  end

  // code n = min(cycle, 64) from 1, settled half a period after each rising edge
  always @(negedge pol)
    if (en && rising_edges > 0) begin
      if (code != ((rising_edges >= 64) ? 7'd64 : 7'(rising_edges))) begin
        code_errors++;
        $display("FAIL at %0t ps: code %0d after %0d rising edges", $time, code, rising_edges);
      end
    end

  // outputs sampled mid-cycle
  always @(negedge clk) if (en) begin
    if (force_pol && !hold) begin
      if (!previous_arm) begin
        if (force_count < LIMIT) begin
          force_clock[force_count] = clocks;
          force_level[force_count] = level;
        end
        force_count++;
      end else begin
        if (timeout_count < LIMIT) begin
          timeout_clock[timeout_count] = clocks;
          timeout_delay[timeout_count] = $time - CLOCK / 2 - edge_at_clock;
          timeout_moves[timeout_count] = (level !== pol_at_clock);
        end
        timeout_count++;
      end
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
    previous_prebias = pierce_en;
  end

  always @(posedge clk_out) if (en && short_fall >= 0) clk_out_after_release++;

  always @(posedge ready)
    if (en) begin
      ready_edge = clk_out_after_release;
      if (short_fall < 0) ready_early = 1'b1;
    end

  // clocks that must stop once short has opened
  always @(posedge dut.fast_clk) if (en && short_fall >= 0) fast_edges_after++;
  always @(posedge dut.cycle_clk) if (en && short_fall >= 0) cycle_edges_after++;

  task automatic check_reset(input string when);
    #1;
    check(arm === 1'b0 && force_pol === 1'b1 && level === 1'b0 && run === 1'b0 && hold === 1'b1
          && park === 1'b0 && code === 7'd1 && pre_en === 1'b0 && pierce_en === 1'b0
          && slicer_en === 1'b0 && connect === 1'b0 && short_core === 1'b0 && ready === 1'b0,
          $sformatf("outputs not at their reset values %s", when));
    #(TOGGLE_DELAY);
    check(pol === 1'b0, $sformatf("pol not held low %s", when));
  endtask

  // one start from en to the end of the handover, then en low
  task automatic start(input int cycles, input int missed, input bit alive);
    int    expected;
    int    length;
    int    recoveries;
    int    distance;
    string verdict;

    ncyc            = 9'(cycles);
    missed_crossing = missed;
    core_alive      = alive;
    check_reset($sformatf("before the start at %0d cycles", cycles));
    @(negedge clk);
    clear_records();
    en = 1'b1;
    #(HALF_PERIOD * 2 * (cycles + 4) + 3000000);

    // reset release and settling
    expected = 2 + 1 + SETTLE_CLOCKS;
    check(hold_fall == expected, $sformatf("hold fell at clock %0d, expected %0d", hold_fall, expected));
    check(force_count == FORCED_HALVES + 1,
          $sformatf("%0d forced edges, expected %0d", force_count, FORCED_HALVES + 1));
    check(force_count > 0 && force_clock[0] == expected,
          $sformatf("first forced edge at clock %0d, expected %0d", force_clock[0], expected));

    // forced half periods of 8, 8, 8, 8 and 7 clocks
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
          $sformatf("arm fell after %0d rising pol edges, expected %0d", arm_fall_edges, cycles));
    check(arm_fall_time - last_rising_time > 2 * CLOCK + CLOCK / 2
          && arm_fall_time - last_rising_time <= 3 * CLOCK + CLOCK / 2,
          $sformatf("arm fell %0t ps after the last rising pol edge", arm_fall_time - last_rising_time));
    check(rising_edges == cycles, $sformatf("%0d drive cycles, expected %0d", rising_edges, cycles));

    // timeout
    recoveries = 0;
    for (int i = 0; i < timeout_count && i < LIMIT; i++) begin
      verdict = "";
      for (int j = 0; j < decision_count && j < LIMIT; j++) begin
        distance = decision_clock[j] - timeout_clock[i];
        if (timeout_moves[i] && decision_missed[j] && distance < 0 && distance >= -TIMEOUT_CLOCKS)
          verdict = "recovery";
        else if (timeout_moves[i] && !decision_missed[j] && (distance == 0 || distance == 1))
          verdict = "race";
        else if (!timeout_moves[i] && !decision_missed[j] && (distance == -1 || distance == -2))
          verdict = "race";
      end
      if (verdict == "recovery") recoveries++;
      check(verdict != "", $sformatf("timeout at clock %0d with no missed or due decision", timeout_clock[i]));
      if (timeout_moves[i])
        check(timeout_delay[i] > (TIMEOUT_CLOCKS + 2) * CLOCK && timeout_delay[i] <= (TIMEOUT_CLOCKS + 3) * CLOCK,
              $sformatf("timeout at clock %0d, %0t ps after the last pol edge", timeout_clock[i], timeout_delay[i]));
    end
    check(recoveries == (missed > 0), $sformatf("%0d timeouts recovered %0d missed decisions", recoveries, missed > 0));

    // code and pre-bias
    check(code_errors == 0, $sformatf("%0d code errors", code_errors));
    check(code === ((cycles >= 64) ? 7'd64 : 7'(cycles)), $sformatf("final code %0d", code));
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
    check(short_core === 1'b0 && park === 1'b0 && run === 1'b0 && arm === 1'b0 && pre_en === 1'b0,
          "bridge or comparator still enabled after handover");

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

    en = 1'b0;
    check_reset("as en falls");
    #(20 * CLOCK);
  endtask

  initial begin
    #(10 * CLOCK);
    check_reset("at time zero with en low");

    start(96, 0, 1'b1);
    start(96, 81, 1'b1);
    start(32, 0, 1'b1);
    start(256, 0, 1'b1);
    start(96, 0, 1'b0);

    // en falls in the self-timed phase and rises again
    clear_records();
    ncyc = 9'd96;
    missed_crossing = 0;
    en = 1'b1;
    #(HALF_PERIOD * 2 * 40);
    check(arm === 1'b1, "not armed at cycle 40");
    en = 1'b0;
    check_reset("as en falls during injection");
    #(100000);
    check_reset("after 100 ns with en low");
    start(96, 0, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
