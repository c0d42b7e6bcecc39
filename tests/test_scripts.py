"""Tests of the measurement scripts scripts/count_edges.py and scripts/startup_post.py, and of
scripts/model_char.py's figure parse and fit arithmetic.

Each script is run as the benches run it (a post script reading its waveform file in $SIGNOFF_DIR)
on waveforms written here with known answers, and on files that must make it fail (missing,
garbled, incomplete). Run from the project's root: python3 tests/test_scripts.py. Prints one line
a check and 'failures = N'; exits non-zero on any failure.
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
failures = 0


def check(ok, what):
    global failures
    print(("ok    " if ok else "FAIL  ") + what)
    if not ok:
        failures += 1


def run(script, folder):
    """Run a post script with SIGNOFF_DIR = folder; returns (exit code, {name: value})."""
    env = dict(os.environ, SIGNOFF_DIR=folder)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)], env=env,
                       capture_output=True, text=True)
    figures = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return p.returncode, figures


def wrdata(path, t, vectors):
    """ngspice's wrdata layout: a time column before each vector."""
    cols = []
    for v in vectors:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols))


def check_bad_files(script, name):
    """A missing and a garbled waveform file must each make the script fail."""
    with tempfile.TemporaryDirectory() as d:
        code, _ = run(script, d)
        check(code != 0, f"{script}: a missing {name} fails")
        with open(os.path.join(d, name), "w") as f:
            f.write("0 0 0 x\nnot numbers\n")
        code, _ = run(script, d)
        check(code != 0, f"{script}: a garbled {name} fails")


def pulse(t, start, stop, level):
    return np.where((t >= start) & (t < stop), level, 0.0)


def test_count_edges():
    vdd = 1.2
    t = np.arange(0, 25e-6, 1e-9)
    en = np.where(t >= 1e-6, vdd, 0.0)
    settle = np.where(t < 6.25e-6, vdd, 0.0)
    # CMP: one full pulse while SETTLE is high, two after it falls, and one that reaches only half
    # the supply (inside the 30-70 % band: no edge)
    cmp = (pulse(t, 3e-6, 3.2e-6, vdd) + pulse(t, 7e-6, 7.5e-6, vdd) + pulse(t, 9e-6, 9.1e-6, vdd)
           + pulse(t, 10e-6, 10.2e-6, vdd / 2))
    with tempfile.TemporaryDirectory() as d:
        wrdata(os.path.join(d, "quiet.txt"), t, [cmp, settle, en])
        code, f = run("count_edges.py", d)
        check(code == 0, "count_edges: a clean file runs")
        check(f.get("edges") == 4, f"count_edges: 4 edges after SETTLE falls (read {f.get('edges')})")
        check(f.get("edges_from_en") == 6, f"count_edges: 6 edges from EN's rise (read {f.get('edges_from_en')})")
        check(abs(f.get("settle_fall_us", 0) - 6.25) < 0.01, "count_edges: SETTLE falls at 6.25 us")
        check(f.get("cmp_high_at_settle") == 0 and f.get("cmp_high_at_end") == 0,
              "count_edges: CMP low at SETTLE's fall and at the end")
        # a comparator stuck high from before SETTLE falls to the end: no edge after SETTLE, and a failure each there
        stuck = np.where(t >= 3e-6, vdd, 0.0)
        wrdata(os.path.join(d, "quiet.txt"), t, [stuck, settle, en])
        code, f = run("count_edges.py", d)
        check(code == 0 and f.get("edges") == 2,
              f"count_edges: CMP stuck high reads 2 (high at SETTLE's fall and at the end; read {f.get('edges')})")
        # a comparator that rises once after SETTLE falls and stays high: one edge and high at the end
        late = np.where(t >= 12e-6, vdd, 0.0)
        wrdata(os.path.join(d, "quiet.txt"), t, [late, settle, en])
        code, f = run("count_edges.py", d)
        check(code == 0 and f.get("edges") == 2, f"count_edges: CMP rising late and staying high reads 2 (read {f.get('edges')})")
        # a run that ends too soon after SETTLE falls (listens 10 us, under 18) -> must fail
        short = t < 16.25e-6
        wrdata(os.path.join(d, "quiet.txt"), t[short], [cmp[short], settle[short], en[short]])
        code, _ = run("count_edges.py", d)
        check(code != 0, "count_edges: a run listening under 18 us after SETTLE falls fails")
        # EN stuck low (its column all zero) -> must fail
        wrdata(os.path.join(d, "quiet.txt"), t, [cmp, en, np.zeros_like(t)])
        code, _ = run("count_edges.py", d)
        check(code != 0, "count_edges: a run whose EN never rose fails")
    check_bad_files("count_edges.py", "quiet.txt")


def rise(t, start, tau, final):
    return np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)


def test_startup_post():
    t = np.arange(0, 25e-6, 2e-9)
    t_en, t_ramp_end = 1e-6, 11e-6
    # copy A's lines settle with tau 0.5, 1.0, 0.25, 0.25 us: within 5 % after tau ln 20
    a = [rise(t, t_en, tau, 25e-9) for tau in (0.5e-6, 1.0e-6, 0.25e-6, 0.25e-6)]
    # copy B's lines, timed from the end of the supply ramp, tau 0.3 us (and one of 0.2)
    b = [rise(t, t_ramp_end, tau, -25e-9) for tau in (0.3e-6, 0.2e-6, 0.2e-6, 0.2e-6)]
    supplies = [np.full_like(t, -i) for i in (50e-9, 225e-9, 0.1e-9, 350e-9, 180e-9, 50e-9)]
    env = 0.16 * (1 - np.exp(-np.clip(t - t_en, 0, None) / 0.4e-6))
    # copy C's ENV at the operating point: 0.16 V (copy A's ENV ends there too)
    env_c = np.full_like(t, 0.16)
    # copy A's detector gate and drain pairs: each drain rises like ENV; V_C (gate less drain) rises to
    # 0.2 V with tau 0.5 us, one (H3) with tau 1 us: within 5 % after tau ln 20
    pairs_a = []
    for k in range(7):
        drain = 0.5 + env
        tau = 1.0e-6 if k == 5 else 0.5e-6
        pairs_a += [drain + 0.2 * (1 - np.exp(-np.clip(t - t_en, 0, None) / tau)), drain]
    pairs_c = []
    for k in range(7):
        pairs_c += [np.full_like(t, 0.86), np.full_like(t, 0.66)]
    vectors = a + b + supplies + [env, env_c] + pairs_a + pairs_c
    ln20 = np.log(20)
    with tempfile.TemporaryDirectory() as d:
        wrdata(os.path.join(d, "startup.txt"), t, vectors)
        code, f = run("startup_post.py", d)
        check(code == 0, "startup_post: a clean file runs")
        # the 100 ns window lags a rising current by about 50 ns: 0.1 us of tolerance
        check(abs(f.get("settle_en_us", 0) - 1.0 * ln20) < 0.1,
              f"startup_post: EN settling {1.0 * ln20:.3f} us, the slowest line (read {f.get('settle_en_us')})")
        check(abs(f.get("settle_ramp_us", 0) - 0.3 * ln20) < 0.1,
              f"startup_post: ramp settling {0.3 * ln20:.3f} us from the ramp's end (read {f.get('settle_ramp_us')})")
        check(abs(f.get("settle_us", 0) - 1.0 * ln20) < 0.1, "startup_post: settle_us is the worse of the two")
        check(abs(f.get("ib_det_na", 0) - 25.0) < 0.01, "startup_post: IB_DET's final current 25 nA")
        check(abs(f.get("idd_det_na", 0) + 225.0) < 0.01, "startup_post: the detector's supply current, column 9")
        check(abs(f.get("env_settle_us", 0) - 0.4 * np.log(32)) < 0.02,
              f"startup_post: ENV within 5 mV of rest after {0.4 * np.log(32):.3f} us (read {f.get('env_settle_us')})")
        check(abs(f.get("vc_settle_us", 0) - 1.0 * ln20) < 0.02,
              f"startup_post: every V_C within 5 % after {1.0 * ln20:.3f} us, the slowest node (read {f.get('vc_settle_us')})")
        check(abs(f.get("vc_g2_mv", 0) - 200.0) < 0.01, "startup_post: V_C of G2 at the operating point 200 mV")
        # copy C's ENV 10 mV above where A's settles: A never comes within 5 mV, so ENV reads unsettled
        wrdata(os.path.join(d, "startup.txt"), t, a + b + supplies + [env, env_c + 0.01] + pairs_a + pairs_c)
        code, f = run("startup_post.py", d)
        check(code == 0 and f.get("env_settle_us", 0) > 23,
              f"startup_post: ENV judged against copy C's operating point, not its own end (read {f.get('env_settle_us')})")
        # a V_C at the operating point not above its drain -> must fail
        bad_c = list(pairs_c)
        bad_c[2] = np.full_like(t, 0.6)
        wrdata(os.path.join(d, "startup.txt"), t, a + b + supplies + [env, env_c] + pairs_a + bad_c)
        code, _ = run("startup_post.py", d)
        check(code != 0, "startup_post: a gate below its drain at the operating point fails")
        # one vector short -> must fail
        wrdata(os.path.join(d, "startup.txt"), t, vectors[:-1])
        code, _ = run("startup_post.py", d)
        check(code != 0, "startup_post: a file with 43 vectors fails")
    check_bad_files("startup_post.py", "startup.txt")


def test_model_char():
    """scripts/model_char.py's own arithmetic: the figure parse every script shares, the fall law's
    closed-form times against stepping the law, and ln I0 against numpy's I0."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model_char
    lines = ["step_mv_m30 = 118.098", "  amp_mv_m30 =136.5  ", "noise_in_uv = 2.9e+02", "x = -.5",
             "step_mv_m30 = 118.1", "ton50 = 7.3e-07 from= 5e-06", "Step = 1", "delay_ns = 3 ns",
             "gain_db = ", "OSDI(debug) n.x: WARNING", "rest_mv_m40 = 1.2.3"]
    f = model_char.parse_figures(lines)
    check(f == {"step_mv_m30": 118.1, "amp_mv_m30": 136.5, "noise_in_uv": 290.0, "x": -0.5},
          f"model_char: parse_figures keeps only whole 'name = number' lines, the last of a name (read {f})")

    def stepped(s_mv, sr, tau, dt=1.0):
        x, t, t50 = s_mv, 0.0, None
        while x > 0.1 * s_mv and t < 20000:
            x -= min(x * (1 - np.exp(-dt / tau)), sr * dt)
            t += dt
            if t50 is None and x <= 0.5 * s_mv:
                t50 = t
        return t50, t

    rng = np.random.default_rng(7)
    cases = [(213.0, 2.3, 177.0), (16.1, 2.3, 177.0), (118.0, 0.05, 20.0), (50.0, 40.0, 3000.0),
             (10.0, 0.001, 30000.0)]
    cases += [tuple(np.exp(rng.uniform(np.log(lo), np.log(hi))) for lo, hi in ((5, 400), (0.01, 50), (1, 8000)))
              for _ in range(300)]
    def near(a, b):
        # a level met exactly by the stepped sum may land either side of it by rounding: one step
        return (a is None) == (b is None) and (a is None or abs(a - b) <= 1.0)

    bad = [c for c in cases if not all(near(a, b) for a, b in zip(model_char.fall_times(*c), stepped(*c)))]
    same = sum(model_char.fall_times(*c) == stepped(*c) for c in cases)
    check(not bad, f"model_char: fall_times matches stepping the law within a step in {len(cases)} cases, "
                   f"exactly in {same} (differ: {bad[:3]})")

    # below 15 the series (exact to rounding), from 15 the two-term asymptotic form
    for lo, hi, tol in ((0.0, 14.99, 1e-10), (15.0, 60.0, 1e-5)):
        x = np.linspace(lo, hi, 400)
        ref = np.log(np.i0(x))
        err = np.max(np.abs(model_char.ln_i0(x) - ref) / np.maximum(ref, 1e-12))
        check(err < tol, f"model_char: ln_i0 against numpy's I0 from {lo:g} to {hi:g} within {tol:g} (read {err:.2g})")


if __name__ == "__main__":
    test_count_edges()
    test_startup_post()
    test_model_char()
    print(f"failures = {failures}")
    sys.exit(1 if failures else 0)
