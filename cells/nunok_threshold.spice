* nunok_threshold: SIG = ENV - V_fix, THR = low-passed ENV.
* V_fix = I_s R_s: I_s is the bias block's 25 nA PTAT sink (IB_THR) taken directly at SIG,
* R_s an rhigh resistor from ENV to SIG, so V_fix = n Vt ln K R_s / R_b is PTAT and the
* rhigh corner cancels against R_b; SETTLE never touches this path (review R2).
* THR: rhigh R_f (5 MOhm, no DC through it; the plan asks >= 10x ENV's source resistance, and ENV's
* is estimated near 1 MOhm, so this is ~5x: open, design review R1) and cap_cmim C_f
* to VSSA; tau ~3.6 us at tt. SETTLE (high the first 5 us)
* shorts R_f with a minimum NMOS so THR tracks ENV; its channel charge (~0.1 fC) on
* C_f + gate is ~0.1 mV. EN low clamps THR and ENV to VSSA (review R7); SIG follows the clamped ENV.
* VDDA feeds only the EN inverter (no static current). Every MOS: as=ad=W*0.29u,
* ps=pd=2*(W+0.29u) (0.15u wide switch: as=ad=0.0435p, ps=pd=0.88u).
.subckt nunok_threshold ENV SIG THR IB SETTLE EN VDDA VSSA
* R_s: rhigh ~370 kOhm (272 sq at w=0.5u): 10 mV at the bias's 24.7 nA at 27 C (trimmed from the bench)
XRS  ENV SIG VSSA rhigh w=0.5u l=125u b=0
* IB enters at SIG: a short rsil strap stands for the wire from the pin to R_s's end
XRW  IB  SIG VSSA rsil w=0.5u l=2u b=0
* R_f: rhigh 5.0 MOhm (w=0.5u, l=1692u, folded in layout): the lowest the plan allows
XRF  ENV THR VSSA rhigh w=0.5u l=1692u b=0
* C_f: cap_cmim 0.5 pF (18.4u square). tau = R_f (C_f + R_f's own capacitance) spreads 2.3x from
* ff_hot (low rhigh, 70 C) to ss_cold against the limits' 2.5x (2.4-6 us), so C_f centres it: the
* extracted 0.4 pF (16.3u) read 2.04 us at ff_hot and 4.70 us at ss_cold; x1.22 aims at ~2.5 and
* ~5.8 us. The preamp's gate adds little (in weak inversion): without the preamp, tau at ff_hot
* read 2.03 us against 2.04 with it
XCF  THR VSSA cap_cmim w=18.4u l=18.4u
* SETTLE switch: minimum NMOS (0.15/0.13): Ron ~ 10s of kOhm at Vgs ~0.9 V, least charge;
* off, its gate at 0 and both ends at ENV's rest (0.1-0.3 V) keep Vgs < 0, so it hardly leaks
XMSW ENV SETTLE THR VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* EN inverter: ENB = not EN; L=2u on both: each leaks in one state (PMOS 3.7 nA at ff_hot with L=0.5u)
XMIP ENB EN VDDA VDDA sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* EN-low clamp: XMCT from THR to ENV and XMCU from ENV to VSSA, both on ENB. With EN low they hold
* THR and ENV at VSSA (the detector clamps ENV too), so both are at rest when EN rises (review R7);
* the logic's SETTLE, high with EN low, also joins THR to ENV through XMSW. While listening their
* gates are at VSSA: XMCT has both ends at ENV's rest (Vds ~ 0, Vgs = -ENV), so no DC leaves THR
* through R_f; XMCU's leak (~2 nA at ff_hot, ENV's rest 0.7 mV lower) comes from ENV, which THR and
* SIG both follow. A clamp from THR to VSSA would hold ENV's rest across an off device (two stacked
* 0.15/0.5 NMOS leak ~0.75 nA at ff_hot, 3.8 mV on R_f); a stack from THR to ENV leaves its middle
* node on leakage alone (ngspice found no listening operating point at ss_cold with one).
* 0.15/0.5 each (0.075 um2): with EN low the gates are at VDDA, and a thin-oxide NMOS gate in
* inversion leaks ~4 nA/um2 at ff_hot.
XMCT THR ENB ENV  VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMCU ENV ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends nunok_threshold
