* nunok_bias: subthreshold beta multiplier, I = n Vt ln(K) / R_b, four 25 nA NMOS sinks.
* Core: M1 (1 unit, diode) and M2 (K = 8 units, R_b in its source) under a 1:1 PMOS
* mirror M3/M4; I = n Vt ln 8 / R_b ~ 25 nA at 27 C. The current is PTAT over the rhigh
* R_b, so V_fix = I R_s (rhigh) in nunok_threshold cancels the rhigh corner.
* The kit's lv MOS in weak inversion has a low output resistance (Id rises ~1.35x from
* Vds 0.2 to 0.9 V even at L = 4-16u), so both mirrors are cascoded: the cascode gates VC
* (NMOS) and VPC (PMOS) come from diodes stacked in the core's own branches (no extra
* current), which puts every bottom device at the same Vds as its reference.
* IB_DET, IB_PRE, IB_CMP: cascoded sinks (compliance ~0.3 V; the loads sit near 0.85 V).
* IB_THR: plain sink at the reference's Vds (~0.2 V), for SIG at 0.1-0.3 V.
* Core draws 2 x 25 nA from VDDA.
* Start-up: X is preset to VDDA while EN is low (MSP) and is pulled up by the supply
* ramp through CX when EN is already high; X high makes MS1/MSE inject current from
* VPC into VC; once the core runs, MS2 (gate VN) pulls X to VSSA and the injector is
* off (Vgs ~ -0.4 V), so it draws leakage only.
* Power-down: EN low pulls VN and VC to VSSA and VP and VPC to VDDA; ENB made inside.
* Every MOS: as=ad=W*0.29u, ps=pd=2*(W+0.29u).
.subckt nunok_bias VDDA VSSA EN IB_DET IB_THR IB_PRE IB_CMP
* --- core, reference side: VDDA - M3 - MPC3 - VC(MD2 diode) - VN(M1 diode) - VSSA ---
* M1: unit NMOS W/L 1/4: long L for matching, W/L 0.25 keeps Vgs ~0.2 V and leakage low
XM1  VN  VN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* MD2: NMOS diode on M1, makes VC = VN + Vgs for all NMOS cascodes; W/L 1/1
XMD2 VC  VC VN   VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* MPC3: PMOS cascode of M3 (gate VPC), W/L 4/1, well tied to its source (no body effect, headroom at 1.08 V)
XMPC3 VC VPC P3  P3   sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* M3: PMOS mirror W/L 4/4, Vsg ~0.3 V at 25 nA
XM3  P3  VP VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* --- core, K side: VDDA - M4(diode) - MPC4(diode) - MC2 - M2 - R_b - VSSA ---
XM4  VP  VP VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* MPC4: PMOS diode under M4, makes VPC = VP - Vsg, so M3's drain sits at VP like M4's
XMPC4 VPC VPC VP VP   sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* MC2: NMOS cascode of M2, 8 fingers of MD2's unit (1u/1u) so its Vgs is ~nVt ln 8 smaller: M2's drain sits
* ~I R_b above VN and M2 gets the same Vds as M1 (at ff_hot VN is only 0.11 V; with MC2 = MD2
* M2 had 50 mV and fell out of saturation, and I dropped 23 % below n Vt ln K / R_b)
XMC2 VPC VC D2   VSSA sg13_lv_nmos w=8u l=1u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* M2: K = 8 fingers of M1's unit (1u/4u, ln 8 = 2.08): a single 8u finger would not carry 8x
* M1's current density ratio (PSP's narrow-width effects), so the ratio is built of units
XM2  D2  VN NS   VSSA sg13_lv_nmos w=8u l=4u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* R_b: rhigh ~2.1 MOhm, ~54 mV across it at 25 nA (U_t ln 8: M2's source lifts off its body,
* so the body effect cancels n); l sets 25 nA at tt with K = 8 true units; w=0.5u, folded in layout
XRB  NS  NB VSSA rhigh w=0.5u l=748u b=0
* MRB: EN switch under R_b. With EN low the K side (MC2, M2, gates at VSSA, W 8u) still leaked
* ~10 nA at ff_hot from VPC; a third off device in the stack stops it (power-down 51 -> 42 nA at
* ff_hot). On, it is a few kOhm at most against R_b's 2.1 MOhm (IB_DET at tt: 24.97 -> 24.96 nA).
* Its gate sits on EN, so its oxide leakage is drawn from the EN pin, not VDDA.
XMRB NB  EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* --- outputs: one unit each (25 nA); DET, PRE, CMP cascoded by a copy of MD2 ---
XM5  S5  VN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC5 IB_DET VC S5 VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM6  IB_THR VN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM7  S7  VN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC7 IB_PRE VC S7 VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM8  S8  VN VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMC8 IB_CMP VC S8 VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* --- enable inverter (ENB = not EN); no static current; NMOS L=2u: it leaks with EN low ---
XMIP ENB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIN ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* --- power-down clamps: W 0.3u, L 0.5u, strong enough to hold the gates, little leakage ---
XMPDN  VN  ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPDC  VC  ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPDP  VP  EN  VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPDPC VPC EN  VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* --- output pull-ups: EN low lifts IB_DET, IB_PRE and IB_CMP to VDDA, so the receiving blocks' diode
* PMOS sit at Vsg = 0. Without them the off sinks' leakage (1-3 nA at ff_hot) held each diode
* at Vsg ~0.2 V and every block mirrored it up by its ratio (preamp tail 12x, detector 8x):
* 98 nA in power-down at ff_hot. IB_THR gets none: it is a direct sink at SIG, which the
* threshold clamps to VSSA while EN is low. Minimum size: their gates are at VSSA then, and
* a thin-oxide gate in inversion leaks (~0.4 nA/um2 for PMOS, ~4 nA/um2 for NMOS at ff_hot).
XMUD IB_DET EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMUP IB_PRE EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMUC IB_CMP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* --- start-up ---
* CX: 54 fF from VDDA couples X up during a supply ramp with EN high
XCX  VDDA X cap_cmim w=6u l=6u
* MSP: presets X to VDDA while EN is low (no DC path then: VN is clamped, MS2 off)
XMSP X   EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* MS2: senses VN; W/L 2/1 (8 units) pulls X low within ~0.2 us once the core runs;
* MSG (gate EN) in series: with EN low both are off and the stack does not leak X's preset
XMS2 X   VN SG   VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMSG SG  EN VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* MS1 + MSE: injector VPC -> VC, on only while X and EN are high; L=1u limits the kick
XMS1 VPC X  SY   VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSE SY  EN VC   VSSA sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* --- estimated wire loads: the gate lines run across the block ---
CwVN VN VSSA 3f
CwVC VC VSSA 3f
CwVP VP VSSA 2f
.ends nunok_bias
