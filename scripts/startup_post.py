"""Start-up figures from the startup bench's waveforms (post script).

Reads startup.txt (ngspice wrdata: a time column before each vector) in $SIGNOFF_DIR. Vector order:
 0-3  copy A's bias line currents IB_DET, IB_THR, IB_PRE, IB_CMP (EN rises at T_EN, full supply)
 4-7  copy B's bias line currents (supply ramps from T_EN to T_EN + T_RAMP with EN tied high)
 8-12 copy A's block supply currents: bias, detector, threshold, preamp, comparator
 13   copy B's bias block supply current
 14   copy A's ENV
 15   copy C's ENV (EN high and SETTLE low from the start: at t = 0, the listening operating point)
 16-29 copy A's detector gate and drain pairs: G1 VTOP, G2 A1, G3 V1, G4 A2, H2 R1, H3 R2, H4 R3
 30-43 copy C's, the same
A current is settled from the last time it is outside +-5 % of its final value (the mean of the
last 2 us). The currents are first averaged over a sliding 100 ns window: a bias line's current
also carries the charge that moves its drain capacitance when the node it feeds jumps (IB_THR's
sink sits at SIG, which steps by a few mV when the SETTLE switch opens: a spike of a few ns); the
window keeps that out of the DC current whose settling the row judges. Copy A is timed from EN's
rise, copy B from the end of its supply ramp. ENV and the V_C values (a junction's gate less its
drain) of copy A are judged against copy C's at its operating point, not against A's own last
microseconds: ENV within 5 mV, each V_C within 5 % (the plan's "Detector headroom").
"""
import os
import sys

import numpy as np

T_EN, T_RAMP, TAIL, WINDOW = 1e-6, 10e-6, 2e-6, 100e-9


def window_mean(t, i):
    """The mean of i over the WINDOW that ends at each time point (trapezoids on ngspice's grid)."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    start = np.interp(t - WINDOW, t, area)
    span = np.minimum(t - t[0], WINDOW)
    out = i.copy()
    ok = span > 0
    out[ok] = (area[ok] - start[ok]) / span[ok]
    return out


def settled_after(t, i, start):
    i = window_mean(t, i)
    final = i[t >= t[-1] - TAIL].mean()
    if final == 0:
        return float("inf"), final
    outside = np.flatnonzero((np.abs(i / final - 1) > 0.05) & (t >= start))
    last = t[outside[-1]] if outside.size else start
    return max(0.0, last - start), final


def main():
    data = np.loadtxt(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    t = data[:, 0]
    vec = data[:, 1::2]
    if vec.shape[1] != 44:
        sys.exit(f"startup.txt: expected 44 vectors, found {vec.shape[1]}")
    names = ["det", "thr", "pre", "cmp"]
    a = [settled_after(t, np.abs(vec[:, k]), T_EN) for k in range(4)]
    b = [settled_after(t, np.abs(vec[:, 4 + k]), T_EN + T_RAMP) for k in range(4)]
    settle_en = max(s for s, _ in a)
    settle_ramp = max(s for s, _ in b)
    print(f"settle_en_us = {settle_en * 1e6:.4f}")
    print(f"settle_ramp_us = {settle_ramp * 1e6:.4f}")
    print(f"settle_us = {max(settle_en, settle_ramp) * 1e6:.4f}")
    for name, (_, final) in zip(names, a):
        print(f"ib_{name}_na = {final * 1e9:.4f}")
    tail = t >= t[-1] - TAIL
    for k, name in enumerate(["bias", "det", "thr", "pre", "cmp"]):
        print(f"idd_{name}_na = {vec[tail, 8 + k].mean() * 1e9:.4f}")
    print(f"idd_bias_ramp_na = {vec[tail, 13].mean() * 1e9:.4f}")
    env = vec[:, 14]
    rest = vec[0, 15]
    away = np.flatnonzero((np.abs(env - rest) > 5e-3) & (t >= T_EN))
    print(f"env_rest_v = {rest:.5f}")
    print(f"env_end_v = {env[tail].mean():.5f}")
    print(f"env_settle_us = {((t[away[-1]] if away.size else T_EN) - T_EN) * 1e6:.4f}")
    worst = 0.0
    for k, name in enumerate(["g1", "g2", "g3", "g4", "h2", "h3", "h4"]):
        vc = vec[:, 16 + 2 * k] - vec[:, 17 + 2 * k]
        ref = vec[0, 30 + 2 * k] - vec[0, 31 + 2 * k]
        if ref <= 0:
            sys.exit(f"startup.txt: V_C of {name} at the operating point is {ref:.4f} V, not above its drain")
        off = np.flatnonzero((np.abs(vc / ref - 1) > 0.05) & (t >= T_EN))
        settle = (t[off[-1]] if off.size else T_EN) - T_EN
        worst = max(worst, settle)
        print(f"vc_{name}_mv = {ref * 1e3:.3f}")
        print(f"vc_{name}_settle_us = {settle * 1e6:.4f}")
    print(f"vc_settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
