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

The tables and plots below are from the CI run of 63c67b7, as is the README's results table.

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

Timing from EN's rise: the bias settles and ENV reaches its rest within about 1 us at tt; at ss_cold
the bias row reads 5.38 us, missed against its 5 us (CI run of 63c67b7); SETTLE is high for 40
cycles after the reset's two-cycle release (5.25 us), THR tracking ENV; a frame may start 10 us
after EN rises; WAKE rises about 24 us after the frame starts (35.9 us after EN in the tt frame
below).

![One -30 dBm frame of the own address at tt: RFIN's peak, ENV and THR, CMP and WAKE](frame_tt.png)

## Use cases and how each is shown

| Use case | Shown by | Result |
|---|---|---|
| Wake on the own address at -30 dBm, ignore one bit off | the frame bench on transistors with the logic in Icarus (d_cosim), every corner; the model's 10,000 + 100,000 random frames at tt | see the table below: met at every corner on transistors, and at -10 dBm at ss_cold at four clock phases (CI run of 63c67b7); the model misses 2 of 10,000 own frames at tt |
| Listen again 10 us after EN rises | the restart bench (-10 dBm burst, EN low 10 us, own frame 10 us after EN) at tt in CI; every corner by `make restart-corners` (README) | met at every corner (restart_wake at tt in the CI run of 63c67b7; the other corners in the README's recorded run) |
| Production test | the tester's routine (`tb/tester.sv`) in Icarus against the model at each corner: the word read on DATA/STROBE at -30 dBm, then 200 us with no input | see tester rows below |

## What is not met, and why

Each stands in `signoff/pending` with its figures (the CI run of 63c67b7); `doc/failures.md` holds
the attempts.
- Quiet start-up fails: with no input, CMP must show no edge once SETTLE falls. At ss_cold 10 of 40
  mismatch samples show 2-4 edges (tt, ss_hot and ff_hot: none). At ss_cold a part with no mismatch
  fails too: it shows a CMP pulse at SETTLE's fall after a 1 ms power-down, and after a 1 ms supply
  ramp with EN rising 5 us later (runs reported in the issue 'Documents: what holds and what does
  not', not in this project's benches, whose quiet bench starts from a 1 us ramp).
- RFIN within +-0.4 V at -10 dBm: +0.536/-0.509 V at ss_cold, the positive peak above 0.4 V at
  every corner; the limiter conducts at a threshold voltage, and a replica-biased limiter is not
  built.
- The bias's start-up at ss_cold: 5.38 us against 5 (every bias current within 5 % of its final
  value); met at the other corners (1.72-1.80 us).
- The detector's V_C settling: every V_C within 5 % 6.7-8.7 us after EN against 3.
- The logic bench: one check of 2587, an all-ones frame with the ss_hot mark widths at +5 % rate,
  where the 1- and 0-marks read the same width after the synchroniser.
- CI's 30-minute aim and the plan's 170 CPU-minutes: 3097 s and 349 CPU-minutes (README).

Outside `signoff/pending`, an aim of the plan: about 150 cells for the logic; the routed logic has
479 cells (429 after synthesis, 75 flops; the flow bench in the CI run of 63c67b7).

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
frame runs' below): in the CI run of 63c67b7 they agree at every corner and case. Its rows (step
within 25 %, the tester's routine) hold.

## Layout

![Drawn detector](layout_nunok_detector.png) ![Drawn threshold network](layout_nunok_threshold.png)
![Drawn preamp](layout_nunok_preamp.png) ![Routed logic](layout_logic.png)

The routed logic: 150 um x 150 um die, 479 cells, no route violation; slack at the slow and fast
Liberty with a 5 % derate in the table below (flow bench).

## Tables

<!-- generated:begin (scripts/datasheet.py from the run folder of the CI run of 63c67b7 (a clean clone's build/signoff/nunok); the frame plot from a saved-node rerun of that run's tt -30 dBm deck; do not edit by hand) -->

### Electrical table: every row at each corner (the worst value there), values.csv of that run

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Min | Max |
|---|---|---|---|---|---|---|---|---|
| wake_own_m30dbm_tt: own address at -30 dBm raises WAKE (typical) | >= 1 |  | 1 | - | - | - | 1 | 1 |
| wake_own_m30dbm: own address at -30 dBm raises WAKE (every corner, extracted core) | >= 1 |  | 1 | 1 | 1 | 1 | 1 | 1 |
| wake_own_m10dbm: own address at -10 dBm raises WAKE (every corner) | >= 1 |  | 1 | 1 | 1 | 1 | 1 | 1 |
| wake_other_m30dbm: a frame one bit away at -30 dBm leaves WAKE low (typical) | <= 0 |  | 0 | - | - | - | 0 | 0 |
| wake_own_m36dbm: stretch: own address at -36 dBm raises WAKE (typical) | >= 1 (stretch) |  | 1 | - | - | - | 1 | 1 |
| offset_3sigma: preamp-comparator input offset, mean +- 3 sigma, before trim | >= -10 and <= 10 | mV | -8.464 (2 values) | -8.225 (2 values) | -8.697 (2 values) | -9.774 (2 values) | -9.774 | 8.61 |
| listen_current: listening analog current, no input | <= 1.5 | uA | 0.8616 | - | - | - | 0.8616 | 0.8616 |
| powerdown_current: analog power-down current, EN low | <= 50 | nA | - | - | - | 32.3 | 32.3 | 32.3 |
| bias_startup: every bias current within 5% of its final value, after EN rises and after a supply ramp with EN high (the worse) | <= 5 | us | 1.72 | 5.377 | 1.754 | 1.8 | 1.72 | 5.377 |
| model_envelope_agreement: model envelope step at -30 dBm against the transistors | <= 25 | % | 3.559 | 0.6706 | 1.929 | 8.194 | 0.6706 | 8.194 |
| missed_wakes: missed wakes in 10,000 random own-address frames at -30 dBm, 5% rate offset, noise from .noise (below 1e-3) | <= 9 |  | 2 | - | - | - | 2 | 2 |
| false_wakes: stretch: false wakes in 100,000 random off-address frames at -30 dBm (below 1e-4) | <= 9 (stretch) |  | 0 | - | - | - | 0 | 0 |
| tester_word: production test: decoded bits read on DATA with STROBE at -30 dBm, wrong bits | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| tester_quiet_edges: production test: comparator edges on the test pad with no input | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| tester_quiet_wakes: production test: WAKE with no input | <= 0 |  | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_bench: self-checking logic bench around the model, failed checks | <= 0 |  | 1 | - | - | - | 1 | 1 |
| logic_reset: reset test, outputs unknown after reset | <= 0 |  | 0 | - | - | - | 0 | 0 |
| flow_routed: logic routed by the stock flow, violations | <= 0 |  | 0 | - | - | - | 0 | 0 |
| flow_setup_slow: setup slack, slow corner, 5% derate | >= 0 | ns | 1.696 | - | - | - | 1.696 | 1.696 |
| flow_hold_slow: hold slack, slow corner, 5% derate | >= 0 | ns | 0.349 | - | - | - | 0.349 | 0.349 |
| flow_setup_fast: setup slack, fast corner, 5% derate | >= 0 | ns | 1.877 | - | - | - | 1.877 | 1.877 |
| flow_hold_fast: hold slack, fast corner, 5% derate | >= 0 | ns | 0.114 | - | - | - | 0.114 | 0.114 |
| wake_all_ones_m30dbm: an all-ones address (THR nearest the mark) at -30 dBm raises WAKE, every corner (second review, case 1) | >= 1 |  | 1 | 1 | 1 | 1 | 1 | 1 |
| wake_own_m30dbm_mismatch: own address at -30 dBm raises WAKE, six mismatch samples at ff_hot | >= 1 |  | - | - | - | 1 (6 values) | 1 | 1 |
| wake_own_m10dbm_clock_phase: own address at -10 dBm raises WAKE at four phases of the 8 MHz clock a quarter period apart (first edge at 10, 41.25, 72.5 and 103.75 ns) | >= 1 |  | - | 1 (4 values) | - | - | 1 | 1 |
| env_step_m30dbm: ENV's step for the own frame's first -30 dBm 1-mark, every corner (the plan's section Detector headroom: the all-ones case needs it) | >= 80 | mV | 109 | 94.51 | 80.63 | 89.03 | 80.63 | 109 |
| env_step_m30dbm_tt: ENV's step for the own frame's first -30 dBm 1-mark at the typical corner | >= 100 | mV | 109 | - | - | - | 109 | 109 |
| detector_vc_settle: every detector V_C within 5 % of its listening value 3 us after EN rises from power-up, inside SETTLE (the plan's section Detector headroom; after EN low for 10 us and 1 ms: the detector's block bench) | <= 3 | us | 8.236 | 8.367 | 8.717 | 6.736 | 6.736 | 8.717 |
| restart_wake: own frame at -30 dBm 10 us after EN rises, after EN fell during a -10 dBm mark (review R7) | >= 1 |  | 1 | - | - | - | 1 | 1 |
| quiet_edges: no CMP edge with no input once SETTLE falls, nor CMP high at its fall or at the end, 18 us after it, mismatch samples (review R2) | <= 0 |  | 0 (40 values) | 4 (40 values) | 0 (40 values) | 0 (40 values) | 0 | 4 |
| thr_env_rest: THR less ENV at rest with no input, every corner (the plan's threshold: no DC through R_f, THR within 1 mV of ENV's rest) | >= -1 and <= 1 | mV | 0.008977 | 0.003895 | 0.004319 | 0.02207 | 0.003895 | 0.02207 |
| rfin_max_m10dbm: RFIN's positive peak at -10 dBm, held by the limiter below ESD conduction (review R4) | <= 0.4 | V | 0.4759 | 0.5359 | 0.4981 | 0.4026 | 0.4026 | 0.5359 |
| rfin_min_m10dbm: RFIN's negative peak at -10 dBm, held by the limiter below ESD conduction (review R4) | >= -0.4 | V | -0.4495 | -0.5093 | -0.4727 | -0.3783 | -0.5093 | -0.3783 |
| logic_cases: the second review's logic cases: back-to-back frames (case 2), CMPO quiet while SETTLE is high (case 3) | <= 0 |  | 0 | - | - | - | 0 | 0 |

### ENV step, model against transistors (model bench, each corner)

| Corner | -40 dBm tr / model (mV) | -35 dBm tr / model (mV) | -30 dBm tr / model (mV) | -25 dBm tr / model (mV) | -20 dBm tr / model (mV) | -10 dBm tr / model (mV) | error at -30 dBm |
|---|---|---|---|---|---|---|---|
| tt | 13.8 / 13.8 | 39.7 / 39.1 | 100.2 / 96.6 | 205.1 / 197.4 | 299.2 / 302.5 | 360.3 / 360.1 | -3.6 % |
| ss_cold | 10.9 / 10.9 | 31.7 / 31.8 | 81.6 / 81.1 | 167.7 / 161.8 | 240.3 / 243.6 | 293.2 / 290.5 | -0.7 % |
| ss_hot | 8.4 / 8.3 | 25.1 / 24.8 | 68.8 / 67.4 | 160.4 / 156.2 | 274.8 / 275.5 | 335.8 / 335.6 | -1.9 % |
| ff_hot | 10.9 / 11.0 | 33.7 / 32.3 | 91.0 / 83.6 | 177.1 / 168.9 | 241.6 / 252.7 | 324.8 / 320.9 | -8.2 % |

### WAKE, model against the transistor frame runs (frame bench; model bench's model_frame_tb)

| Case | tt tr / model | ss_cold tr / model | ss_hot tr / model | ff_hot tr / model |
|---|---|---|---|---|
| own_m30 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| other_m30 | 0 / 0 | - / 0 | - / 0 | - / 0 |
| all_ones_m30 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| own_m10 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

Where the model and the transistors differ: nowhere.

### Offset samples (offset bench)

| Corner | Samples | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| tt | 40 | -0.19 | 2.76 |
| ss_cold | 40 | -0.08 | 2.71 |
| ss_hot | 40 | -0.23 | 2.82 |
| ff_hot | 40 | -0.58 | 3.06 |

<!-- generated:end -->
