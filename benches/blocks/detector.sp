* nunok_detector block bench: OOK marks at -36, -30 and -10 dBm through the board, loaded by the real threshold and preamp
* The detector fed by nunok_bias (IB_DET) and loaded by its next cells as in cells/nunok_afe.spice:
* nunok_threshold (R_s and IB_THR's sink at SIG, R_f and C_f at THR), nunok_preamp on SIG and THR,
* itself loaded by nunok_comparator, whose OUT drives one kit buffer; each fed by its own output of
* the same nunok_bias. SETTLE from a kit buffer at the logic's timing (benches/include/settle_drive.spice).
* The RF input through the board of the whole-circuit benches (50 ohm source, the matching L of
* Q 30 centred on the tt input C, so the corners see it detuned; ESD diodes, pad).
* EN rises at 0.5 us (5 ns edge, through 1 kOhm). Three 1-marks of 1333 ns, 5 ns edges: -36 dBm at
* 6 us, pin_dbm (-30 dBm) at 10 us, -10 dBm at 14 us; 2.67 us of rest between them, so ENV and THR
* are back at rest before the next mark; the strongest comes last (its fall is the longest).
* ENV carries a carrier ripple of up to ~30 mV peak to peak, so every level is a mean:
*   env_rest_v            ENV's mean over the 100 ns before the first mark
*   env_step_mv           -30 dBm: ENV's mean over the mark's last 100 ns less its mean over the
*                         100 ns before the mark (the row's figure); env_step_m36_mv, env_step_m10_mv
*                         the same at -36 and -10 dBm; step_ratio_m10 = env_step_m10_mv / env_step_mv
*   rise_ns, fall_ns      -30 dBm: from the carrier's start (end) to ENV's mid-step, ENV taken as its
*                         mean over one carrier period about each instant (this removes the ripple);
*                         rise_m36_ns, fall_m36_ns, rise_m10_ns, fall_m10_ns the same at -36, -10 dBm;
*                         rise_max_ns, fall_max_ns the worst of the three powers
*   env_mark_v            ENV's highest value (ripple included) from the -30 dBm mark's start to the next mark
*   rfin_max_v, rfin_min_v   RFIN's extremes over the -30 dBm mark (rfin_max_m10_v, rfin_min_m10_v at -10)
*   env_1us, env_2us      ENV 1 and 2 us after EN rises
*   vtop_vds_mv, vref_v   the top source's Vds (VDDA - VTOP) and VREF at rest (5.95 us)
*   env_5us_err_mv        ENV 5 us after EN rises less env_rest_v
*   env_rest_m30_v, env_rest_m10_v   ENV's mean over the 100 ns before the -30 and -10 dBm marks
* A second transient (the deck's second phase, no carrier, tmax 100 ns) takes EN high at 0.5 us, low at
* 10 us, high at 20 us (after 10 us low), low at 30 us and high at 1030 us (after 1 ms low), SETTLE from
* the same kit buffer at the logic's timing (low 5.25 us after each rise of EN, high while EN is low).
* Its levels are means over 9-10 us (EN high, SETTLE low since 5.75 us, no carrier):
*   idd_na                the detector's VDDA current at rest (9-10 us), IB_DET's current included
*   vds_j1_mv..vds_j4_mv  each main junction's Vds (VTOP-A1, A1-V1, V1-A2, A2-ENV)
*   vds_r1_mv..vds_r4_mv  the replica chain's (VTOP-R1, R1-R2, R2-R3, R3-VREF)
*   vc1_mv..vc4_mv, vch2_mv..vch4_mv   each V_C (gate less the junction's drain), main and replica chain
*   gate_room_min_mv      the smallest VDDA less a junction's gate (G1-G4, H2-H4)
*   vtop_vds_rest_mv      VDDA - VTOP
*   vc_settle_pu_us, vc_settle_10us_us, vc_settle_1ms_us   after EN rises from power-up, after 10 us
*                         low and after 1 ms low: the last time any V_C is more than 5 % off its level
*                         at 9-10 us (so 0 if none ever is), from the rise; vc_settle_us the worst
*   env_settle_10us_mv, env_settle_1ms_mv   ENV 5.25 us after those rises (SETTLE's fall) less its rest
* Then an operating point with EN high and SETTLE low:
*   extra_na              the detector's VDDA current less nine times IB_DET's current (read by the
*                         ammeter Vibd in the ib_det line): the IB diode's own unit and the top
*                         source's eight units (G1's 25 nA keep feed, which flows into VTOP, is one of
*                         them) are taken out, so it counts the other keeps' feeds and any other
*                         current the detector draws from VDDA; nodes and sources only, so it reads the
*                         same on an extracted netlist
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../../cells/nunok_bias.spice
.include ../../cells/nunok_detector.spice
.include ../../cells/nunok_threshold.spice
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice
.include ../include/board.spice
* the kit buffers sg13g2_buf_1 come from signoff, which supplies the kit cells

.param pin_dbm=-30
.param ten=0.5u tenoff=1
.param ta=6u tb=10u tc=14u tmark=1333n tr=5n
* EMF peak of a 50 ohm source that delivers the power into a matched load
.param ea={sqrt(8*50*pow(10, -36/10)*1e-3)}
.param eb={sqrt(8*50*pow(10, pin_dbm/10)*1e-3)}
.param ec={sqrt(8*50*pow(10, -10/10)*1e-3)}

* supplies: the detector alone on VDDA (its current is read there); the other blocks on vddo;
* the logic (SETTLE's and CMP's buffers) on vddd
Vdd VDDA 0 {vdd}
Vddo vddo 0 {vdd}
Vddd vddd 0 {vddd}
* EN: a logic level with 5 ns edges through 1 kOhm
Vens ens 0 pwl(0 0 {ten} 0 {ten+tr} {vddd})
Ren ens EN 1k
.include ../include/settle_drive.spice

* carrier envelope: the three marks' peak EMF, 5 ns edges
Vemf emf 0 pwl(0 0 {ta} 0 {ta+tr} {ea} {ta+tmark} {ea} {ta+tmark+tr} 0
+ {tb} 0 {tb+tr} {eb} {tb+tmark} {eb} {tb+tmark+tr} 0
+ {tc} 0 {tc+tr} {ec} {tc+tmark} {ec} {tc+tmark+tr} 0)
Xboard emf RFIN VDDA 0 nunok_board

* the block under test and the core around it, joined as in cells/nunok_afe.spice
Xbias vddo 0 EN ibd_b ib_thr ib_pre ib_cmp nunok_bias
* ammeter: IB_DET's current, from the detector's IB pin into the bias block
Vibd ib_det ibd_b 0
Xdet RFIN ENV ib_det VDDA 0 EN settle nunok_detector
Xthr ENV SIG THR ib_thr settle EN vddo 0 nunok_threshold
Xpre SIG THR outp outn ib_pre vddo 0 nunok_preamp
Xcmp outp outn cmp ib_cmp EN vddo 0 nunok_comparator
* the logic's input on CMP (ports X A VDD VSS)
XBcmp cmpb cmp vddd 0 sg13g2_buf_1

.control
* the marks' times (as the .param line above), and the mean's grid: 40 points a carrier period
let ta = 6u
let tb = 10u
let tc = 14u
let tmark = 1333n
let tlin = 1 / 433.92e6 / 40
save v(ENV) v(RFIN) v(SIG) i(Vdd) i(Vibd) v(VDDA) v(xdet.vtop) v(xdet.vref) v(xdet.a1) v(xdet.v1) v(xdet.a2)
+ v(xdet.r1) v(xdet.r2) v(xdet.r3) v(xdet.g1) v(xdet.g2) v(xdet.g3) v(xdet.g4) v(xdet.h2) v(xdet.h3) v(xdet.h4)
* tstep sets the mean's sampling (linearize); tmax 1 ns: the carrier's steps are set by the error control
tran $&tlin 17u 0 1n
* levels: means over 100 ns
meas tran rest_a avg v(env) from=5.9u to=6u
meas tran end_a avg v(env) from=7.233u to=7.333u
meas tran rest_b avg v(env) from=9.9u to=10u
meas tran end_b avg v(env) from=11.233u to=11.333u
meas tran rest_c avg v(env) from=13.9u to=14u
meas tran end_c avg v(env) from=15.233u to=15.333u
meas tran rfin_max_v max v(rfin) from=10u to=11.4u
meas tran rfin_min_v min v(rfin) from=10u to=11.4u
meas tran rfin_max_m10_v max v(rfin) from=14u to=15.4u
meas tran rfin_min_m10_v min v(rfin) from=14u to=15.4u
meas tran env_1us find v(env) at=1.5u
meas tran env_2us find v(env) at=2.5u
meas tran env_5us find v(env) at=5.5u
meas tran vdd_v find v(vdda) at=5.95u
meas tran vtop_v find v(xdet.vtop) at=5.95u
meas tran vref_v find v(xdet.vref) at=5.95u
meas tran env_mark_v max v(env) from=10u to=14u
let env_rest_v = rest_a
let env_rest_m30_v = rest_b
let env_rest_m10_v = rest_c
let env_step_m36_mv = (end_a - rest_a) * 1000
let env_step_mv = (end_b - rest_b) * 1000
let env_step_m10_mv = (end_c - rest_c) * 1000
let step_ratio_m10 = env_step_m10_mv / env_step_mv
let vtop_vds_mv = (vdd_v - vtop_v) * 1000
let env_5us_err_mv = (env_5us - env_rest_v) * 1000
let ha = (rest_a + end_a) / 2
let hb = (rest_b + end_b) / 2
let hc = (rest_c + end_c) / 2
* the mid-steps as variables, which the next plot reads
set hav = $&ha
set hbv = $&hb
set hcv = $&hc
set vdhs = $&vdd_v
echo "env_rest_v = $&env_rest_v"
echo "env_step_m36_mv = $&env_step_m36_mv"
echo "env_step_mv = $&env_step_mv"
echo "env_step_m10_mv = $&env_step_m10_mv"
echo "step_ratio_m10 = $&step_ratio_m10"
echo "env_mark_v = $&env_mark_v"
echo "rfin_max_v = $&rfin_max_v"
echo "rfin_min_v = $&rfin_min_v"
echo "rfin_max_m10_v = $&rfin_max_m10_v"
echo "rfin_min_m10_v = $&rfin_min_m10_v"
echo "env_1us = $&env_1us"
echo "env_2us = $&env_2us"
echo "vtop_vds_mv = $&vtop_vds_mv"
echo "vref_v = $&vref_v"
echo "env_5us_err_mv = $&env_5us_err_mv"
echo "env_rest_m30_v = $&env_rest_m30_v"
echo "env_rest_m10_v = $&env_rest_m10_v"
* ENV's mean over one carrier period about each instant: ENV's integral on a uniform grid of
* tlin (a new plot: it sees the constants set before the run and the variables above), differenced over
* 40 points (one period); the first instant past each mid-step inside each window (1 s if none,
* so the figure reads huge)
linearize v(env)
let ie = integ(v(env))
let n = length(ie)
let top = n - 1
let k = n - 41
let em = (ie[40,$&top] - ie[0,$&k]) / (40 * tlin)
let tm = time[0,$&k] + 20 * tlin
let ha = $hav
let hb = $hbv
let hc = $hcv
let w = (tm gt ta) * (tm lt ta + tmark) * (em gt ha)
let tra = vecmin(w * tm + (1 - w))
let w = (tm gt ta + tmark) * (tm lt tb) * (em lt ha)
let tfa = vecmin(w * tm + (1 - w))
let w = (tm gt tb) * (tm lt tb + tmark) * (em gt hb)
let trb = vecmin(w * tm + (1 - w))
let w = (tm gt tb + tmark) * (tm lt tc) * (em lt hb)
let tfb = vecmin(w * tm + (1 - w))
let w = (tm gt tc) * (tm lt tc + tmark) * (em gt hc)
let trc = vecmin(w * tm + (1 - w))
let w = (tm gt tc + tmark) * (em lt hc)
let tfc = vecmin(w * tm + (1 - w))
let rise_m36_ns = (tra - ta) * 1e9
let fall_m36_ns = (tfa - ta - tmark) * 1e9
let rise_ns = (trb - tb) * 1e9
let fall_ns = (tfb - tb - tmark) * 1e9
let rise_m10_ns = (trc - tc) * 1e9
let fall_m10_ns = (tfc - tc - tmark) * 1e9
let rise_max_ns = max(max(rise_m36_ns, rise_ns), rise_m10_ns)
let fall_max_ns = max(max(fall_m36_ns, fall_ns), fall_m10_ns)
echo "rise_m36_ns = $&rise_m36_ns"
echo "fall_m36_ns = $&fall_m36_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rise_m10_ns = $&rise_m10_ns"
echo "fall_m10_ns = $&fall_m10_ns"
echo "rise_max_ns = $&rise_max_ns"
echo "fall_max_ns = $&fall_max_ns"
* second phase: no carrier; EN and SETTLE as the header says (5 ns EN edges, 2 ns at the buffer's input)
alter @vemf[pwl] = [ 0 0 1 0 ]
alter @vens[pwl] = [ 0 0 0.5u 0 0.505u $vdhs 10u $vdhs 10.005u 0 20u 0 20.005u $vdhs 30u $vdhs 30.005u 0 1030u 0 1030.005u $vdhs ]
alter @vsettle[pwl] = [ 0 $vdhs 5.75u $vdhs 5.752u 0 10u 0 10.002u $vdhs 25.25u $vdhs 25.252u 0 30u 0 30.002u $vdhs 1035.25u $vdhs 1035.252u 0 ]
tran 10n 1040u 0 100n
meas tran idd_avg avg i(vdd) from=9u to=10u
let idd_na = -idd_avg * 1e9
let vc1 = v(xdet.g1) - v(xdet.vtop)
let vc2 = v(xdet.g2) - v(xdet.a1)
let vc3 = v(xdet.g3) - v(xdet.v1)
let vc4 = v(xdet.g4) - v(xdet.a2)
let vch2 = v(xdet.h2) - v(xdet.r1)
let vch3 = v(xdet.h3) - v(xdet.r2)
let vch4 = v(xdet.h4) - v(xdet.r3)
let dj1 = v(xdet.vtop) - v(xdet.a1)
let dj2 = v(xdet.a1) - v(xdet.v1)
let dj3 = v(xdet.v1) - v(xdet.a2)
let dj4 = v(xdet.a2) - v(env)
let dr1 = v(xdet.vtop) - v(xdet.r1)
let dr2 = v(xdet.r1) - v(xdet.r2)
let dr3 = v(xdet.r2) - v(xdet.r3)
let dr4 = v(xdet.r3) - v(xdet.vref)
let rg1 = v(vdda) - v(xdet.g1)
let rg2 = v(vdda) - v(xdet.g2)
let rg3 = v(vdda) - v(xdet.g3)
let rg4 = v(vdda) - v(xdet.g4)
let rh2 = v(vdda) - v(xdet.h2)
let rh3 = v(vdda) - v(xdet.h3)
let rh4 = v(vdda) - v(xdet.h4)
let rtop = v(vdda) - v(xdet.vtop)
foreach q vc1 vc2 vc3 vc4 vch2 vch3 vch4 dj1 dj2 dj3 dj4 dr1 dr2 dr3 dr4 rg1 rg2 rg3 rg4 rh2 rh3 rh4 rtop
  meas tran m_$q avg $q from=9u to=10u
end
meas tran env_r2 avg v(env) from=9u to=10u
meas tran env_a10 find v(env) at=25.25u
meas tran env_a1m find v(env) at=1035.25u
let env_settle_10us_mv = (env_a10 - env_r2) * 1000
let env_settle_1ms_mv = (env_a1m - env_r2) * 1000
let vds_j1_mv = m_dj1 * 1000
let vds_j2_mv = m_dj2 * 1000
let vds_j3_mv = m_dj3 * 1000
let vds_j4_mv = m_dj4 * 1000
let vds_r1_mv = m_dr1 * 1000
let vds_r2_mv = m_dr2 * 1000
let vds_r3_mv = m_dr3 * 1000
let vds_r4_mv = m_dr4 * 1000
let vc1_mv = m_vc1 * 1000
let vc2_mv = m_vc2 * 1000
let vc3_mv = m_vc3 * 1000
let vc4_mv = m_vc4 * 1000
let vch2_mv = m_vch2 * 1000
let vch3_mv = m_vch3 * 1000
let vch4_mv = m_vch4 * 1000
let gate_room_min_mv = 1000 * min(min(min(m_rg1, m_rg2), min(m_rg3, m_rg4)), min(min(m_rh2, m_rh3), m_rh4))
let vtop_vds_rest_mv = m_rtop * 1000
* settling: the last time after each rise of EN (t0) that a V_C is outside +-5 % of its 9-10 us level
let vc_settle_pu_us = 0
let vc_settle_10us_us = 0
let vc_settle_1ms_us = 0
foreach q vc1 vc2 vc3 vc4 vch2 vch3 vch4
  let fin = m_$q
  let off = abs($q - fin) gt 0.05 * abs(fin)
  let w = off * (time gt 0.5u) * (time lt 9.9u)
  let tl = vecmax(w * time) - 0.5u
  if tl gt vc_settle_pu_us
    let vc_settle_pu_us = tl
  end
  let w = off * (time gt 20u) * (time lt 29.9u)
  let tl = vecmax(w * time) - 20u
  if tl gt vc_settle_10us_us
    let vc_settle_10us_us = tl
  end
  let w = off * (time gt 1030u) * (time lt 1039.9u)
  let tl = vecmax(w * time) - 1030u
  if tl gt vc_settle_1ms_us
    let vc_settle_1ms_us = tl
  end
end
let vc_settle_pu_us = vc_settle_pu_us * 1e6
let vc_settle_10us_us = vc_settle_10us_us * 1e6
let vc_settle_1ms_us = vc_settle_1ms_us * 1e6
let vc_settle_us = max(max(vc_settle_pu_us, vc_settle_10us_us), vc_settle_1ms_us)
echo "idd_na = $&idd_na"
echo "vtop_vds_rest_mv = $&vtop_vds_rest_mv"
echo "vds_j1_mv = $&vds_j1_mv"
echo "vds_j2_mv = $&vds_j2_mv"
echo "vds_j3_mv = $&vds_j3_mv"
echo "vds_j4_mv = $&vds_j4_mv"
echo "vds_r1_mv = $&vds_r1_mv"
echo "vds_r2_mv = $&vds_r2_mv"
echo "vds_r3_mv = $&vds_r3_mv"
echo "vds_r4_mv = $&vds_r4_mv"
echo "vc1_mv = $&vc1_mv"
echo "vc2_mv = $&vc2_mv"
echo "vc3_mv = $&vc3_mv"
echo "vc4_mv = $&vc4_mv"
echo "vch2_mv = $&vch2_mv"
echo "vch3_mv = $&vch3_mv"
echo "vch4_mv = $&vch4_mv"
echo "gate_room_min_mv = $&gate_room_min_mv"
echo "vc_settle_pu_us = $&vc_settle_pu_us"
echo "vc_settle_10us_us = $&vc_settle_10us_us"
echo "vc_settle_1ms_us = $&vc_settle_1ms_us"
echo "vc_settle_us = $&vc_settle_us"
echo "env_settle_10us_mv = $&env_settle_10us_mv"
echo "env_settle_1ms_mv = $&env_settle_1ms_mv"
* the extra current: an operating point with EN high and SETTLE low
alter @vens[pwl] = [ 0 $vdhs 1 $vdhs ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
op
let extra = -i(vdd) - 9 * i(vibd)
let extra_na = extra * 1e9
echo "extra_na = $&extra_na"
.endc
.end
