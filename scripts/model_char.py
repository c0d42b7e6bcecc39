#!/usr/bin/env python3
"""Command benches `model` and `frames`: characterise the analog core at signoff's corner, fit the
behavioural model's parameters, then run the model.

    python3 scripts/model_char.py model    # the model's rows at this corner
    python3 scripts/model_char.py frames   # the frame statistics (rows at tt)

Run by signoff in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, options),
SIGNOFF_NETLIST (the listed cells, the drawn ones extracted) and SPICE_USERINIT_DIR set. Works in
SIGNOFF_DIR; writes the parameters there (model_params.txt), never into the tree.

Characterisation (ngspice, one run after another, one thread each):
  benches/model/detector_law.sp   the detector in its surroundings at FIT_POWERS and, apart, at
                                  -30 dBm (CHECK_POWER), the run the fit never sees; each power
                                  its own start-up and mark, KLU (set in the deck)
  benches/blocks/comparator.sp    the preamp and comparator fed by nunok_bias: trips and delays at
                                  3 and 30 mV (the block bench as it is; KLU is set in the deck)
  benches/model/noise.sp          .noise of the listening chain, referred to the preamp's input
                                  (Sparse: KLU breaks .noise)
Fits (numpy), each a law of the model (model/nunok_afe_model.sv):
  input network  A = G E / (1 + (G E / A_lim)^n)^(1/n)          G from -40 and -35 dBm
  detector       S = S_lin / (1 + (S_lin / S_max)^m)^(1/m),  S_lin = k vt ln I0(A / vt)
                 fitted on the measured amplitudes A at the fit powers (least squares in log S)
  rise           first order after a delay, tau = tau0 exp(-A / a_r) (SIG's 50 and 90 % times)
  fall           a slew then an exponential tail (SIG's 50 and 90 % times)
  threshold      THR's rise over a mark gives its effective time constant; V_fix from the same runs
  comparator     t_d = T0 + Q / V_od from the delays at 3 and 30 mV; trips as measured
  noise          rms at the preamp's input and the preamp's -3 dB from the .noise deck
Then the model in Icarus: tb/model_tb.sv measures ENV's step at every power as the deck does
(ENV's mean over the mark's last 100 ns less its mean at rest), and for `model` tb/model_frame_tb.sv
runs the transistor frame bench's four cases (own, one bit off, all ones at -30 dBm, own at -10 dBm)
and tb/tester.sv the tester's routine; for `frames`, scripts/frames_run.sh runs the random frames (Verilator).

Every `name = number` line of ngspice and of the testbenches is read by parse_figures (which
scripts/datasheet.py imports too).

Prints `name = number` lines: the characterisation's figures (tr_*), the parameters (par_*), the
model's steps (model_step_mv_*), env_error_pct (|model - transistors| / transistors at -30 dBm,
percent) and the routine's or the frames' figures. Exits non-zero when a simulation fails or a
figure is missing.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.stdout.reconfigure(line_buffering=True)

ROOT = os.getcwd()
FIT_POWERS = [-40, -35, -25, -20, -10]
CHECK_POWER = -30
NUM = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def fail(msg):
    print(f"model_char: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set: this script runs as a signoff command bench")
    return value


def tag(p):
    return f"m{-p}" if p < 0 else f"p{p}"


def deck_text(src, header, netlist, pre_control=""):
    """The bench deck with signoff's header and netlist, its own cell includes dropped and its
    relative includes made absolute (they count from the deck's folder)."""
    lines = open(src).read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    if pre_control:
        out += [".control", pre_control, ".endc"]
    here = os.path.dirname(os.path.abspath(src))
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)", line, re.I)
        if m:
            path = os.path.normpath(os.path.join(here, m.group(1)))
            if path.startswith(os.path.join(ROOT, "cells") + os.sep):
                continue  # the cells come from signoff's netlist
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def parse_figures(lines):
    """The `name = number` lines among lines (a simulator's or a testbench's output) as
    {name: float}; a later line of the same name wins. Other lines are skipped."""
    figs = {}
    for line in lines:
        m = NUM.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def run_ngspice(name, src, workdir, header, netlist, pre_control="", need=()):
    deck = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(deck, "w") as f:
        f.write(deck_text(src, header, netlist, pre_control))
    with open(log, "w") as f:
        rc = subprocess.call(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=workdir)
    if rc != 0:
        fail(f"ngspice failed on {src} (exit {rc}); see {log}")
    with open(log, errors="replace") as f:
        figs = parse_figures(f)
    missing = [n for n in need if n not in figs]
    if missing:
        fail(f"{src}: no figure {', '.join(missing)} in {log}")
    return figs


def emf_mv(p_dbm):
    return 1000.0 * math.sqrt(8 * 50 * 10 ** (p_dbm / 10) * 1e-3)


K_SQUARED = np.arange(1, 60, dtype=float) ** 2   # the series' k^2, k = 1..59


def ln_i0(x):
    x = np.asarray(x, float)
    out = np.empty_like(x)
    small = x < 15
    xs = x[small]
    # the series 1 + sum over k of ((x/2)^2)^k / (k!)^2 to k = 59, every term at once (with a loop
    # over k the tt fit took 45 s; with this 9 s, the same parameters)
    terms = np.cumprod((xs[:, None] / 2) ** 2 / K_SQUARED, axis=1)
    out[small] = np.log(1.0 + terms.sum(axis=1))
    xl = x[~small]
    out[~small] = xl - 0.5 * np.log(2 * np.pi * xl) + np.log1p(1 / (8 * xl) + 9 / (128 * xl ** 2))
    return out


def step_law(a_mv, k, vt, s_max, m):
    s_lin = k * vt * ln_i0(np.asarray(a_mv) / vt)
    return s_lin / (1 + (s_lin / s_max) ** m) ** (1 / m)


def nelder_mead(f, x0, steps, iters=600):
    """Plain Nelder-Mead minimisation (numpy only)."""
    pts = [np.array(x0, float)]
    for i, s in enumerate(steps):
        p = np.array(x0, float)
        p[i] += s
        pts.append(p)
    vals = [f(p) for p in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        centre = np.mean(pts[:-1], axis=0)
        refl = centre + (centre - pts[-1])
        fr = f(refl)
        if fr < vals[0]:
            exp = centre + 2 * (centre - pts[-1])
            fe = f(exp)
            pts[-1], vals[-1] = (exp, fe) if fe < fr else (refl, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = refl, fr
        else:
            con = centre + 0.5 * (pts[-1] - centre)
            fc = f(con)
            if fc < vals[-1]:
                pts[-1], vals[-1] = con, fc
            else:
                pts = [pts[0] + 0.5 * (p - pts[0]) for p in pts]
                vals = [f(p) for p in pts]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


def fall_times(s_mv, sr, tau, dt=1.0):
    """50 % and 90 % times (ns) of the model's fall law from a step s_mv: slew sr (mV/ns), tail tau.

    The law in steps of dt: x -= min(x (1 - exp(-dt / tau)), sr dt), that is a slew of sr dt a step
    while x > x_c = sr dt / (1 - exp(-dt / tau)), then x *= exp(-dt / tau). The time to reach a
    level y is the first whole step at or below it, counted in closed form rather than by iterating
    the law (the same count, but that a level met exactly may land a step either side by
    rounding); the 90 % time stops at 20000 ns as the iteration did."""
    a = 1.0 - math.exp(-dt / tau)
    x_c = sr * dt / a
    n_slew = max(0, math.ceil((s_mv - x_c) / (sr * dt))) if s_mv > x_c else 0
    x_1 = s_mv - n_slew * sr * dt   # where the tail starts

    def steps_to(y):
        if y >= x_1:
            return max(0, math.ceil((s_mv - y) / (sr * dt)))
        return n_slew + max(1, math.ceil(math.log(y / x_1) / math.log(1.0 - a) - 1e-12))

    n90 = min(steps_to(0.1 * s_mv), math.ceil(20000 / dt))
    n50 = steps_to(0.5 * s_mv)
    return (n50 * dt if n50 <= n90 else None), n90 * dt


def fit(law, comp, noise):
    par = {}
    fit_p = np.array(FIT_POWERS, float)
    amp = np.array([law[f"amp_mv_{tag(p)}"] for p in FIT_POWERS])
    step = np.array([law[f"step_mv_{tag(p)}"] for p in FIT_POWERS])
    e = np.array([emf_mv(p) for p in FIT_POWERS])
    # Input network: G from the two weakest powers, the limiter's knee and sharpness from all.
    weak = fit_p <= -35
    g = float(np.mean(amp[weak] / e[weak]))

    def lim_err(x):
        a_lim, n = math.exp(x[0]), math.exp(x[1])
        model = g * e / (1 + (g * e / a_lim) ** n) ** (1 / n)
        return float(np.sum(np.log(model / amp) ** 2))

    x, _ = nelder_mead(lim_err, [math.log(2 * amp.max()), math.log(2.0)], [0.5, 0.5])
    par["g_in"], par["a_lim_mv"], par["n_lim"] = g, math.exp(x[0]), math.exp(x[1])

    # Detector law on the measured amplitudes (log-parameters keep each positive).
    def law_err(x):
        k, vt, s_max, m = np.exp(x)
        model = step_law(amp, k, vt, s_max, m)
        return float(np.sum(np.log(np.maximum(model, 1e-9) / step) ** 2))

    best = None
    for vt0 in (30.0, 60.0, 120.0):
        for m0 in (1.0, 2.0, 4.0):
            k0 = 4 * vt0 * step[0] / amp[0] ** 2   # the square law at the weakest power
            x, err = nelder_mead(law_err, [math.log(max(k0, 1e-3)), math.log(vt0), math.log(1.2 * step.max()), math.log(m0)],
                                 [0.5, 0.5, 0.3, 0.5], iters=1500)
            if best is None or err < best[1]:
                best = (x, err)
    k, vt, s_max, m = np.exp(best[0])
    par.update(k_law=k, vt_law_mv=vt, s_max_mv=s_max, m_clamp=m)
    par["rest_mv"] = float(np.mean([law[f"rest_mv_{tag(p)}"] for p in FIT_POWERS]))

    # Rise: first order after a delay, from SIG's 50 and 90 % times; the rectifier charges its
    # capacitors faster as the amplitude grows, tau = tau0 exp(-A / a_r) (least squares in log tau
    # over the fit powers), and the delay is the median over them.
    r50 = np.array([law[f"rise50_ns_{tag(p)}"] for p in FIT_POWERS])
    r90 = np.array([law[f"rise90_ns_{tag(p)}"] for p in FIT_POWERS])
    tau_r = np.maximum((r90 - r50) / math.log(5), 1.0)
    slope, icept = np.polyfit(amp, np.log(tau_r), 1)
    par["rise_tau0_ns"] = math.exp(icept)
    par["rise_a_mv"] = -1.0 / slope if slope < 0 else 1e6
    par["rise_td_ns"] = max(float(np.median(r50 - tau_r * math.log(2))), 0.0)
    # Fall: slew then tail, least squares over the fit powers' 50 and 90 % times.
    f50 = np.array([law[f"fall50_ns_{tag(p)}"] for p in FIT_POWERS])
    f90 = np.array([law[f"fall90_ns_{tag(p)}"] for p in FIT_POWERS])

    def fall_err(x):
        sr, tau = math.exp(x[0]), math.exp(x[1])
        err = 0.0
        for s, a, b in zip(step, f50, f90):
            m50, m90 = fall_times(s, sr, tau)
            err += math.log(m50 / a) ** 2 + math.log(m90 / b) ** 2
        return err

    tau0 = float(np.median((f90 - f50) / math.log(5)))
    x, _ = nelder_mead(fall_err, [math.log(1.0), math.log(tau0)], [0.7, 0.3], iters=200)
    par["fall_sr_mv_per_ns"], par["fall_tau_ns"] = math.exp(x[0]), math.exp(x[1])
    # Start-up after EN: ENV's 50 and 90 % of rest.
    on50, on90 = law["on50_us"] * 1e3, law["on90_us"] * 1e3
    tau_on = max((on90 - on50) / math.log(5), 1.0)
    par["on_tau_ns"], par["on_td_ns"] = tau_on, max(on50 - tau_on * math.log(2), 0.0)
    # Threshold: V_fix; THR's rise over the 1333 ns mark against ENV's step gives the time
    # constant a first-order low-pass would need (R_f's distributed capacitance makes THR's early
    # response faster than R_f C_f alone).
    par["vfix_mv"] = law["vfix_mv"]
    thr = np.array([law[f"thr_mv_{tag(p)}"] for p in FIT_POWERS])
    frac = np.clip(thr / step, 1e-3, 0.999)
    par["tau_f_us"] = float(np.median(-1.333 / np.log(1 - frac)))
    par["tau_settle_ns"] = 50.0
    # Comparator: trips, and t_d = T0 + Q / V_od through the two overdrives.
    par["trip_up_mv"], par["trip_dn_mv"] = comp["trip_up_mv"], comp["trip_dn_mv"]
    for edge in ("rise", "fall"):
        d3, d30 = comp[f"delay_{edge}_ns"], comp[f"delay30_{edge}_ns"]
        q = (d3 - d30) / (1 / 3 - 1 / 30)
        par[f"q_{edge}_mvns"], par[f"t0_{edge}_ns"] = q, d30 - q / 30
    par["vos_mv"] = 0.0
    par["noise_uv"], par["noise_fc_mhz"] = noise["noise_in_uv"], noise["f3db_mhz"]
    return par


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "frames"):
        fail("usage: model_char.py model|frames")
    mode = sys.argv[1]
    workdir = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    env("SPICE_USERINIT_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    os.makedirs(workdir, exist_ok=True)

    powers = FIT_POWERS + [CHECK_POWER]
    need = [f"{n}_{tag(p)}" for p in powers for n in
            ("rest_mv", "step_mv", "amp_mv", "rise50_ns", "rise90_ns", "fall50_ns", "fall90_ns", "thr_mv")]
    law = run_ngspice("detector_law", "benches/model/detector_law.sp", workdir, header, netlist,
                      "set powers = ( " + " ".join(tag(p) for p in powers) + " )",
                      need + ["vfix_mv", "on50_us", "on90_us"])
    # the block bench as it is (its deck sets KLU; no .noise in it)
    comp = run_ngspice("comparator", "benches/blocks/comparator.sp", workdir, header, netlist,
                       need=["trip_up_mv", "trip_dn_mv", "delay_rise_ns", "delay_fall_ns",
                             "delay30_rise_ns", "delay30_fall_ns"])
    noise = run_ngspice("noise", "benches/model/noise.sp", workdir, header, netlist,
                        need=["noise_in_uv", "f3db_mhz", "gain0_db"])
    for name, value in sorted(law.items()):
        print(f"tr_{name} = {value:.6g}")
    for name in ("trip_up_mv", "trip_dn_mv", "delay_rise_ns", "delay_fall_ns", "delay30_rise_ns", "delay30_fall_ns"):
        print(f"tr_{name} = {comp[name]:.6g}")
    for name in ("noise_in_uv", "f3db_mhz", "gain0_db"):
        print(f"tr_{name} = {noise[name]:.6g}")

    par = fit(law, comp, noise)
    params = os.path.join(workdir, "model_params.txt")
    with open(params, "w") as f:
        for name, value in par.items():
            f.write(f"{name} {value:.6g}\n")
            print(f"par_{name} = {value:.6g}")
    print(f"# corner {corner}: parameters in {params}")

    # The model's ENV step at every power, measured as the deck measures it.
    vvp = os.path.join(workdir, "model_tb.vvp")
    subprocess.check_call(["iverilog", "-g2012", "-o", vvp, "model/nunok_afe_model.sv", "tb/model_tb.sv"])
    out = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}",
                          "+powers=" + ",".join(str(p) for p in powers)],
                         capture_output=True, text=True)
    if out.returncode != 0:
        fail(f"model_tb failed: {out.stdout}{out.stderr}")
    model = parse_figures(out.stdout.splitlines())
    for line in out.stdout.splitlines():
        if NUM.match(line.strip()):
            print(line.strip())
    key = f"model_step_mv_{tag(CHECK_POWER)}"
    if key not in model:
        fail(f"model_tb printed no {key}")
    tr = law[f"step_mv_{tag(CHECK_POWER)}"]
    err = 100.0 * (model[key] - tr) / tr
    print(f"env_error_signed_pct = {err:.4g}")
    print(f"env_error_pct = {abs(err):.4g}")

    if mode == "model":
        # The transistor frame bench's cases on the model and the logic, for the datasheet.
        vvp = os.path.join(workdir, "model_frame_tb.vvp")
        subprocess.check_call(["iverilog", "-g2012", "-o", vvp, "model/nunok_afe_model.sv",
                               "rtl/nunok_logic.sv", "tb/model_frame_tb.sv"])
        for name, args in (("own_m30", ["+addr=165"]), ("other_m30", ["+addr=164"]),
                           ("all_ones_m30", ["+addr=255", "+own=255"]),
                           ("own_m10", ["+addr=165", "+pin_dbm=-10"])):
            out = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}"] + args,
                                 capture_output=True, text=True)
            got = parse_figures(out.stdout.splitlines())
            if out.returncode != 0 or "wake" not in got or "wake_us" not in got:
                fail(f"model_frame_tb {name} failed: {out.stdout}{out.stderr}")
            print(f"model_wake_{name} = {got['wake']:.10g}")
            print(f"model_wake_us_{name} = {got['wake_us']:.10g}")
        vvp = os.path.join(workdir, "tester.vvp")
        subprocess.check_call(["iverilog", "-g2012", "-o", vvp, "model/nunok_afe_model.sv",
                               "rtl/nunok_logic.sv", "tb/tester.sv"])
        out = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}"], capture_output=True, text=True)
        print(out.stdout)
        if out.returncode != 0:
            fail(f"tester failed: {out.stderr}")
        got = parse_figures(out.stdout.splitlines())
        for name in ("tester_word_errors", "quiet_edges", "quiet_wakes"):
            if name not in got:
                fail(f"tester printed no {name}")
    else:
        rc = subprocess.call(["bash", "scripts/frames_run.sh", params, os.path.join(workdir, "frames")])
        if rc != 0:
            fail(f"frames_run.sh failed (exit {rc})")


if __name__ == "__main__":
    main()
