#!/usr/bin/env python3
"""The datasheet's plots and generated tables, from signoff's report of the last run.

    python3 scripts/datasheet.py RUN [FRAME_WAVE]
        RUN         signoff's run folder (build/signoff/nunok after `signoff run signoff/nunok.toml`)
        FRAME_WAVE  the saved-node rerun of the tt -30 dBm frame (scripts/frame_wave.sh), optional

Writes doc/env_step.png (ENV's step against input power at each corner, transistors and model,
from the model bench's runs), doc/offset_hist.png (the offset bench's 40 samples a corner),
doc/frame_tt.png (RFIN's envelope, ENV, THR, CMP and WAKE of one frame, when FRAME_WAVE is given),
and rewrites the part of doc/datasheet.md between the markers 'generated:begin' and
'generated:end': the electrical table and the model against the transistors. Every figure names
the run folder it was read from. Fails when a file or a figure it needs is missing.
"""
import csv
import glob
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_char import parse_figures  # noqa: E402  (scripts/, the folder of this script)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
POWERS = [-40, -35, -30, -25, -20, -10]


def fail(msg):
    print(f"datasheet: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    with open(path, errors="replace") as f:
        return parse_figures(f)


def tag(p):
    return f"m{-p}"


def env_step_plot(run, doc):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    rows = []
    for i, corner in enumerate(CORNERS):
        f = figures(os.path.join(run, "spec", "model", corner, "command.log"))
        tr = [f.get(f"tr_step_mv_{tag(p)}") for p in POWERS]
        mo = [f.get(f"model_step_mv_{tag(p)}") for p in POWERS]
        if None in tr or None in mo:
            fail(f"the model bench at {corner} printed no step at some power")
        c = f"C{i}"
        ax.plot(POWERS, tr, "o-", color=c, label=f"{corner} transistors")
        ax.plot(POWERS, mo, "x--", color=c, label=f"{corner} model")
        rows.append((corner, tr, mo, f.get("env_error_signed_pct")))
    ax.axvline(-30, color="grey", lw=0.5)
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("ENV step at the 1-mark's end (mV)")
    ax.set_title("ENV step, transistors and model (-30 dBm not fitted)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "env_step.png"))
    plt.close(fig)
    return rows


def offset_plot(run, doc):
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    stats = []
    for i, corner in enumerate(CORNERS):
        vals = []
        for log in sorted(glob.glob(os.path.join(run, "spec", "offset", f"{corner}_sample_*", "run.log"))):
            f = figures(log)
            if "vos_mv" not in f:
                fail(f"no vos_mv in {log}")
            vals.append(f["vos_mv"])
        if not vals:
            fail(f"no offset samples at {corner} in {run}")
        vals = np.array(vals)
        ax.hist(vals, bins=np.arange(-10, 10.5, 0.5), histtype="step", color=f"C{i}",
                label=f"{corner}: mean {vals.mean():+.2f}, sigma {vals.std(ddof=1):.2f} mV (n={len(vals)})")
        stats.append((corner, len(vals), vals.mean(), vals.std(ddof=1)))
    ax.set_xlabel("preamp-comparator input offset (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "offset_hist.png"))
    plt.close(fig)
    return stats


def frame_plot(wave, doc):
    d = np.loadtxt(wave)
    t = d[:, 0] * 1e6
    # wrdata writes each vector as a time and a value column
    rfin, env, thr, cmp_, wake = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    # RFIN's envelope: its peak in bins of 50 ns
    edges = np.arange(t[0], t[-1], 0.05)
    idx = np.digitize(t, edges)
    peak = np.zeros(len(edges))
    np.maximum.at(peak, idx - 1, np.abs(rfin))
    fig, axs = plt.subplots(3, 1, figsize=(7, 5), dpi=100, sharex=True)
    axs[0].plot(edges, peak * 1e3, lw=0.7)
    axs[0].set_ylabel("RFIN peak (mV)")
    axs[1].plot(t, env * 1e3, lw=0.5, label="ENV")
    axs[1].plot(t, thr * 1e3, lw=0.8, label="THR")
    axs[1].set_ylabel("mV")
    axs[1].legend(fontsize=7)
    axs[2].plot(t, cmp_, lw=0.7, label="CMP (kit buffer)")
    axs[2].plot(t, wake + 1.5, lw=0.7, label="WAKE (+1.5 V)")
    axs[2].set_ylabel("V")
    axs[2].set_xlabel("time (us); EN rises at 2 us, the frame starts at 12 us")
    axs[2].legend(fontsize=7)
    for a in axs:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "frame_tt.png"))
    plt.close(fig)


def spec_rows():
    """Every [[spec]] row of the configuration and its locked limits file, in their order."""
    rows = []
    for path in ("signoff/nunok.limits.toml", "signoff/nunok.toml"):
        rows += tomllib.load(open(path, "rb")).get("spec", [])
    return rows


def electrical_table(run):
    """Row | limit | the worst value at each corner | min | max, from the run's values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"missing {path}")
    by_row = {}
    for r in csv.DictReader(open(path)):
        by_row.setdefault(r["row"], []).append(r)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Min | Max |",
             "|---|---|---|" + "---|" * (len(CORNERS) + 2)]
    for row in spec_rows():
        name = row["name"]
        lo, hi = row.get("min"), row.get("max")
        limit = " and ".join(x for x in (f">= {lo}" if lo is not None else "",
                                         f"<= {hi}" if hi is not None else "") if x)
        if row.get("stretch"):
            limit += " (stretch)"
        cells, allv = [], []
        for corner in CORNERS:
            vals = []
            for r in by_row.get(name, []):
                if re.split(r"[ ,]", r["where"])[0] == corner and r["value"] not in ("", None):
                    vals.append(float(r["value"]))
            if not vals:
                cells.append("-")
                continue
            # the worst against the limit: the largest for a max, the smallest for a min
            worst = max(vals) if hi is not None and lo is None else min(vals) if lo is not None and hi is None \
                else max(vals, key=abs)
            allv += vals
            cells.append(f"{worst:.4g}" + (f" ({len(vals)} values)" if len(vals) > 1 else ""))
        mn = f"{min(allv):.4g}" if allv else "-"
        mx = f"{max(allv):.4g}" if allv else "-"
        lines.append(f"| {name}: {row.get('about', '')} | {limit} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {mn} | {mx} |")
    return lines


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: datasheet.py RUN [FRAME_WAVE]")
    run = sys.argv[1]
    doc = "doc"
    steps = env_step_plot(run, doc)
    offs = offset_plot(run, doc)
    if len(sys.argv) == 3:
        frame_plot(sys.argv[2], doc)
    table = electrical_table(run)

    lines = ["<!-- generated:begin (scripts/datasheet.py from " + os.environ.get("DATASHEET_RUN_NAME", run) + "; do not edit by hand) -->", ""]
    lines.append("### Electrical table: every row at each corner (the worst value there), values.csv of that run")
    lines.append("")
    lines += table
    lines += ["", "### ENV step, model against transistors (model bench, each corner)", "",
              "| Corner | " + " | ".join(f"{p} dBm tr / model (mV)" for p in POWERS) + " | error at -30 dBm |",
              "|---|" + "---|" * (len(POWERS) + 1)]
    for corner, tr, mo, err in steps:
        cells = " | ".join(f"{a:.1f} / {b:.1f}" for a, b in zip(tr, mo))
        lines.append(f"| {corner} | {cells} | {err:+.1f} % |")
    lines += ["", "### WAKE, model against the transistor frame runs (frame bench; model bench's model_frame_tb)", "",
              "| Case | " + " | ".join(f"{c} tr / model" for c in CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    vals = {}
    for r in csv.DictReader(open(os.path.join(run, "spec", "values.csv"))):
        vals.setdefault(r["row"], {})[re.split(r"[ ,]", r["where"])[0]] = r["value"]
    misses = []
    for case, row in (("own_m30", "wake_own_m30dbm"), ("other_m30", "wake_other_m30dbm"),
                      ("all_ones_m30", "wake_all_ones_m30dbm"), ("own_m10", "wake_own_m10dbm")):
        cells = []
        for corner in CORNERS:
            f = figures(os.path.join(run, "spec", "model", corner, "command.log"))
            mo = f.get(f"model_wake_{case}")
            if mo is None:
                fail(f"the model bench at {corner} printed no model_wake_{case}")
            tr = vals.get(row, {}).get(corner)
            tr_s = "-" if tr in (None, "") else f"{float(tr):.0f}"
            cells.append(f"{tr_s} / {mo:.0f}")
            if tr not in (None, "") and float(tr) != mo:
                misses.append(f"{case} at {corner}: transistors {float(tr):.0f}, model {mo:.0f}")
        lines.append(f"| {case} | " + " | ".join(cells) + " |")
    lines += ["", "Where the model and the transistors differ: " + ("; ".join(misses) if misses else "nowhere") + "."]
    lines += ["", "### Offset samples (offset bench)", "", "| Corner | Samples | Mean (mV) | Sigma (mV) |",
              "|---|---|---|---|"]
    for corner, n, mean, sd in offs:
        lines.append(f"| {corner} | {n} | {mean:+.2f} | {sd:.2f} |")
    lines += ["", "<!-- generated:end -->"]
    block = "\n".join(lines)

    path = os.path.join(doc, "datasheet.md")
    text = open(path).read()
    a = text.find("<!-- generated:begin")
    b = text.find("<!-- generated:end -->")
    if a < 0 or b < 0:
        fail("doc/datasheet.md has no generated:begin/end markers")
    text = text[:a] + block + text[b + len("<!-- generated:end -->"):]
    open(path, "w").write(text)
    print("datasheet: wrote doc/env_step.png, doc/offset_hist.png"
          + (", doc/frame_tt.png" if len(sys.argv) == 3 else "") + " and the tables in doc/datasheet.md")


if __name__ == "__main__":
    main()
