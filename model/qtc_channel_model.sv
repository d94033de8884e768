`timescale 1ns / 1ps

// Real-number model of one ibaqt channel, with the sequencer as built inside it. The anode
// current reaches the LNA through the 50 ohm input, and the LNA's one-pole response drives the
// discriminator and the Sallen-Key filter, whose output the V/I turns into current on Cint
// against the discharge. Both comparators are level tests with their offsets and delays. While
// the front end moves we solve it on a 0.1 ns step (2 ns in the filter's tail), and at rest Cint
// follows a line or an exponential, which is solved exactly between events.
module qtc_channel_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic strobe,
    input  real  i_in,
    input  real  v_cal,
    output logic out
);

  localparam real PI = 3.14159265358979;

  // Steps while the input moves and for a while after it, then through the filter's tail
  localparam real STEP_NS = 0.1;
  localparam real FINE_NS = 20.0;
  localparam real TAIL_STEP_NS = 2.0;
  localparam real NEVER_NS = 1.0e9;

  // Front end at rest below this, in volts; what is left of the filter's charge is then put
  // onto Cint at once.
  localparam real REST_V = 1.0e-6;

  // Parameters, from the block benches through plusargs; the defaults are the design's values
  function real setting(input string name, input real nominal);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return nominal;
  endfunction

  real vdd, vmid_v;
  real rin_ohm, lna_gain, lna_pole_mhz, lna_base_mv, lna_top_v;
  real lpf_fc_mhz, lpf_q, lpf_gain, lpf_offset_mv;
  real vth_mv, disc_offset_mv, disc_delay_ns;
  real gm_ms, gm2_ms_per_v, gm_cint_per_v, gm_at_v, vi_max_ua, vi_min_ua;
  real cint_pf, idis_ua, idis_slope_us, idis_at_v, vstart_v, vref_v, cint_top_v, pedestal_fc;
  real reset_tau_ns, wcomp_delay_ns, wcomp_hyst_mv;
  real ccal_pf, cal_off_ff;

  // Coefficients in volts, amps and ns
  real transresistance, wp, w0, damping, x_top, vi_offset, gm1, gm2, i_top, i_bottom;
  real per_amp, idis0, idis_slope, disc_level_v, below_up_v, pedestal_v;
  logic configured = 1'b0;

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
    gm2_ms_per_v = setting("gm2_ms_per_v", 0.0);
    gm_cint_per_v = setting("gm_cint_per_v", 0.0);
    gm_at_v = setting("gm_at_v", 0.6);
    vi_max_ua = setting("vi_max_ua", 200.0);
    vi_min_ua = setting("vi_min_ua", -5.0);
    cint_pf = setting("cint_pf", 40.0);
    idis_ua = setting("idis_ua", 31.0);
    idis_slope_us = setting("idis_slope_us", 0.0);
    idis_at_v = setting("idis_at_v", 0.45);
    vstart_v = setting("vstart_v", 0.6);
    vref_v = setting("vref_v", 0.27);
    cint_top_v = setting("cint_top_v", vdd - 0.1);
    pedestal_fc = setting("pedestal_fc", 0.0);
    reset_tau_ns = setting("reset_tau_ns", 10.0);
    wcomp_delay_ns = setting("wcomp_delay_ns", 34.0);
    wcomp_hyst_mv = setting("wcomp_hyst_mv", 1.5);
    ccal_pf = setting("ccal_pf", 8.0);
    cal_off_ff = setting("cal_off_ff", 0.1);

    if (idis_slope_us < 0.0) $fatal(1, "idis_slope_us must not be negative");

    transresistance = rin_ohm * lna_gain;
    wp = 2.0 * PI * lna_pole_mhz * 1.0e-3;
    w0 = 2.0 * PI * lpf_fc_mhz * 1.0e-3;
    damping = w0 / lpf_q;
    x_top = lna_top_v - vmid_v - 1.0e-3 * lna_base_mv;
    vi_offset = 1.0e-3 * (lpf_gain * lna_base_mv + lpf_offset_mv);
    gm1 = 1.0e-3 * gm_ms;
    gm2 = 1.0e-3 * gm2_ms_per_v;
    i_top = 1.0e-6 * vi_max_ua;
    i_bottom = 1.0e-6 * vi_min_ua;
    per_amp = 1.0e-9 / (cint_pf * 1.0e-12);
    idis0 = 1.0e-6 * idis_ua;
    idis_slope = 1.0e-6 * idis_slope_us;
    disc_level_v = 1.0e-3 * (vth_mv + disc_offset_mv - lna_base_mv);
    below_up_v = vref_v + 1.0e-3 * wcomp_hyst_mv;
    pedestal_v = pedestal_fc * 1.0e-15 / (cint_pf * 1.0e-12);
    configured = 1'b1;
  end

  // Sequencer
  logic disc = 1'b0;
  logic below = 1'b0;
  logic release_cint, arm, calen;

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

  // State, as deviations from rest: LNA output x, filter output y and its slope z (V/ns)
  real x = 0.0;
  real y = 0.0;
  real z = 0.0;
  real v_cint;
  real u_last = 0.0;
  real cal_last, t_last, t_moved;
  logic disc_level = 1'b0;
  logic below_level = 1'b0;

  // The logic's levels over the interval being solved, latched at its start
  logic released = 1'b0;
  logic armed = 1'b0;
  logic cal_closed = 1'b0;

  // V/I: Gm with its rise, its fall with Cint's level and its clamps, on the filter output and
  // the front end's offset until ARM, then on VMID itself
  function real vi_current(input real filter_dev, input real level);
    real volts, amps;
    volts = armed ? 0.0 : filter_dev + vi_offset;
    amps = (gm1 + gm2 * volts) * volts * (1.0 + gm_cint_per_v * (level - gm_at_v));
    if (amps > i_top) return i_top;
    if (amps < i_bottom) return i_bottom;
    return amps;
  endfunction

  // Net current onto Cint, in volts per ns; the discharge grows with Cint's level
  function real cint_slope(input real filter_dev, input real level);
    return (vi_current(filter_dev, level) - idis0 - idis_slope * (level - idis_at_v)) * per_amp;
  endfunction

  // Where Cint runs to with the filter at rest, and how fast: released, it settles where the
  // discharge meets the V/I's current, with Cint over the discharge's slope; in reset, at VSTART.
  // A discharge flat against Cint's level (the design's nominal) makes the released rest a line.
  function logic rest_is_line();
    return released && idis_slope == 0.0;
  endfunction

  function real rest_level();
    if (!released) return vstart_v;
    return idis_at_v + (vi_current(0.0, v_cint) - idis0) / idis_slope;
  endfunction

  function real rest_tau_ns();
    if (!released) return reset_tau_ns;
    return 1.0 / (idis_slope * per_amp);
  endfunction

  function logic front_at_rest();
    return i_in == 0.0 && v_cal == cal_last && x < REST_V && x > -REST_V && y < REST_V && y > -REST_V
        && z < REST_V * w0 && z > -REST_V * w0;
  endfunction

  // Time to the next crossing of the width comparator with the filter at rest
  function real next_crossing();
    real level, target, slope;
    level = below_level ? below_up_v : vref_v;
    if (rest_is_line()) begin
      slope = cint_slope(0.0, v_cint);
      if (slope == 0.0 || (level - v_cint) / slope <= 0.0) return NEVER_NS;
      return (level - v_cint) / slope + 1.0e-3;
    end
    target = rest_level();
    if ((level - target) * (v_cint - target) <= 0.0 || (level - target) / (v_cint - target) >= 1.0) return NEVER_NS;
    return rest_tau_ns() * $ln((v_cint - target) / (level - target)) + 1.0e-3;
  endfunction

  // Discriminator: LNA output against VTH, a transport delay after the crossing
  task judge_disc(input real x_before, input real h);
    if ((x > disc_level_v) != disc_level) begin
      disc_level = x > disc_level_v;
      disc <= #(disc_delay_ns - h * (x - disc_level_v) / (x - x_before)) disc_level;
    end
  endtask

  // Width comparator: Cint against VREF, with hysteresis above it
  task judge_below(input real v_before, input real h);
    real level;
    level = below_level ? below_up_v : vref_v;
    if ((v_cint < level) != below_level) begin
      below_level = v_cint < level;
      below <= #(wcomp_delay_ns - h * (v_cint - level) / (v_cint - v_before)) below_level;
    end
  endtask

  // Cint over h ns with the filter at rest
  task cint_at_rest(input real h);
    real target;
    if (rest_is_line()) v_cint = v_cint + cint_slope(0.0, v_cint) * h;
    else begin
      target = rest_level();
      v_cint = target + (v_cint - target) * $exp(-h / rest_tau_ns());
    end
    if (v_cint > cint_top_v) v_cint = cint_top_v;
    if (v_cint < 0.0) v_cint = 0.0;
  endtask

  // One step of h ns with the front end moving (Heun). Anode and CAL currents are drawn out of
  // IN; the LNA inverts, so its output rises with them.
  task front_step(input real h);
    real u, dx1, dy1, dz1, x1, y1, z1, dx2, dy2, dz2, slope_before, slope_after;
    u = transresistance * (i_in - (cal_closed ? ccal_pf * 1.0e-12 : cal_off_ff * 1.0e-15)
                           * (v_cal - cal_last) / (h * 1.0e-9));

    dx1 = wp * (u_last - x);
    dy1 = z;
    dz1 = w0 * w0 * (lpf_gain * x - y) - damping * z;
    x1 = x + h * dx1;
    y1 = y + h * dy1;
    z1 = z + h * dz1;
    dx2 = wp * (u - x1);
    dy2 = z1;
    dz2 = w0 * w0 * (lpf_gain * x1 - y1) - damping * z1;

    slope_before = cint_slope(y, v_cint);
    x = x + 0.5 * h * (dx1 + dx2);
    y = y + 0.5 * h * (dy1 + dy2);
    z = z + 0.5 * h * (dz1 + dz2);
    if (x > x_top) x = x_top;
    u_last = u;

    if (released) begin
      slope_after = cint_slope(y, v_cint + h * slope_before);
      v_cint = v_cint + 0.5 * h * (slope_before + slope_after);
    end else v_cint = vstart_v + (v_cint - vstart_v) * $exp(-h / reset_tau_ns);
    if (v_cint > cint_top_v) v_cint = cint_top_v;
    if (v_cint < 0.0) v_cint = 0.0;
  endtask

  // What the filter still holds goes onto Cint once it comes to rest
  task settle_front();
    if (released && !armed) v_cint = v_cint + gm1 * ((z + damping * y) / (w0 * w0) + lpf_gain * x / wp) * per_amp;
    x = 0.0;
    y = 0.0;
    z = 0.0;
    u_last = 0.0;
  endtask

  // Solver
  logic resting;
  real x_before, v_before, h;

  initial begin
    wait (configured);
    v_cint = vstart_v;
    cal_last = v_cal;
    t_last = $realtime;
    t_moved = -NEVER_NS;

    forever begin
      resting = front_at_rest();
      if (resting) begin
        if (x != 0.0 || y != 0.0 || z != 0.0) settle_front();
        fork
          @(i_in, v_cal, release_cint, arm, calen);
          #(next_crossing());
        join_any
        disable fork;
      end else if ($realtime - t_moved < FINE_NS) #(STEP_NS);
      else #(TAIL_STEP_NS);

      // A change of input that ends a rest is taken up by the next step, not this one.
      h = $realtime - t_last;
      t_last = $realtime;
      x_before = x;
      v_before = v_cint;
      if (h > 0.0) begin
        if (resting) cint_at_rest(h);
        else begin
          if (i_in != 0.0 || v_cal != cal_last) t_moved = $realtime;
          front_step(h);
          cal_last = v_cal;
        end
        judge_disc(x_before, h);
        judge_below(v_before, h);
      end

      // the reset's charge at the release is the pedestal
      if (release_cint && !released) v_cint = v_cint + pedestal_v;
      released = release_cint;
      armed = arm;
      cal_closed = calen;
    end
  end

endmodule
