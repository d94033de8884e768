`timescale 1ns / 1ps

// Self-checking testbench of the sequencer inside the channel model
module qtc_channel_test;

  localparam real PERIOD_NS = 10.0;
  localparam real STEP_NS = 0.1;
  localparam real RISE_NS = 10.0;
  localparam real FALL_NS = 20.0;

  // Sequencer timing after DISC, or after OUT for a STROBE conversion
  localparam real ARM_MIN_NS = 400.0;
  localparam real ARM_MAX_NS = 410.0;
  localparam real STROBE_ARM_NS = 390.0;
  localparam real BOUND_MIN_NS = 840.0;
  localparam real BOUND_MAX_NS = 850.0;
  localparam real SYNC_MIN_NS = 20.0;
  localparam real SYNC_MAX_NS = 30.0;
  localparam real RESET_NS = 100.0;
  localparam real SETTLE_NS = 500.0;

  // Tolerances
  // Edges that the logic makes together land in one time step, so EXACT_NS only covers the 1 ps
  // rounding of the model's delays. A width may be off the computed line by one 0.1 ns solver
  // step, because the model latches RELEASE at the end of the step in which DISC fires. A hit
  // at the ready time reads the residue of the reset on Cint, about 0.02 ns.
  localparam real EXACT_NS = 0.002;
  localparam real LINE_NS = 0.2;
  localparam real SAME_NS = 0.02;
  localparam real READY_NS = 0.05;

  localparam int MAX_PULSES = 400;
  localparam real LIMIT_NS = 1000000.0;

  // How a conversion ends
  localparam int BY_BELOW = 0;
  localparam int BY_BOUND = 1;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n;
  logic test = 1'b0;
  logic strobe = 1'b0;
  real i_in = 0.0;
  real v_cal = 0.0;
  logic out;

  qtc_channel_model channel (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .strobe(strobe),
      .i_in(i_in),
      .v_cal(v_cal),
      .out(out)
  );

  // 100 MHz clock, rising at 5 ns plus whole periods; it stops low while clock_on is low
  initial
    forever begin
      #(PERIOD_NS / 2) clk = clock_on;
      #(PERIOD_NS / 2) clk = 1'b0;
    end

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit between(input real value, input real low, input real high);
    return value >= low && value <= high;
  endfunction

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  // Event log, one entry for each OUT pulse
  int pulses = 0;
  int releases = 0;
  int arms = 0;
  int calen_changes = 0;
  real last_edge = -1.0;
  real last_disc = -1.0;
  real last_below = -1.0;
  real last_calen = -1.0;
  real rise_at[1:MAX_PULSES];
  real fall_at[1:MAX_PULSES];
  real edge_at_rise[1:MAX_PULSES];
  real edge_at_fall[1:MAX_PULSES];
  real disc_at[1:MAX_PULSES];
  real below_at[1:MAX_PULSES];
  real release_rise_at[1:MAX_PULSES];
  real release_fall_at[1:MAX_PULSES];
  real arm_at[1:MAX_PULSES];
  real ready_at[1:MAX_PULSES];
  int arms_in[1:MAX_PULSES];

  always @(posedge clk) last_edge = $realtime;
  always @(posedge channel.disc) last_disc = $realtime;
  always @(posedge channel.below) last_below = $realtime;

  always @(channel.calen) begin
    calen_changes++;
    last_calen = $realtime;
  end

  always @(posedge out)
    if (pulses < MAX_PULSES) begin
      pulses++;
      rise_at[pulses] = $realtime;
      edge_at_rise[pulses] = last_edge;
      disc_at[pulses] = last_disc;
      fall_at[pulses] = -1.0;
      edge_at_fall[pulses] = -1.0;
      below_at[pulses] = -1.0;
      release_fall_at[pulses] = -1.0;
      arm_at[pulses] = -1.0;
      ready_at[pulses] = -1.0;
      arms_in[pulses] = 0;
    end

  always @(negedge out)
    if (pulses > 0) begin
      fall_at[pulses] = $realtime;
      edge_at_fall[pulses] = last_edge;
      below_at[pulses] = last_below;
    end

  // RELEASE rises in the same time step as OUT, so it keeps its own count.
  always @(posedge channel.release_cint)
    if (releases < MAX_PULSES) begin
      releases++;
      release_rise_at[releases] = $realtime;
    end

  always @(negedge channel.release_cint) if (pulses > 0) release_fall_at[pulses] = $realtime;

  always @(posedge channel.arm) begin
    arms++;
    if (pulses > 0) begin
      if (arms_in[pulses] == 0) arm_at[pulses] = $realtime;
      arms_in[pulses]++;
    end
  end

  always @(posedge channel.sequencer.ready)
    if (pulses > 0 && ready_at[pulses] < 0.0) ready_at[pulses] = $realtime;

  // Anode pulse: 10 ns rise, 20 ns fall
  task automatic anode(input real charge_pc);
    real peak, now, last;
    int steps;
    peak = charge_pc * 2.0e-12 / ((RISE_NS + FALL_NS) * 1.0e-9);
    steps = $rtoi((RISE_NS + FALL_NS) / STEP_NS);
    last = 0.0;
    for (int k = 1; k <= steps; k++) begin
      #(STEP_NS);
      now = k * STEP_NS < RISE_NS ? peak * k * STEP_NS / RISE_NS
          : peak * (RISE_NS + FALL_NS - k * STEP_NS) / FALL_NS;
      if (k == steps) now = 0.0;
      i_in = i_in + now - last;
      last = now;
    end
    i_in = 0.0;
  endtask

  task automatic hit(input real charge_pc);
    fork
      anode(charge_pc);
    join_none
  endtask

  // DISC forced over the model's discriminator, with no charge behind it
  task automatic disc_pulse(input real width_ns);
    force channel.disc = 1'b1;
    #(width_ns) force channel.disc = 1'b0;
    release channel.disc;
  endtask

  task automatic forced_hit(input real width_ns);
    fork
      disc_pulse(width_ns);
    join_none
  endtask

  // Expected widths, from the model's own values
  real w0_ns;
  real gain_ns_pc;

  function automatic real line_width(input real charge_pc);
    return w0_ns + gain_ns_pc * charge_pc;
  endfunction

  // Charge line: latency from hit to OUT, and width, of each charge
  localparam int CHARGES = 8;
  real line_pc[0:CHARGES-1] = '{0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 35.0, 50.0};
  real latency_ns[0:CHARGES-1];
  real width_ns[0:CHARGES-1];

  function automatic int charge_index(input real charge_pc);
    for (int k = 0; k < CHARGES; k++) if (line_pc[k] == charge_pc) return k;
    return 0;
  endfunction

  function automatic real width_of(input int n);
    return fall_at[n] - rise_at[n];
  endfunction

  // Idle: OUT low, READY high and the front end quiet
  task automatic settle(input string name);
    bit idle;
    fork
      wait (out === 1'b0 && channel.sequencer.ready === 1'b1 && channel.release_cint === 1'b0);
      #(3000.0);
    join_any
    disable fork;
    idle = out === 1'b0 && channel.sequencer.ready === 1'b1 && channel.release_cint === 1'b0;
    check(idle, $sformatf("%s: channel idle and ready again", name));
    #(300.0);
  endtask

  // One clock edge, then the given phase
  task automatic to_phase(input real phase_ns);
    @(posedge clk);
    #(phase_ns);
  endtask

  // Start an anode pulse so that OUT rises at the given phase after a clock edge
  task automatic hit_at_phase(input real charge_pc, input real phase_ns);
    real offset;
    offset = phase_ns - latency_ns[charge_index(charge_pc)];
    while (offset < 0.0) offset = offset + PERIOD_NS;
    to_phase(offset);
    hit(charge_pc);
  endtask

  function automatic int new_pulses(input int mark);
    return pulses - mark;
  endfunction

  // Checks of one conversion, pulse n: its edges against DISC (or STROBE), the clock and BELOW
  task automatic check_conversion(input string name, input int n, input real width, input real tolerance,
                                  input int ending, input bit strobed, input bit ready_follows);
    real w;
    w = width_of(n);
    check(fall_at[n] > rise_at[n], $sformatf("%s: OUT falls", name));
    check(releases == pulses && near(release_rise_at[n], rise_at[n], EXACT_NS),
          $sformatf("%s: RELEASE rises with OUT", name));
    if (strobed) begin
      check(near(rise_at[n], edge_at_rise[n], EXACT_NS), $sformatf("%s: OUT rises on a clock edge", name));
      check(arms_in[n] == 1 && near(arm_at[n] - rise_at[n], STROBE_ARM_NS, EXACT_NS),
            $sformatf("%s: one ARM, %0.3f ns after OUT (%0d seen)", name, arm_at[n] - rise_at[n], arms_in[n]));
    end else begin
      check(between(rise_at[n] - disc_at[n], 0.0, EXACT_NS),
            $sformatf("%s: OUT rises with DISC (%0.3f ns after it)", name, rise_at[n] - disc_at[n]));
      check(arms_in[n] == 1 && between(arm_at[n] - rise_at[n], ARM_MIN_NS, ARM_MAX_NS),
            $sformatf("%s: one ARM, %0.3f ns after OUT (%0d seen)", name, arm_at[n] - rise_at[n], arms_in[n]));
    end

    if (ending == BY_BOUND) begin
      check(between(w, BOUND_MIN_NS, BOUND_MAX_NS), $sformatf("%s: bound at %0.3f ns", name, w));
      check(near(fall_at[n], edge_at_fall[n], EXACT_NS), $sformatf("%s: bound on a clock edge", name));
      check(near(release_fall_at[n], fall_at[n], EXACT_NS), $sformatf("%s: RELEASE falls with OUT", name));
    end else begin
      check(near(w, width, tolerance), $sformatf("%s: width %0.3f ns, expected %0.3f", name, w, width));
      check(below_at[n] > arm_at[n] && between(fall_at[n] - below_at[n], 0.0, EXACT_NS),
            $sformatf("%s: OUT falls on the first BELOW edge after ARM", name));
      check(between(release_fall_at[n] - fall_at[n], SYNC_MIN_NS, SYNC_MAX_NS),
            $sformatf("%s: RELEASE falls %0.3f ns after OUT", name, release_fall_at[n] - fall_at[n]));
    end

    if (ready_follows)
      check(near(ready_at[n] - release_fall_at[n], RESET_NS, EXACT_NS),
            $sformatf("%s: ready %0.3f ns after RELEASE falls", name, ready_at[n] - release_fall_at[n]));
  endtask

  // One anode pulse, checked against a known width
  task automatic single(input string name, input real charge_pc, input real width, input real tolerance,
                        input int ending);
    int mark;
    mark = pulses;
    hit(charge_pc);
    #(1000.0);
    settle(name);
    check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
    if (new_pulses(mark) == 1) check_conversion(name, pulses, width, tolerance, ending, 1'b0, 1'b1);
  endtask

  // Outputs low and known
  task automatic check_low(input string name);
    check(out === 1'b0 && channel.release_cint === 1'b0 && channel.arm === 1'b0 && channel.calen === 1'b0,
          $sformatf("%s: OUT, RELEASE, ARM and CALEN low and known", name));
  endtask

  initial begin
    #(LIMIT_NS);
    $display("FAIL at %0.3f ns: the bench did not reach its end", $realtime);
    $fatal(1, "time-out");
  end

  initial begin
    int mark;
    int n;
    real start;
    real ready_time;
    real ready_delay;
    real edge_time;
    real test_edge;
    real delay;

    // Reset from unknown, so that the asynchronous clears see an edge
    #1.0 rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
    wait (channel.configured);
    w0_ns = 1.0e3 * channel.cint_pf * (channel.vstart_v - channel.vref_v) / channel.idis_ua
          + channel.pedestal_fc / channel.idis_ua + channel.wcomp_delay_ns;
    gain_ns_pc = channel.rin_ohm * channel.lna_gain * channel.lpf_gain * channel.gm_ms / channel.idis_ua;
    #(500.0);
    check_low("after reset");

    // Width against charge
    for (int k = 0; k < CHARGES; k++) begin
      string name;
      name = $sformatf("%0.1f pC", line_pc[k]);
      to_phase(3.0);
      start = $realtime;
      single(name, line_pc[k], line_width(line_pc[k]), LINE_NS, BY_BELOW);
      latency_ns[k] = rise_at[pulses] - start;
      width_ns[k] = width_of(pulses);
    end

    // Clock phases: OUT from just after one edge to just before the next
    for (int k = 0; k < CHARGES; k++) begin
      if (line_pc[k] != 2.0 && line_pc[k] != 50.0) continue;
      for (int p = 0; p <= 12; p++) begin
        real phase;
        string name;
        phase = p < 12 ? 0.01 + p * PERIOD_NS / 12 : PERIOD_NS - 0.01;
        name = $sformatf("%0.0f pC at phase %0.3f ns", line_pc[k], phase);
        mark = pulses;
        hit_at_phase(line_pc[k], phase);
        #(1000.0);
        settle(name);
        check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
        if (new_pulses(mark) == 1) begin
          n = pulses;
          check(near(rise_at[n] - edge_at_rise[n], phase, EXACT_NS),
                $sformatf("%s: OUT at phase %0.3f ns", name, rise_at[n] - edge_at_rise[n]));
          check_conversion(name, n, width_ns[k], SAME_NS, BY_BELOW, 1'b0, 1'b1);
        end
      end
    end

    // Short DISC pulses, at the clock edge and around the period
    for (int w = 0; w < 4; w++) begin
      real disc_width;
      disc_width = w == 0 ? 2.0 : w == 1 ? 3.0 : w == 2 ? 5.0 : 10.0;
      for (int p = 0; p < 5; p++) begin
        real phase;
        string name;
        phase = p == 0 ? 0.0 : p == 1 ? 0.001 : p == 2 ? 3.3 : p == 3 ? 6.7 : PERIOD_NS - 0.001;
        name = $sformatf("DISC of %0.0f ns at phase %0.3f ns", disc_width, phase);
        mark = pulses;
        to_phase(phase);
        forced_hit(disc_width);
        #(1000.0);
        settle(name);
        check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
        if (new_pulses(mark) == 1) check_conversion(name, pulses, line_width(0.0), SAME_NS, BY_BELOW, 1'b0, 1'b1);
      end
    end

    // Hits while busy: DISC in the gate, a hit once armed and a hit in the reset of Cint
    begin
      int k;
      k = charge_index(10.0);
      mark = pulses;
      to_phase(3.0);
      start = $realtime;
      hit(10.0);
      #(100.0) forced_hit(3.0);
      #(200.0) forced_hit(3.0);
      #(start + latency_ns[k] + ARM_MAX_NS + 5.0 - $realtime) hit(10.0);
      wait (out === 1'b0);
      #(60.0) hit(10.0);
      #(1000.0);
      settle("hits while busy");
      check(new_pulses(mark) == 1, $sformatf("hits while busy: one OUT pulse (%0d seen)", new_pulses(mark)));
      if (new_pulses(mark) == 1)
        check_conversion("hits while busy", pulses, width_ns[k], SAME_NS, BY_BELOW, 1'b0, 1'b1);
    end

    // Hits at the ready time: a 5 pC hit, then a second one with its DISC edge delay ns from READY
    begin
      int k;
      k = charge_index(5.0);
      to_phase(3.0);
      start = $realtime;
      single("ready-time reference", 5.0, width_ns[k], SAME_NS, BY_BELOW);
      ready_delay = ready_at[pulses] - start;
      for (int d = 0; d < 9; d++) begin
        string name;
        int first;
        delay = d == 0 ? -10.0 : d == 1 ? -1.0 : d == 2 ? -0.1 : d == 3 ? -0.01 : d == 4 ? 0.0
              : d == 5 ? 0.01 : d == 6 ? 0.1 : d == 7 ? 1.0 : 10.0;
        name = $sformatf("hit %0.2f ns from READY", delay);
        mark = pulses;
        to_phase(3.0);
        start = $realtime;
        ready_time = start + ready_delay;
        hit(5.0);

        // At READY itself DISC is forced, which puts its edge in the clock edge's own time step.
        if (delay == 0.0) begin
          #(ready_time - $realtime) forced_hit(3.0);
        end else begin
          #(ready_time + delay - latency_ns[k] - $realtime) hit(5.0);
        end
        #(1000.0);
        settle(name);

        first = mark + 1;
        check(pulses >= first && near(ready_at[first], ready_time, EXACT_NS),
              $sformatf("%s: first conversion ready at %0.3f ns", name, ready_at[first] - start));
        if (pulses >= first) check_conversion({name, ", first"}, first, width_ns[k], SAME_NS, BY_BELOW, 1'b0, 1'b1);
        check(new_pulses(mark) == 1 || new_pulses(mark) == 2,
              $sformatf("%s: one or two OUT pulses (%0d seen)", name, new_pulses(mark)));
        if (delay <= -10.0) check(new_pulses(mark) == 1, $sformatf("%s: ignored while busy", name));
        if (delay >= 10.0) check(new_pulses(mark) == 2, $sformatf("%s: taken once ready", name));
        if (new_pulses(mark) == 2)
          check_conversion({name, ", second"}, pulses, delay == 0.0 ? line_width(0.0) : width_ns[k], READY_NS,
                           BY_BELOW, 1'b0, 1'b1);
      end
      single("after the ready-time hits", 5.0, width_ns[k], SAME_NS, BY_BELOW);
    end

    // STROBE outside test mode
    mark = pulses;
    to_phase(2.0);
    strobe = 1'b1;
    #(50.0) strobe = 1'b0;
    #(1200.0);
    check(new_pulses(mark) == 0 && releases == pulses && channel.calen === 1'b0,
          "STROBE outside test mode: no OUT pulse, no RELEASE, CALEN low");
    single("hit after STROBE outside test mode", 2.0, width_ns[charge_index(2.0)], SAME_NS, BY_BELOW);

    // STROBE in test mode, first inside the settle that follows CALEN
    mark = pulses;
    to_phase(2.0);
    test = 1'b1;
    #(300.0) strobe = 1'b1;
    #(50.0) strobe = 1'b0;
    #(650.0);
    check(channel.calen === 1'b1 && channel.sequencer.ready === 1'b1, "test mode: CALEN high and ready");
    check(new_pulses(mark) == 0, $sformatf("STROBE 300 ns after TEST: ignored (%0d OUT pulses)", new_pulses(mark)));

    // STROBE at three phases, each with a second edge inside its conversion
    for (int p = 0; p < 3; p++) begin
      real phase;
      string name;
      phase = p == 0 ? 0.5 : p == 1 ? 4.0 : 9.5;
      name = $sformatf("STROBE at phase %0.1f ns", phase);
      mark = pulses;
      to_phase(phase);
      start = $realtime;
      strobe = 1'b1;
      #(50.0) strobe = 1'b0;
      #(150.0) strobe = 1'b1;
      #(50.0) strobe = 1'b0;
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
      if (new_pulses(mark) == 1) begin
        n = pulses;
        check(between(rise_at[n] - start, SYNC_MIN_NS, SYNC_MAX_NS),
              $sformatf("%s: OUT %0.3f ns after STROBE", name, rise_at[n] - start));
        check_conversion(name, n, line_width(0.0), SAME_NS, BY_BELOW, 1'b1, 1'b1);
      end
    end

    begin
      mark = pulses;
      to_phase(5.0);
      strobe = 1'b1;
      #(2500.0) strobe = 1'b0;
      settle("STROBE held high");
      check(new_pulses(mark) == 1, $sformatf("STROBE held high: one OUT pulse (%0d seen)", new_pulses(mark)));
    end

    single("hit in test mode", 10.0, width_ns[charge_index(10.0)], SAME_NS, BY_BELOW);

    // TEST edges while idle: no hit for the settle time after the edge
    for (int e = 0; e < 2; e++) begin
      string name;
      bit level;
      level = e == 1;
      name = $sformatf("TEST to %0d while idle", level);
      mark = pulses;
      to_phase(4.0);
      test = level;
      test_edge = $realtime;
      #(100.0) forced_hit(3.0);
      #(200.0) forced_hit(3.0);
      #(test_edge + SETTLE_NS - 5.0 - $realtime) forced_hit(3.0);
      #(test_edge + SETTLE_NS + 100.0 - $realtime);
      check(channel.calen === level && calen_changes > 0 && between(last_calen - test_edge, 0.0, 100.0),
            $sformatf("%s: CALEN follows, %0.3f ns after TEST", name, last_calen - test_edge));
      check(new_pulses(mark) == 0, $sformatf("%s: no hit taken within %0.0f ns", name, SETTLE_NS));
      forced_hit(3.0);
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 1, $sformatf("%s: hit taken after the settle", name));
      if (new_pulses(mark) == 1) check_conversion(name, pulses, line_width(0.0), SAME_NS, BY_BELOW, 1'b0, 1'b1);
    end

    // TEST edges inside a conversion: in the gate, once armed and in the reset of Cint
    for (int e = 0; e < 4; e++) begin
      string name;
      int k;
      int changes;
      string where;
      bit level;
      k = charge_index(10.0);
      level = e % 2 == 1;
      if (e == 1) where = "once armed";
      else if (e == 2) where = "in the reset";
      else where = "in the gate";
      name = $sformatf("TEST to %0d %s", level, where);
      mark = pulses;
      changes = calen_changes;
      to_phase(3.0);
      start = $realtime;
      hit(10.0);
      if (e == 0 || e == 3) #(200.0) test = level;
      else if (e == 1) #(latency_ns[k] + ARM_MAX_NS + 20.0) test = level;
      else begin
        wait (out === 1'b1);
        wait (out === 1'b0);
        #(SYNC_MAX_NS + 20.0) test = level;
      end
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
      if (new_pulses(mark) == 1) begin
        n = pulses;
        check_conversion(name, n, width_ns[k], SAME_NS, BY_BELOW, 1'b0, 1'b0);
        check(calen_changes == changes + 1 && channel.calen === level,
              $sformatf("%s: CALEN changes once, to TEST", name));
        check(last_calen >= release_fall_at[n] + RESET_NS && last_calen <= release_fall_at[n] + RESET_NS + 100.0,
              $sformatf("%s: CALEN changes %0.3f ns after the reset of Cint ends", name,
                        last_calen - release_fall_at[n] - RESET_NS));
      end
    end

    test = 1'b0;
    #(1000.0);

    // RST_N during a conversion: in the gate, once armed, in the reset of Cint, in test mode
    for (int r = 0; r < 4; r++) begin
      string name;
      int k;
      k = charge_index(10.0);
      if (r == 0) name = "RST_N in the gate";
      else if (r == 1) name = "RST_N once armed";
      else if (r == 2) name = "RST_N in the reset";
      else name = "RST_N in a STROBE conversion";
      if (r == 3) begin
        test = 1'b1;
        #(1000.0);
      end
      mark = pulses;
      to_phase(3.0);
      if (r == 3) begin
        strobe = 1'b1;
        #(50.0) strobe = 1'b0;
        #(250.0);
      end else begin
        hit(10.0);
        if (r == 0) #(200.0);
        else if (r == 1) #(latency_ns[k] + ARM_MAX_NS + 20.0);
        else begin
          wait (out === 1'b1);
          wait (out === 1'b0);
          #(SYNC_MAX_NS + 20.0);
        end
      end
      rst_n = 1'b0;
      #(0.001);
      check_low({name, ", at once"});
      for (int c = 0; c < 4; c++) begin
        @(negedge clk);
        if (c == 1) forced_hit(3.0);
        check_low({name, ", held"});
      end
      rst_n = 1'b1;
      #(0.001);
      check(out === 1'b0 && channel.release_cint === 1'b0 && channel.arm === 1'b0 && channel.calen === 1'b0,
            $sformatf("%s: outputs low and known after RST_N", name));
      check(new_pulses(mark) == 1, $sformatf("%s: the conversion's one OUT pulse (%0d seen)", name,
                                             new_pulses(mark)));
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 1 && channel.calen === test,
            $sformatf("%s: no pulse after RST_N, CALEN back to TEST", name));
      if (r == 3) begin
        mark = pulses;
        to_phase(2.0);
        strobe = 1'b1;
        #(50.0) strobe = 1'b0;
        #(1000.0);
        settle({name, ", STROBE again"});
        check(new_pulses(mark) == 1, $sformatf("%s, STROBE again: one OUT pulse", name));
        if (new_pulses(mark) == 1)
          check_conversion({name, ", STROBE again"}, pulses, line_width(0.0), SAME_NS, BY_BELOW, 1'b1, 1'b1);
        test = 1'b0;
        #(1000.0);
      end
      single({name, ", next hit"}, 10.0, width_ns[k], SAME_NS, BY_BELOW);
    end

    // Missing clock: HIT holds OUT high, and the conversion runs once the clock is back
    begin
      string name;
      int k;
      int arms_before;
      k = charge_index(10.0);
      name = "hit with the clock stopped";
      mark = pulses;
      arms_before = arms;
      @(negedge clk) clock_on = 1'b0;
      #(100.0) hit(10.0);
      #(2000.0);
      check(new_pulses(mark) == 1 && out === 1'b1 && channel.release_cint === 1'b1,
            $sformatf("%s: OUT and RELEASE high", name));
      check(arms == arms_before && channel.arm === 1'b0, $sformatf("%s: no ARM", name));
      clock_on = 1'b1;
      @(posedge clk) edge_time = $realtime;
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 1, $sformatf("%s: one OUT pulse (%0d seen)", name, new_pulses(mark)));
      if (new_pulses(mark) == 1) begin
        n = pulses;
        check(arms_in[n] == 1 && near(arm_at[n] - edge_time, ARM_MIN_NS, EXACT_NS),
              $sformatf("%s: ARM %0.3f ns after the clock returns", name, arm_at[n] - edge_time));
        check(near(fall_at[n] - edge_time, BOUND_MIN_NS, EXACT_NS) && near(release_fall_at[n], fall_at[n], EXACT_NS),
              $sformatf("%s: OUT and RELEASE fall %0.3f ns after the clock returns", name, fall_at[n] - edge_time));
        check(near(ready_at[n] - release_fall_at[n], RESET_NS, EXACT_NS), $sformatf("%s: ready after the reset", name));
      end
      single({name, ", next hit"}, 10.0, width_ns[k], SAME_NS, BY_BELOW);
    end

    // Overload: bound, then a 2 pC hit 1.0 us after the overload hit
    for (int o = 0; o < 2; o++) begin
      string name;
      real charge;
      int k;
      charge = o == 0 ? 1000.0 : 200.0;
      k = charge_index(2.0);
      name = $sformatf("%0.0f pC", charge);
      mark = pulses;
      to_phase(o == 0 ? 3.0 : 8.0);
      start = $realtime;
      hit(charge);
      #(1000.0) hit(2.0);
      #(1000.0);
      settle(name);
      check(new_pulses(mark) == 2, $sformatf("%s: two OUT pulses (%0d seen)", name, new_pulses(mark)));
      if (new_pulses(mark) == 2) begin
        check_conversion(name, pulses - 1, 0.0, 0.0, BY_BOUND, 1'b0, 1'b1);
        check_conversion({name, ", 2 pC 1.0 us later"}, pulses, width_ns[k], SAME_NS, BY_BELOW, 1'b0, 1'b1);
      end
    end

    // Every pulse has its RELEASE, and ARM is missing only where RST_N came inside the gate
    check(releases == pulses && arms == pulses - 2,
          $sformatf("%0d OUT pulses, %0d RELEASE, %0d ARM", pulses, releases, arms));
    check_low("at the end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
