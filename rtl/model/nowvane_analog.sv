// Real-valued model of the Nowvane analog macro, sampled at the FVC rate as model/loop.py.
`timescale 1ns/1fs

module nowvane_analog #(
  parameter        CORNER      = "tt",    // tt, ss or ff; +nowvane_corner=NAME overrides it
  parameter real   TEMP_C      = 27.0,    // die temperature at time 0
  parameter bit    JITTER      = 1'b0,    // white period jitter at the corner's estimate
  parameter int    JITTER_SEED = 1
) (
  input  logic        EN_VI,
  input  logic        EN_AMP,
  input  logic        PRESET,
  input  logic        HOLD,
  input  logic        EN_RING,
  input  logic        EN_OUT,
  input  logic [1:0]  BAND,
  input  logic [15:0] RNC,
  input  logic [15:0] RNF,
  input  logic [6:0]  CS,
  input  logic [4:0]  RP,
  output logic        CLK_OUT,
  output logic        CLK_DIV
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;   // V/K
  localparam real SLOPE_N          = 1.3;           // weak-inversion slope of the OTA pair
  localparam int  MAX_POINTS       = 8;
  localparam int  CURVE_POINTS     = 256;
  localparam int  GAIN_CURVE       = 4;             // curves 0 to 3 are the ring's bands
  localparam real SAMPLE_DELAY_NS  = 1.0;

  // ENVIRONMENT
  // A bench may move both during a run (dut.analog.temp_c = 85.0).
  real temp_c = TEMP_C;
  real vdd_v;

  // PARAMETER SET (nowvane_params.svh)
  real vdd_nominal, ring_vdd, c_f, a_pole, sample_phase, delay, pre_kick_v, vi_startup_s;
  real div_min_hz, stopped_step_s, jitter_rms_s;
  real temp_min_c, temp_max_c, vdd_min_v, vdd_max_v;
  int  n_div;
  bit  ring_dead;
  real gm_poly [0:2];
  real isat_a;                                      // 0 where I_sat follows from G_m
  int  gain_points;
  real gain_vcntrl [0:MAX_POINTS-1];
  real gain_poly [0:MAX_POINTS-1][0:2];
  real vbench_poly [0:2];
  real r0_poly [0:2];
  real r1_poly [0:2];
  real r2_poly [0:2];
  real cs_base, t_ref, supply_per_v, tc_scale, cs_scale;
  real rp_gain [0:31];
  int  droop_points;
  real droop_temps [0:MAX_POINTS-1];
  real droop_rate [0:MAX_POINTS-1];
  bit  has_wake;
  int  wake_points;
  real wake_temps [0:MAX_POINTS-1];
  real stop_kick_v [0:MAX_POINTS-1];
  real drift_v_per_s [0:MAX_POINTS-1];
  real restart_step_v [0:MAX_POINTS-1];
  int  ring_levels;
  real ring_vcntrl [0:MAX_POINTS-1];
  real ring_poly [0:3][0:MAX_POINTS-1][0:2];
  real ring_temp_lo [0:3][0:MAX_POINTS-1];
  real ring_temp_hi [0:3][0:MAX_POINTS-1];

  `include "nowvane_params.svh"

  // INPUTS AS THE MODEL LAST TOOK THEM
  bit  en_vi, en_amp, preset, hold, en_ring;
  int  band = 0;
  int  rn   = 128;
  int  cs   = 64;
  int  rp   = 16;
  bit  vi_on_seen;
  real t_vi_on;

  // LOOP STATE
  real vcntrl_v = 0.0;
  real v_e      = 0.0;
  real v_prev   = 0.0;
  real f_ring_hz = 0.0;
  real f_div_hz  = 0.0;
  real f_bal_hz;
  bit  ring_was_running;

  // AT THE PRESENT TEMPERATURE
  real temp_applied, vdd_applied;
  real gm, i_sat, v_bench, droop, stop_kick, drift, restart_step;

  // CURVES
  // A monotone cubic through the points, tabulated and linear beyond the outer points.
  real curve_x [0:MAX_POINTS-1];
  real curve_y [0:MAX_POINTS-1];
  real curve_table [0:4][0:CURVE_POINTS-1];
  real curve_lo [0:4];
  real curve_hi [0:4];
  real curve_step [0:4];
  real curve_slope_lo [0:4];
  real curve_slope_hi [0:4];
  bit  curve_ok [0:4];

  function automatic real quadratic_at(real c2, real c1, real c0, real x);
    return (c2 * x + c1) * x + c0;
  endfunction

  function automatic real sign(real x);
    return (x > 0.0) ? 1.0 : ((x < 0.0) ? -1.0 : 0.0);
  endfunction

  function automatic real pchip_end(real h0, real h1, real m0, real m1);
    real d;
    d = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1);
    if (sign(d) != sign(m0))
      d = 0.0;
    else if (sign(m0) != sign(m1) && (d < 0.0 ? -d : d) > 3.0 * (m0 < 0.0 ? -m0 : m0))
      d = 3.0 * m0;
    return d;
  endfunction

  task automatic build_curve(input int which, input int n);
    real h [0:MAX_POINTS-1];
    real m [0:MAX_POINTS-1];
    real d [0:MAX_POINTS-1];
    real x, t, w1, w2;
    int  k;

    curve_ok[which] = (n >= 2);
    if (n < 2)
      return;

    // slopes as scipy's PchipInterpolator takes them
    for (int i = 0; i < n - 1; i++) begin
      h[i] = curve_x[i + 1] - curve_x[i];
      m[i] = (curve_y[i + 1] - curve_y[i]) / h[i];
    end
    if (n == 2) begin
      d[0] = m[0];
      d[1] = m[0];
    end else begin
      for (int i = 1; i < n - 1; i++) begin
        if (sign(m[i]) != sign(m[i - 1]) || m[i] == 0.0 || m[i - 1] == 0.0)
          d[i] = 0.0;
        else begin
          w1 = 2.0 * h[i] + h[i - 1];
          w2 = h[i] + 2.0 * h[i - 1];
          d[i] = (w1 + w2) / (w1 / m[i - 1] + w2 / m[i]);
        end
      end
      d[0]     = pchip_end(h[0], h[1], m[0], m[1]);
      d[n - 1] = pchip_end(h[n - 2], h[n - 3], m[n - 2], m[n - 3]);
    end

    // table
    curve_lo[which]       = curve_x[0];
    curve_hi[which]       = curve_x[n - 1];
    curve_step[which]     = (curve_x[n - 1] - curve_x[0]) / (CURVE_POINTS - 1);
    curve_slope_lo[which] = d[0];
    curve_slope_hi[which] = d[n - 1];
    k = 0;
    for (int i = 0; i < CURVE_POINTS; i++) begin
      x = (i == CURVE_POINTS - 1) ? curve_x[n - 1] : curve_x[0] + i * curve_step[which];
      while (k < n - 2 && x > curve_x[k + 1])
        k++;
      t = (x - curve_x[k]) / h[k];
      curve_table[which][i] = (2.0 * t * t * t - 3.0 * t * t + 1.0) * curve_y[k]
                            + (t * t * t - 2.0 * t * t + t) * h[k] * d[k]
                            + (-2.0 * t * t * t + 3.0 * t * t) * curve_y[k + 1]
                            + (t * t * t - t * t) * h[k] * d[k + 1];
    end
  endtask

  function automatic real curve_at(int which, real x);
    real u;
    int  k;
    if (!curve_ok[which])
      $fatal(1, "nowvane_analog: curve %0d has fewer than two points at %.1f C", which, temp_c);
    if (x <= curve_lo[which])
      return curve_table[which][0] + curve_slope_lo[which] * (x - curve_lo[which]);
    if (x >= curve_hi[which])
      return curve_table[which][CURVE_POINTS - 1] + curve_slope_hi[which] * (x - curve_hi[which]);
    u = (x - curve_lo[which]) / curve_step[which];
    k = $rtoi(u);
    return curve_table[which][k] + (u - k) * (curve_table[which][k + 1] - curve_table[which][k]);
  endfunction

  // TABLES IN TEMPERATURE
  // np.interp: linear between the points, held beyond them
  localparam int DROOP = 0, LOG_DROOP = 1, STOP_KICK = 2, DRIFT = 3, RESTART = 4;

  function automatic real table_x(int which, int k);
    return (which <= LOG_DROOP) ? droop_temps[k] : wake_temps[k];
  endfunction

  function automatic real table_y(int which, int k);
    real rate;
    case (which)
      DROOP:     return droop_rate[k];
      LOG_DROOP: begin
        rate = droop_rate[k] < 0.0 ? -droop_rate[k] : droop_rate[k];
        return $ln(rate > 1e-9 ? rate : 1e-9);
      end
      STOP_KICK: return stop_kick_v[k];
      DRIFT:     return drift_v_per_s[k];
      default:   return restart_step_v[k];
    endcase
  endfunction

  function automatic real interp_temp(int which, real t);
    int n;
    n = (which <= LOG_DROOP) ? droop_points : wake_points;
    if (t <= table_x(which, 0))
      return table_y(which, 0);
    for (int k = 1; k < n; k++)
      if (t <= table_x(which, k))
        return table_y(which, k - 1) + (t - table_x(which, k - 1)) * (table_y(which, k) - table_y(which, k - 1))
               / (table_x(which, k) - table_x(which, k - 1));
    return table_y(which, n - 1);
  endfunction

  // SETTINGS
  task automatic check_environment();
    if (temp_c < temp_min_c || temp_c > temp_max_c)
      $fatal(1, "nowvane_analog: temperature %.2f C outside the model's %.0f to %.0f C", temp_c, temp_min_c,
             temp_max_c);
    if (vdd_v < vdd_min_v || vdd_v > vdd_max_v)
      $fatal(1, "nowvane_analog: supply %.4f V outside the model's %.2f to %.2f V", vdd_v, vdd_min_v, vdd_max_v);
  endtask

  task automatic set_temperature();
    real u_t;
    int  n;

    check_environment();
    temp_applied = temp_c;
    vdd_applied  = vdd_v;

    // OTA
    // G_m is a line in temperature, I_sat = 2*n*U_T*G_m unless measured
    gm  = quadratic_at(gm_poly[0], gm_poly[1], gm_poly[2], temp_c);
    u_t = BOLTZMANN_OVER_Q * (temp_c + 273.15);
    i_sat = (isat_a != 0.0) ? isat_a : gm * 2.0 * SLOPE_N * u_t;
    for (int k = 0; k < gain_points; k++) begin
      curve_x[k] = gain_vcntrl[k];
      curve_y[k] = quadratic_at(gain_poly[k][0], gain_poly[k][1], gain_poly[k][2], temp_c);
    end
    build_curve(GAIN_CURVE, gain_points);
    v_bench = quadratic_at(vbench_poly[0], vbench_poly[1], vbench_poly[2], temp_c);

    // standby droop and wake
    droop = $exp(interp_temp(LOG_DROOP, temp_c));
    if (interp_temp(DROOP, temp_c) < 0.0)
      droop = -droop;
    if (has_wake) begin
      stop_kick    = interp_temp(STOP_KICK, temp_c);
      drift        = interp_temp(DRIFT, temp_c);
      restart_step = interp_temp(RESTART, temp_c);
    end

    // ring, each band
    for (int b = 0; b < 4; b++) begin
      n = 0;
      for (int k = 0; k < ring_levels; k++)
        if (temp_c >= ring_temp_lo[b][k] && temp_c <= ring_temp_hi[b][k]) begin
          curve_x[n] = ring_vcntrl[k];
          curve_y[n] = quadratic_at(ring_poly[b][k][0], ring_poly[b][k][1], ring_poly[b][k][2], temp_c);
          n++;
        end
      build_curve(b, n);
    end
    update_balance();
  endtask

  // BLOCKS
  // 1/F_bal = (cs_base + cs)*(r0(T) + r1(T)*beta + r2(T)*beta^2)/rp_gain[rp], beta = rn/256
  task automatic update_balance();
    real r0, r1, r2, r0_ref, c, beta;
    r0 = quadratic_at(r0_poly[0], r0_poly[1], r0_poly[2], temp_c);
    r1 = quadratic_at(r1_poly[0], r1_poly[1], r1_poly[2], temp_c);
    r2 = quadratic_at(r2_poly[0], r2_poly[1], r2_poly[2], temp_c);
    if (tc_scale != 1.0) begin
      r0_ref = quadratic_at(r0_poly[0], r0_poly[1], r0_poly[2], t_ref);
      r0 = r0_ref + tc_scale * (r0 - r0_ref);
    end
    c    = (cs_base + cs) * cs_scale;
    beta = rn / 256.0;
    f_bal_hz = 1.0 / (c * (r0 + r1 * beta + r2 * beta * beta)) * rp_gain[rp];
    f_bal_hz = f_bal_hz * (1.0 + supply_per_v * (vdd_v - vdd_nominal));
  endtask

  // The pass PMOS sees VDD - V_CNTRL, so the curve moves with the supply.
  function automatic real f_ring(real vcntrl);
    real f;
    f = curve_at(band, vcntrl - (vdd_v - ring_vdd));
    return (f > 0.0) ? f : 0.0;
  endfunction

  function automatic real v_ref();
    return en_vi ? vdd_v / 2.0 : 0.0;
  endfunction

  function automatic bit vi_ready(real now_s);
    return en_vi && vi_on_seen && now_s >= t_vi_on + vi_startup_s;
  endfunction

  // I = I_sat*tanh(G_m*V_x/I_sat), V_x = V_in - (V_CNTRL - V_bench)/A
  function automatic real i_ota(real v_in, real vcntrl, real now_s);
    real gain_db, v_x;
    if (!(en_amp && vi_ready(now_s)))
      return 0.0;
    gain_db = curve_at(GAIN_CURVE, vcntrl);
    v_x = v_in - (vcntrl - v_bench) / (10.0 ** ((gain_db > 0.0 ? gain_db : 0.0) / 20.0));
    return i_sat * $tanh(gm * v_x / i_sat);
  endfunction

  function automatic real clamp_vdd(real v);
    return (v < 0.0) ? 0.0 : ((v > vdd_v) ? vdd_v : v);
  endfunction

  function automatic bit ring_runs();
    return en_ring && !ring_dead;
  endfunction

  function automatic bit integrating();
    return en_amp && !preset && !hold;
  endfunction

  // INPUT CHANGES
  // The ring's pass PMOS moves charge on C_F as it stops under HOLD and as it restarts.
  task automatic take_inputs(input real now_s);
    bit ring_before, floated_before;
    int coarse, fine;

    if (EN_VI === 1'b1 && !en_vi) begin
      t_vi_on    = now_s;
      vi_on_seen = 1'b1;
    end
    ring_before    = en_ring;
    floated_before = hold && !preset;
    en_vi   = (EN_VI === 1'b1);
    en_amp  = (EN_AMP === 1'b1);
    preset  = (PRESET === 1'b1);
    hold    = (HOLD === 1'b1);
    en_ring = (EN_RING === 1'b1);
    if (!en_vi)
      vi_on_seen = 1'b0;

    // codes
    coarse = -1;
    fine   = -1;
    for (int i = 0; i < 16; i++) begin
      if (RNC === (16'd1 << i))
        coarse = i;
      if (RNF === (16'd1 << i))
        fine = i;
    end
    if (en_vi && (coarse < 0 || fine < 0))
      $fatal(1, "nowvane_analog: RNC %b or RNF %b not one-hot with EN_VI high", RNC, RNF);
    if (en_vi && ((^{BAND, CS, RP}) === 1'bx))
      $fatal(1, "nowvane_analog: BAND %b, CS %b or RP %b unknown with EN_VI high", BAND, CS, RP);
    if (coarse >= 0 && fine >= 0)
      rn = 16 * coarse + fine;
    if (!((^{BAND, CS, RP}) === 1'bx)) begin
      band = BAND;
      cs   = CS;
      rp   = RP;
    end

    if (has_wake && !preset) begin
      if (ring_before && !en_ring && hold)
        vcntrl_v = clamp_vdd(vcntrl_v + stop_kick);
      else if (!ring_before && en_ring && floated_before)
        vcntrl_v = clamp_vdd(vcntrl_v + restart_step);
    end
    update_balance();
  endtask

  // STEPS
  // V_CNTRL tied by PRESET, else drifting on C_F, while the OTA does not integrate
  task automatic drive_fixed(input real dt);
    real rate;
    if (preset)
      vcntrl_v = v_ref();
    else if (hold || !en_amp) begin
      if (!has_wake)
        rate = droop;
      else
        rate = ring_runs() ? 0.0 : drift;   // the ring's last cycle under HOLD is part of the stop kick
      vcntrl_v = clamp_vdd(vcntrl_v + rate * dt);
    end
  endtask

  task automatic step_stopped(input real dt, input real now_s);
    bit ring;
    ring = ring_runs();

    // PRE holds V_e at V_REF while the ring is off, but not while it runs too slowly to divide
    if (!ring) begin
      v_e = v_ref();
      ring_was_running = 1'b0;
    end
    if (integrating())
      vcntrl_v = clamp_vdd(vcntrl_v + dt / c_f * i_ota(v_ref() - v_e, vcntrl_v, now_s));
    else
      drive_fixed(dt);
    f_ring_hz = ring ? f_ring(vcntrl_v) : 0.0;
    f_div_hz  = 0.0;
    v_prev    = vcntrl_v;
  endtask

  // One FVC period: V_e[n+1] = a*V_e[n] + (1 - a)*V_REF*F_bal/F[n],
  // V_CNTRL[n+1] = V_CNTRL[n] + (T/C_F)*(phase*I_old + (1 - phase)*I_new)
  task automatic step_running(input real f_start, input real now_s, output real period);
    real kick, v_now, i_old, i_new, v_next, v_seen, f, i_fvc, v_e_new;
    bit  integrate;

    // The first sample after PRE releases V_e reads low by the kick.
    kick = 0.0;
    if (!ring_was_running) begin
      v_e              = v_ref();
      v_prev           = vcntrl_v;
      ring_was_running = 1'b1;
      kick             = pre_kick_v;
    end

    // ramp on the old sample
    v_now     = vcntrl_v;
    period    = n_div / f_start;
    integrate = integrating();
    i_old     = integrate ? i_ota(v_ref() - v_e, v_now, now_s) : 0.0;
    v_next    = integrate ? v_now + period / c_f * i_old : v_now;

    // V_CNTRL seen by the ring
    if (delay <= 0.0)
      v_seen = v_now - delay * (v_next - v_now);
    else
      v_seen = v_now - delay * (v_now - v_prev);
    f = f_ring(v_seen);
    if (f < div_min_hz)
      f = f_start;
    period = n_div / f;

    i_fvc   = vi_ready(now_s) ? 1.0 : 0.0;
    v_e_new = a_pole * v_e + (1.0 - a_pole) * v_ref() * i_fvc * f_bal_hz / f - kick;
    if (v_e_new < 0.0)
      v_e_new = 0.0;

    if (integrate) begin
      i_new    = i_ota(v_ref() - v_e_new, v_now, now_s);
      vcntrl_v = clamp_vdd(v_now + period / c_f * (sample_phase * i_old + (1.0 - sample_phase) * i_new));
    end else
      drive_fixed(period);

    v_prev    = v_now;
    v_e       = v_e_new;
    f_ring_hz = f;
    f_div_hz  = f / n_div;
  endtask

  // TRACE
  // +nowvane_trace=FILE writes a line a step: time (us), ring frequency (Hz), V_CNTRL (V),
  // temperature, EN_VI, EN_AMP, PRESET, HOLD, EN_RING, EN_OUT, band, R_N, C_S and R_P.
  int trace_file = 0;

  task automatic trace_step(input real now_s);
    if (trace_file != 0)
      $fwrite(trace_file, "%.4f %.6e %.6f %.2f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", now_s * 1e6, f_ring_hz,
              vcntrl_v, temp_c, en_vi, en_amp, preset, hold, en_ring, EN_OUT === 1'b1, band, rn, cs, rp);
  endtask

  // LOOP
  // Inputs and temperature are taken at the start of each step. With the ring and the OTA both
  // idle, V_CNTRL moves at a fixed rate, so the model sleeps until an input or the environment
  // changes and then takes the whole interval in one step.
  initial begin : loop
    string corner, trace_path;
    real   now_s, t_idle, f, period;

    corner = CORNER;
    if ($value$plusargs("nowvane_corner=%s", corner))
      $display("nowvane_analog: corner %s from the plusarg", corner);
    if ($value$plusargs("nowvane_trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "nowvane_analog: cannot open %s", trace_path);
    end
    load_corner(corner);
    vdd_v   = vdd_nominal;
    CLK_DIV = 1'b0;
    set_temperature();

    forever begin
      now_s = $realtime * 1e-9;
      take_inputs(now_s);
      if (temp_c != temp_applied || vdd_v != vdd_applied)
        set_temperature();

      f = ring_runs() ? f_ring(vcntrl_v) : 0.0;
      if (ring_runs() && f >= div_min_hz) begin
        step_running(f, now_s, period);
        trace_step(now_s);
        CLK_DIV = 1'b1;
        #(0.5e9 * period);
        CLK_DIV = 1'b0;
        #(0.5e9 * period);
      end else if (!ring_runs() && !integrating()) begin
        f_ring_hz = 0.0;
        f_div_hz  = 0.0;
        t_idle    = now_s;
        trace_step(now_s);
        @(EN_VI, EN_AMP, PRESET, HOLD, EN_RING, BAND, RNC, RNF, CS, RP, temp_c, vdd_v);
        // Let every output of the clk_ref edge settle before they are taken.
        #(SAMPLE_DELAY_NS);
        step_stopped($realtime * 1e-9 - t_idle, t_idle);
      end else begin
        step_stopped(stopped_step_s, now_s);
        trace_step(now_s);
        #(1e9 * stopped_step_s);
      end
    end
  end

  // OUTPUT GATE
  // Two flops on the ring's falling edge, the second one's slave the gating latch, so CLK_OUT
  // passes whole ring pulses only. Ring edges are made only while the gate can pass them.
  logic sync_first = 1'b0;
  logic gate_open  = 1'b0;
  int   jitter_seed = JITTER_SEED;

  initial CLK_OUT = 1'b0;

  always begin : ring_edges
    real ring_period;
    wait ((EN_OUT === 1'b1 || sync_first || gate_open) && f_ring_hz > 0.0);
    ring_period = 1.0 / f_ring_hz;
    if (JITTER)
      ring_period = ring_period + jitter_rms_s * $dist_normal(jitter_seed, 0, 1000000) * 1e-6;
    CLK_OUT = gate_open;
    #(0.5e9 * ring_period);
    CLK_OUT    = 1'b0;
    gate_open  = sync_first;
    sync_first = (EN_OUT === 1'b1);
    #(0.5e9 * ring_period);
  end

  // A slow clear shuts the gate once EN_OUT has been low for 0.2 to 0.5 us, so a ring that starts
  // before EN_OUT passes no pulse; the model takes 0.35 us.
  always @(negedge EN_OUT) begin
    #350;
    if (EN_OUT !== 1'b1) begin
      sync_first = 1'b0;
      gate_open  = 1'b0;
    end
  end

endmodule
