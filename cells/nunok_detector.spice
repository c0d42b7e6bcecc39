* nunok_detector: two-stage subthreshold NMOS rectifier-doubler for the 433.92 MHz OOK
* wake-up receiver. RFIN's DC is 0 V through the board's series inductor.
* ENV rises with signal; the chain VTOP -> a1 -> V1 -> a2 -> ENV carries the ENV sink's
* current; a scaled replica chain VTOP -> VREF sets ENV's rest to about VREF.
* Headroom: the four stacked junctions need VTOP ~0.98 V at tt but ~1.3 V at ss_cold (0 C, ss,
* VREF 0.24 V), more than 1.08 V gives, so at ss_cold the top source runs out of Vds and the chain
* carries ~30-40 nA (doc/failures.md: three attempts; the row is pending). Start-up there is still
* quick: the booster below lifts VTOP to the rail and ENV settles within ~2 us.
* Strong signals: a clamp from ENV into VREF (XMCL) compresses the -10 dBm envelope (review R3).
* EN = 0: IB gate to VDDA (every PMOS off), ENV clamped to VSSA, VTOP left to the chains.
* Junction areas: as = ad = W*0.29u, ps = pd = 2*(W+0.29u).
.subckt nunok_detector RFIN ENV IB VDDA VSSA EN

* ---- enable: ENB = not EN (static CMOS, no current when settled)
XMIP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIN ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---- bias: diode PMOS takes the bias block's 25 nA; long L for mirror matching
XMP0 IB IB VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* EN = 0 pulls the mirror gate to VDDA so every PMOS branch is off
XMPOFF IB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* top source: 8 x 25 nA = 200 nA = I_main (175) + I_rep (25)
XMPT VTOP IB VDDA VDDA sg13_lv_pmos w=1u l=2u m=8 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* VTOP holds the chain's top while ENV moves. Its settling time constant is C(VTOP) x
* ~1.3 MOhm (five replica junctions at 125 nA of loop current), so it is kept small
* (0.8 pF, ~1 us); the ~20 fC the coupling caps draw at a mark's start sags it ~20 mV.
XCTOP VTOP VSSA cap_cmim w=23u l=23u
* EN = 0: VTOP is not clamped. Clamped to VSSA, it put the whole supply across the start-up
* follower MBST (gate at VSSA, W/L 4), whose leakage was ~10 nA at ff_hot; floating, VTOP rises
* until the chains carry that leakage, MBST's Vgs goes negative and the leak stops by itself.

* ---- main chain, 175 nA: 7 x the replica's 2u/0.5u unit (same geometry, so the same
* drop at the same density); wide and short for low drop (headroom at 1.08 V)
XCC1 RFIN A1 cap_cmim w=8.2u l=8.2u
XD1 VTOP VTOP A1 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XD2 A1 A1 V1 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* CH1 holds V1, stage two's reference, against the RF that D2's and D3's capacitances couple in:
* 54 fF (was 13.5 fF) raised the -30 dBm step at tt from 115 to 129 mV
XCH1 V1 VSSA cap_cmim w=6u l=6u
XCC2 RFIN A2 cap_cmim w=8.2u l=8.2u
XD3 V1 V1 A2 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XD4 A2 A2 ENV VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ---- replica, 25 nA: same current density (W/5), ends on the VREF diode
XR1 VTOP VTOP R1 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR2 R1 R1 R2 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR3 R2 R2 R3 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR4 R3 R3 VREF VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR VREF VREF VSSA VSSA sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ENV sink: 6 x the VREF diode = 150 nA (the threshold draws a further 25 nA from ENV);
* ENV's fall is this current slewing ENV, Cc2, V1 and Cc1's share of charge (~0.3 pF)
XMS ENV VREF VSSA VSSA sg13_lv_nmos w=1u l=4u m=6 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* ---- start-up boost: after EN rises the chain's caps (CTOP, Cc1, Cc2, ~1 pC) would take
* ~7 us on 150 nA. A comparator on the replica's current runs a PMOS booster: MPJ sources 25 nA
* into BG, MNB (2 x the VREF diode) sinks twice the replica's current, so BG is high, H low and
* the booster on until the replica carries 12.5 nA (VTOP ~0.1 V short of its rest); then BG
* falls and the booster is off (at rest MNB sinks 50 nA against 25: BG ~20 mV). The earlier EN-kicked
* NMOS follower could lift VTOP only to ~0.6 V at ss_cold (its gate is at most VDDA).
* Static cost: MPJ's 25 nA. At ss_cold, where the chain cannot reach its current, the
* booster stays on and VTOP sits at the rail.
XMPJ BG IB VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNB BG VREF VSSA VSSA sg13_lv_nmos w=1u l=4u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* BG -> H inverter: L = 1u keeps its crowbar current small while BG crosses
XBIP H BG VDDA VDDA sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XBIN H BG VSSA VSSA sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* booster: W/L 1, a few microamps into CTOP at start-up, so VTOP rises at ~2-3 V/us
XMPBST VTOP H VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* EN = 0 holds BG at VSSA, so H is high and the booster off in power-down
XMBC BG ENB VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* ENV clamp (review R3): a diode from ENV into the VREF diode. At rest ENV = VREF, so it is off;
* a strong mark lifts ENV one replica junction above rest and its current raises VREF, which the
* six-unit sink multiplies: a -10 dBm mark at tt peaks at 0.68 V, not 1.0 V, and falls to
* mid-step in 138 ns, not 314 ns. W/L 0.5/1 (1/8 of a replica unit) keeps the -30 dBm step:
* 123 mV at tt against 129 without it, 66 mV at ff_hot (96), where the junctions are lowest.
XMCL ENV ENV VREF VSSA sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* EN = 0 clamps ENV to VSSA
XMCE ENV ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---- limiter at RFIN: antiparallel wide short NMOS diodes, ~0.5 mA at 0.4 V
XML1 RFIN RFIN VSSA VSSA sg13_lv_nmos w=40u l=0.13u as=11.6p ad=11.6p ps=80.6u pd=80.6u
XML2 VSSA VSSA RFIN VSSA sg13_lv_nmos w=40u l=0.13u as=11.6p ad=11.6p ps=80.6u pd=80.6u
* ---- input tuning C: brings RFIN to ~0.8 pF so the board's L gives loaded Q ~7 (the 0.27 pF
* of ESD, pad and detector alone would give Q ~14, too sharp for +10 % C); Q 7 rather than 6
* because the node at +10 % C is still larger (7 x 0.75 against 6 x 0.79 EMF)
XCTUNE RFIN VSSA cap_cmim w=18u l=18u
.ends nunok_detector
