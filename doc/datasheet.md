# NUNOK datasheet

NUNOK is an always-on 433.92 MHz OOK wake-up receiver for IHP SG13G2. It listens on under a
microamp, detects the on/off-keyed carrier from a 50 ohm antenna port matched by one board
inductor, decodes a PWM-coded address (a 4-bit preamble 1010 and an 8-bit address at 500 kb/s,
each bit a mark of one or two thirds of its 2 us) and raises WAKE for the node's own address, so
that the main transceiver can sleep. The analog core is hand-written SPICE on the kit's sg13_lv
devices, rhigh, rsil and cap_cmim; the detector, threshold network and preamp are drawn
(`layout/core.py`); the logic is SystemVerilog on sg13g2_stdcell, routed by the kit's stock
OpenROAD flow; a real-number SystemVerilog model (`model/nunok_afe_model.sv`) stands for the
core in the chip's simulations.

Not regenerated since the CI run of a213f02: the figures and plots below are that run's cells and
benches. Since then the bias's K = 8 devices became unit fingers (R_b re-sized), the preamp's
matched halves were redrawn, the drawn cells are simulated with their fingers merged, and the
block, quiet and restart benches changed; the README's results table is the later run's.

Where the figures come from. Every figure below names its run. "Transistors" means ngspice with the
detector, threshold and preamp extracted from their layouts (Magic, capacitance only) and the bias
and comparator as schematics (signoff's table calls all of these runs 'on the schematic').
"Model" means the behavioural model with parameters fitted at that corner by the `model` bench.
The tables between the markers are written by `scripts/datasheet.py` (`make datasheet`) from
signoff's run folder named there; the text around them is written by hand.

## Pins

| Pin | Dir | Domain | What |
|---|---|---|---|
| RFIN | in | VDDA; DC 0 V through the board's series inductor | RF input; the kit's ESD pair (diodevdd_2kv, diodevss_2kv) at the pad |
| EN | in | VDDD level | high: listen; low: every analog branch off, ENV and THR clamped, logic in reset. Hold EN low while the supplies come up: the logic has no power-on reset |
| CLK | in | VDDD | 8 MHz |
| ADDR[7:0] | in | VDDD | the node's address, a static strap |
| TEST | in | VDDD | production test: CMPO shows the comparator, DATA/STROBE the decoded bits |
| WAKE | out | VDDD | rises when the last 12 bits equal {1010, ADDR}; stays high until EN falls |
| DATA, STROBE | out | VDDD | TEST high: each decoded bit on DATA with a one-cycle STROBE |
| CMPO | out | VDDD | TEST high: CMP and not SETTLE, through gates (no register) |
| VDDA, VSSA | supply | 1.08-1.32 V | analog, 0-70 C |
| VDDD, VSSD | supply | equal to VDDA | logic |

## Block diagram

```
 50 ohm  L 175.2 nH, Q 30 (board)                       VDDA                                              VDDD
 source ---UUU---+-- RFIN -> [detector] -ENV-> [threshold] -SIG = ENV - V_fix-> [preamp] => [comparator] -CMP-> [logic] -> WAKE
                 |          2-stage doubler    |  THR = ENV low-passed (R_f C_f)  PMOS pair     hysteresis            PWM decode, DATA
              ESD, pad      limiter, clamp     |  SETTLE shorts R_f                                                 address match, STROBE, CMPO
                 [bias] beta multiplier, start-up, EN power-down -> 25 nA sinks to every block      CLK 8 MHz, EN, TEST, ADDR
```

Timing from EN's rise: the bias settles and ENV reaches its rest within about 1 us at tt (4-5 us at
ss_cold: the bias row's worst is 4.6 us); SETTLE is high for 40 cycles after the reset's two-cycle
release (5.25 us), THR tracking ENV; a frame may start 10 us after EN rises; WAKE rises about 24 us
after the frame starts (35.9 us after EN in the tt frame below).

![One -30 dBm frame of the own address at tt: RFIN's peak, ENV and THR, CMP and WAKE](frame_tt.png)

## Use cases and how each is shown

| Use case | Shown by | Result |
|---|---|---|
| Wake on the own address at -30 dBm, ignore one bit off | the frame bench on transistors with the logic in Icarus (d_cosim), every corner; the model's 10,000 + 100,000 random frames at tt | see the table below: met at tt, ss_hot and ff_hot on transistors, missed at ss_cold; the model misses none at tt |
| Listen again 10 us after EN rises | the restart bench (-10 dBm burst, EN low 10 us, own frame 10 us after EN) at tt in CI; every corner by `make restart-corners` (README) | met at tt, ss_hot, ff_hot; missed at ss_cold |
| Production test | the tester's routine (`tb/tester.sv`) in Icarus against the model at each corner: the word read on DATA/STROBE at -30 dBm, then 200 us with no input | see tester rows below |

## What is not met, and why

Each stands in `signoff/pending` with its figures; `doc/failures.md` holds the attempts.
- Every -30 dBm wake on transistors at ss_cold (1.08 V, 0 C): the detector's four stacked junctions
  need about 1.3 V for their current; three attempts recorded. The model at ss_cold reproduces the
  slow start-up (ENV reaches half its rest 4 us after EN) and the step, not the merged marks.
- -10 dBm at ff_hot on transistors (marks stretched by ENV's slow fall); three attempts recorded.
- RFIN within +-0.4 V at -10 dBm: the limiter conducts at a threshold voltage; a replica-biased
  limiter is not built.
- Quiet start-up (no CMP edge after SETTLE falls) at ss_cold and ff_hot in some mismatch samples.
- The logic bench: one check of 2587, an all-ones frame with the ss_hot mark widths at +5 % rate,
  where the 1- and 0-marks read the same width after the synchroniser.
- The plan's budget of about 150 cells for the logic: the routed logic has 409 cells (327 after
  synthesis, 70 flops).
- CI's 30-minute aim (README).

## The model and its honesty

`scripts/model_char.py` characterises the core at each corner (the detector with its real loads at
-40, -35, -25, -20 and -10 dBm; the comparator's trips and delays; `.noise` of the listening chain)
and fits the model's laws; the -30 dBm run is kept apart and the model's step there is compared
with it, measured the same way on both (ENV's mean over the 1-mark's last 100 ns less its mean at
rest). The model's noise is the `.noise` figure as seeded Gaussian samples: an estimate, since
ngspice's devices are silent in transient. At ff_hot the fitted junction law sits in its
square-law limit (its two constants run to large values whose ratio alone counts).

![ENV step against input power, transistors and model, every corner](env_step.png)

![Preamp-comparator offset, 40 mismatch samples a corner](offset_hist.png)

Model against the transistors' whole-circuit frames (the table 'WAKE, model against the transistor
frame runs' below): they agree at tt and ss_hot; the model wakes where the transistors do not at
ss_cold at -30 dBm (own and all-ones: the model's laws carry the corner's step and timing, not the
marks merging in the starved detector) and at ff_hot at -10 dBm (the model's fall law, fitted at
single marks, does not carry the stretch that ENV's slow fall after a strong mark gives a frame).
These are the model's known limits; its rows (step within 25 %, the tester's routine) hold.

## Layout

![Drawn detector](layout_nunok_detector.png) ![Drawn threshold network](layout_nunok_threshold.png)
![Drawn preamp](layout_nunok_preamp.png) ![Routed logic](layout_logic.png)

The routed logic: 150 um x 150 um die, 409 cells, no route violation; slack at the slow and fast
Liberty with a 5 % derate in the table below (flow bench).

## Tables

<!-- generated:begin (scripts/datasheet.py from the run folder of the CI run of a213f02 (a clean clone's build/signoff/nunok); the frame plot from a saved-node rerun of that run's tt -30 dBm deck; do not edit by hand) -->

### Electrical table: every row at each corner (the worst value there), values.csv of that run

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Min | Max |
|---|---|---|---|---|---|---|---|---|
| wake_own_m30dbm_tt: own address at -30 dBm raises WAKE (typical) | >= 1 |  | 1 | - | - | - | 1 | 1 |
| wake_own_m30dbm: own address at -30 dBm raises WAKE (every corner, extracted core) | >= 1 |  | 1 | 0 | 1 | 1 | 0 | 1 |
| wake_own_m10dbm: own address at -10 dBm raises WAKE (every corner) | >= 1 |  | 1 | 1 | 1 | 0 | 0 | 1 |
| wake_other_m30dbm: a frame one bit away at -30 dBm leaves WAKE low (typical) | <= 0 |  | 0 | - | - | - | 0 | 0 |
| wake_own_m36dbm: stretch: own address at -36 dBm raises WAKE (typical) | >= 1 (stretch) |  | 1 | - | - | - | 1 | 1 |
| offset_3sigma: preamp-comparator input offset, mean +- 3 sigma, before trim | >= -10 and <= 10 | mV | -6.984 (2 values) | -7.069 (2 values) | -7.101 (2 values) | -8.3 (2 values) | -8.3 | 6.919 |
| listen_current: listening analog current, no input | <= 1.5 | uA | 0.83 | - | - | - | 0.83 | 0.83 |
| powerdown_current: analog power-down current, EN low | <= 50 | nA | - | - | - | 31.02 | 31.02 | 31.02 |
| bias_startup: every bias current within 5% of its final value, after EN rises and after a supply ramp with EN high (the worse) | <= 5 | us | 1.473 | 4.613 | 1.7 | 1.562 | 1.473 | 4.613 |
| model_envelope_agreement: model envelope step at -30 dBm against the transistors | <= 25 | % | 2.907 | 6.623 | 1.477 | 3.931 | 1.477 | 6.623 |
| missed_wakes: missed wakes in 10,000 random own-address frames at -30 dBm, 5% rate offset, noise from .noise (below 1e-3) | <= 9 |  | 0 | - | - | - | 0 | 0 |
| false_wakes: stretch: false wakes in 100,000 random off-address frames at -30 dBm (below 1e-4) | <= 9 (stretch) |  | 0 | - | - | - | 0 | 0 |
| tester_word: production test: decoded bits read on DATA with STROBE at -30 dBm, wrong bits | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| tester_quiet_edges: production test: comparator edges on the test pad with no input | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| tester_quiet_wakes: production test: WAKE with no input | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_bench: self-checking logic bench around the model, failed checks | <= 0 |  | 1 | - | - | - | 1 | 1 |
| logic_reset: reset test, outputs unknown after reset | <= 0 |  | 0 | - | - | - | 0 | 0 |
| flow_routed: logic routed by the stock flow, violations | <= 0 |  | 0 | - | - | - | 0 | 0 |
| flow_setup_slow: setup slack, slow corner, 5% derate | >= 0 | ns | 1.696 | - | - | - | 1.696 | 1.696 |
| flow_hold_slow: hold slack, slow corner, 5% derate | >= 0 | ns | 0.369 | - | - | - | 0.369 | 0.369 |
| flow_setup_fast: setup slack, fast corner, 5% derate | >= 0 | ns | 1.877 | - | - | - | 1.877 | 1.877 |
| flow_hold_fast: hold slack, fast corner, 5% derate | >= 0 | ns | 0.121 | - | - | - | 0.121 | 0.121 |
| quiet_edges: no CMP edge with no input once SETTLE falls, to 10 us after EN rises, mismatch samples (review R2) | <= 0 |  | 0 (40 values) | 3 (40 values) | 0 (40 values) | 1 (40 values) | 0 | 3 |
| rfin_max_m10dbm: RFIN's positive peak at -10 dBm, held by the limiter below ESD conduction (review R4) | <= 0.4 | V | 0.4765 | 0.5359 | 0.4987 | 0.4032 | 0.4032 | 0.5359 |
| rfin_min_m10dbm: RFIN's negative peak at -10 dBm, held by the limiter below ESD conduction (review R4) | >= -0.4 | V | -0.4504 | -0.5101 | -0.4736 | -0.3783 | -0.5101 | -0.3783 |
| restart_wake: own frame at -30 dBm 10 us after EN rises, after EN fell during a -10 dBm mark (review R7) | >= 1 |  | 1 | - | - | - | 1 | 1 |
| wake_all_ones_m30dbm: an all-ones address (THR nearest the mark) at -30 dBm raises WAKE, every corner (second review, case 1) | >= 1 |  | 1 | 0 | 1 | 1 | 0 | 1 |
| logic_cases: the second review's logic cases: back-to-back frames (case 2), CMPO quiet while SETTLE is high (case 3) | <= 0 |  | 0 | - | - | - | 0 | 0 |

### ENV step, model against transistors (model bench, each corner)

| Corner | -40 dBm tr / model (mV) | -35 dBm tr / model (mV) | -30 dBm tr / model (mV) | -25 dBm tr / model (mV) | -20 dBm tr / model (mV) | -10 dBm tr / model (mV) | error at -30 dBm |
|---|---|---|---|---|---|---|---|
| tt | 16.1 / 16.2 | 47.0 / 46.6 | 118.1 / 114.7 | 192.1 / 189.2 | 212.1 / 210.7 | 213.1 / 214.4 | -2.9 % |
| ss_cold | 7.2 / 8.9 | 28.9 / 26.4 | 86.6 / 80.8 | 219.5 / 222.0 | 366.5 / 361.2 | 383.3 / 388.3 | -6.6 % |
| ss_hot | 10.3 / 10.2 | 30.7 / 30.5 | 83.5 / 82.2 | 176.7 / 174.6 | 236.0 / 236.5 | 249.6 / 249.4 | -1.5 % |
| ff_hot | 11.6 / 11.5 | 33.7 / 32.7 | 75.5 / 72.5 | 109.8 / 108.0 | 122.4 / 123.1 | 128.9 / 129.1 | -3.9 % |

### WAKE, model against the transistor frame runs (frame bench; model bench's model_frame_tb)

| Case | tt tr / model | ss_cold tr / model | ss_hot tr / model | ff_hot tr / model |
|---|---|---|---|---|
| own_m30 | 1 / 1 | 0 / 1 | 1 / 1 | 1 / 1 |
| other_m30 | 0 / 0 | - / 0 | - / 0 | - / 0 |
| all_ones_m30 | 1 / 1 | 0 / 1 | 1 / 1 | 1 / 1 |
| own_m10 | 1 / 1 | 1 / 1 | 1 / 1 | 0 / 1 |

Where the model and the transistors differ: own_m30 at ss_cold: transistors 0, model 1; all_ones_m30 at ss_cold: transistors 0, model 1; own_m10 at ff_hot: transistors 0, model 1.

### Offset samples (offset bench)

| Corner | Samples | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| tt | 40 | -0.34 | 2.21 |
| ss_cold | 40 | -0.24 | 2.28 |
| ss_hot | 40 | -0.34 | 2.25 |
| ff_hot | 40 | -0.69 | 2.54 |

<!-- generated:end -->
