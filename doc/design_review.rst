Design review table
===================

One table for the reviews of the plan: the design review (findings R1 to R11, one round held on
the first plan before any circuit, by reading; its text is in the project's shared design review),
the second review (cases 1 to 3, also by reading, after the first circuits), and the design
review's second round (R12 to R16, by reading, on the plan's revision after the drawn core landed:
its sections 'Detector headroom' and 'CI budget'). Each row gives
the failing case, its severity (high: a binding row of the specification fails; medium: a row of
the project's own or a budget of the plan fails; low: cost or margin), the fix or the reason for
none, the row or run that covers it, and its status in the run named under the table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 16 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - The threshold's resistor loaded ENV: the step fell to 20-60 mV at -30 dBm.
     - high
     - R_f (rhigh, 5 MOhm) carries no DC; V_fix moved to R_s on SIG. R_f is about 5x ENV's source
       resistance (near 1 MOhm), not the 10x the fix asks: the detector's current would have to
       double.
     - frame (env_step_mv) at every corner; detector block bench loaded by the threshold and
       preamp
     - open in part: -30 dBm step 80.6-109.0 mV over the corners (frame, mean over the mark's last 100 ns, CI run of 63c67b7); R_f about 5x, not 10x, ENV's source resistance
   * - R2
     - SETTLE erased V_fix: an edge on CMP after SETTLE falls on a die with offset.
     - high
     - V_fix = I_s R_s on SIG, which SETTLE never touches; SETTLE 40 cycles.
     - row quiet_edges (quiet, 40 samples, every corner)
     - met at tt, ss_hot and ff_hot (40 samples each, the bench from a supply ramp, listening 18 us after SETTLE falls, CMP high at SETTLE's fall or at the end counted); missed at ss_cold, 10 of 40 (CI run of 63c67b7; pending)
   * - R3
     - Strong signals stretched the marks: no WAKE at -10 dBm.
     - high
     - Two limiter shunts (not kept), then an ENV clamp to VSSA ratioed to the replica's VREF
       diode (doc/failures.md); the decoder learns its threshold from the data.
     - rows wake_own_m10dbm, wake_own_m10dbm_clock_phase; detector block bench at -10 dBm
     - met at every corner, and at ss_cold at four clock phases (wake_own_m10dbm_clock_phase): first marks 1817-1819/1000-1002 ns for 1333/667 ns there (CI run of 63c67b7)
   * - R4
     - The RF pad swung past +-0.4 V at -10 dBm: the ESD diodes conduct.
     - medium
     - Antiparallel NMOS limiter at RFIN; it does not hold 0.4 V at ss_cold and tt (its onset is
       a threshold voltage). A limiter biased by a replica of its threshold is not built.
     - rows rfin_max_m10dbm, rfin_min_m10dbm
     - open: RFIN +0.536/-0.509 V at ss_cold, +0.476/-0.450 V at tt (CI run of 63c67b7; pending)
   * - R5
     - Detuning understated: the step at ss_hot, +10 % C, one L.
     - high
     - One L (175.2 nH) centred on tt's input C; loaded Q about 7.
     - row wake_own_m30dbm at every corner
     - met at every corner (CI run of 63c67b7)
   * - R6
     - Diode loads gave the preamp no gain.
     - high
     - Each load a 1/8 diode beside a matched sink.
     - row offset_3sigma; preamp block bench (gain_db, also the row of signoff/nunok_preamp.toml
       on the drawn cell)
     - met: offset 9.8 mV at 3 sigma (ff_hot; every corner, 40 samples, CI run of 63c67b7); drawn preamp's gain 14.4-17.9 dB extracted (its -3 dB 1.84 MHz at tt, under the plan's 2 MHz)
   * - R7
     - A restart after a strong signal: ENV and C_f floated high, no WAKE.
     - high
     - EN low clamps ENV and THR to VSSA.
     - row restart_wake (tt); make restart-corners (every corner, recorded)
     - met at tt (restart_wake, CI run of 63c67b7); `make restart-corners` (README): wakes at every corner
   * - R8
     - Power-up with EN high left the bias off or the logic random.
     - high
     - The bias starts from EN or a supply ramp; "EN low while the supplies come up" is a
       datasheet rule.
     - row bias_startup (startup, every corner)
     - missed at ss_cold: bias_startup 5.38 us, limit 5; 1.72-1.80 us at the other corners (CI run of 63c67b7; pending)
   * - R9
     - Rise and fall delays differed: 1-marks near the 7/8-cycle boundary.
     - medium
     - The decoder learns its threshold from a 1-mark and a shorter mark and then follows its
       decisions, so a common distortion cancels.
     - frame prints mark1_ns, mark2_ns; logic cases
     - met: first marks 1564/787 ns at tt for 1333/667 ns sent (CI run of 63c67b7)
   * - R10
     - CI took 20-60 minutes.
     - low
     - Maximum step only while the carrier is on, frame statistics on the model, faults on short
       rows, each bench's runtime in the README.
     - the CI log's total time and CPU sum
     - open: see R15
   * - R11
     - V_fix below the offset it must cover at 0 C and -3 sigma.
     - medium
     - V_fix = I_s R_s, PTAT, rhigh against rhigh.
     - threshold block bench (vfix_mv); row quiet_edges
     - in part: vfix_mv 8.7-11.4 mV on the threshold's block bench (`signoff sim` at tt, ss_cold, ff_hot on these cells, no mismatch samples); the quiet row it serves misses at ss_cold, and the offset it must cover is 9.8 mV at 3 sigma at ff_hot (CI run of 63c67b7), so V_fix (10 mV) leaves no margin there
   * - Case 1
     - All-ones address at the hot corners: THR climbs toward two thirds of the step and the
       1-marks shrink.
     - high
     - Logic: the threshold follows the decisions (latest 0 and 1), not only the preamble's pairs.
     - row wake_all_ones_m30dbm (every corner); logic cases all_ones_drift,
       all_ones_drift_ss_hot
     - met at every corner (frame, 0xFF, CI run of 63c67b7)
   * - Case 2
     - Learning the bit threshold from two equal marks (another node's frame ending in 11).
     - high
     - Only a mark followed by one at least three cycles shorter teaches the threshold.
     - logic cases back_to_back, back_to_back_other (row logic_cases)
     - met (logic cases)
   * - Case 3
     - Start-up edges on the test pad while V_fix builds.
     - medium
     - CMPO = CMP and TEST and not SETTLE, through gates. The tester's routine (tb/tester.sv)
       counts CMPO edges and WAKE from EN's rise for 200 us with no input, in the bench model.
     - logic case cmpo_gated; rows tester_quiet_edges, tester_quiet_wakes (every corner, model)
     - met: no CMPO edge and no WAKE at any corner (model, CI run of 63c67b7)
   * - R12
     - The detector's gate voltages V_C (the replica-biased junctions of the plan's revision) would
       start empty after EN and refill at nanoamps for 25-100 us.
     - high
     - The replica only keeps V_C; a path that SETTLE turns off charges it after each rise of EN.
     - startup bench (each V_C against its EN-high point); row restart_wake
     - open: every V_C within 5 % 6.7-8.7 us after EN, against 3 (row detector_vc_settle, CI run of 63c67b7; pending); restart_wake met
   * - R13
     - The V_C nodes' kT/C noise would not fit V_fix's margin at 0 C.
     - medium
     - The V_C nodes in ENV's .noise at most 0.15 mV rms; the offset designed to 3 sigma <= 4.5 mV.
     - the model's noise deck; row offset_3sigma
     - open: offset_3sigma 9.8 mV at 3 sigma (ff_hot, 40 samples, CI run of 63c67b7; limit 10, the plan's 4.5 not met)
   * - R14
     - Merging fingers with summed areas would count each junction m times (the preamp's pole
       from 1.9 to 0.8 MHz).
     - medium
     - scripts/merge_fingers.py: one instance of m fingers with the fingers' mean junctions, each
       finger turned to one orientation first; shorted dummies left out; pre_layout=0 kept
       (`make extract`, build/merged/, the `extracted` key of every configuration).
     - block benches on the merged against Magic's netlist; frame's ENV step at tt and ss_cold
       (README, 'Merged fingers')
     - met: block benches and the -30 dBm frame at tt and ss_cold read the same figures on the merged and on Magic's netlists (to 0.02 %; README, 'Merged fingers')
   * - R15
     - The CI budget did not add up: 14 frame runs alone near the budget.
     - low
     - Merged netlists (R14); frames and the restart end once WAKE is latched; the restart's strong
       burst one mark long; the model's characterisation cut (one start-up, one mark a power);
       KLU for the whole-circuit transients; the long runs first in the configuration.
     - `.ci/run`'s closing lines (wall time, CPU sum)
     - open: 3097 s wall and 349 CPU-minutes (CI run of 63c67b7, 24 frame runs), against 30 minutes and 170
   * - R16
     - The all-ones address had a negative margin at the hot corners for dice with a large offset.
     - high
     - The step floor at -30 dBm raised to 80 mV at every corner (detector); the model's own-address
       frames at +-3 sigma of the offset's budget. The floor is built (the detector's headroom); the
       model's frames are not (the dynamic range and margins).
     - row wake_all_ones_m30dbm (every corner, nominal dice); a model row (not built)
     - in part: wake_all_ones_m30dbm met at every corner, ENV's -30 dBm step at least 80.6 mV (CI run of 63c67b7); the model row not built
   * - THR leak
     - EN-low clamp to VSSA leaked through R_f at 70 C: high-offset dice held CMP high.
     - high
     - Clamp from THR to ENV.
     - rows thr_env_rest, wake_own_m30dbm_mismatch
     - met: THR within 0.03 mV of ENV; six ff_hot dice wake (5c7f693)
   * - -10 dBm phase
     - At ss_cold the first -10 dBm 1-mark (15.4 cycles) lost WAKE at half the clock phases.
     - high
     - ENV clamp to VSSA; XCTOP 28u; decoder ceiling 16 cycles.
     - row wake_own_m10dbm_clock_phase
     - met: four phases wake at ss_cold, first 1-mark 14.5 cycles (CI run of 63c67b7)

Statuses are from the CI run of 63c67b7 (`.ci/run` on a clean clone): the frame, quiet, offset,
startup, restart and model rows with the detector, threshold and preamp extracted (fingers merged)
and the bias and comparator as schematics, and the drawn cells' own configurations, except where a
status names another run or source.
