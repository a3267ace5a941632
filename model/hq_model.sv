`timescale 1ps/1ps

// real-number model of hoist_quartz around the sequencer rtl
module hq_model #(
  parameter string PARAMETERS = "model_parameters.txt"
) (
  input  logic       en,
  input  logic       clk,
  input  logic [8:0] ncyc,
  // bridge-only run: toggles from force and level, the sequencer held in reset
  input  logic       bridge_only,
  input  logic       force_in,
  input  logic       level_in,
  output logic       pol,
  output logic       clk_out,
  output logic       park,
  output logic [6:0] code,
  output logic       ready
);

  // block figures, unset until read
  localparam real UNSET = -1e300;

  real
    vdd = UNSET, vddb = UNSET, lm = UNSET, cm = UNSET, rm = UNSET, c0 = UNSET, c_pad = UNSET,
    c_leg = UNSET, c_bank = UNSET, c_buffer = UNSET, rise_on_b1 = UNSET, rise_off_b1 = UNSET,
    rise_on_b2 = UNSET, rise_off_b2 = UNSET, rise_on_b3 = UNSET, rise_off_b3 = UNSET,
    rise_on_rail = UNSET, fall_on_b3 = UNSET, fall_off_b3 = UNSET, fall_on_b2 = UNSET,
    fall_off_b2 = UNSET, fall_on_b1 = UNSET, fall_off_b1 = UNSET, fall_on_rail = UNSET,
    g_rise_b1 = UNSET, g_rise_b2 = UNSET, g_rise_b3 = UNSET, g_rise_rail = UNSET, g_fall_b3 = UNSET,
    g_fall_b2 = UNSET, g_fall_b1 = UNSET, g_fall_rail = UNSET, e_gates_code1 = UNSET,
    e_gates_code64 = UNSET, e_stepwise_empty = UNSET, e_stepwise_full = UNSET, b3_full = UNSET,
    e_phase = UNSET, sense_unit = UNSET, trip_level = UNSET, dac_step = UNSET, latency = UNSET, force_delay = UNSET, e_latch_clock = UNSET,
    e_clock_gate = UNSET, i_preamp = UNSET, i_bias = UNSET, e_sequencer_idle = UNSET,
    e_sequencer_fast = UNSET, e_sequencer_calibration = UNSET, e_sequencer_cycle = UNSET,
    e_sequencer_ready = UNSET, p_sequencer_leakage = UNSET, rneg_small = UNSET, im_a = UNSET,
    rneg_a = UNSET, im_b = UNSET, rneg_b = UNSET, im_c = UNSET, rneg_c = UNSET, r_short = UNSET,
    i_pierce = UNSET, i_slicer = UNSET, slicer_threshold = UNSET, slicer_hysteresis = UNSET,
    slicer_swing = UNSET, settle_rate = UNSET;

  function automatic void check(real value, string name);
    if (value == UNSET) $fatal(1, "parameter %s is missing", name);
  endfunction

  task automatic read_parameters;
    int file, found;
    logic [8*24-1:0] name;
    real value;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "no parameter file %s", PARAMETERS);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found != 2) continue;
      case (name)
        "vdd":               vdd = value;
        "vddb":              vddb = value;
        "lm":                lm = value;
        "cm":                cm = value;
        "rm":                rm = value;
        "c0":                c0 = value;
        "c_pad":             c_pad = value;
        "c_leg":             c_leg = value;
        "c_bank":            c_bank = value;
        "c_buffer":          c_buffer = value;
        "rise_on_b1":        rise_on_b1 = value;
        "rise_off_b1":       rise_off_b1 = value;
        "rise_on_b2":        rise_on_b2 = value;
        "rise_off_b2":       rise_off_b2 = value;
        "rise_on_b3":        rise_on_b3 = value;
        "rise_off_b3":       rise_off_b3 = value;
        "rise_on_rail":      rise_on_rail = value;
        "fall_on_b3":        fall_on_b3 = value;
        "fall_off_b3":       fall_off_b3 = value;
        "fall_on_b2":        fall_on_b2 = value;
        "fall_off_b2":       fall_off_b2 = value;
        "fall_on_b1":        fall_on_b1 = value;
        "fall_off_b1":       fall_off_b1 = value;
        "fall_on_rail":      fall_on_rail = value;
        "g_rise_b1":         g_rise_b1 = value;
        "g_rise_b2":         g_rise_b2 = value;
        "g_rise_b3":         g_rise_b3 = value;
        "g_rise_rail":       g_rise_rail = value;
        "g_fall_b3":         g_fall_b3 = value;
        "g_fall_b2":         g_fall_b2 = value;
        "g_fall_b1":         g_fall_b1 = value;
        "g_fall_rail":       g_fall_rail = value;
        "e_gates_code1":     e_gates_code1 = value;
        "e_gates_code64":    e_gates_code64 = value;
        "e_stepwise_empty":  e_stepwise_empty = value;
        "e_stepwise_full":   e_stepwise_full = value;
        "b3_full":           b3_full = value;
        "e_phase":           e_phase = value;
        "sense_unit":        sense_unit = value;
        "trip_level":        trip_level = value;
        "dac_step":          dac_step = value;
        "latency":           latency = value;
        "force_delay":       force_delay = value;
        "e_latch_clock":     e_latch_clock = value;
        "e_clock_gate":      e_clock_gate = value;
        "i_preamp":          i_preamp = value;
        "i_bias":            i_bias = value;
        "e_sequencer_idle":        e_sequencer_idle = value;
        "e_sequencer_fast":        e_sequencer_fast = value;
        "e_sequencer_calibration": e_sequencer_calibration = value;
        "e_sequencer_cycle":       e_sequencer_cycle = value;
        "e_sequencer_ready":       e_sequencer_ready = value;
        "p_sequencer_leakage":     p_sequencer_leakage = value;
        "rneg_small":        rneg_small = value;
        "im_a":              im_a = value;
        "rneg_a":            rneg_a = value;
        "im_b":              im_b = value;
        "rneg_b":            rneg_b = value;
        "im_c":              im_c = value;
        "rneg_c":            rneg_c = value;
        "r_short":           r_short = value;
        "i_pierce":          i_pierce = value;
        "i_slicer":          i_slicer = value;
        "slicer_threshold":  slicer_threshold = value;
        "slicer_hysteresis": slicer_hysteresis = value;
        "slicer_swing":      slicer_swing = value;
        "settle_rate":       settle_rate = value;
        default: $fatal(1, "unknown parameter %0s", name);
      endcase
    end
    $fclose(file);
    check(vdd, "vdd"); check(vddb, "vddb"); check(lm, "lm"); check(cm, "cm"); check(rm, "rm");
    check(c0, "c0"); check(c_pad, "c_pad"); check(c_leg, "c_leg"); check(c_bank, "c_bank");
    check(c_buffer, "c_buffer"); check(rise_on_b1, "rise_on_b1");
    check(rise_off_b1, "rise_off_b1"); check(rise_on_b2, "rise_on_b2");
    check(rise_off_b2, "rise_off_b2"); check(rise_on_b3, "rise_on_b3");
    check(rise_off_b3, "rise_off_b3"); check(rise_on_rail, "rise_on_rail");
    check(fall_on_b3, "fall_on_b3"); check(fall_off_b3, "fall_off_b3");
    check(fall_on_b2, "fall_on_b2"); check(fall_off_b2, "fall_off_b2");
    check(fall_on_b1, "fall_on_b1"); check(fall_off_b1, "fall_off_b1");
    check(fall_on_rail, "fall_on_rail"); check(g_rise_b1, "g_rise_b1");
    check(g_rise_b2, "g_rise_b2"); check(g_rise_b3, "g_rise_b3");
    check(g_rise_rail, "g_rise_rail"); check(g_fall_b3, "g_fall_b3");
    check(g_fall_b2, "g_fall_b2"); check(g_fall_b1, "g_fall_b1");
    check(g_fall_rail, "g_fall_rail"); check(e_gates_code1, "e_gates_code1");
    check(e_gates_code64, "e_gates_code64"); check(e_stepwise_empty, "e_stepwise_empty");
    check(e_stepwise_full, "e_stepwise_full"); check(b3_full, "b3_full");
    check(e_phase, "e_phase");
    // the bridge-only run needs no loop, comparator, pierce or slicer figures
    if (!$test$plusargs("bridge")) begin
      check(sense_unit, "sense_unit"); check(trip_level, "trip_level"); check(dac_step, "dac_step");
      check(latency, "latency");
      check(force_delay, "force_delay");
      check(e_latch_clock, "e_latch_clock"); check(e_clock_gate, "e_clock_gate");
      check(i_preamp, "i_preamp"); check(i_bias, "i_bias");
      check(e_sequencer_idle, "e_sequencer_idle"); check(e_sequencer_fast, "e_sequencer_fast");
      check(e_sequencer_calibration, "e_sequencer_calibration");
      check(e_sequencer_cycle, "e_sequencer_cycle"); check(e_sequencer_ready, "e_sequencer_ready");
      check(p_sequencer_leakage, "p_sequencer_leakage");
      check(rneg_small, "rneg_small"); check(im_a, "im_a");
      check(rneg_a, "rneg_a"); check(im_b, "im_b"); check(rneg_b, "rneg_b"); check(im_c, "im_c");
      check(rneg_c, "rneg_c"); check(r_short, "r_short"); check(i_pierce, "i_pierce");
      check(i_slicer, "i_slicer"); check(slicer_threshold, "slicer_threshold");
      check(slicer_hysteresis, "slicer_hysteresis"); check(slicer_swing, "slicer_swing");
      check(settle_rate, "settle_rate");
      if (latency < 0.0) $fatal(1, "negative comparator latency %g s: the loop toggles before the trip level allows", latency);
    end
  endtask

  // sequencer
  logic arm, force_pol, level, run, hold, connect, short_core, pre_en, pierce_en, slicer_en;
  logic sequencer_en, cal, dec;
  logic [6:0] trim;

  assign sequencer_en = en && !bridge_only;

  hq_sequencer sequencer (
    .clk        (clk),
    .en         (sequencer_en),
    .pol        (pol),
    .dec        (dec),
    .ncyc       (ncyc),
    .arm        (arm),
    .force_pol  (force_pol),
    .level      (level),
    .run        (run),
    .hold       (hold),
    .park       (park),
    .code       (code),
    .cal        (cal),
    .trim       (trim),
    .pre_en     (pre_en),
    .pierce_en  (pierce_en),
    .slicer_en  (slicer_en),
    .connect    (connect),
    .short_core (short_core),
    .clk_out    (clk_out),
    .ready      (ready)
  );

  // pins, motional arm and buffers
  real t, dt;
  int  step_ps = 5;
  real vp, vn, im, vcm;
  real vb1, vb2, vb3;

  // energy per supply and per block
  real e_pins, e_bridge_gates, e_phase_total, e_preamp, e_latch, e_bias, e_sequencer, e_pierce, e_slicer;
  real e_vddb, e_vdd;

  // drive
  localparam int FLOAT = 0, LOW = 1, HIGH = 2, BUFFER1 = 3, BUFFER2 = 4, BUFFER3 = 5;
  int   source_p, source_n;
  real  transition_start;
  logic rising_p;
  logic force_pending, decision_pending;
  real  force_at, decision_at;
  logic force_level, decision_level;
  logic armed, seen, sense, latch_open, force_seen;
  real  vd_previous;

  // core bias loop after release: the low-passed pin difference drives a differential current
  // back, critically damped at settle_rate
  real  c_differential, g_settle, settle_tau, settle_state;

  // slicer input swing over the last period, each pin
  logic slicer_high;
  real  p_high, p_low, n_high, n_low;

  // mean pin difference over the first period after release
  real  release_at, offset_sum;
  logic offset_written;

  // state at the instant the handover testbench starts
  logic start_due, start_written;
  real  start_at;
  int   bridge_cycles, bridge_code;

  real g_short;

  int edge_file, cycle_file, event_file, start_file;

  initial begin
    read_parameters();
    if (!$value$plusargs("step_ps=%d", step_ps)) step_ps = 5;
    dt = step_ps * 1e-12;
    g_short = 1.0 / r_short;
    t = 0.0;
    vp = 0.0; vn = 0.0; im = 0.0; vcm = 0.0;
    vb1 = 0.0; vb2 = 0.0; vb3 = 0.0;
    e_pins = 0.0; e_bridge_gates = 0.0; e_phase_total = 0.0; e_preamp = 0.0; e_latch = 0.0;
    e_bias = 0.0; e_sequencer = 0.0; e_pierce = 0.0; e_slicer = 0.0; e_vddb = 0.0; e_vdd = 0.0;
    pol = 1'b0;
    clk_out = 1'b0;
    source_p = LOW; source_n = LOW;
    transition_start = -1.0;
    rising_p = 1'b0;
    force_pending = 1'b0; decision_pending = 1'b0;
    armed = 1'b0; seen = 1'b0; sense = 1'b0; latch_open = 1'b0; force_seen = 1'b0; dec = 1'b0;
    vd_previous = 0.0;
    slicer_high = 1'b0;
    p_high = 0.0; p_low = 0.0; n_high = 0.0; n_low = 0.0;
    settle_state = 0.0;
    start_due = 1'b0; start_written = 1'b0;
    release_at = -1.0; offset_sum = 0.0; offset_written = 1'b0;
    if (!$test$plusargs("bridge")) begin
      c_differential = c0 + 0.5 * (c_pad + c_leg + c_bank);
      g_settle = 0.5 * settle_rate * c_differential;
      settle_tau = 0.5 / settle_rate;
    end
    bridge_cycles = 0;
    edge_file = $fopen("model_edges.dat", "w");
    cycle_file = $fopen("model_cycles.dat", "w");
    event_file = $fopen("model_events.dat", "w");
    start_file = $fopen("model_start.dat", "w");
    $fdisplay(edge_file, "time");
    $fdisplay(cycle_file, "time vb1 vb2 vb3 im e_bridge e_vdd");
  end

  // sense code of the bridge-only run, stepped on each rising pol as the bridge testbench does
  always @(posedge pol)
    if (bridge_only) bridge_cycles++;
  assign bridge_code = (bridge_cycles == 0) ? 1 : (bridge_cycles >= 64) ? 64 : bridge_cycles;

  // a new polarity starts the four steps and costs the gate and phase-generator energy of half
  // a drive cycle, the common gates with the code and the bootstraps with the upper buffer
  task automatic set_pol(logic value);
    real code_now, common, stepwise;
    if (value != pol) begin
      pol = value;
      transition_start = t;
      rising_p = value;
      armed = 1'b0;
      code_now = bridge_only ? bridge_code : code;
      common = e_gates_code1 + (e_gates_code64 - e_gates_code1) * (code_now - 1.0) / 63.0;
      stepwise = e_stepwise_empty + (e_stepwise_full - e_stepwise_empty) * vb3 / b3_full;
      e_bridge_gates += 0.5 * (common + stepwise);
      e_phase_total += 0.5 * e_phase;
      e_vddb = e_pins + e_bridge_gates;
      if (value)
        $fdisplay(cycle_file, "%.6e %.6f %.6f %.6f %.6e %.6e %.6e", t, vb1, vb2, vb3, im, e_vddb, e_vdd);
    end
  endtask

  // clocked energy
  // The sequencer's figures are its routed netlist's, per clock and domain. While cal is high its
  // fast and drive-cycle domains run on every clock, and e_sequencer_calibration holds both.
  always @(posedge clk)
    if (sequencer_en) begin
      e_sequencer += e_sequencer_idle;
      if (!sequencer.released) e_sequencer += cal ? e_sequencer_calibration : e_sequencer_fast;
      e_latch += e_clock_gate;
      if (arm && sense || cal) e_latch += e_latch_clock;
    end

  always @(posedge sequencer.cycle_clk)
    if (!cal) e_sequencer += e_sequencer_cycle;

  always @(posedge clk_out)
    if (sequencer_en) e_sequencer += e_sequencer_ready;

  // comparator: the latch clock opens at the first low phase of clk after sense rises and stops
  // with sense; armed is set only by an evaluation above the trip level after one has been seen
  // in the window, and an evaluation below it while armed toggles pol one latency later; dec
  // follows each evaluation one latency later too, as the sequencer's timeout reads it; vsn is
  // the sensed motional current through the bank
  always @(negedge clk) latch_open = (sense && arm || cal) && !bridge_only;

  // trip level of a trim code, measured at code 42 and stepped by the dac's mean step
  function automatic real trip_at(input logic [6:0] setting);
    return trip_level + (real'(setting) - 42.0) * dac_step;
  endfunction

  // during calibration both inputs sit at vss, so dec tells whether the trip level is above them
  always @(posedge clk)
    if (latch_open && cal) dec <= (trip_at(trim) > 0.0);

  always @(posedge clk) begin : evaluation
    real vsn;
    if (latch_open && sense && !cal) begin
      vsn = (pol ? im : -im) * sense_unit / code;
      dec <= #(latency * 1e12) (vsn < trip_at(trim));
      if (vsn > trip_at(trim)) begin
        if (seen && arm && !decision_pending) armed = 1'b1;
      end else if (armed) begin
        decision_pending = 1'b1;
        decision_at = $realtime * 1e-12 + latency;
        decision_level = !pol;
        armed = 1'b0;
      end
      seen = 1'b1;
    end else begin
      seen = 1'b0;
    end
  end

  // the handover testbench starts two clocks after the synchronised pol edge of drive cycle
  // ncyc - 3, 0.525 ns before the next rising clk, as its own clock first rises at 0.525 ns
  always @(negedge clk)
    if (!start_due && !bridge_only && sequencer.state == sequencer.SELF && sequencer.pol_seen
        && sequencer.cycle == ncyc - 9'd3 && sequencer.count == 6'd2) begin
      start_due = 1'b1;
      start_at = $realtime * 1e-12 + 0.475e-9;
    end

  // one leg after a toggle, in the switch windows measured on transistors: the rising pin steps
  // through b1, b2 and b3 to vddb, the falling pin through b3, b2 and b1 to vss, and floats
  // between the windows
  task automatic leg_drive(input real elapsed, input logic rising, output int source, output real g);
    source = FLOAT;
    g = 0.0;
    if (rising) begin
      if (elapsed >= rise_on_rail) begin
        source = HIGH;  g = g_rise_rail;
      end else if (elapsed >= rise_on_b3 && elapsed < rise_off_b3) begin
        source = BUFFER3;  g = g_rise_b3;
      end else if (elapsed >= rise_on_b2 && elapsed < rise_off_b2) begin
        source = BUFFER2;  g = g_rise_b2;
      end else if (elapsed >= rise_on_b1 && elapsed < rise_off_b1) begin
        source = BUFFER1;  g = g_rise_b1;
      end else if (elapsed < rise_on_b1) begin
        source = LOW;  g = g_fall_rail;
      end
    end else begin
      if (elapsed >= fall_on_rail) begin
        source = LOW;  g = g_fall_rail;
      end else if (elapsed >= fall_on_b1 && elapsed < fall_off_b1) begin
        source = BUFFER1;  g = g_fall_b1;
      end else if (elapsed >= fall_on_b2 && elapsed < fall_off_b2) begin
        source = BUFFER2;  g = g_fall_b2;
      end else if (elapsed >= fall_on_b3 && elapsed < fall_off_b3) begin
        source = BUFFER3;  g = g_fall_b3;
      end else if (elapsed < fall_on_b3) begin
        source = HIGH;  g = g_rise_rail;
      end
    end
  endtask

  function automatic real source_voltage(int source);
    case (source)
      HIGH:    return vddb;
      BUFFER1: return vb1;
      BUFFER2: return vb2;
      BUFFER3: return vb3;
      default: return 0.0;
    endcase
  endfunction

  // the core's negative resistance against amplitude, linear between the measured points
  function automatic real pierce_resistance(real amplitude);
    if (amplitude < im_a) return rneg_small + (rneg_a - rneg_small) * amplitude / im_a;
    if (amplitude < im_b) return rneg_a + (rneg_b - rneg_a) * (amplitude - im_a) / (im_b - im_a);
    if (amplitude < im_c) return rneg_b + (rneg_c - rneg_b) * (amplitude - im_b) / (im_c - im_b);
    return rneg_c;
  endfunction

  // time step
  always #(step_ps) begin : step
    real elapsed, gp, gn, up, un, gs, cp, r_arm, amplitude;
    real a11, a12, a22, b1, b2, det, vp_new, vn_new, vd, vd_new, im_new, k_old, k_new;
    real current_p, current_n, crossing, level_up, settle_current, swing;
    logic driving, released_core;

    t += dt;
    driving = en && (bridge_only || run);

    // forced polarity
    if (bridge_only) begin
      if (force_in) set_pol(level_in);
    end else if (en && force_pol && !force_seen) begin
      force_pending = 1'b1;
      force_at = t + force_delay;
      force_level = level;
    end
    force_seen = force_pol;

    // sensing once both pins are at the rails
    elapsed = t - transition_start;
    sense = driving && transition_start >= 0.0
            && elapsed > (rise_on_rail > fall_on_rail ? rise_on_rail : fall_on_rail) + fall_off_b1 - fall_on_b1;
    if (!arm || !sense || bridge_only || !en) begin
      armed = 1'b0;
      decision_pending = 1'b0;
    end

    // force sets the level that the sequence expects, so it never undoes a decision
    if (decision_pending && t >= decision_at) begin
      decision_pending = 1'b0;
      set_pol(decision_level);
    end
    if (force_pending && t >= force_at) begin
      force_pending = 1'b0;
      set_pol(force_level);
    end

    // leg sources
    if (!en || (!bridge_only && hold)) begin
      source_p = LOW;  gp = g_fall_rail;
      source_n = LOW;  gn = g_fall_rail;
    end else if (!bridge_only && park) begin
      source_p = BUFFER2;  gp = g_rise_b2;
      source_n = BUFFER2;  gn = g_fall_b2;
    end else if (driving && transition_start < 0.0) begin
      leg_drive(1.0, pol, source_p, gp);
      leg_drive(1.0, !pol, source_n, gn);
    end else if (driving) begin
      leg_drive(elapsed, rising_p, source_p, gp);
      leg_drive(elapsed, !rising_p, source_n, gn);
    end else begin
      source_p = FLOAT;  gp = 0.0;
      source_n = FLOAT;  gn = 0.0;
    end
    up = source_voltage(source_p);
    un = source_voltage(source_n);

    // load banks, short and pierce core
    cp = c_pad + c_leg + ((connect && !bridge_only) ? c_bank : 0.0);
    gs = (short_core && connect && !bridge_only) ? g_short : 0.0;
    r_arm = rm;
    if (pierce_en && connect && !short_core && !bridge_only) begin
      amplitude = $sqrt(im * im + vcm * vcm * cm / lm);
      r_arm = rm - pierce_resistance(amplitude);
    end

    // core bias loop, from release on
    released_core = pierce_en && connect && !short_core && !bridge_only;
    settle_current = released_core ? -g_settle * settle_state : 0.0;

    // pins, backward euler with the motional current and settle current of the last step
    a11 = (cp + c0) / dt + gp + gs;
    a22 = (cp + c0) / dt + gn + gs;
    a12 = -c0 / dt - gs;
    b1 = ((cp + c0) * vp - c0 * vn) / dt - im + gp * up + settle_current;
    b2 = ((cp + c0) * vn - c0 * vp) / dt + im + gn * un - settle_current;
    det = a11 * a22 - a12 * a12;
    vp_new = (b1 * a22 - a12 * b2) / det;
    vn_new = (a11 * b2 - a12 * b1) / det;

    // motional arm, trapezoidal, so it keeps its energy but for rm
    vd = vp - vn;
    vd_new = vp_new - vn_new;
    k_old = lm / dt - dt / (4.0 * cm) - 0.5 * r_arm;
    k_new = lm / dt + dt / (4.0 * cm) + 0.5 * r_arm;
    im_new = (k_old * im + 0.5 * (vd + vd_new) - vcm) / k_new;
    vcm = vcm + 0.5 * dt * (im + im_new) / cm;
    im = im_new;
    vp = vp_new;
    vn = vn_new;
    if (released_core) settle_state += dt * (vd_new - settle_state) / settle_tau;
    else settle_state = 0.0;

    // switch currents: buffers give up their charge, pull-ups draw theirs from vddb
    current_p = gp * (up - vp);
    current_n = gn * (un - vn);
    case (source_p)
      HIGH:    e_pins += vddb * current_p * dt;
      BUFFER1: vb1 -= current_p * dt / c_buffer;
      BUFFER2: vb2 -= current_p * dt / c_buffer;
      BUFFER3: vb3 -= current_p * dt / c_buffer;
      default: ;
    endcase
    case (source_n)
      HIGH:    e_pins += vddb * current_n * dt;
      BUFFER1: vb1 -= current_n * dt / c_buffer;
      BUFFER2: vb2 -= current_n * dt / c_buffer;
      BUFFER3: vb3 -= current_n * dt / c_buffer;
      default: ;
    endcase

    // static currents
    if (sequencer_en) begin
      e_bias += vdd * i_bias * dt;
      e_sequencer += p_sequencer_leakage * dt;
      if (pre_en) e_preamp += vdd * i_preamp * dt;
      if (pierce_en) e_pierce += vdd * i_pierce * dt;
      if (slicer_en) e_slicer += vdd * i_slicer * dt;
    end
    e_vddb = e_pins + e_bridge_gates;
    e_vdd = e_preamp + e_latch + e_phase_total + e_bias + e_sequencer + e_pierce + e_slicer;

    // slicer, with its threshold and hysteresis on the pin difference; below the smallest swing
    // that its characterisation resolved on both pins it gives no edge
    vd = vp - vn;
    if (short_core || !slicer_en) begin
      p_high = vp;  p_low = vp;  n_high = vn;  n_low = vn;
    end
    p_high = vp > p_high ? vp : p_high;  p_low = vp < p_low ? vp : p_low;
    n_high = vn > n_high ? vn : n_high;  n_low = vn < n_low ? vn : n_low;
    if (slicer_en && !bridge_only) begin
      level_up = slicer_threshold + 0.5 * slicer_hysteresis;
      if (!slicer_high && vd > level_up) begin
        slicer_high = 1'b1;
        swing = (p_high - p_low < n_high - n_low) ? p_high - p_low : n_high - n_low;
        if (swing >= slicer_swing) begin
          clk_out = 1'b1;
          crossing = t - dt * (vd - level_up) / (vd - vd_previous);
          $fdisplay(edge_file, "%.9e", crossing);
        end
        p_high = vp;  p_low = vp;  n_high = vn;  n_low = vn;
      end else if (slicer_high && vd < slicer_threshold - 0.5 * slicer_hysteresis) begin
        slicer_high = 1'b0;
        clk_out = 1'b0;
      end
    end
    vd_previous = vd;

    // pin offset after release
    if (released_core && release_at < 0.0) release_at = t;
    if (release_at >= 0.0 && !offset_written) begin
      if (t < release_at + 6.283185307 * $sqrt(lm * cm)) offset_sum += vd * dt;
      else begin
        offset_written = 1'b1;
        $fdisplay(event_file, "offset_release %.6e", offset_sum / (6.283185307 * $sqrt(lm * cm)));
      end
    end

    // starting state of the handover testbench
    if (start_due && !start_written && t >= start_at) begin
      start_written = 1'b1;
      $fdisplay(start_file, "time %.9e", t);
      $fdisplay(start_file, "im %.9e", im);
      $fdisplay(start_file, "vcm %.9e", vcm);
      $fdisplay(start_file, "vp %.9e", vp);
      $fdisplay(start_file, "vn %.9e", vn);
      $fdisplay(start_file, "vb1 %.9e", vb1);
      $fdisplay(start_file, "vb2 %.9e", vb2);
      $fdisplay(start_file, "vb3 %.9e", vb3);
      $fdisplay(start_file, "pol %0d", pol);
      $fdisplay(start_file, "armed %0d", armed);
      $fdisplay(start_file, "seen %0d", seen);
    end
  end

  // events
  always @(posedge en) $fdisplay(event_file, "en %.9e", t);

  always @(posedge sequencer.released) $fdisplay(event_file, "release %.9e", t);

  always @(posedge ready) $fdisplay(event_file, "ready %.9e", t);

  always @(posedge park) begin
    $fdisplay(event_file, "handover %.9e", t);
    $fdisplay(event_file, "energy_vdd %.6e", e_vdd);
    $fdisplay(event_file, "energy_vddb %.6e", e_vddb);
    $fdisplay(event_file, "energy_sequencer %.6e", e_sequencer);
    $fdisplay(event_file, "energy_comparator %.6e", e_preamp + e_latch);
    $fdisplay(event_file, "im_handover %.6e", $sqrt(im * im + vcm * vcm * cm / lm));
  end

  final begin
    $fclose(edge_file);
    $fclose(cycle_file);
    $fclose(event_file);
    $fclose(start_file);
  end

endmodule
