`timescale 1ns / 1ps

// Real-number model of one ibaqt channel, with the sequencer as built inside it. The anode
// current reaches the LNA through the 50 ohm input, and the LNA's one-pole response drives the
// discriminator and the Sallen-Key filter, whose output the V/I turns into current on Cint
// against the constant discharge. Both comparators are level tests with their offsets and
// delays. While the front end moves it is solved on a 0.1 ns step, and at rest Cint moves on
// a straight line (released) or an exponential (reset), which is solved exactly between events.
module qtc_channel_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic strobe,
    input  real  i_in,
    input  real  v_cal,
    output logic out
);

  localparam real STEP_NS = 0.1;
  localparam real NEVER_NS = 1.0e9;

  // Front end at rest below this, in volts; what is left of the filter's charge is then put
  // onto Cint at once.
  localparam real REST_V = 1.0e-6;

  // State, as deviations from rest: LNA output x, filter output y and its slope z (V/ns)
  real x, y, z, v_cint;
  real u_last, cal_last, t_last;
  logic disc_level, below_level;

  // Parameters, from the block benches through plusargs; the defaults are the design's values
  function automatic real setting(input string name, input real nominal);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return nominal;
  endfunction

  real vdd, vmid_v;
  real rin_ohm, lna_gain, lna_pole_mhz, lna_base_mv, lna_top_v;
  real lpf_fc_mhz, lpf_q, lpf_gain, lpf_offset_mv;
  real vth_mv, disc_offset_mv, disc_delay_ns;
  real gm_ms, vi_max_ua, vi_min_ua;
  logic configured = 1'b0;
  real cint_pf, idis_ua, vstart_v, vref_v, cint_top_v, pedestal_fc, reset_tau_ns;
  real wcomp_delay_ns, wcomp_hyst_mv;
  real ccal_pf, cal_off_ff;

  initial begin
    vdd = setting("vdd", 1.2);
    vmid_v = setting("vmid_v", 0.35);
    rin_ohm = setting("rin_ohm", 50.0);
    lna_gain = setting("lna_gain", 2.5);
    lna_pole_mhz = setting("lna_pole_mhz", 50.0);
    lna_base_mv = setting("lna_base_mv", 0.0);
    lna_top_v = setting("lna_top_v", vdd - 0.1);
    lpf_fc_mhz = setting("lpf_fc_mhz", 6.0);
    lpf_q = setting("lpf_q", 0.58);
    lpf_gain = setting("lpf_gain", 1.0);
    lpf_offset_mv = setting("lpf_offset_mv", 0.0);
    vth_mv = setting("vth_mv", 1.5);
    disc_offset_mv = setting("disc_offset_mv", 0.0);
    disc_delay_ns = setting("disc_delay_ns", 4.0);
    gm_ms = setting("gm_ms", 1.0);
    vi_max_ua = setting("vi_max_ua", 200.0);
    vi_min_ua = setting("vi_min_ua", -5.0);
    cint_pf = setting("cint_pf", 40.0);
    idis_ua = setting("idis_ua", 31.0);
    vstart_v = setting("vstart_v", 0.6);
    vref_v = setting("vref_v", 0.27);
    cint_top_v = setting("cint_top_v", vdd - 0.1);
    pedestal_fc = setting("pedestal_fc", 0.0);
    reset_tau_ns = setting("reset_tau_ns", 10.0);
    wcomp_delay_ns = setting("wcomp_delay_ns", 34.0);
    wcomp_hyst_mv = setting("wcomp_hyst_mv", 1.5);
    ccal_pf = setting("ccal_pf", 8.0);
    cal_off_ff = setting("cal_off_ff", 0.1);
    v_cint = vstart_v;
    configured = 1'b1;
  end

  // Sequencer
  logic disc, below, release_cint, arm, calen;

  qtc_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .disc(disc),
      .below(below),
      .test(test),
      .strobe(strobe),
      .out(out),
      .release_cint(release_cint),
      .arm(arm),
      .calen(calen)
  );


  // The logic's levels over the interval being solved, latched at its start
  logic released, armed, cal_closed;

  initial begin
    x = 0.0;
    y = 0.0;
    z = 0.0;
    u_last = 0.0;
    cal_last = 0.0;
    t_last = 0.0;
    disc = 1'b0;
    below = 1'b0;
    disc_level = 1'b0;
    below_level = 1'b0;
    released = 1'b0;
    armed = 1'b0;
    cal_closed = 1'b0;
  end

  // V/I input against VMID: the front end's offset and signal until ARM, then VMID itself
  function automatic real vi_current(input real filter_dev);
    real amps;
    amps = armed ? 0.0 : gm_ms * 1.0e-3 * (filter_dev + 1.0e-3 * (lpf_gain * lna_base_mv + lpf_offset_mv));
    if (amps > vi_max_ua * 1.0e-6) amps = vi_max_ua * 1.0e-6;
    if (amps < vi_min_ua * 1.0e-6) amps = vi_min_ua * 1.0e-6;
    return amps;
  endfunction

  // Net current onto Cint in volts per ns
  function automatic real cint_slope(input real filter_dev);
    return (vi_current(filter_dev) - idis_ua * 1.0e-6) / (cint_pf * 1.0e-12) * 1.0e-9;
  endfunction

  // Anode and CAL current drawn out of IN over the last step
  function automatic real input_amps(input real h);
    real coupling;
    coupling = cal_closed ? ccal_pf * 1.0e-12 : cal_off_ff * 1.0e-15;
    return i_in - coupling * (v_cal - cal_last) / (h * 1.0e-9);
  endfunction

  function automatic logic front_at_rest();
    return i_in == 0.0 && v_cal == cal_last && x < REST_V && x > -REST_V && y < REST_V && y > -REST_V
        && z * 1.0e3 / lpf_fc_mhz < REST_V && z * 1.0e3 / lpf_fc_mhz > -REST_V;
  endfunction

  // Discriminator: LNA output against VTH, a transport delay after the crossing
  task automatic judge_disc(input real x_before, input real h);
    real level;
    level = 1.0e-3 * (vth_mv + disc_offset_mv - lna_base_mv);
    if ((x > level) != disc_level) begin
      disc_level = x > level;
      disc <= #(disc_delay_ns - h * (x - level) / (x - x_before)) disc_level;
    end
  endtask

  // Width comparator: Cint against VREF, low side with hysteresis above it
  task automatic judge_below(input real v_before, input real h);
    real level;
    level = below_level ? vref_v + 1.0e-3 * wcomp_hyst_mv : vref_v;
    if ((v_cint < level) != below_level && v_cint != v_before) begin
      below_level = v_cint < level;
      below <= #(wcomp_delay_ns - h * (v_cint - level) / (v_cint - v_before)) below_level;
    end else if ((v_cint < level) != below_level) begin
      below_level = v_cint < level;
      below <= #(wcomp_delay_ns) below_level;
    end
  endtask

  // Cint over h ns with the filter at rest: a line while released, the reset's exponential
  task automatic cint_at_rest(input real h);
    real idle;
    idle = vstart_v;
    if (released) v_cint = v_cint + cint_slope(0.0) * h;
    else v_cint = idle + (v_cint - idle) * $exp(-h / reset_tau_ns);
    if (v_cint > cint_top_v) v_cint = cint_top_v;
  endtask

  // Time to the next crossing of the width comparator with the filter at rest
  function automatic real next_crossing();
    real slope, level, idle;
    idle = vstart_v;
    level = below_level ? vref_v + 1.0e-3 * wcomp_hyst_mv : vref_v;
    if (released) begin
      slope = cint_slope(0.0);
      if (slope == 0.0 || (level - v_cint) / slope <= 0.0) return NEVER_NS;
      return (level - v_cint) / slope + 1.0e-3;
    end
    if ((level - idle) * (v_cint - idle) <= 0.0 || (level - idle) / (v_cint - idle) >= 1.0) return NEVER_NS;
    return reset_tau_ns * $ln((v_cint - idle) / (level - idle)) + 1.0e-3;
  endfunction

  // One step of h ns with the front end moving (Heun)
  task automatic front_step(input real h);
    real u, wp, w0, dx1, dy1, dz1, x1, y1, z1, dx2, dy2, dz2, i_before, i_after, idle;
    u = rin_ohm * lna_gain * input_amps(h);
    wp = 2.0 * 3.14159265358979 * lna_pole_mhz * 1.0e-3;
    w0 = 2.0 * 3.14159265358979 * lpf_fc_mhz * 1.0e-3;

    dx1 = wp * (u_last - x);
    dy1 = z;
    dz1 = w0 * w0 * (lpf_gain * x - y) - w0 / lpf_q * z;
    x1 = x + h * dx1;
    y1 = y + h * dy1;
    z1 = z + h * dz1;
    dx2 = wp * (u - x1);
    dy2 = z1;
    dz2 = w0 * w0 * (lpf_gain * x1 - y1) - w0 / lpf_q * z1;

    i_before = cint_slope(y);
    x = x + 0.5 * h * (dx1 + dx2);
    y = y + 0.5 * h * (dy1 + dy2);
    z = z + 0.5 * h * (dz1 + dz2);
    if (x > lna_top_v - vmid_v - 1.0e-3 * lna_base_mv) x = lna_top_v - vmid_v - 1.0e-3 * lna_base_mv;
    i_after = cint_slope(y);
    u_last = u;

    idle = vstart_v;
    if (released) v_cint = v_cint + 0.5 * h * (i_before + i_after);
    else v_cint = idle + (v_cint - idle) * $exp(-h / reset_tau_ns);
    if (v_cint > cint_top_v) v_cint = cint_top_v;
  endtask

  // What the filter still holds goes onto Cint once it comes to rest
  task automatic settle_front();
    real w0, wp, area;
    w0 = 2.0 * 3.14159265358979 * lpf_fc_mhz * 1.0e-3;
    wp = 2.0 * 3.14159265358979 * lna_pole_mhz * 1.0e-3;
    area = (z + w0 / lpf_q * y) / (w0 * w0) + lpf_gain * x / wp;
    if (released && !armed) v_cint = v_cint + gm_ms * 1.0e-3 * area / (cint_pf * 1.0e-12) * 1.0e-9;
    x = 0.0;
    y = 0.0;
    z = 0.0;
    u_last = 0.0;
  endtask

  // Solver
  logic resting;
  logic started = 1'b0;
  real x_before, v_before, h;

  initial begin
    wait (configured);
    cal_last = v_cal;
    started = 1'b1;
  end

  always begin
    wait (started);
    resting = front_at_rest();
    if (resting) begin
      if (x != 0.0 || y != 0.0 || z != 0.0) settle_front();
      fork
        @(i_in, v_cal, release_cint, arm, calen);
        #(next_crossing());
      join_any
      disable fork;
    end else #(STEP_NS);

    // A change of input that ends a rest is taken up by the next step, not this one.
    h = $realtime - t_last;
    t_last = $realtime;
    x_before = x;
    v_before = v_cint;
    if (h > 0.0) begin
      if (resting) cint_at_rest(h);
      else begin
        front_step(h);
        cal_last = v_cal;
      end
      judge_disc(x_before, h);
      judge_below(v_before, h);
    end

    // the reset's charge at the release is the pedestal
    if (release_cint && !released) v_cint = v_cint + pedestal_fc * 1.0e-15 / (cint_pf * 1.0e-12);
    released = release_cint;
    armed = arm;
    cal_closed = calen;
  end

endmodule
