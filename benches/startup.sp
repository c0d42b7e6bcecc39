* NUNOK startup: the bias and the receiver come up after EN rises and after a supply ramp with EN high
* Two copies of the analog core on transistors, each joined as cells/nunok_afe.spice joins it but with
* a 0 V ammeter in each bias line and in each block's supply, so every IB_* and every block's current
* is seen (design review R8):
*   A: full supply, EN rises at 1 us (through 1 kohm, 5 ns edge);
*   B: EN tied high to the supply, which ramps 0 -> vdd over 10 us from 1 us.
*   C: full supply, EN high and SETTLE low from the start: its operating point at t = 0 is the
*      listening operating point that copy A's ENV and V_C nodes are judged against.
* SETTLE comes from a kit buffer at the logic's timing after EN rises (B: after the ramp ends).
* scripts/startup_post.py reads the waveforms and prints settle_us (the worse of A from EN's rise and
* B from the ramp's end: the last time any IB_* is outside +-5 % of its final value), settle_en_us,
* settle_ramp_us, env_settle_us (A: ENV within 5 mV of C's ENV at its operating point), vc_settle_us
* (A: every detector V_C, a junction's gate less its drain, within 5 % of C's), the final IB_* of A in
* nA, each block's final current in nA, and the start-up current of B once settled.
* The deck prints thr_env_mv: copy C's THR less its ENV (mean over 20-25 us), at rest with no input;
* no DC may leave THR through R_f (the plan's threshold), or the quiet margin V_fix shrinks by R_f
* times that current.
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_afe.spice
.include include/board.spice
* Gear integration for this bench: it reads branch currents point by point, and under the
* trapezoidal rule of [spice] a capacitor's current can ring from step to step while its voltage
* stays put (a bias line at ff_hot, 1.08 V read 28-40 nA about its true 34 nA with every node at
* its operating point, and the 5 % settling read 9 us). No carrier runs here for gear to damp.
.option method=gear
* Copy C's operating point is the reference, so it must be found, not left to ngspice's transient
* fallback: with the default 100 Newton iterations for the operating point, gmin and source stepping
* failed at ss_cold and the fallback left copy C off its rest (ENV 130 mV against 206 mV, the V_C 15-52
* mV against 173-218 mV); with 500 the direct solve converges there.
.option itl1=500

.subckt nunok_afe_probed RFIN CMP EN SETTLE VDDA VSSA
Vbias  VDDA vd_bias 0
Vdet   VDDA vd_det 0
Vthr   VDDA vd_thr 0
Vpre   VDDA vd_pre 0
Vcmp   VDDA vd_cmp 0
xbias vd_bias VSSA EN ib_det ib_thr ib_pre ib_cmp nunok_bias
Vib_det ibd ib_det 0
Vib_thr ibt ib_thr 0
Vib_pre ibp ib_pre 0
Vib_cmp ibc ib_cmp 0
xdet  RFIN ENV ibd vd_det VSSA EN SETTLE nunok_detector
xthr  ENV SIG THR ibt SETTLE EN vd_thr VSSA nunok_threshold
xpre  SIG THR OUTP OUTN ibp vd_pre VSSA nunok_preamp
xcmp  OUTP OUTN CMP ibc EN vd_cmp VSSA nunok_comparator
* the same estimated wire loads as nunok_afe
Cw_ibdet ib_det VSSA 10f
Cw_ibthr ib_thr VSSA 10f
Cw_ibpre ib_pre VSSA 10f
Cw_ibcmp ib_cmp VSSA 10f
Cw_env  ENV  VSSA 2f
Cw_sig  SIG  VSSA 2f
Cw_thr  THR  VSSA 2f
Cw_outp OUTP VSSA 2f
Cw_outn OUTN VSSA 2f
Cw_en     EN     VSSA 20f
Cw_settle SETTLE VSSA 5f
Cw_cmp    CMP    VSSA 5f
.ends nunok_afe_probed

.param ten=1u tramp=10u
Vddd vddd 0 {vddd}
Vss  vssa 0 0
Vemf emf 0 0

* A: full supply, EN rises at ten
Vdda_a vdda_a 0 {vdd}
Xboard_a emf rfin_a vdda_a vssa nunok_board
Ven_a enp_a 0 pwl(0 0 {ten} 0 {ten + 5n} {vddd})
Ren_a enp_a en_a 1k
Vset_a set_l_a 0 pwl(0 {vddd} {ten + 42*125n} {vddd} {ten + 42*125n + 2n} 0)
XBset_a set_a set_l_a vddd 0 sg13g2_buf_1
Xa rfin_a cmp_a en_a set_a vdda_a vssa nunok_afe_probed
XBcmp_a cmpb_a cmp_a vddd 0 sg13g2_buf_1

* B: the supply ramps from ten to ten + tramp with EN tied to it through 1 kohm. It starts from
* 10 mV, not 0 V: at exactly 0 V ngspice finds no operating point (gmin and source stepping fail).
Vdda_b vdda_b 0 pwl(0 10m {ten} 10m {ten + tramp} {vdd})
Xboard_b emf rfin_b vdda_b vssa nunok_board
Ren_b vdda_b en_b 1k
* the logic's supply ramps with the analog one: its SETTLE buffer follows the ramp, high until 42
* cycles after the ramp ends
Vset_b set_l_b 0 pwl(0 10m {ten} 10m {ten + tramp} {vdd} {ten + tramp + 42*125n} {vdd} {ten + tramp + 42*125n + 2n} 0)
XBset_b set_b set_l_b vdda_b 0 sg13g2_buf_1
Xb rfin_b cmp_b en_b set_b vdda_b vssa nunok_afe_probed
XBcmp_b cmpb_b cmp_b vddd 0 sg13g2_buf_1

* C: the listening operating point (EN high through 1 kohm, SETTLE low from its kit buffer)
Vdda_c vdda_c 0 {vdd}
Xboard_c emf rfin_c vdda_c vssa nunok_board
Ven_c enp_c 0 {vddd}
Ren_c enp_c en_c 1k
Vset_c set_l_c 0 0
XBset_c set_c set_l_c vddd 0 sg13g2_buf_1
Xc rfin_c cmp_c en_c set_c vdda_c vssa nunok_afe_probed
XBcmp_c cmpb_c cmp_c vddd 0 sg13g2_buf_1

.control
* the detector's V_C nodes: each junction's gate and its drain (main chain G1-G4 over VTOP, A1, V1,
* A2; replica chain H2-H4 over R1-R3), copy A's then copy C's; copy C's THR for thr_env_mv
save i(v.xa.vib_det) i(v.xa.vib_thr) i(v.xa.vib_pre) i(v.xa.vib_cmp) i(v.xb.vib_det) i(v.xb.vib_thr) i(v.xb.vib_pre) i(v.xb.vib_cmp) i(v.xa.vbias) i(v.xa.vdet) i(v.xa.vthr) i(v.xa.vpre) i(v.xa.vcmp) i(v.xb.vbias) v(xa.env) v(xc.env)
+ v(xc.thr)
+ v(xa.xdet.g1) v(xa.xdet.vtop) v(xa.xdet.g2) v(xa.xdet.a1) v(xa.xdet.g3) v(xa.xdet.v1) v(xa.xdet.g4) v(xa.xdet.a2) v(xa.xdet.h2) v(xa.xdet.r1) v(xa.xdet.h3) v(xa.xdet.r2) v(xa.xdet.h4) v(xa.xdet.r3) v(xc.xdet.g1) v(xc.xdet.vtop) v(xc.xdet.g2) v(xc.xdet.a1) v(xc.xdet.g3) v(xc.xdet.v1) v(xc.xdet.g4) v(xc.xdet.a2) v(xc.xdet.h2) v(xc.xdet.r1) v(xc.xdet.h3) v(xc.xdet.r2) v(xc.xdet.h4) v(xc.xdet.r3)
tran 5n 25u
let thr_env_c = v(xc.thr) - v(xc.env)
meas tran thr_env_v avg thr_env_c from=20u to=25u
let thr_env_mv = thr_env_v * 1000
print thr_env_mv
wrdata startup.txt i(v.xa.vib_det) i(v.xa.vib_thr) i(v.xa.vib_pre) i(v.xa.vib_cmp) i(v.xb.vib_det) i(v.xb.vib_thr) i(v.xb.vib_pre) i(v.xb.vib_cmp) i(v.xa.vbias) i(v.xa.vdet) i(v.xa.vthr) i(v.xa.vpre) i(v.xa.vcmp) i(v.xb.vbias) v(xa.env) v(xc.env)
+ v(xa.xdet.g1) v(xa.xdet.vtop) v(xa.xdet.g2) v(xa.xdet.a1) v(xa.xdet.g3) v(xa.xdet.v1) v(xa.xdet.g4) v(xa.xdet.a2) v(xa.xdet.h2) v(xa.xdet.r1) v(xa.xdet.h3) v(xa.xdet.r2) v(xa.xdet.h4) v(xa.xdet.r3) v(xc.xdet.g1) v(xc.xdet.vtop) v(xc.xdet.g2) v(xc.xdet.a1) v(xc.xdet.g3) v(xc.xdet.v1) v(xc.xdet.g4) v(xc.xdet.a2) v(xc.xdet.h2) v(xc.xdet.r1) v(xc.xdet.h3) v(xc.xdet.r2) v(xc.xdet.h4) v(xc.xdet.r3)
.endc
.end
