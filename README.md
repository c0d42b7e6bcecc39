# NUNOK: a 433.92 MHz OOK wake-up receiver on IHP SG13G2

NUNOK is an always-on wake-up receiver for the IHP SG13G2 radio chip of a battery sensor node.
It listens on under a microamp, detects the on/off-keyed 433.92 MHz carrier, decodes a
PWM-coded address and raises WAKE, so that the main transceiver can sleep. A frame is a 4-bit
preamble 1010 and an 8-bit address at 500 kb/s; each bit is a mark of one or two thirds of its
period. The analog core is hand-written SPICE on the kit's sg13_lv devices, rhigh, rsil and
cap_cmim; the logic is synthesisable SystemVerilog for sg13g2_stdcell.

Status, from the CI run of 60b9bf8 (`.ci/run` on a clean clone, empty HOME: 4 passed, 0 failed;
SIGNOFF OPEN for `signoff/nunok.toml`, every failure on `signoff/pending`; SIGNOFF PASS for the drawn
detector, threshold and preamp; the four planted faults caught). Holds on transistors (detector,
threshold and preamp extracted, fingers merged): the own address at -30 dBm wakes at tt, ss_hot and
ff_hot and a frame one bit away does not; -10 dBm wakes at tt, ss_hot and ff_hot; -36 dBm at tt; the
all-ones address at tt, ss_hot, ff_hot; restart at tt; offset 9.6 mV at 3 sigma (ff_hot, limit 10);
listening 0.83 uA; power-down 31 nA; bias start-up 4.58 us (ss_cold, limit 5); the threshold's tau
at every corner (C_f now 0.5 pF); the model within 3.8 % of the transistors and its frame
statistics; the logic's reset test and flow. Does not hold: every wake row at ss_cold, quiet_edges
and the model's tester_word and tester_quiet_edges at ss_cold (the detector's headroom), RFIN within
+-0.4 V at -10 dBm, one logic bench check, and CI's budget: 3734 s wall and 343 CPU-minutes against 30
minutes and 170 (this run shared the machine with other simulations; alone, the run of 0c62fa8 took
2831 s and 271). The replica-biased detector of the plan's "Detector headroom" is drawn on the
branch detector-headroom and not yet in this tree: its block bench passes its drawn-cell row, and
its ss_cold -30 dBm frame wakes on the schematic, at about 1.8x a frame's CPU time
(`doc/failures.md`). The datasheet (`doc/datasheet.md`) is from the earlier run of a213f02.

## Pins

| Pin | Dir | Domain | What |
|---|---|---|---|
| RFIN | in | VDDA (DC 0 V through the board's series inductor) | RF input; the kit's ESD pair sits at the pad |
| EN | in | VDDA/VDDD | high: listen; low: every analog branch off, ENV and THR clamped, logic in reset. Hold low while the supplies come up (the logic has no power-on reset) |
| CLK | in | VDDD | 8 MHz clock |
| ADDR[7:0] | in | VDDD | the node's own address (static strap) |
| TEST | in | VDDD | production test: CMPO shows the comparator, DATA/STROBE the decoded bits |
| WAKE | out | VDDD | rises when the last 12 bits equal {1010, ADDR}; stays high until EN falls |
| DATA, STROBE | out | VDDD | TEST high: each decoded bit, with a one-cycle strobe |
| CMPO | out | VDDD | TEST high: CMP AND NOT SETTLE, through gates |
| VDDA, VSSA | supply | 1.08-1.32 V | analog |
| VDDD, VSSD | supply | = VDDA | logic |

## Block diagram

```
 50 ohm   L 175.2 nH, Q 30 (board)                                VDDA                                         VDDD
 source ----UUU----+-- RFIN -> [detector] -ENV-> [threshold] -SIG = ENV - V_fix-> [preamp] =OUTP/N=> [comparator] -CMP-> [logic] -> WAKE
 -30 dBm           |          2-stage NMOS doubler  |  R_s + PTAT sink: V_fix     \-THR = mean ENV-> PMOS in, diff  hysteresis          PWM decode  DATA STROBE
                ESD pair,     replica-set rest,     |  R_f + C_f: tau ~4 us, SETTLE shorts R_f                                           addr match  CMPO
                pad metal     RFIN limiter          \<---------------------------------------------- SETTLE, EN ------------------------/
                   [bias] subthreshold beta multiplier, start-up, EN power-down -> 25 nA PTAT sinks IB_* to every block      CLK 8 MHz, EN, TEST, ADDR
```

| Block | File | Does |
|---|---|---|
| nunok_bias | `cells/nunok_bias.spice` | beta multiplier I = n Vt ln 8 / R_b (rhigh), cascoded 25 nA sinks, start-up from EN or a supply ramp |
| nunok_detector | `cells/nunok_detector.spice` | two stacked Dickson doublers of diode-connected NMOS on MIM caps; a replica chain sets ENV's rest; a start-up booster run by the replica's current; an ENV clamp into the replica for strong signals; tuning cap and limiter at RFIN (drawn) |
| nunok_threshold | `cells/nunok_threshold.spice` | V_fix = I_s R_s on the SIG path; THR = ENV through R_f 5 MOhm and C_f; SETTLE switch; EN clamps (drawn) |
| nunok_preamp | `cells/nunok_preamp.spice` | PMOS pair, each load a small NMOS diode beside a matched sink (gain ~7); pair and sinks common-centroid with dummies (drawn) |
| nunok_comparator | `cells/nunok_comparator.spice` | PMOS pair with split tails joined by R_D and C_D (high-pass degeneration: it leads the preamp's pole), NMOS diode loads with cross devices at 0.9x, a steered hysteresis current, a second stage to a rail-to-rail output gated by EN |
| nunok_afe | `cells/nunok_afe.spice` | joins the five, with estimated loads on the wires between blocks |
| core layout | `layout/core.py` | klayout.db script: IHP's PCells placed one at a time, wires drawn, into `build/gds/` (`make layout`); pictures in `doc/layout_*.png` |
| extraction | `layout/extract.toml`, `scripts/merge_fingers.py` | `make extract`: Magic's netlists of the drawn cells (`signoff extract`), their parallel fingers merged into one instance of m fingers with the fingers' mean junctions (design review R14); every configuration simulates these (`extracted` keys) |
| nunok_logic | `rtl/nunok_logic.sv` | reset, SETTLE, synchroniser, learned bit threshold, history rules, address match, test mode |

## Results

<!-- results: generated by scripts/results_table.py from a signoff run; do not edit by hand -->
From `signoff run signoff/nunok.toml` on commit 60b9bf8, 2026-12-24 07:37 UTC. 'Worst' is the figure nearest its limit over the corners and samples named in 'Where'. 'On the schematic' is signoff's word for these runs: in them the detector, threshold and preamp are simulated as extracted from their layouts (Magic, capacitance only, parallel fingers merged by scripts/merge_fingers.py) and the bias and comparator as schematics. Rows read from the model (model., frames.) come from the behavioural model with parameters fitted at that corner from such runs; the logic's and the flow's rows from Icarus and OpenROAD.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| own address at -30 dBm raises WAKE (typical) | at least 1 | 1 |  | tt addr=165 pin_dbm=-30 | 1 | 1 | met on the schematic |
| own address at -30 dBm raises WAKE (every corner, extracted core) | at least 1 | 0 |  | ss_cold addr=165 pin_dbm=-30 | 0 | 1 | missed on the schematic |
| own address at -10 dBm raises WAKE (every corner) | at least 1 | 0 |  | ss_cold addr=165 pin_dbm=-10 | 0 | 1 | missed on the schematic |
| a frame one bit away at -30 dBm leaves WAKE low (typical) | at most 0 | 0 |  | tt addr=164 pin_dbm=-30 | 0 | 0 | met on the schematic |
| stretch: own address at -36 dBm raises WAKE (typical) | at least 1 | 1 |  | tt addr=165 pin_dbm=-36 | 1 | 1 | met on the schematic (stretch) |
| preamp-comparator input offset, mean +- 3 sigma, before trim | at least -10, at most 10 | -9.6224 | mV | ff_hot, 3sigma of 40 samples | -9.6224 | 8.1182 | met on the schematic |
| listening analog current, no input | at most 1.5 | 0.83092 | uA | tt | 0.83092 | 0.83092 | met on the schematic |
| analog power-down current, EN low | at most 50 | 30.963 | nA | ff_hot | 30.963 | 30.963 | met on the schematic |
| every bias current within 5% of its final value, after EN rises and after a supply ramp with EN high (the worse) | at most 5 | 4.5805 | us | ss_cold | 1.6342 | 4.5805 | met on the schematic |
| model envelope step at -30 dBm against the transistors | at most 25 | 3.772 | % | ff_hot | 1.397 | 3.772 | met on the schematic |
| missed wakes in 10,000 random own-address frames at -30 dBm, 5% rate offset, noise from .noise (below 1e-3) | at most 9 | 0 |  | tt | 0 | 0 | met on the schematic |
| stretch: false wakes in 100,000 random off-address frames at -30 dBm (below 1e-4) | at most 9 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| production test: decoded bits read on DATA with STROBE at -30 dBm, wrong bits | at most 0 | 2 |  | ss_cold | 0 | 2 | missed on the schematic |
| production test: comparator edges on the test pad with no input | at most 0 | 2 |  | ss_cold | 0 | 2 | missed on the schematic |
| production test: WAKE with no input | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| self-checking logic bench around the model, failed checks | at most 0 | 1 |  | tt | 1 | 1 | missed |
| reset test, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic routed by the stock flow, violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack, slow corner, 5% derate | at least 0 | 1.696 | ns | tt | 1.696 | 1.696 | met |
| hold slack, slow corner, 5% derate | at least 0 | 0.369 | ns | tt | 0.369 | 0.369 | met |
| setup slack, fast corner, 5% derate | at least 0 | 1.877 | ns | tt | 1.877 | 1.877 | met |
| hold slack, fast corner, 5% derate | at least 0 | 0.121 | ns | tt | 0.121 | 0.121 | met |
| an all-ones address (THR nearest the mark) at -30 dBm raises WAKE, every corner (second review, case 1) | at least 1 | 0 |  | ss_cold addr=255 own=255 pin_dbm=-30 | 0 | 1 | missed on the schematic |
| own frame at -30 dBm 10 us after EN rises, after EN fell during a -10 dBm mark (review R7) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| no CMP edge with no input once SETTLE falls, nor CMP high at its fall or at the end, 18 us after it, mismatch samples (review R2) | at most 0 | 2 |  | ss_cold sample 2 | 0 | 2 | missed on the schematic |
| RFIN's positive peak at -10 dBm, held by the limiter below ESD conduction (review R4) | at most 0.4 | 0.53613 | V | ss_cold addr=165 pin_dbm=-10 | 0.40322 | 0.53613 | missed on the schematic |
| RFIN's negative peak at -10 dBm, held by the limiter below ESD conduction (review R4) | at least -0.4 | -0.51016 | V | ss_cold addr=165 pin_dbm=-10 | -0.51016 | -0.37829 | missed on the schematic |
| the second review's logic cases: back-to-back frames (case 2), CMPO quiet while SETTLE is high (case 3) | at most 0 | 0 |  | tt | 0 | 0 | met |
<!-- results: end -->

## Set-up and use

```
make logic        # build the logic for ngspice's d_cosim (Icarus)
make layout       # draw the detector, threshold and preamp into build/gds/ (KLayout)
make extract      # extract them (Magic, build/extracted/) and merge their parallel fingers (build/merged/)
make              # the main job: a -30 dBm frame of the own address at tt; prints wake and the figures
make sim BENCH=frame CORNER=ss_hot AT=pin_dbm=-10
make test         # what CI runs: logic, layout, the scripts' tests, `signoff run` on each configuration in signoff/, then signoff/pending
make -k -j8 crossings        # every block bench at ss_cold and at ff, 70 C, 1.08 V (recorded below, not in CI)
make -k -j4 restart-corners  # the restart bench at every corner (recorded below, not in CI)
```

Tools it needs, as this machine kind provides them: ngspice 45 (with XSPICE d_cosim and Icarus's
ivlng), Icarus Verilog, KLayout (with the kit's PCells), Magic and netgen (signoff's DRC, LVS and
extraction), the IHP SG13G2 kit under `$PDK_ROOT`, python3 with numpy, GNU make, and
**signoff**, the project's sign-off tool: it builds nothing, runs the benches at the locked
corners and holds each figure to the specification. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failure is on `signoff/pending`.
`.ci/run` installs what is missing, builds the logic and the layout and calls `make test`; it
prints its wall time and the CPU time of everything it ran.

## Benches and their runtimes

CI run of 0c62fa8 (`.ci/run` on a clean clone with an empty HOME, this machine, 8 cores, one ngspice
thread a run, nothing else running): 2831 s wall and 271 CPU-minutes (user time of everything it
ran, printed by `.ci/run`; 2.7 minutes of system time besides), against 5112 s and 428 CPU-minutes in
the run of a213f02. The wall time of a run below is from its netlist to the end of its log, eight
runs at once (by hand, eight runs at once, a frame's CPU time was 0.86-0.98 of its wall time). The
later run of 60b9bf8 (3734 s, 343 CPU-minutes) shared the machine with one to three other ngspice
runs and Magic for most of its time, so its times are not the budget's reference: its frames took
1130-1336 s each (283 minutes in all), quiet 45, model 29, restart 19, offset 13 minutes. Eight
copies of one 16 us frame run at once took 1.25x the CPU time of one alone (`doc/failures.md`, CI).

| Bench | Deck | Runs in CI | One run (wall) | All its runs |
|---|---|---|---|---|
| frame | `benches/frame.sp`: a frame into nunok_afe, logic in Icarus, to WAKE or 40 us | 14 (rows at every corner and at tt) | 605-867 s | 182 min |
| restart | `benches/restart.sp`: a -10 dBm mark, EN low 10 us, own frame 10 us after EN, to WAKE | 1 (tt) | 735 s | 12 min |
| quiet | `benches/quiet.sp`: nunok_afe from a supply ramp, no input, 18 us after SETTLE falls | 160 (40 samples x 4 corners) | 10-17 s | 32 min |
| offset | `benches/offset.sp`: preamp and comparator fed by nunok_bias, ENV's rest from a detector | 160 | 2-5 s | 7.5 min |
| startup | `benches/startup.sp`: EN edge and supply ramp, probed bias lines (gear) | 4 | 24-27 s | 1.7 min |
| supply | `benches/supply.sp`: listening and power-down current | 2 | 9 s | under 1 min |
| model | `scripts/model_char.py model`: the detector at six powers (a start-up and a mark each), the comparator bench, `.noise`; the model in Icarus | 4 | 251-260 s | 17 min |
| frames | `scripts/model_char.py frames`: the same at tt, then 110,000 random frames (Verilator) | 1 | 367 s | 6 min |
| logic, cases | `scripts/logic_bench.sh`, `scripts/logic_cases.sh` (Icarus) | 1 each | 16 s | |
| flow | `flow/run.sh`: the stock OpenROAD flow (2 cores), OpenSTA slow and fast | 1 | 137 s | about 2.5 min |
| faults | signoff's faults check: the four planted faults' rows | 3 in nunok.toml, 1 in nunok_preamp.toml | 353 s (nunok.toml) | |
| detector, threshold, preamp | `signoff/nunok_*.toml`: DRC, LVS, the merged extraction, the block bench at tt, ss_cold, ff_hot | 3 configurations | | |

The frame runs are still the cost (182 of the 271 CPU-minutes; the plan's budget is 110 for them and
170 in all, with 30 minutes of wall time). A frame spends most of its time points on its 12 us of
carrier (about 47 a carrier cycle at the trtol of 1 that XSPICE's bridges impose, reltol 3e-4), and
each costs about 1 ms of PSP evaluation for ~105 MOS instances. What this run has against a213f02's:
the merged netlists (a frame 0.4-0.57x the CPU of Magic's netlist, see below), KLU (0.89x on a tt
frame), frames and the restart stopping once WAKE is latched, the restart's strong burst one mark
long (1670 -> 735 s), the model's runs ending 4 us after their mark. The quiet bench grew (21 -> 32
min) as it now listens 18 us after SETTLE falls. The long runs come first in the configuration, but
signoff started the all-ones frames (a project row) after the model and quiet runs, so the last
13 minutes ran four frames on four cores; since 60b9bf8 that row stands first among the project's
rows. `doc/failures.md` (CI) has what is left.

## Merged fingers (design review R14)

Each drawn cell is simulated from Magic's netlist with its parallel fingers merged
(`make extract`: `scripts/merge_fingers.py`): fingers of one model with the same gate, bulk, the
same pair of source and drain nets and the same sizes become one instance of m fingers whose
as, ad, ps and pd are the fingers' mean (the kit's PSP multiplies them by m), each finger turned to
one orientation first; devices whose four terminals are one net (shorted dummies) are left out.
nunok_detector goes from 66 PSP instances to 25, nunok_preamp from 78 to 10, nunok_threshold stays
at 5. With mismatch off the merged netlists give the figures of Magic's own (`-D
extracted=build/extracted`), all on extracted layouts, `signoff sim` at the corner named:

| Bench | Figure | Magic's netlist | merged | Change |
|---|---|---|---|---|
| preamp (tt) | gain, -3 dB | 17.616 dB, 1.8425 MHz | 17.616 dB, 1.8425 MHz | 0 |
| threshold (tt) | tau | 3.0588 us | 3.0588 us | 0 |
| detector (tt) | step at -36, -30, -10 dBm | 38.23, 117.95, 208.68 mV | 38.221, 117.97, 208.68 mV | -0.02 to +0.02 % |
| frame, -30 dBm, own address (tt) | ENV step, first marks, WAKE at | 123.898 mV, 1516.5/753.79 ns, 35.8892 us | 123.898 mV, 1516.5/753.79 ns, 35.8892 us | 0 |
| frame, -30 dBm, own address (ss_cold) | ENV step, first marks, WAKE | 103.329 mV, 1860.0/1464.4 ns, none | 103.328 mV, 1860.0/1464.3 ns, none | -0.001 % |

The block rows ran on this commit's layout and benches; the two frame rows on the layout before the
preamp's matched halves were redrawn (the same commit's cells otherwise) and on the frame deck
without KLU, one run each at once on a shared machine: the merged tt frame took about 1000 s of CPU
(889 s with KLU) against 2286 s on Magic's netlist, the ss_cold frame 976 s against about 1750 s.
The merged instance draws the kit's mismatch once: delvto and factuo scale with the fingers' total
area as in the drawn device, but dw and dl are drawn once for all fingers, not once a finger, which
makes the offset row's statistics slightly pessimistic (the preamp's 0.5 um sinks: about 0.4 mV of
sigma added in quadrature, an estimate from the kit's 4 nm sigma of dw, not a run).

## Recorded runs (make targets outside CI)

These were run once on the cells and benches of 0f77623 (the bias bench's two crossings again after
gear went into it), with the detector, threshold and preamp extracted from their
layouts and the bias and comparator as schematics. Failures are listed, not dropped. They were not
run again after the bias's K = 8 devices became unit fingers, the preamp's halves were redrawn and
the block and restart benches changed (this README's CI run): the tables below are those cells' and
benches', and the whole-circuit figures of the results table above supersede them where they differ
(-10 dBm: now met at ff_hot and missed at ss_cold).

`make -k -j4 restart-corners`: the restart bench (design review R7) at every corner.

| Corner | WAKE after EN's second rise | WAKE at | ENV at EN's rise | THR at EN's rise |
|---|---|---|---|---|
| tt | 1 | 50.14 us | 3.6 mV | 2.3 mV |
| ss_cold | 0 (missed) | - | 7.7 mV | 1.9 mV |
| ss_hot | 1 | 50.14 us | 9.1 mV | 2.3 mV |
| ff_hot | 1 | 50.01 us | 1.0 mV | 1.7 mV |

At ss_cold the restart comes from below as designed (ENV and THR clamped low), but the -30 dBm
frame then misses for the reason every wake row misses there: the detector's four stacked
junctions do not fit in 1.08 V at 0 C (`signoff/pending`, wake_own_m30dbm).

`make -k -j8 crossings`: each block bench at ss_cold and at the ff_hot corner (70 C) at 1.08 V.
signoff's `--at` sets vdd, temp or a parameter, not the passives' corner apart from the
transistors', so that crossing is not run. The detector, preamp and comparator benches feed their IB
pins from 25 nA sinks (the plan's interface value, not the bias's figure at the corner); the
threshold bench feeds it from nunok_bias, and the bias bench loads it as the blocks do.

| Block | Figure | ss_cold (1.08 V, 0 C) | ff, 70 C, 1.08 V | Plan's budget |
|---|---|---|---|---|
| detector (extracted) | -30 dBm step | 114 mV | 66.1 mV | - |
| detector (extracted) | top source's Vds at rest | 0.6 mV (missed) | 638 mV | at least 100 mV |
| detector (extracted) | ENV's error 5 us after EN | 0.10 mV | 0.07 mV | within 5 mV |
| threshold (extracted) | V_fix, tau | 9.64 mV, 5.52 us | 9.77 mV, 2.87 us | - |
| preamp (extracted) | gain, -3 dB | 17.9 dB, 1.97 MHz | 14.4 dB, 2.31 MHz | -3 dB at least 2 MHz (missed at ss_cold) |
| comparator (preamp extracted) | delay at 3 mV, at 30 mV | 109 ns, 57.9 ns | 103 ns, 47.7 ns | 100 ns (missed) |
| comparator | hysteresis (ramp), current | 0.17 mV, 177 nA | 0.41 mV, 201 nA | - |
| bias | IB_* | 17.9-18.7 nA (missed) | 34.0-35.5 nA (missed) | 25 nA +-10 % |
| bias | settling after EN, after a supply ramp | 3.02 us, 2.29 us | 1.37 us, 0.43 us | 2 us (missed at ss_cold; the row's 5 us is met) |

No block stops working at these crossings; the misses are the plan's budgets above and the
detector's headroom at ss_cold, which `signoff/pending` lists. The bias's spread is its design:
I = n Vt ln K / R_b is PTAT and follows rhigh's process spread, so the sinks track temperature
(the threshold's V_fix = I_s R_s stays within 9.6-10.2 mV because R_s is rhigh too). At ff, 70 C,
1.08 V the first bias run read 9 us to settle: a ringing of the trapezoidal rule in the bench's
ammeters, not the circuit (`doc/failures.md`); the figure above is from the bench run with gear.

## Files

`cells/` SPICE blocks; `layout/` the core's drawing script; `rtl/` logic; `model/` the behavioural
model (real-number SystemVerilog); `tb/` SystemVerilog benches (the d_cosim wrapper, the model's
step bench, one-frame bench and random-frames bench, the tester's routine, the logic's
self-checking bench and reset test); `flow/` the logic's stock OpenROAD flow (config, SDC, the
script the `flow` bench runs); `benches/` ngspice decks (`benches/include/` the board, the logic's
bridges, the frame's envelope and SETTLE's driver; `benches/blocks/` block benches;
`benches/model/` the model's characterisation decks); `scripts/` measurement and characterisation
(Python, numpy), the datasheet's plots, the CI driver; `tests/cases/` the project's own test inputs,
`tests/faults/` the planted faults (patches), `tests/test_scripts.py` the measurement scripts'
tests; `signoff/` the configurations (`nunok.toml` for every row; `nunok_detector.toml`,
`nunok_threshold.toml`, `nunok_preamp.toml` for each drawn cell's DRC, LVS and one row), the locked
limits (an exact copy, never edited) and `pending`; `doc/` the datasheet (`datasheet.md`), the
review table of both reviews (`design_review.rst`), design failure notes (`failures.md`) and the
plots and layout pictures.
