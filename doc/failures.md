# Design failures met

Each entry: what failed, the cause, the fix. Newest last.

## Logic: the gap timer cleared every frame at its first 0-then-1 pair
- What: in a first Icarus run of a clean frame, only the preamble's first two bits were decoded;
  the history was cleared at the fall of the third mark.
- Cause: the 24-cycle "no rising edge" timer was restarted only when a valid mark ended, so during
  a 1-mark that followed a 0-mark it had run 26 cycles since the 0-mark's rise.
- Fix: two counters: cycles since any rising edge (the gap timer, restarted at each rise) and
  cycles since the last valid mark's rise (for the 12-20 cycle period check).

## Frame bench: the logic sat in reset with its bridges wired LSB first
- What: the first co-simulated frame never left reset (SETTLE read low, STROBE stuck high).
- Cause: ngspice's d_cosim maps the first net of a bridge list to the vector's most significant
  bit; the lists were written LSB first, so CLK drove ADDR[7] and the outputs came out reversed.
- Fix: benches/include/logic.spice lists both vectors MSB first, as its header says.

## Logic: an all-ones address missed at -30 dBm (tt) with the threshold learned once
- What: the frame bench at tt, -30 dBm, address 0xFF (node strapped to 0xFF) raised no WAKE.
- Cause: THR starts at ENV's rest and climbs toward the marks' mean during the frame; ENV's fall
  is slow (~200 ns to mid-step), so each 1-mark's CMP width shrank from 1545 ns (first preamble
  mark) to 1180 ns (last address bit). The threshold learned from the first pair (1545/770 ns,
  about 9.3 cycles) read the late 1s (9.4 cycles) as 0s at some clock phases.
- Fix: the decoder learns its threshold again from every pair of a mark and a following mark at
  least 3 cycles shorter, so it follows the drift (the preamble's second pair gives ~8.2 cycles).
  Test: case all_ones_drift in tests/cases/logic_cases.sv, with the widths of that run; the
  learn-once rule fails it. The transistor row is wake_all_ones_m30dbm.

## Bias: sink current followed its drain voltage
- What: the first bias sinks gave 36-39 nA into a 0.9 V load against 28 nA into 0.2 V.
- Cause: the kit's lv NMOS in weak inversion has a low output resistance (Id rises ~1.35x from
  Vds 0.2 to 0.9 V, even at L = 16 um).
- Fix: cascoded mirrors, the cascode gates taken from diodes stacked in the core's own branches.

## Bias: 23 % low at ff_hot
- What: the core current fell 23 % below n Vt ln K / R_b at ff_hot.
- Cause: with the K-side cascode the size of the reference diode, M2 had only 50 mV of Vds.
- Fix: that cascode 8x wider (now -15 % at ff_hot; the rest, V(R_b) not following PTAT across
  process, is still open).

## Detector: ENV's rest 90 mV above VREF
- What: the replica did not set ENV's rest.
- Cause: the 10 um main diodes and 2 um replica diodes differ in threshold at equal current
  density (a width effect).
- Fix: the main chain is built of parallel copies of the replica's unit; ENV = VREF within 1 mV.

## Detector: slow start, ENV below ground after EN
- What: ENV took over 5 us to reach rest after EN rose.
- Cause: about 1.5 pC of chain capacitance charged by 150 nA.
- Fix: an NMOS follower kicked by EN's edge charges VTOP with microamps and turns itself off as
  VREF rises. At ss_cold the chain still starves (see pending: headroom).

## Preamp: mirror ratios off by up to 3x
- What: a single 24 um PMOS finger carried 103 nA where 300 nA was meant.
- Cause: in PSP, single wide or long devices do not scale with W/L (narrow-width and reverse
  short-channel effects).
- Fix: every ratio is built from fingers of one unit size.

## Preamp: gain 10-13 dB
- What: gain 13 dB at tt with a 1/5 diode share, 10 dB at ff_hot.
- Cause: the sinks' output conductance (gds ~ I/1.5 V) ate the gain; at ff_hot the output common
  mode fell to 76 mV and the sinks left saturation.
- Fix: a 1/8 diode share with long, narrow diodes (0.5u/4u) lifting the common mode: 17.6 dB at
  tt, 14.35 dB at ff_hot (13.99 dB at 0 V input, still marginal).

## Comparator: 193 ns at 3 mV overdrive (budget 100 ns)
- What: the delay budget was missed at every corner (165-218 ns on the preamp's schematic,
  200-288 ns with the drawn preamp), and the marks' CMP widths shrank as SIG - THR fell.
- Cause: the preamp's ~3 MHz output pole, a weakly regenerating latch (cross/diode 1.15), and a
  preamp that starts saturated from -10 mV.
- Fix: smaller latch devices and a 150 nA tail first (328 -> 193 ns); then a new first stage:
  split tails joined by R_D (rhigh, 1.8 MOhm) and C_D (216 fF), a high-pass degeneration that
  gives ~3x more gain above ~0.4 MHz than at DC and so leads the preamp's pole. With the drawn
  preamp: 100-115 ns at 3 mV over the corners (75-87 ns on its schematic), 40-52 ns at 30 mV.
  Still ~10 % over the budget on the drawn preamp, whose outputs carry ~10 fF more than its
  schematic's; the decoder's learned threshold absorbs the common part of the delay.

## Comparator: a latch with a cross ratio above 1 did not hold its hysteresis
- What: with cross-coupled loads at 1.1-1.15x the diodes, the hysteresis varied from 0 to 1.6 mV
  over the corners and up to 7 mV over mismatch samples, and at ff_hot the old latch did not latch.
- Cause: near a ratio of 1 the latch's trip depends on the small difference of two mismatched
  currents, which changes sign with the samples.
- Fix: cross devices at 0.9x (gain ~10 without latching) and the hysteresis set by a separate
  ~1.7 nA current steered into the winning side's load: +-0.25 mV at tt, +-0.4 mV at ff_hot,
  within +-0.5 mV over 40 samples.

## Comparator: more degeneration raised the offset
- What: R_D of 900-1200 um of rhigh was faster but the offset sigma rose to 2.9 mV.
- Cause: the DC degeneration divides the pair's gain, so the loads' mismatch is referred to the
  input ~3x larger.
- Fix: R_D 600 um (gm R_D / 2 ~ 2); the comparator adds ~2 mV sigma at the preamp input, and
  offset_3sigma is still met.

## Comparator: OUT high for up to 4 us after EN rose at ss_cold
- What: in the start-up benches OUT rose after EN while the bias was still starting.
- Cause: X, the second stage's node, floated to ~0.8 V in power-down and the output gate read it
  as high until the first stage ran.
- Fix: MNX pulls X low while EN is low.

## Comparator: power-down leakage of the second stage
- What: the block drew ~10 nA at ff_hot with EN low.
- Cause: the current copies MN5/MN6 leaked ~4 nA each with Vgs near 0, and the output PMOS at
  L = 0.13 um leaked 2.5 nA.
- Fix: MN7/MN8 cut the copies from VSSA with EN low, MPY holds Y high, and the output PMOS has
  L = 0.5 um: 2.9 nA at ff_hot.

## Comparator: runs stopped with 'timestep too small'
- What: about 1 ff_hot transient in 60 stopped on the hysteresis node H, and about 1 offset run in
  120 on EN.
- Cause: H is a nA-fed node left floating for a moment while both steering switches change over;
  a cap_cmim on it adds the kit's 55 mOhm series resistor, a femtosecond node; EN through 1 kOhm
  into 20 fF rang under trapezoidal integration.
- Fix: a 9 um2 NMOS gate as H's hold capacitor (no cap_cmim); the offset bench drives EN from a
  source with a 5 ns edge.

## Comparator bench: the delay read up to 10 ns off
- What: delays at 3 mV moved by up to 10 ns between runs of the same cell.
- Cause: a 20 ns maximum step let the solver step over OUT's edge.
- Fix: 5 ns maximum step (checked against 0.5 ns: within 0.4 ns).

## Whole circuit: 98 nA in power-down at ff_hot (limit 50)
- What: `supply` at ff_hot read off_na = 97.8.
- Cause, found from each block's supply current in power-down at ff_hot (the startup deck's
  ammeters, EN held low), and for the bias and comparator from each device's current (ngspice's
  `show`); the gate leakage figures from single-device runs at ff_hot:
  (1) the off bias sinks leaked 1-3 nA, which held each block's diode PMOS at Vsg ~0.2 V, and each
  block mirrored that up by its ratio (preamp tail 12x: 22 nA); (2) thin-oxide gate tunneling:
  an lv NMOS gate in inversion at 1.32 V, 70 C leaks ~4 nA/um2 (PMOS ~0.4 nA/um2), so the
  threshold's long EN clamps (2.4 um2 of gate at VDDA) drew ~10 nA; (3) the detector's clamp on
  VTOP put the whole supply across its start-up follower (W/L 4, gate at VSSA): ~10 nA; (4) the
  bias's K branch (MC2 and M2, 8 um wide, gates at VSSA) leaked ~10 nA; (5) the comparator's
  output PMOS at L = 0.13 um leaked 2.5 nA.
- Fix: EN-gated pull-ups on IB_DET, IB_PRE and IB_CMP in the bias; a stack of two 0.15/0.5 NMOS
  as the only threshold clamp (SIG follows the clamped ENV); VTOP left floating in power-down; an
  EN switch under R_b; the comparator's output PMOS at L = 0.5 um. 98 -> 64 -> 51 -> 42 nA
  (supply bench, ff_hot, schematic). Clamping the comparator's first-stage nodes as well made it
  worse (54 nA: the added inverter leaked more than it saved) and was taken out.

## Detector at -10 dBm: marks stretched past the decoder's limit, open after two attempts
- What: frame at tt, -10 dBm: no WAKE; ENV's mark 0.80 V, 1-mark CMP 1936 ns (limit 15 cycles,
  1875 ns), step 5.2x the -30 dBm step (budget 2.5x), RFIN +0.48/-0.45 V.
- Cause: the antiparallel NMOS limiter only bites near +-0.45 V and the doubler does not compress;
  the fall is a slew of the ENV sink over ENV's, V1's and SIG's charge.
- Attempt 1 (detector bench, tt, schematic): an NMOS shunt RFIN-VSSA with its gate on ENV, W 4 um
  and 8 um: -10 dBm step 368 and 296 mV (3.6x, 3.2x), fall 396 and 372 ns, but the -30 dBm step
  fell 8 % and 16 % (its negative half-cycles see Vgs = ENV + |RFIN|). Not kept.
- Attempt 2: the same shunt, W 20 um, driven through an NMOS follower from ENV (gate ~ENV - 0.15 V):
  -30 dBm step -8 %, -10 dBm step 312 mV (3.1x), fall 347 ns, RFIN still +0.47 V in the first
  cycles before the loop acts. Not kept.
- Also measured: without the preamp's gate on SIG the -30 dBm fall drops from 199 to 117 ns, so
  SIG's ~0.2 pF draining back through R_s is most of the tail.
- Next: a compressing detector stage or a faster SIG path; the row stays pending.

## Detector at ss_cold: the four-junction stack does not fit in 1.08 V, open after three attempts
- What: at ss_cold (ss, 1.08 V, 0 C) the detector's top source has no Vds left (VTOP 1.073 V), the
  chain carries 30-100 nA for 175, ENV settles late and the own address at -30 dBm raises no WAKE.
- Cause, measured with VTOP forced by a DC source (scratch deck, schematic): for its 200 nA the
  chain needs VTOP = 1.16 V even with junctions of 4x lower current density (VREF alone is 0.24 V
  there: the 1u/4u diode at 0 C, ss), about 1.3 V with the present 2u/0.5u units. Each junction
  costs ~0.23-0.28 V at ss_cold (the upper ones ~70 mV more through body effect). A PMOS junction
  with its well on its source needs 0.34 V, a DTMOS PMOS (gate, drain and well tied) 0.28 V, and
  the junction length (0.2-2 um at equal area) moves the drop by under 10 mV: no junction type
  fits four high.
- Attempt 1 (detector bench): junction units 2x, 3x, 4x wider with the coupling caps scaled alike
  (so the RF division holds) and the tuning cap reduced to keep RFIN's capacitance: 4x gave the top
  source 105 mV of Vds 5 us after EN only because the chain had not yet reached its equilibrium
  (1.16 V); the tt step fell from 115 to 76 mV (97 mV with a 10 um mid-node cap) and the fall to
  mid-step grew from 204 to ~430 ns (the ladder's charge grows with the caps).
- Attempt 2: a start-up booster (a comparator on the replica's current drives a PMOS from VDDA)
  so that ENV settles within ~2 us at ss_cold whatever the chain's current; frames at ss_cold,
  -30 dBm, own address, with 1x, 2x and 4x junctions: no WAKE in any (CMP 1797-1834 ns for the
  first 1-mark and 1419-1508 ns for the 0-mark of 667 ns). A saved-node rerun (4x) shows why: the
  mark pulls VTOP down 60 mV, the starved top source refills it after the mark and keeps feeding
  the chain, so ENV is still 55 mV up at the next mark, SIG - THR never goes negative in the 667 ns
  gap, and the saturated preamp adds ~200 ns: the marks merge.
- Attempt 3: ENV's sink from a fixed NMOS reference (a PMOS copy of IB into its own diode) rather
  than a mirror of VREF, so a starved chain no longer loses its sink: the booster's overshoot then
  stays on ENV (a fixed sink drains it slowly: ENV 47 mV above rest at tt after 5 us, step 58 mV).
  Not kept.
- Kept: the booster (settling at ss_cold within ~2 us, env_5us_err_mv -0.17 at ss_cold) and a
  mid-node hold cap of 54 fF (step +12 % at tt). The row stays pending with its figure; a detector
  that fits needs fewer stacked junctions or junctions biased by a replica of their threshold.

## Detector at -10 dBm: third attempt, an ENV clamp into the replica's VREF
- What: as the entry above ("marks stretched past the decoder's limit").
- Attempt 3: a diode-connected NMOS from ENV into the VREF diode. At rest ENV = VREF and it is
  off; a strong mark drives current into VREF, which the six-unit sink multiplies, so ENV is
  compressed and falls faster. Full size (a replica unit, 2u/0.5u) halved the -30 dBm step at
  ff_hot (96 to 49 mV); 1/8 of it (0.5u/1u) keeps 66 mV there and 123 mV at tt (129 without).
  Detector bench at tt: -10 dBm mark 0.68 V (was 1.0 V), fall to mid-step 138 ns (314 ns).
  Frames (schematic): own address at -10 dBm raises WAKE at tt and ff_hot (it missed at three of
  four corners before); ss_cold is as the entry above. Kept.

## Detector: the EN-kicked start-up follower could not reach VTOP at ss_cold
- What: after EN rises at ss_cold VTOP stopped at ~0.6 V and the 200 nA top source took ~5 us for
  the rest.
- Cause: the NMOS follower's gate (BG, kicked by EN through a cap) is at most VDDA, so VTOP stops a
  threshold (with body effect, ~0.45 V) below it.
- Fix: a PMOS booster from VDDA, driven through an inverter by BG, which a 25 nA PMOS copy pulls
  up and MNB (twice the replica's current) pulls down: on until the replica carries 12.5 nA. The
  first try kept the 150 fF kick cap on BG, which drained too slowly and let VTOP overshoot (ENV
  rest 0.20 V at ss_cold); without the cap BG is a few fF and follows the replica.

## Logic: a threshold learned from pairs missed drifting 1s
- What: an all-ones frame at ss_hot, -30 dBm (CI run of b815841) raised no WAKE: the 1-marks
  shrank from 1.55 to 1.06 us while the threshold from the preamble stayed at ~9.25 cycles.
- Cause: an all-ones address has no 1-then-0 pair after the preamble, so nothing relearned; a
  0-then-1 pair alone would not do either (the 1s keep shrinking after it).
- Fix: once learned, each decoded mark replaces the latest width of its class and the threshold is
  the midpoint of the latest 0 and 1. Case all_ones_drift_ss_hot in tests/cases/logic_cases.sv
  fails the old rule and passes the new. Frame at ss_hot, 0xFF, -30 dBm (schematic): WAKE rose.

## Layout: the kit's ptap1 beside an NMOS changed the NMOS's extracted width
- What: LVS of nunok_preamp failed: a 2 um NMOS read as 1.595 um.
- Cause: ptap1's Substrate marker (40/0) next to the device it ties.
- Fix: tap strips drawn from Activ, pSD, Cont and Metal1 in layout/core.py (n-well taps alike).

## Layout: the preamp's outputs side by side lost half its bandwidth
- What: first preamp layout, extracted: -3 dB at 0.96 MHz (3.06 MHz on the schematic).
- Cause: OUTN and OUTP tracks ran side by side in every row with NREF beside them (22 fF between
  the outputs); a later try with two rows facing one output band interleaved their drain stubs
  (5.5 fF between the outputs, no gain left).
- Fix: OUTN runs above each row and OUTP below, gates share one poly band (row pitch 1.4 to
  0.71 um). 1.90 MHz at tt extracted, still under the plan's 2 MHz (open; each output keeps about
  64 um of Metal2 and 90 um of Metal1 edge).

## Layout: SETTLE's wire kicked THR
- What: threshold extracted, THR 0.82 mV off ENV's rest when SETTLE fell (budget 1 mV), then
  -1.13 mV with SETTLE moved to a Metal2 line level with the switch's gate.
- Cause: 1 fF from a SETTLE stub to the switch's ENV stub (ENV dipped 8 mV), then 0.58 fF into THR.
- Fix: SETTLE reaches the gate by Metal3 on the far side of the switch: +0.07 mV at tt.

## Layout: the detector's ENV started 0.34 us late at tt
- What: first extraction of nunok_detector: ENV reached its rest 0.34 us later than on the schematic.
- Cause: BG (the start-up comparator's node, charged by 25 nA) had 13 fF of wiring: a trunk, tracks
  beside H and ENB, and 4 um stubs; its coupling to H is multiplied by the BG-H inverter's gain.
- Fix: the small devices in short rows level with the band tops, XMNB at the band's start, BG on
  free tracks with one local Metal3 riser: 6 fF, 0.24 us late (ENV within 0.3 mV of rest at 5 us at
  every corner, signoff/nunok_detector.toml's bench).

## Layout: TopMetal1 spacing between the detector's two large MIM caps
- What: DRC found TopMetal1 spacing errors between XCTUNE and XCTOP.
- Cause: the kit's cap_cmim puts its TopMetal1 plate 0.16-0.48 um inside the MIM depending on size,
  not a fixed 0.32 um, and TopMetal1 needs 1.64 um spacing.
- Fix: the script measures each variant's inset; the two VSSA bottom plates are joined.

## Bias bench: a bias line read 9 us to settle at ff, 70 C, 1.08 V
- What: in `make crossings`, the bias block bench at the ff_hot corner at 1.08 V printed
  settle_en_us = 9 (the plan's budget is 2 us); the startup bench showed a smaller step of the
  same kind at ff_hot.
- Cause: not the circuit. Under the trapezoidal rule a capacitor's current can ring from one step
  to the next while its voltage stays put: with every node of the block at its operating point
  (checked against `.op` at 10 us, within 1 mV), the ammeter's current alternated between 28 and
  40 nA about its true 34 nA, and the benches read the currents point by point.
- Fix: the bias block bench and the startup bench run with gear (`.option method=gear` in the
  deck; neither carries a carrier for gear to damp). The bias at ff, 70 C, 1.08 V settles in
  1.37 us; the startup row's figures moved by less than 0.01 us at ss_cold (4.61 us).

## CI: the runs' CPU sum above the plan's 170 CPU-minutes, open
- What: with the core drawn and extracted, CI took 5112 s wall and 428 CPU-minutes (run of a213f02);
  the plan's budget is 170 CPU-minutes and 30 minutes on 8 cores.
- Cause: the frame runs. A 40 us frame spends about 95 % of its time points while the carrier
  is on (about 47 points a carrier cycle, a quarter of them rejected), so its cost follows the
  frame's ~12 us of marks, which the rows fix. Magic's netlist had one PSP instance a finger (about
  200 MOS instances in the whole circuit); a PSP evaluation costs about 8 us here (a deck of 100
  instances), so a point costs about 1 ms for every 100 MOS at ~2.2 Newton iterations.
- Tried earlier: XSPICE's digital bridges lower ngspice's trtol from 7 to 1 for the whole circuit;
  `set xtrtol=2` saves 20 % but moves ENV's -30 dBm step by -2.2 % at ss_cold and +1.2 % at ff_hot,
  past the 1 % of the step that a timestep setting may move it, and xtrtol 3 or 7 more (-1.8 % / -6 %
  at tt). A clock without breakpoints (a tanh of a sine in place of the pulse source) saved 4 % of
  the time points, not kept.
- Done (first attempt, CI run of 0c62fa8: 2831 s, 271 CPU-minutes): the drawn cells' fingers merged
  (the same figures; a frame 0.4-0.57x the CPU), KLU for the transient decks (the same figures,
  0.89x a tt frame), frames and the restart stop once WAKE is latched, a one-mark restart burst
  (735 s against 1670 s), the model's runs end 4 us after their mark (a model run 251-260 s against
  519-756 s). The 14 frame runs still take 182 CPU-minutes against the plan's 110, and the quiet
  bench grew to 32 (it listens 18 us after SETTLE falls).
- Left: signoff started the four all-ones frames (a project row) last, so the run's last 13 minutes
  used four cores: that row first among the project's rows. For the frames' budget the cost of a
  carrier-on time point has to fall (fewer PSP instances in the whole circuit) or fewer such points
  be needed; no timestep setting is to be loosened for it.

## Quiet start-up: one CMP edge at ff_hot with the faster comparator, open
- What: in the CI run of 0f77623, quiet_edges at ff_hot read one edge in 40 samples (sample 13:
  CMP rose 1.14 us after SETTLE fell and stayed high). The same bench with the former comparator
  (the cell of 51f88fa, otherwise the same tree) reads 0 of 40 there.
- Cause: the margin is V_fix (10 mV) against the preamp-comparator offset and the threshold's own
  spread. The high-pass degenerated first stage multiplies its loads' mismatch by ~3, so the
  offset's 3 sigma at ff_hot rose from 4.9 to 8.3 mV, and the worst whole-circuit sample now
  crosses.
- Tried: load diodes and cross devices twice as wide (2u/1u, 1.8u/1u, the copies doubled):
  still one edge in 40 at ff_hot (sample 36) and the delay at 3 mV rose to 128-134 ns; not kept.
- Left: more margin at the cause, a V_fix that tracks the offset's spread or a comparator offset
  nearer the former one at the same speed (a larger pair and loads at a higher tail current).

## Model: ENV's step read at one instant carried the carrier's ripple
- What: the first characterisation deck read ENV at the mark's end (7.333 us) and at rest with
  `find ... at=`; a rerun with ENV written out showed ENV with a carrier ripple of some +-30 mV at
  433.92 MHz during a mark, so the reading depended on where in a carrier cycle the instant fell
  (160.8 mV at -25 dBm at tt, against 220 mV a nanosecond before).
- Cause: ENV is the doubler's output node; the ripple is filtered only after R_s (SIG) and R_f (THR).
- Fix: the step is ENV's mean over the mark's last 100 ns less its mean over 100 ns at rest, in the
  deck and in the model's bench alike (benches/model/detector_law.sp, tb/model_tb.sv); rise and
  fall times are read on SIG, which is ENV less V_fix without the ripple.

## Model: Icarus read every parameter of the file into the first one
- What: with +model_params, the model in Icarus kept its defaults (env_error_pct 99.8 % in the first
  `model` run at tt), while Verilator read the file right.
- Cause: Icarus 13 matches a `case` on a string against its first item whatever the string; only a
  'VVP ERROR: %cmp/u operand width mismatch' line on stderr told of it, in a run of the tester's
  routine.
- Fix: an if chain of string compares (model/nunok_afe_model.sv, set_param); an unknown name ends the
  run with $fatal. A power code unknown while EN is high also ends the run (it had frozen the step at
  the 0 dBm one).

## Model: the rise time is not one constant, and THR is faster than R_f C_f
- What: SIG's 50-90 % rise took 180-200 ns at -40 and -35 dBm and 5-13 ns at -20 and -10 dBm at tt;
  one constant (the median) gave the wrong CMP timing at either end. THR rose over a 1333 ns mark by
  35-46 % of ENV's step where a first-order R_f C_f of 4.1 us (the threshold bench's tau) gives 28 %.
- Cause: the rectifier's charging current grows exponentially with the amplitude; R_f's capacitance
  along its length (213 fF on the drawn resistor's body) makes THR's early response faster than the
  single pole.
- Fix: tau_rise = tau0 exp(-A / a_r), fitted in log over the fit powers; the model's THR time constant
  is the one that gives THR's rise over the mark on the transistors (2.8 us at tt), from the same
  runs, and the threshold bench's 4.1 us is not used by the model.

## Logic: ties between the 1- and 0-marks decoded as 0, all-ones frames lost at a fast rate
- What: the logic bench (tb/logic_tb.sv) around the model failed 8 checks, all in the second
  review's case 1 with the ss_hot mark widths: WAKE did not rise at +2.5 % to +5 % rate at some clock
  phases (34 % of phases at +2.5 %).
- Cause: the 1-marks shrink to about 8 cycles while the latest 0-mark (from the preamble) reads 7,
  so 2 w equals the sum of the latest 0- and 1-marks; a tie decoded as 0, and that 0 then became
  the latest 0-mark, which moved the threshold up for the rest of the frame.
- Fix: a tie decodes as 1 (2 w >= sum). The bench's failures went from 8 to 1: at +5 % and one
  phase (23.4 ns) the 1- and 0-marks overlap at 7 cycles after the synchroniser, which no midpoint
  separates. That check stays in the bench and is listed as a miss (logic_bench).

## Flow: the logic is twice the planned size
- What: the plan budgets about 150 cells; synthesis gave 327 (70 flops, 6270 um2), 409 after the
  clock tree and repair buffers. In a 100 um core this was 66 % used at the floorplan and the placer
  raised the density from 0.60 to 0.72.
- Cause: the decoder's counters, width registers, the learned pair and the 12-bit history: 70
  flops do not fit in 150 cells.
- Fix: a 110 um core (60 % used after routing) in a 150 um die (flow/config.mk). The plan's figure
  stays as written there; the datasheet gives the routed count.

## Flow: routing slow on the platform's tracks, the router's violation count unread
- What: global routing took 59 s (the whole flow 250 s wall, 385 s CPU) with the platform's tracks;
  the first bench run failed with 'no final violation count'.
- Cause: the platform's tracks miss the cells' grid; the router's line ends with a period
  ('Number of violations = 0.').
- Fix: 0.48/0.42 um tracks on Metal1 to Metal5 and a 0.3 layer adjustment (global routing 11 s, the
  flow about 100 s wall, 150 s CPU); the pattern takes the period, and the count is checked against
  the route stage's metrics file.

## Bias: the K = 8 device was one 8 um finger, a ratio of 15.5
- What: a design review found the beta multiplier's K-side devices (XM2, XMC2) drawn as single
  8 um fingers while every other ratio is built of unit fingers. An operating-point deck at tt
  (Vgs 0.2 V, Vds 0.3 V) read one 8u/4u finger at 15.5x the current of the 1u/4u unit, and eight
  unit fingers (ng=8) at 8.0x: the kit's lv NMOS is weaker per um at 1 um width.
- Cause: the core's ratio was set by the narrow-width effect, not by K: I R_b = U_t ln K held with
  K about 15.5, and the current followed the effect's corner spread on top of R_b's.
- Fix: XM2 and XMC2 of eight unit fingers (ng=8); the current then fell to 17.7 nA at tt (bias block
  bench), and R_b went from l=1045u to 748u for 25.0 nA at tt (IB_DET 24.997 nA, settling 1.64 us
  after EN). The fault tests/faults/bias_ithr_width_slip.patch (an 8 um single finger) now mirrors
  about 15x, not 8x.

## Layout: the preamp's matched halves mirrored finger for finger
- What: a design review found XMN4, XMP2 and XMN2 drawn mirrored against XMN3, XMP1 and XMN1 in every
  finger (Magic's extraction: XMN3 21 fingers with the source on the bottom strip, XMN4 21 with it
  on the top), so a source-drain asymmetry of the process becomes an offset, which the kit's PSP
  model (symmetric) and any extraction would not show.
- Fix: every finger of both halves with its source on the bottom strip (21/21, 2/2, 1/1 in Magic's
  extraction), the outputs' Metal2 lines over the top strips, INP's gate line beside OUTP. The
  outputs couple more (4.5 fF between them, 1.7 before), so the -3 dB frequency fell from 1.881 to
  1.843 MHz at tt (preamp block bench, extracted); the gain is unchanged (17.6 dB at tt, 14.4 dB at
  ff_hot).
- Also found there: the script typed a MOS's active length as L + 0.68 um, which is 0.06 um short
  for a 0.15 um wide device (XMBC in the detector); it now reads every offset it uses (MOS
  frames, MIM plates) from the PCell it placed.

## Quiet bench: a comparator stuck high read 0 edges
- What: a design review found that scripts/count_edges.py counted only CMP's edges after SETTLE
  falls, so a comparator high from before SETTLE's fall to the run's end read 0 edges and passed,
  and the run ended 5 us after SETTLE fell, under one time constant of THR's high-pass.
- Fix: CMP high when SETTLE falls, and CMP high at the run's end, each count one in the figure
  edges; the run starts from a supply ramp with EN low and listens 18.75 us after SETTLE falls
  (three of the plan's longest tau, 6 us); a run listening less fails. The scripts' tests hold a
  stuck-high CMP and a late rise that stays high (tests/test_scripts.py).

## Model: one transient with the characterisation's marks in turn
- What: to save the start-up each power costs, the detector was run once with its six marks in
  turn, about 4 us of rest between them (model bench at tt): 226 s of CPU against about 266 s for a
  start-up a power, and ENV had not returned to rest between marks (its rest 175.5 -> 179.1 mV), so
  the steps moved by up to -1.4 %, the 90 % fall times by up to -5 %, and the fitted fall slew from
  2.30 to 1.48 mV/ns.
- Cause: after a strong mark ENV needs about 10 us to settle (the detector's VTOP recovers slowly),
  and that rest costs as much as a fresh start-up.
- Fix: kept a start-up a power; the run ends 4 us after the mark (the slowest 90 % fall read 2.88
  us, -20 dBm at ss_cold), KLU, and a fall not reached by then fails the bench.

## Threshold: tau 2.04 us at ff_hot (limit 2.4 us)
- What: signoff/nunok_threshold.toml's row read tau 2.04 us at ff_hot once its block bench loaded
  THR with the real nunok_preamp (tt 3.06 us, ss_cold 4.70 us, extracted, merged fingers); the bench
  before read 2.87 us at ff_hot with two PMOS gate stand-ins on THR and SIG.
- Cause: C_f. The stand-ins had their sources on an ideal 0.75 V, so their gates sat in inversion
  and their gate capacitance (about 0.3 pF) added to C_f's 0.4 pF; the real preamp's pair runs in
  weak inversion and adds little: with the preamp taken off the bench (a hand-edited copy of the
  ff_hot run), tau read 2.03 us against 2.04 us with it. R_f C_f alone spreads 2.3x from ff_hot
  (low rhigh at 70 C) to ss_cold against the row's 2.5x (2.4-6 us), so C_f sets where in the band
  the corners fall.
- Fix: C_f 16.3u -> 18.4u square (0.4 -> 0.5 pF, the plan's lower end), drawn the same way in
  layout/core.py. The configuration's block bench (extracted, merged) reads tau 2.47 us at ff_hot,
  3.71 us at tt and 5.50 us at ss_cold; DRC and LVS pass (`signoff run signoff/nunok_threshold.toml`
  on the working tree).

## CI: merging R_f's drawn segments into one resistor, not kept
- What: for the frames' CPU budget, the threshold's R_f (36 drawn rhigh segments in Magic's
  netlist) and R_s (4) were merged by hand into one rhigh each, their inner nodes' wiring
  capacitance dropped, and the first 16 us of the tt -30 dBm frame rerun.
- Cause: the resistors' r3_cmc evaluations are not where the time goes: 147 s of CPU against 148 s,
  the same 35,000 accepted and 12,200 rejected time points, 71 % of the time in loading the matrix
  (the PSP instances) and 19 % in factoring it. And R_f's distributed capacitance loads ENV: without
  it ENV's -30 dBm step read 131.6 mV against 123.9 mV.
- Fix: none; the segments stay as drawn. Eight copies of the same 16 us run at once took 154-209 s of
  CPU each (mean 183 s) against 147 s alone: a full CI's eight concurrent runs cost about a quarter
  more CPU than the same runs one at a time.

## Detector headroom: replica-biased junctions, first cut (drawn since, and merged into this tree)
- What: the plan's revised detector (each junction's gate held V_C above its drain by a 2.35 nA keep
  replica on a 0.5 pF MIM, the MIMs charged while SETTLE is high by NMOS followers from copy stacks,
  G1 held by a wide replica), on its block bench at schematic level: -30 dBm step 88.0 / 106.4 /
  69.5 / 71.8 mV at ss_cold / tt / ss_hot / ff_hot (plan: 80 at every corner), top source Vsd 503 mV
  at ss_cold (0.4 mV in the old cell), junction Vds 60-108 mV, ENV rest 0.093 V at ff_hot (plan:
  0.10-0.30), V_C within 5 % 3.3-9.8 us after EN at ss_cold, 5.3 us at tt, 8.5-9.9 us at ff_hot
  (plan: 3 us), 1.8 us at ss_hot. The whole-circuit -30 dBm frame at ss_cold (schematic) wakes:
  WAKE at 36.01 us, ENV step 100.9 mV, first marks 1650 and 841 ns; the old cell does not wake there.
  It has 107 instances (94 MOS, 13 MIM) against the old cell's 30, and the frame's matrix load time
  follows the MOS count: the first 16 us of that frame took 209 s of load against 116 s with the old
  cell, at the same 35,000 accepted time points, so every frame would cost about 1.8x.
- Cause: the V_C settling: after EN has been low, IB_DET takes about 5 us to recover at ss_cold; the
  followers land 8-14 % high at tt (likely the level diode's and the follower's different Vds), and
  the keep then corrects at its 2.35 nA; at ff_hot V_C is only 26-43 mV, so 5 % is 1-2 mV.
  On the way, the first keep feeds (1u/24u) put 1.3 pF of gate on the IB line and the chain did not
  start within 9 us (0.3u/7.2u feeds and a 96 fF kick on IB fixed it); a PMOS booster on VTOP and G1
  gave a second equilibrium with V_C1 = 0 (G1 now boosted by an NMOS follower); the replica chain's
  gates driven from the main chain's copies while the chains' nodes still differed drifted ENV for
  30 us (R1-R3 tied to A1, V1, A2 while SETTLE is high fixed it); the sinks and the followers' PMOS
  switches leaked more than a keep's feed at ff_hot (the switches moved to the source side).
- Fix: open. The cell, its bench and its layout are on the branch (drawn: DRC, LVS and the drawn
  cell's row pass, the extracted -30 dBm step 80.0 / 62.8 / 61.7 mV at tt / ss_cold / ff_hot on its
  configuration's bench); the step at every corner, ENV's rest at ff_hot, the V_C settling and the
  device count are the open items.

## Detector headroom: a lean cut without a SETTLE path, not kept
- What: the first cut without its SETTLE machinery (41 MOS, 13 MIM; each V_C node a feed, a keep and
  an EN switch on its 0.5 pF MIM): at ss_cold and tt V_C was still far from its final value 10 us
  after EN (6-57 mV), and at ss_cold the chain was not up. A PMOS keep switch on the gate side (with
  its gate at ENB) added about 70 mV to V_C at tt and collapsed VTOP; an NMOS switch on EN at the
  keep's source does not.
- Cause: a keep fills its MIM in about 0.5 pF x 0.2 V / 2 nA = 50 us, which is the plan's reason for
  a SETTLE path (design review R12). And the V_C nodes cannot be made fast instead: a keep node's
  noise is about 4 q (n U_t)^2 / I per hertz, so its pole must sit well below the threshold's
  high-pass corner (about 40 kHz), a C/gm of several microseconds (0.25-0.5 pF at about 2 nA); a
  quiet gate with no MIM would put roughly 0.4-0.8 mV rms per node at the preamp's input (estimate).
  With the nodes slow while listening, the SETTLE path has to land within 5 % of V_C (1-2 mV at
  ff_hot), so it must be exact: a matched feed and keep at the keep's density switched in while
  SETTLE is high, about three MOS a node (an estimate of about 55 MOS in all, not built).
- Fix: none yet; the first cut is the one being drawn.

## Offset bench: three ff_hot samples gave no value
- What: in the CI run of bde0f11, offset_3sigma failed outright: at ff_hot samples 23, 37 and 40 the
  comparator's OUT was high from the start and never fell, so neither trip was found.
- Cause: the bench, not the circuit. The ramp rides on ENV, and THR sits below ENV by R_f times the
  current that leaks from THR (5.2 mV at ff_hot in sample 23), so on the pins the +-10 mV ramp spanned
  about -4.8 to +15 mV; these samples trip near -5.4 mV, below the ramp's start. Why such samples
  came in with this run was not traced (the threshold was drawn anew with its larger C_f; a change in
  the mismatch draws is a guess, not checked). Rerun by hand with a ramp from -40 mV, sample 23 read
  vos_mv -5.45 mV.
- Fix: the ramp spans +-20 mV at 2 mV/us (the same run length); against 1 mV/us it moves vos_mv by at
  most 0.05 mV (four ff_hot samples rerun by hand). `signoff sim ... offset --corner ff_hot`: every
  one of the 40 samples gives a value, 3 sigma -9.62 mV.

## Layout: the detector's slices shorted A2 to R3, R2 and V1, and G4 to H4, G3 and VSSA
- What: Magic's extraction of the first drawing of the redesigned detector joined A2, R3, R2 and V1,
  and G4, H4, G3 and VSSA (LVS: 49 nets in the layout, 54 in the schematic).
- Cause: the slices' local nets share a track a row (one net a slice); R3, R2, V1 and G3 were each
  joined to one riser, placed in the first slice (or at the junctions) that used it, so the lines
  of the other slices ran along that track into slices where it holds A2 or G4. Also the G2 keep
  row's lower tap sat level with the band's top line (H4): its VSSA via at the trunk lay 0.13 um
  from that line.
- Fix: a riser a net and slice (the copy stack's U and P one a level, in its G slice), each line
  only within its slice or level pair; the row's tap 0.6 um over the band's top line.

## Layout: XNSF's gate floated
- What: LVS: "port IB lacks 1 sg13_lv_pmos gate"; a pmos gate at (20.91, 68.42) on its own net.
- Cause: mos_row takes every unit whose gate is the row's band net into the band; XNSF (0.3u/0.6u,
  gate IB) stood after the switches in the IB band's row, placed as a band unit where no band
  contact reached it.
- Fix: the row's other devices drawn as a segment of their own, XNSF's gate on the IB track.

## Detector drawn: the -30 dBm step 54 mV at ss_cold and ff_hot, 67 mV at tt (106 on the schematic)
- What: the first drawing that passed DRC and LVS missed the 60 mV floor (kind-analog configuration:
  67.1, 54.0, 53.8 mV at tt, ss_cold, ff_hot); ENV's rest, VTOP and the supply current were as on the
  schematic (tt: 0.156 V, 718-720 mV, within 2 %).
- Cause: wiring on the carrier-driven nodes: A1 25.5 fF (6.1 to G2), G2 30.2 fF (6.1 to A1) in
  Magic's extraction. About 3 fF each came from the Metal1 gate lines across the junction columns,
  0.21 um from the strips (A1-G1, A2-G3, G2-V1, G4-ENV); the rest from 45 um risers that crossed the
  replica's band and two more rows, and the U riser 0.7 um from G2's. G2's load reaches A1 through
  its 0.5 pF MIM, and the step goes about as the square of the carrier at A1 and A2.
- Fix: each level's gates one poly band across the columns, contacted once; the keep, sink and PMOS
  rows turned so that the nodes' lines face the junctions and one another; the replica's band moved
  into the PMOS rows; other risers 1.3 um from the four; those four 0.2 um wide. A1 21.5 fF, G2 17.2
  fF; step 80.0, 62.8, 61.7 mV at tt, ss_cold, ff_hot. A1 still carries XCG2's Metal5 bottom plate
  (4.8 fF to VSSA in all): the cell lists XCG2 as G2 A1 and LVS matches a MIM's top plate first.

## Detector drawn: the -30 dBm step 62.8 mV at ss_cold and 61.7 mV at ff_hot (the plan: 80 at every corner)
- What: the drawn replica-biased detector met its configuration's 60 mV floor but not the plan's revised
  step, 100 mV at tt and 80 mV at every corner (80.0 / 62.8 / 61.7 mV at tt / ss_cold / ff_hot,
  extracted, merged), after the wiring on A1, A2, G2 and G4 had been cut down.
- Cause: the coupling divider. XCC1 and XCC2 (8.2u square, ~0.1 pF) against the ~50-60 fF that A1 and
  A2 carry (junctions, the G2/G4 gates' load through their MIMs, wiring) pass about 0.6 of RFIN's
  carrier, and the step goes about as its square. Hand-edited copies of the extracted netlist at
  ff_hot and ss_cold with both caps at twice the area read 82.4 and 73.1 mV with XCTUNE unchanged (ss_cold
  detuned further: RFIN 96 mV peak against 104 mV), and 84.4 and 89.6 mV with XCTUNE 17.3u.
- Fix: XCC1 and XCC2 16.4u x 8.2u (drawn one over the other as before, their Metal5 plates bridged to
  XCG2's and XCG4's over the wider TopMetal1 gap; XCTUNE reached by Metal3 from the limiter's RFIN strip),
  XCTUNE 17.38u so that RFIN's capacitance at tt on the merged extraction stays 626 fF (AC at
  433.92 MHz). `signoff run signoff/nunok_detector.toml` (DRC and LVS pass): step 105.1 / 83.4 / 83.0 mV
  at tt / ss_cold / ff_hot. Cost: ENV's -30 dBm fall at ss_cold 183 ns (142 before), the input's loss
  at tt 17.5 uS against 12.0 uS.

## Detector headroom: V_C settling, followers landing off and a keep switch in triode (branch vc-settle, now merged and drawn)
- What: on the schematic (benches/blocks/detector.sp with the schematic detector, the drawn
  threshold and preamp), V_C within 5 % only 5.27 us after EN at tt, 9.9 us at ss_cold and ff_hot
  (plan: 3 us). Under SETTLE the followers held G2-G4 +5 / +7 / +5 % (tt) and +61 / +22 / -26 %
  (ff_hot) off the 9-10 us level.
- Cause 1: the keep switch, a PMOS 1u/0.13u on ENB at the replica's drain, is barely on where the
  gate sits near 0.2 V (G4 at ff_hot); its drop put the replica in triode, so V_C grew as the node
  fell, and at ff_hot the chain crept over ~100 us to a second state (VTOP 0.17 V, V_C 67-121 mV;
  a 150 us transient with SETTLE low). Fix: an NMOS switch 0.3u/0.13u on EN at the replica's source
  (Vgs >= 0.5 V): ff_hot's 150 us state is the 9-10 us one within 7 %.
- Cause 2: DIBL in the follower. Its Vds (VDDA - G, up to 1 V at ff_hot) is far above the level
  diode's (its Vgs), and at L 0.5u that lowered its threshold by ~15 mV at tt and ~35 mV at ff_hot.
  Tried (scratch decks, landing at 5.7 us against the 9.5 us level): the copy at the keep's density
  with a matched level diode and follower at L 0.5u made ff_hot worse (+138..+250 %) and broke
  ss_cold's level 2; L 1u: +10..+14 % at ff_hot; L 2u: -5..-14 % at ff_hot and G1 +39 % at ss_cold
  at 5.7 us (the heavier U nodes slow the copy stacks while the chain starts). Kept: L 1.5u for the
  follower and the level diode, same W and m: -1.3..+4.6 % at every corner.
- Also: one follower and one sink a level (the sink on the follower's source SG, which reaches G
  and H through their transmission gates) in place of one a node: 9 MOS fewer (85), and the gates
  carry no current, so they drop nothing.
- Open at ss_cold (schematic, this state): V_C within 5 % 5.9 us after EN from power-up and 9.8 us
  after EN low for 10 us or 1 ms (the first cut: 3.2 / 9.9 / 9.4 us). After EN low, IB_DET from
  nunok_bias is 50 % low 1.5 us after EN and 10 % low at 3 us, the chain is still rising (A1 0.40 V
  at 3 us against 0.50 V), and the followers' targets move with it: G2-G4 are 8-10 % low at 3 us;
  G1 (no follower; its 25 nA keep on 0.3 pF) is 17 % low at 3 us and 9 % high at 8-9 us, so its
  9-10 us level is itself not final. From power-up, H2 trails G2 (-18 % at 3 us): with one follower
  a level it reaches H2 through H2's transmission gate and R1 through the 0.15u tie XTR1, both
  weak where level 2 sits (G2 ~0.7 V of 1.08 V). Not fixed by sizes here: the bias's restart is
  the larger part; next steps to try are a wider XTR1 and H2 gate, and G1's keep.
- Also open at ss_hot: 4.1 us from power-up and after 1 ms low, 3.0 us after 10 us low (the first
  cut: 1.7-1.8 us). The last node out is G1 (no follower): the start-up booster lifts it to +125 %
  at 1 us and it undershoots to -5 % at 4 us; G2-G4 come down from +16 % at 2 us. A follower of
  4 units and a sink of 18 a level (twice the slew for the two nodes, same density) gave 4.0 / 2.0 /
  4.0 us: the pull-down was not the limit, G1 is. Not traced: whether XKS1 (now an NMOS at VTOP)
  changed G1's start; the first cut's PMOS at G1 is the next thing to try there.
- State: merged with the coupling caps of the section before and drawn (the keep switches moved from
  the n-well row into the keeps' rows, nine devices gone).

## Power-down current at ff_hot: 67.0 nA (limit 50), the whole CI run of f896c41
- What: `supply` at ff_hot read off_na = 67.0 with the replica-biased detector (31.0 with the old
  one); the detector alone drew 45.0 nA with EN low (its VDDA split out in a copy of the deck).
- Cause: with EN low SETTLE is high (the logic holds it so), so each copy stack's follower, its
  transmission gate and its sink, switched by SETTLE alone, made a path from VDDA to VSSA: six
  followers at 6.3 nA each, with their gates U and the sinks' line NS within 2 mV of VSSA. At 70 C
  and ff, Vgs = 0 is not off for the follower's 1u/0.5u at a Vds of 1.3 V nor for the 0.3u/4u sinks.
  The branch vc-settle's cell (three followers at L 1.5u) drew 22.6 nA.
- Fix, first cut: the three sinks' SETTLE switches behind one NMOS on EN (XQE, 2u/0.5u): the
  detector 9.6 nA, the core 31.6 nA (schematic detector, supply deck at ff_hot). It left SG, G, H, K
  and the sinks' nodes with no DC path with EN low, and the startup bench's operating point failed
  (dynamic and true gmin stepping and source stepping all failed at ss_cold; ngspice went on from a
  state with VTOP at 1.0 V, and copy C's V_C read 1-100 mV).
- Fix kept: the followers' drains through one PMOS on ENB (XYE, 2u/0.13u), the sinks' switches to
  VSSA as before: the operating point converges, the detector draws 10.5 nA with EN low (schematic)
  and the core 32.3 nA at ff_hot on the drawn cell (`signoff sim ... supply --corner ff_hot`).

## Detector drawn with the vc-settle cell: SETTLE's fall kicked IB_DET and the V_C nodes
- What: on the first drawing of the 86-MOS cell the startup bench read the bias settled at 5.36 us
  at tt (limit 5; 1.70 us with the schematic detector), ENV 10 us from its operating point, and the
  replica nodes R3 and H4 18-20 mV down the moment SETTLE fell (A copy of the deck, tt, extracted).
- Cause: wiring capacitance to the lines that switch when SETTLE falls: IB beside SB along the PMOS
  row (12.3 fF; IB_DET's 100 ns mean read a step of more than 5 % from the charge), and SETTLE's line
  beside the replica nodes' lines and the SETTLE tie's gate stub beside R's. A replica pair (H on
  its MIM to R) has little capacitance to VSSA, so 1 fF of SETTLE moved it by ~10 mV; with the
  caps to SETTLE and SB taken out of the extracted netlist the kicks fell to ~1 mV.
- Fix: the PMOS row's lines IB, SB and S with a VDDA shield line between each two (IB-SB from 12.3 fF to below
  0.9 fF, under the twelve largest of IB's couplings); SETTLE's lines first over the NMOS rows, away from the nodes' lines; the SETTLE tie drawn
  R -> D and the transmission gate's NMOS X -> S, so that their gate stubs run beside D and S. Bias
  settled at 1.72 us at tt, 1.69 at ff_hot, 1.75 at ss_hot (5.37 at ss_cold, as before). Still open:
  a kick of ~4 mV on ENV and 5-9 mV on the chain's nodes at SETTLE's fall, which the keeps take
  several microseconds to undo (V_C settling 7-10 us at tt, ss_hot and ff_hot on the startup bench).

## Detector drawn: at ss_cold the chain started late and level 2 missed its V_C at SETTLE's fall
- What: on the drawn cell the startup bench at ss_cold read V_C of G2 and H2 43 % and 52 % low 1 us
  after SETTLE fell, still 41-49 % low at 10 us; G1 up to +100 %; ENV never within 5 mV of its
  operating point in 24 us. The schematic detector in the same deck: within 3 % at SETTLE's fall.
- Cause: the IB line's wiring (36 fF to VDDA, 6.6 fF to VSSA): EN's rise kicks IB down through XCK
  (IB to ENB), and the wiring took the kick's share down, so the feeds and the chain started late;
  level 2's copy stack then lagged the rising chain when SETTLE fell, and the keep (1.4 nA feed at
  ss_cold on 0.5 pF) needs tens of microseconds to undo 80 mV. With only the IB line's supply
  capacitance in the extracted netlist the miss came back; with every other supply capacitance and
  not IB's it did not.
- Fix: XCK 12u square (was 8u): V_C within 5 % 4.3 us after EN at ss_cold, ENV within 5 mV at
  5.25 us (startup bench, drawn cell); 10u left level 2 4 % low at SETTLE's fall.

## Model characterisation: no -40 dBm fall at ss_hot and ff_hot (CI run of dd380af)
- What: `model` stopped at ss_hot and ff_hot with no fall90_ns_m40 (and no fall90_ns_m35 at
  ff_hot), so model_envelope_agreement and the three tester rows had no value there, and the
  planted bias slip's frames run (tt) stopped the same way (no fall50_ns_m40), so the faults
  check did not see missed_wakes fail.
- Cause: the characterisation's mark started 6 us after EN, 0.55 us after SETTLE's fall, and its
  rest was ENV's mean just before it. On the drawn detector SETTLE's fall moves ENV by a few mV,
  which the keeps undo over several microseconds; against a -40 dBm step of 12 mV, 10 % of it is
  1.2 mV, and ENV after the mark settled to a rest that far from the one measured.
- Fix: the mark 15.8 us after EN in benches/model/detector_law.sp and the model's deck
  (tb/model_tb.sv) alike. Single runs (`signoff sim signoff/nunok.toml model --corner C`): the model
  within 3.0 / 0.4 / 1.7 / 6.6 % of the transistors' -30 dBm step at tt / ss_cold / ss_hot / ff_hot,
  the tester's word and quiet counts 0 at every corner.
- Cost: the law's fit at tt moved (k 3.65 -> 1.51, its fall time constant 326 -> 374 ns), and the
  model's 10,000 own-address frames at tt miss 9 (limit 9; 0 before), every one at the +5 % rate,
  where the 0-mark's stretched fall leaves the decoder at the tie that the logic bench's listed
  miss shows. The planted bias slip's frames miss 10,000 of 10,000 (caught).

## Open: the frame's operating point converges only through ngspice's transient fallback
- What: signoff noted in the CI run of dd380af that the frame bench's operating point (EN low at
  t = 0) converged only by ngspice's transient fallback, so a node may float or be unsettled.
- Cause, not yet traced: with EN low the drawn detector leaves its followers' drain line YD (XYE
  off, the followers off) and the V_C nodes on their MIMs with leakage paths only. The startup
  bench's operating point converges (gmin stepping) with the same cell, and every frame woke.
- Fix: none yet; a weak pull-down on YD with EN low, or starting the benches from EN high, are the
  next things to try.

## Threshold: the EN-low clamp leaked through R_f at 70 C, and a mismatched die held CMP high
- What: with no input THR sat 3.77 mV below ENV at ff_hot (the startup bench's listening copy;
  -0.06 mV at tt), which took that much of V_fix's margin against the preamp-comparator offset. At
  ff_hot quiet's mismatch sample 6 held CMP high from 1.7 us after SETTLE fell to the end, and the
  own -30 dBm frame on that die (frame sample 6: the frame and quiet decks draw the kit's mismatch in
  one order since 381f667) raised no WAKE; samples 1-5 woke (`signoff sim` on 381f667, rows
  thr_env_rest and wake_own_m30dbm_mismatch).
- Cause: the clamp was two stacked 0.15/0.5 NMOS from THR to VSSA, gates at VSSA while listening.
  ENV's rest stood across the off stack, which leaked ~0.75 nA at ff_hot (1.0 nA with 90 mV across
  it in an operating point of the stack alone, ff, 70 C), all of it through R_f (5 MOhm).
- Attempt 1, not kept: the stack's foot moved from VSSA to ENV. Its middle node then sat between two
  off devices, and ngspice found no listening operating point at ss_cold for the startup bench (gmin
  and source stepping failed; the transient fallback left ENV at 131 against 206 mV, thr_env -9.3 mV),
  nor for offset sample 10 there (the run stopped, 'timestep too small').
- Attempt 2, not kept: one NMOS from THR to ENV. It converged and held every frame, but one device
  fewer moved the kit's mismatch draws of the preamp and comparator, so each sample became another
  die: offset_3sigma read -10.28 mV at ff_hot (limit 10) on those 40 dice against -9.78 mV on the
  former ones, and ss_cold sample 27 found no operating point in the offset bench (OUT high through
  the up ramp). The offset is the preamp's and comparator's, which the change does not touch; the
  row sits within sampling noise of its limit (the plan's 4.5 mV design is the next issue's).
- Fix: XMCT from THR to ENV and XMCU from ENV to VSSA, both 0.15/0.5 on ENB: with EN low they hold
  THR and ENV at VSSA; listening, XMCT has ENV's rest at both ends, and XMCU's leak (~2 nA at ff_hot)
  comes from ENV, which THR and SIG follow. The two devices are the former ones, so every die is the
  one it was. Drawn: DRC and LVS pass, the cell 5107.6 um2 (5152.4). The offset bench now starts
  with EN low and EN's rise (its figures within 0.13 mV of the operating-point start where that was
  found), and the startup bench allows 500 Newton iterations for copy C's operating point, which
  with this cell at ss_cold needed more than the default 100.
- Results (`signoff sim signoff/nunok.toml` on 5c7f693, the drawn cells extracted): THR - ENV at
  rest +0.004 to +0.022 mV over the corners; the own -30 dBm frame wakes on ff_hot samples 1-6,
  sample 6 with its ENV step of before (86.6 mV); quiet's ff_hot sample 6 is quiet, and at ff_hot
  only sample 34 still fails (13 of 160 in all, ss_cold 10); every frame row, the restart at every
  corner, offset_3sigma (-9.78 mV), the currents and the model's rows as before.

## Detector at -10 dBm: at ss_cold the first 1-mark ran past the decoder's 15 cycles at half the clock phases
- What: the own address at -10 dBm at ss_cold woke with the clock's first edge at 10 and 41.25 ns
  and not at 72.5 and 103.75 ns (row wake_own_m10dbm_clock_phase, `signoff sim` on the cells of
  47acd7b, the drawn cells extracted). The first 1-mark's CMP was 1929 ns, 15.4 cycles against the
  decoder's ceiling of 15, and the low after it 109 ns, under one clock cycle. The frame bench's
  one clock phase (10 ns) counted that mark as 15, so every earlier run woke.
- Cause (saved-node reruns of the CI deck of f1f0f56, ss_cold): a -10 dBm mark draws more from
  the chain than the top source's 200 nA (R_f alone takes ~60 nA from ENV), so VTOP falls from 0.54
  to 0.26 V. The replica chain shares VTOP and starves, VREF falls 23 mV and ENV's sink, six times
  the VREF diode's current, halves, just when ENV has to fall 0.25 V to THR, which starts the frame
  at rest. ENV then crossed THR 530 ns after the carrier stopped, and the preamp came out of
  saturation 125 ns later.
- Measured, not kept (the devices edited in the extracted netlist; frame bench at ss_cold -10 dBm to
  the second mark, at ss_hot and tt -30 dBm to the first mark's end): a MIM on VREF of 0.5 and 1 pF
  held the sink (first mark 1792 and 1748 ns, the low after it 302 and 355 ns), but the ss_hot -30
  dBm step, which sits at its 80 mV floor, fell from 80.7 to 76.2 mV with 0.5 pF (72.4 with 2 pF),
  because at -30 dBm the sink's yielding is part of the step; with XCTOP twice the area 79.9 mV (0.5
  pF) and 78.6 mV (1 pF). XCTOP larger alone: first mark 1958 ns (2x area), marks run together (4x).
  The limiter 4x and 10x wider (RFIN +0.45/-0.43 and +-0.31 V): the mark lower but longer (1961 ns,
  then run together), since THR climbed less in a lower first mark. The sink's band at 4u/4u (for
  VREF's gate capacitance): ENV's rest ~30 mV lower, marks run together. The decoder alone: the 1929
  ns CMP record replayed into the RTL in Icarus at 16 clock phases woke 8 of 16 with a ceiling of 15
  and 14 of 16 with 16 or 17 (the low of 109 ns is missed at two phases and the marks run together).
- Fix: the clamp's two devices (XMCL, XMCM; the first cut's two diodes from ENV into VREF, which
  conducted by the corner's threshold) are now a diode from ENV to VSSA of W/L 1/50 of the VREF
  diode's, two 0.15u/3.75u in series with their gates on ENV: ~0.5 nA at rest, e-fold per n U_t of
  lift whatever the threshold. Alone it cost the ss_hot -30 dBm step 1.4 mV (79.3 mV); XCTOP 28u
  square (from 23u) gives it back (80.6; 81.5 at 32.5u), and on that netlist the first -10 dBm mark
  at ss_cold is 1817 ns and the low after it 265 ns. 1/25 gained 23 ns more at ss_cold for 4 mV of
  the tt step. The same device count keeps the kit's mismatch draws of the later blocks. With the
  circuit alone the first -10 dBm 1-mark is 14.5-14.6 cycles at ss_cold and the first -30 dBm one
  about 14.4 (from 14.1), so the decoder's ceiling rose from 15 to 16 cycles, one bit: two marks run
  together are at least 21 cycles and still clear the history, and the period window is unchanged.
- A first cut with XCTOP 32.5u ran the whole CI (`.ci/run` on a clean clone, 3389 s, 384
  CPU-minutes): every frame row met, the four clock phases woke (first mark 1822-1824 ns), missed
  wakes 1 of 10,000 (8 before). But it slowed the chain's start at ss_cold: every V_C within 5 %
  13.7 us after EN (4.3 before). The startup bench with XCTOP edited in that run's netlist: 4.2 us
  at 23u, 8.5 at 28u; at 28u the worst corner is ss_hot's 8.6 us (9.9 before). Hence 28u.
- Results (the CI run of 90a537b, `.ci/run` on a clean clone, the drawn cells extracted): the own
  -10 dBm frame at ss_cold wakes at all four clock phases (first 1-mark 1817-1820 ns, 14.5 cycles);
  every frame row met at every corner, ENV's -30 dBm step 109.0 mV at tt and 80.6 mV at ss_hot (115.3
  and 80.7 before), the six ff_hot mismatch samples wake; missed wakes 2 of 10,000 (8 before);
  offset_3sigma -9.77 mV; quiet_edges 10 of 160, all at ss_cold (13); V_C settling 8.2 / 8.4 / 8.7 /
  6.7 us at tt / ss_cold / ss_hot / ff_hot (8.2 / 4.3 / 9.9 / 6.9); nunok_detector 8608.1 um2.

## Layout: Metal5 islands 0.22 um from the MIMs' bottom plates (rule M5.e)
- What: in the detector, nine Metal5 islands under the top plates' TopVia1 pads (0.62 um wide,
  1.16-1.36 um long) stood 0.22 um from the MIMs' bottom plates over their whole length. M5.e asks
  0.24 um beside a line wider than 0.39 um over a parallel run of more than 1.0 um. Found by a
  KLayout run filed with the issues; the DRC that signoff runs passed the cell.
- Cause: layout/core.py spaced those islands 0.22 um from the plates, above Metal5's plain space
  (M5.b, 0.21 um) but under the 0.24 um that the plates, wider than 0.39 um, call for.
- Fix (63c67b7): M5_WIDE = 0.24 um beside the plates. A KLayout region check of M1.e, M1.f, Mn.e
  and Mn.f on the three drawn cells, run by hand, finds none; DRC and LVS pass in signoff, the
  detector's block bench 86.1 mV at ss_cold (limit 60); the whole CI run of 63c67b7 gives
  90a537b's figures to the last digit quoted or one off in it (the first -10 dBm 1-mark at
  ss_cold 1817-1819 ns, 1817-1820 before).
