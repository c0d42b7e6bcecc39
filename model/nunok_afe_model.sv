`timescale 1ns / 1ps
// NUNOK analog core, real-number behavioural model: detector, threshold network, preamp and
// comparator, bias. Reals stay inside this module; only logic crosses its ports, so Icarus
// (-g2012) and Verilator (--binary --timing) both run it. It steps itself every DT_NS.
//
// Parameters come from the block benches at a corner (scripts/model_char.py writes them as
// `name value` lines into the run folder; +model_params=FILE reads them). Without that file the
// defaults below stand: the typical corner, from a characterisation run of the extracted
// detector, threshold and preamp with the bias and comparator as schematics (the tt run of the
// `model` bench on the detector with its ENV clamp to VSSA, 2026-12-25, rounded to four digits;
// the run folder's model_params.txt lists the same names).
//
// Ports: EN high listens (low: bias off, ENV and THR clamped to 0, CMP low); SETTLE from the
// logic shorts R_f; RF_ON is the carrier (an OOK mark); PIN_DBM the available power of the 50 ohm
// source in dBm; CMP the comparator's output.
module nunok_afe_model (
    input  logic              en,
    input  logic              settle,
    input  logic              rf_on,
    input  logic signed [7:0] pin_dbm,
    output logic              cmp
);
  localparam real DT_NS = 10.0;  // model step: below a tenth of the shortest mark (667 ns)

  // parameters (typical corner)
  // Input network: RFIN's amplitude A = G * EMF, compressed by the limiter above A_LIM:
  //   A = G E / (1 + (G E / A_LIM)^N_LIM)^(1 / N_LIM),  E = sqrt(8 * 50 ohm * P) (peak EMF).
  real g_in      = 6.377;    // V/V, loaded Q of the matched input at -40 and -35 dBm
  real a_lim_mv  = 466.4;   // mV, the limiter's knee
  real n_lim     = 3.12;     // sharpness of the limiter's knee
  // Detector: ENV's step over its rest at the end of a mark, the rectifier's junction law with
  // the ENV clamp's soft limit:
  //   S_lin = K_LAW * VT_LAW * ln I0(A / VT_LAW),  S = S_lin / (1 + (S_lin / S_MAX)^M_CLAMP)^(1 / M_CLAMP)
  real k_law     = 1.357;
  real vt_law_mv = 36.92;   // mV, the junctions' n Vt as loaded by the sink
  real s_max_mv  = 441.5;   // mV, the clamp's limit
  real m_clamp   = 2.53;
  real rest_mv   = 150.1;   // mV, ENV at rest
  // ENV's rise: first order after a delay, faster as the amplitude grows (the rectifier's charging
  // current grows exponentially with A):  tau_rise = RISE_TAU0 exp(-A / RISE_A).
  // ENV's fall: a slew of the sink current into ENV's capacitance, then an exponential tail to rest.
  real rise_td_ns  = 7.816;
  real rise_tau0_ns = 368.6;
  real rise_a_mv   = 147.4;
  real fall_sr_mv_per_ns = 0.9352;   // slew limit of the fall
  real fall_tau_ns = 333.1;
  // Bias and start-up: ENV (and V_fix with the bias) rise after EN with a delay and a time constant.
  real on_td_ns  = 42.5;
  real on_tau_ns = 8.071;
  // Threshold network: SIG = ENV - V_FIX; THR = ENV low-passed by R_f C_f (TAU_F), tracking ENV
  // through the SETTLE switch (TAU_SETTLE) while SETTLE is high. TAU_F is the time constant that
  // gives THR's rise over a 1333 ns mark on the transistors (R_f's capacitance along its length
  // makes THR's early response faster than R_f C_f alone, which the threshold bench reads).
  real vfix_mv   = 9.769;
  real tau_f_us  = 3.508;
  real tau_settle_ns = 50;
  // Preamp and comparator, referred to the preamp's input (SIG - THR): trip points with the
  // systematic offset and the hysteresis, and a delay against overdrive V_od past the trip:
  //   t_d = T0 + Q / V_od  (rise and fall each), reached by integrating V_od over time.
  real trip_up_mv = -0.2432;
  real trip_dn_mv = -0.5378;
  real t0_rise_ns = 46.13;
  real q_rise_mvns = 184;
  real t0_fall_ns = 47.2;
  real q_fall_mvns = 170.9;
  real vos_mv = 0;        // an extra input offset (a mismatch draw), 0 by default
  // Noise at the preamp's input over its band, from .noise (an estimate: ngspice's devices are
  // silent in transient): Gaussian samples, low-passed at NOISE_FC to the .noise rms.
  real noise_uv = 275.7;
  real noise_fc_mhz = 0.3054;
  integer noise_on = 1;
  longint unsigned rng = 64'd1;

  // state (volts, ns)
  real env_v, thr_v, sig_v;     // readable by benches (hierarchical names), never ports
  real bias;                    // 0..1, the bias's start-up
  real t_en;                    // time since EN rose
  real t_on;                    // time since the carrier rose
  real step_v;                  // the step S at this power
  real noise_v;
  real acc;                     // overdrive integral of the pending comparator decision
  real wait_ns;                 // T0 still to run once the integral has reached Q
  logic pending;
  logic signed [7:0] pin_seen;  // the power whose step STEP_AT holds
  real step_at;
  // Each first-order law's share of the way covered in one step, 1 - exp(-DT / tau), and the
  // noise's white sample rms, set once the parameters are read.
  real a_on, a_rise, a_fall, a_settle, a_thr, a_noise, s_noise;

  // ln I0(x): the series for small x, the asymptotic form for large x.
  function automatic real ln_i0(input real x);
    real t, s;
    integer k;
    if (x < 15.0) begin
      t = 1.0; s = 1.0;
      for (k = 1; k < 60; k++) begin
        t = t * (x / 2.0) * (x / 2.0) / (k * k);
        s = s + t;
      end
      return $ln(s);
    end
    return x - 0.5 * $ln(2.0 * 3.14159265358979 * x) + $ln(1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x));
  endfunction

  // RFIN's amplitude A (mV) at an available power p (dBm).
  function automatic real rfin_amp_mv(input real p_dbm);
    real e_mv;
    e_mv = 1000.0 * $sqrt(8.0 * 50.0 * $pow(10.0, p_dbm / 10.0) * 1.0e-3);
    return g_in * e_mv / $pow(1.0 + $pow(g_in * e_mv / a_lim_mv, n_lim), 1.0 / n_lim);
  endfunction

  // The step S (V) at an available power p (dBm).
  function automatic real env_step(input real p_dbm);
    real a_mv, s_lin;
    a_mv = rfin_amp_mv(p_dbm);
    s_lin = k_law * vt_law_mv * ln_i0(a_mv / vt_law_mv);
    return 1.0e-3 * s_lin / $pow(1.0 + $pow(s_lin / s_max_mv, m_clamp), 1.0 / m_clamp);
  endfunction

  // The model's own generator (xorshift64*), so Icarus and Verilator draw the same noise.
  function automatic real uniform01();
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller; the two draws in a fixed order, so both simulators pair them alike.
  function automatic real gauss();
    real u1, u2;
    u1 = uniform01();
    u2 = uniform01();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // parameter file
  task automatic read_params();
    string fname, name;
    integer fd, n;
    real value;
    integer seed;
    if ($value$plusargs("model_seed=%d", seed)) rng = longint'(seed) * 64'd2654435761 + 64'd1;
    if ($value$plusargs("model_noise=%d", seed)) noise_on = seed;
    if (!$value$plusargs("model_params=%s", fname)) return;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "nunok_afe_model: cannot open %s", fname);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n == 2) set_param(name, value);
      else if (n > 0) $fatal(1, "nunok_afe_model: unread line in %s", fname);
    end
    $fclose(fd);
  endtask

  task automatic set_param(input string name, input real value);
    // An if chain, not a case on strings: Icarus 13 matches every string to a case's first item.
    if (name == "g_in") g_in = value;
    else if (name == "a_lim_mv") a_lim_mv = value;
    else if (name == "n_lim") n_lim = value;
    else if (name == "k_law") k_law = value;
    else if (name == "vt_law_mv") vt_law_mv = value;
    else if (name == "s_max_mv") s_max_mv = value;
    else if (name == "m_clamp") m_clamp = value;
    else if (name == "rest_mv") rest_mv = value;
    else if (name == "rise_td_ns") rise_td_ns = value;
    else if (name == "rise_tau0_ns") rise_tau0_ns = value;
    else if (name == "rise_a_mv") rise_a_mv = value;
    else if (name == "fall_sr_mv_per_ns") fall_sr_mv_per_ns = value;
    else if (name == "fall_tau_ns") fall_tau_ns = value;
    else if (name == "on_td_ns") on_td_ns = value;
    else if (name == "on_tau_ns") on_tau_ns = value;
    else if (name == "vfix_mv") vfix_mv = value;
    else if (name == "tau_f_us") tau_f_us = value;
    else if (name == "tau_settle_ns") tau_settle_ns = value;
    else if (name == "trip_up_mv") trip_up_mv = value;
    else if (name == "trip_dn_mv") trip_dn_mv = value;
    else if (name == "t0_rise_ns") t0_rise_ns = value;
    else if (name == "q_rise_mvns") q_rise_mvns = value;
    else if (name == "t0_fall_ns") t0_fall_ns = value;
    else if (name == "q_fall_mvns") q_fall_mvns = value;
    else if (name == "vos_mv") vos_mv = value;
    else if (name == "noise_uv") noise_uv = value;
    else if (name == "noise_fc_mhz") noise_fc_mhz = value;
    else $fatal(1, "nunok_afe_model: unknown parameter %s", name);
  endtask

  // the step
  real env_target, dv_tail, dv_slew, od, trip;
  initial begin
    env_v = 0.0; thr_v = 0.0; sig_v = 0.0; bias = 0.0; t_en = 0.0; t_on = 0.0;
    noise_v = 0.0; acc = 0.0; wait_ns = 0.0; pending = 1'b0; cmp = 1'b0;
    read_params();
    a_on = 1.0 - $exp(-DT_NS / on_tau_ns);
    a_fall = 1.0 - $exp(-DT_NS / fall_tau_ns);
    a_settle = 1.0 - $exp(-DT_NS / tau_settle_ns);
    a_thr = 1.0 - $exp(-DT_NS / (1.0e3 * tau_f_us));
    a_noise = 1.0 - $exp(-DT_NS * 2.0 * 3.14159265358979 * noise_fc_mhz * 1.0e-3);
    // y += a (w - y) with white w of rms s: var(y) = s^2 a / (2 - a)
    s_noise = 1.0e-6 * noise_uv * $sqrt((2.0 - a_noise) / a_noise);
    pin_seen = 'x;
    step_at = 0.0;
    forever begin
      #(DT_NS);
      if (!en) begin
        // Power-down: the bias is off, ENV and THR are clamped to VSSA, the comparator's output low.
        env_v = 0.0; thr_v = 0.0; sig_v = 0.0; bias = 0.0; t_en = 0.0; t_on = 0.0;
        acc = 0.0; wait_ns = 0.0; pending = 1'b0; cmp = 1'b0;
      end else begin
        t_en = t_en + DT_NS;
        // Bias start-up: nothing moves for ON_TD, then a first-order rise.
        if (t_en > on_td_ns) bias = bias + (1.0 - bias) * a_on;
        // Detector: ENV's target is rest, plus the step S while the carrier is on (after RISE_TD).
        if (rf_on) t_on = t_on + DT_NS; else t_on = 0.0;
        if ($isunknown(pin_dbm)) $fatal(1, "nunok_afe_model: PIN_DBM is unknown while EN is high");
        if (pin_dbm !== pin_seen) begin
          pin_seen = pin_dbm;
          step_at = env_step(real'(pin_dbm));
          a_rise = 1.0 - $exp(-DT_NS / (rise_tau0_ns * $exp(-rfin_amp_mv(real'(pin_dbm)) / rise_a_mv)));
        end
        step_v = (rf_on && t_on > rise_td_ns) ? step_at : 0.0;
        env_target = bias * (1.0e-3 * rest_mv + step_v);
        if (env_target >= env_v) begin
          if (env_v < bias * 1.0e-3 * rest_mv)      // start-up: ENV follows the bias
            env_v = env_target;
          else
            env_v = env_v + (env_target - env_v) * a_rise;
        end else begin
          // Fall: the smaller of the exponential tail's move and the slew limit.
          dv_tail = (env_v - env_target) * a_fall;
          dv_slew = 1.0e-3 * fall_sr_mv_per_ns * DT_NS;
          env_v = env_v - ((dv_tail < dv_slew) ? dv_tail : dv_slew);
        end
        // Threshold network.
        sig_v = env_v - bias * 1.0e-3 * vfix_mv;
        if (settle) thr_v = thr_v + (env_v - thr_v) * a_settle;
        else        thr_v = thr_v + (env_v - thr_v) * a_thr;
        // Noise at the preamp's input: white samples through one pole at NOISE_FC, scaled so the
        // filtered rms is NOISE_UV.
        if (noise_on != 0 && noise_uv > 0.0) begin
          noise_v = noise_v + a_noise * (s_noise * gauss() - noise_v);
        end
        // Preamp and comparator: overdrive past the trip point, integrated until it reaches Q,
        // then T0 later the output turns; an input back across the trip point first clears it.
        od = 1.0e3 * (sig_v - thr_v + noise_v) + vos_mv;   // mV at the preamp's input
        trip = cmp ? trip_dn_mv : trip_up_mv;
        if (bias < 0.5) begin
          acc = 0.0; pending = 1'b0;
        end else if (!cmp ? (od > trip) : (od < trip)) begin
          if (!pending) begin
            acc = acc + (cmp ? (trip - od) : (od - trip)) * DT_NS;
            if (acc >= (cmp ? q_fall_mvns : q_rise_mvns)) begin
              pending = 1'b1;
              wait_ns = cmp ? t0_fall_ns : t0_rise_ns;
            end
          end
        end else if (!pending) acc = 0.0;
        if (pending) begin
          wait_ns = wait_ns - DT_NS;
          if (wait_ns <= 0.0) begin
            cmp = !cmp; pending = 1'b0; acc = 0.0;
          end
        end
      end
    end
  end
endmodule
