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
*   idd_na                the detector's VDDA current at rest (4-5.95 us), IB_DET's current included
*   env_1us, env_2us      ENV 1 and 2 us after EN rises
*   vtop_vds_mv, vref_v   the top source's Vds (VDDA - VTOP) and VREF at rest (5.95 us)
*   env_5us_err_mv        ENV 5 us after EN rises less env_rest_v
*   env_rest_m30_v, env_rest_m10_v   ENV's mean over the 100 ns before the -30 and -10 dBm marks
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
Xbias vddo 0 EN ib_det ib_thr ib_pre ib_cmp nunok_bias
Xdet RFIN ENV ib_det VDDA 0 EN nunok_detector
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
save v(ENV) v(RFIN) v(SIG) i(Vdd) v(VDDA) v(xdet.vtop) v(xdet.vref)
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
meas tran idd_avg avg i(vdd) from=4u to=5.95u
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
let idd_na = -idd_avg * 1e9
let vtop_vds_mv = (vdd_v - vtop_v) * 1000
let env_5us_err_mv = (env_5us - env_rest_v) * 1000
let ha = (rest_a + end_a) / 2
let hb = (rest_b + end_b) / 2
let hc = (rest_c + end_c) / 2
* the mid-steps as variables, which the next plot reads
set hav = $&ha
set hbv = $&hb
set hcv = $&hc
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
echo "idd_na = $&idd_na"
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
.endc
.end
