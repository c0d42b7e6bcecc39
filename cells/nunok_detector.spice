* nunok_detector: two-stage subthreshold NMOS rectifier-doubler for the 433.92 MHz OOK
* wake-up receiver. RFIN's DC is 0 V through the board's series inductor.
* ENV rises with signal; the chain VTOP -> A1 -> V1 -> A2 -> ENV carries the ENV sink's
* current; a 1/7 replica chain VTOP -> R1 -> R2 -> R3 -> VREF sets ENV's rest to VREF.
* Headroom (the plan's "Detector headroom"): each junction's gate is held V_C above its drain,
* V_C being the Vgs of a keep replica (a diode from the gate to the junction's drain, switched out
* with EN low) at about 1/20 to 1/25 of the junction's current density, so each junction drops
* about U_t ln(rho), 87-96 mV at ss_cold, whatever its threshold and body effect. G1 (D1 and R1 both
* drain into VTOP) is shared by the two chains, so its noise moves both alike. G2-G4 (main) and
* H2-H4 (replica chain) each sit on a 0.5 pF MIM from the junction's drain, kept by a ~2 nA replica.
* SETTLE: while it is high after EN rises, the replica chain's nodes are tied to the main chain's
* and each level's two V_C nodes (G and H) are driven by one NMOS follower from a copy stack of
* its level (a copy at ~9x the keep's density under a level diode, the follower at ~9x the level diode's density, so the
* two ln shifts cancel) against a sink; neither puts current into the chains. The copy stacks run
* all the time, so SETTLE's fall moves no chain current: their current into A1, V1 and A2 and the
* keeps' into R1, R2 and R3 load the two chains near their 7:1 ratio.
* Strong signals: a clamp from ENV to VSSA (XMCL, XMCM) compresses the -10 dBm envelope (review R3).
* EN = 0: IB gate to VDDA (every PMOS off), ENV clamped to VSSA, VTOP and G1 left to float, the
* keep replicas switched out so that the MIMs keep V_C through short power-downs, the followers'
* drains cut from VDDA (XYE), since SETTLE stays high while EN is low.
* Figures: benches/blocks/detector.sp (schematic) at ss_cold, tt, ss_hot and ff_hot.
* Junction areas: as = ad = W*0.29u, ps = pd = 2*(W+0.29u).
.subckt nunok_detector RFIN ENV IB VDDA VSSA EN SETTLE

* enable: ENB = not EN (static CMOS, no current when settled)
XMIP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMIN ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* SETTLE -> SB: SB high while listening. Small devices: with EN low SETTLE is high, so XSIN's
* gate sits at VDDD and leaks by its area (0.075 um2)
XSIP SB SETTLE VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XSIN SB SETTLE VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* bias: diode PMOS takes the bias block's 25 nA; long L for mirror matching
XMP0 IB IB VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* EN's rise kicks the IB line down through XCK (ENB falls): the line carries ~35 um2 of PMOS
* gate, which the bias's 25 nA alone took ~4 us to pull down at ss_cold; with the kick the chain
* is up ~0.5 us after EN. 12u square (~0.2 pF), was 8u: the drawn line adds ~45 fF of wiring
* (36 fF to VDDA), which took the kick's share down, and at ss_cold the drawn cell's level 2 was
* still 21 % low when SETTLE fell (the startup bench's A copy, capacitance to the supplies only);
* 10u: -4.0 %, 12u: -2.6 % there (tt and ff_hot unchanged)
XCK IB ENB cap_cmim w=12u l=12u
* EN = 0 pulls the mirror gate to VDDA so every PMOS branch is off
XMPOFF IB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* top source: 7 x 25 nA = 175 nA; G1's replica adds its 25 nA into VTOP, so VTOP takes 200 nA
XMPT VTOP IB VDDA VDDA sg13_lv_pmos w=1u l=2u m=7 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* VTOP holds the chain's top while ENV moves; the ~20 fC the coupling caps draw at a mark's
* start sags it ~20 mV. 28u square (~1.2 pF; the first cut's 23u): the clamp (XMCL) costs the -30 dBm
* step ~1.4 mV at ss_hot, where the step sits at its 80 mV floor, and 28u gives it back (79.3 at 23u,
* 80.6 at 28u, 81.5 at 32.5u: the frame bench, extracted cells). A larger XCTOP slows the chain's
* start at ss_cold: every V_C within 5 % 4.2, 8.5 and 13.7 us after EN (the startup bench)
XCTOP VTOP VSSA cap_cmim w=28u l=28u

* main chain: 7 x the replica chain's 2u/0.5u unit (same geometry, so the same drop at the
* same density); gates held V_C above the drains
* XCC1, XCC2: 16.4u x 8.2u (~0.2 pF, twice the first cut's 8.2u square): A1 and A2 carry ~50-60 fF of
* junction, gate and wiring each, and the step goes about as the square of the carrier they pass; on the
* drawn cell the -30 dBm step rose from 80.0 / 62.8 / 61.7 to 105.1 / 83.4 / 83.0 mV at tt / ss_cold /
* ff_hot (extracted, merged; signoff/nunok_detector.toml's block bench, XCTUNE retuned below); the
* 86-MOS cell as drawn now reads 110.8 / 86.7 / 96.5 mV there (the CI run of dd380af)
XCC1 RFIN A1 cap_cmim w=16.4u l=8.2u
XD1 VTOP G1 A1 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XD2 A1 G2 V1 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* CH1 holds V1, stage two's reference, against the RF that D2's and D3's capacitances couple in
XCH1 V1 VSSA cap_cmim w=6u l=6u
XCC2 RFIN A2 cap_cmim w=16.4u l=8.2u
XD3 V1 G3 A2 VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XD4 A2 G4 ENV VSSA sg13_lv_nmos w=2u l=0.5u m=7 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* replica chain, 1/7: one unit a junction, each (but R1, which shares G1) on its own V_C node;
* VREF's diode W/L 1: lower than the first cut's 1u/4u by ~25 mV, which gives the level-2 copy
* stack room at ss_cold (ENV 0.21 V there) and keeps ENV's rest near 0.1 V at ff_hot
XR1 VTOP G1 R1 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR2 R1 H2 R2 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR3 R2 H3 R3 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR4 R3 H4 VREF VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR VREF VREF VSSA VSSA sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* ENV sink: 6 x the VREF diode = 150 nA (the threshold draws a further 25 nA from ENV);
* ENV's fall is this current slewing ENV, Cc2, V1 and Cc1's share of charge
XMS ENV VREF VSSA VSSA sg13_lv_nmos w=2u l=2u m=6 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* G1: quiet (both its junctions drain into VTOP): a 23-unit replica at the keep density fed by one
* IB unit (25 nA into VTOP, in place of the top source's eighth unit) keeps it with a time constant
* of ~0.5 us, so it needs no follower; 0.3 pF to VTOP holds it against D1's Cgs to A1
XFG1 G1 IB VDDA VDDA sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCG1 G1 VTOP cap_cmim w=14.1u l=14.1u
* XKS1: NMOS 0.3u/0.13u on EN at K1's source (was a PMOS 1u/0.13u on ENB at its drain): see the keeps below
XKS1 K1 EN VTOP VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK1 G1 G1 K1 VSSA sg13_lv_nmos w=2u l=0.5u m=23 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* start-up booster: an NMOS follower from VDDA into G1 while BG is high (below); G1 pulls VTOP
* up through its replica, and the follower cannot lift G1 past VDDA less its threshold (the first
* cut's PMOS booster on VTOP took VTOP and G1 to the rail, where the chain locked up)
XBG1 VDDA BG G1 VSSA sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* V_C nodes on MIMs: 0.5 pF (18.3 um square) on the main gates, ~10x the gate's other
* capacitance (junction, replica, follower and sink, ~45 fF), and large enough for the noise
* budget (kT/C each: 71 uV rms of all at the preamp input at ss_cold, 73 uV at tt); the
* replica chain's 21 fF more, for the six units of junction gate it lacks, so every node has the
* same C/I. Each keep:
* feed 0.3u/7.2u from the IB line (2.2-3.3 nA over the corners; 0.3u wide like the copy feeds, so
* their ratio holds within 4 %), a 2-unit replica (a diode from the node) and under it, at the
* replica's source, an NMOS switch 0.3u/0.13u on EN (off with EN low, so the MIM keeps V_C; its gate
* at VSSA then; on, Vgs is VDDA less the junction's drain, >= 0.5 V, so it drops ~0.1 mV). It was a
* PMOS 1u/0.13u on ENB at the replica's drain: at ff_hot G4 sits near 0.2 V, that PMOS was barely on,
* its drop put the replica in triode and V_C grew with it; the chain then crept over ~100 us to a
* second state (VTOP 0.17 V, V_C 67-121 mV)
XCG2 G2 A1 cap_cmim w=18.26u l=18.26u
XFG2 G2 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS2 K2 EN A1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK2 G2 G2 K2 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCG3 G3 V1 cap_cmim w=18.26u l=18.26u
XFG3 G3 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS3 K3 EN V1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK3 G3 G3 K3 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCG4 G4 A2 cap_cmim w=18.26u l=18.26u
XFG4 G4 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS4 K4 EN A2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK4 G4 G4 K4 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCH2 H2 R1 cap_cmim w=18.64u l=18.64u
XFH2 H2 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS5 K5 EN R1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK5 H2 H2 K5 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCH3 H3 R2 cap_cmim w=18.64u l=18.64u
XFH3 H3 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS6 K6 EN R2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK6 H3 H3 K6 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCH4 H4 R3 cap_cmim w=18.64u l=18.64u
XFH4 H4 IB VDDA VDDA sg13_lv_pmos w=0.3u l=7.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XKS7 K7 EN R3 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XK7 H4 H4 K7 VSSA sg13_lv_nmos w=2u l=0.5u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* copy stacks, one a level, always on: feed 0.3u/1.2u (~6-12 nA) into U, level diode (4 units of
* 1u/1.5u, was 1u/0.5u: long like the follower, see there) U -> P, copy (1 unit, ~9x the keep's density) P -> the main chain's node, so U is that
* node plus V_C plus ln(9) n U_t plus a level-diode drop; always on, since a copy current that
* stopped with SETTLE moved ENV by ~0.7 mV a nanoamp
XFU2 U2 IB VDDA VDDA sg13_lv_pmos w=0.3u l=1.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2 U2 U2 P2 VSSA sg13_lv_nmos w=1u l=1.5u m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC2 P2 P2 A1 VSSA sg13_lv_nmos w=2u l=0.5u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XFU3 U3 IB VDDA VDDA sg13_lv_pmos w=0.3u l=1.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN3 U3 U3 P3 VSSA sg13_lv_nmos w=1u l=1.5u m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC3 P3 P3 V1 VSSA sg13_lv_nmos w=2u l=0.5u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XFU4 U4 IB VDDA VDDA sg13_lv_pmos w=0.3u l=1.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN4 U4 U4 P4 VSSA sg13_lv_nmos w=1u l=1.5u m=4 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC4 P4 P4 A2 VSSA sg13_lv_nmos w=2u l=0.5u m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* followers (SETTLE): one a level, 2 units of 1u/1.5u (was 1u/0.5u) at ~9x the level diode's
* density (the sink's 4.5 x IB's 0.3u/0.6u copy), so its source SG lands near the drain node plus
* V_C. L 1.5u for the follower and the level diode: the follower's Vds (VDDA - G, up to 1 V at
* ff_hot) is far above the diode's, and at L 0.5u that lowered its threshold (DIBL) by ~15 mV at tt
* and ~35 mV at ff_hot, so the nodes landed 5-10 % (tt) and 20-34 % (ff_hot) above the keeps' V_C;
* at 1.5u they land within -1..+5 % at every corner (1u: +14 % at ff_hot; 2u: -14 % at ff_hot and a
* slower start at ss_cold). The level's sink (9 x 0.3u/4u, in series with an NMOS switch on SETTLE:
* alone, with its gate at VSSA, it leaked 11.8 nA at ff_hot) sits on SG, and SG reaches the level's
* G and H nodes (same V_C: R1-R3 are tied to A1, V1, A2 while SETTLE is high) through a transmission
* gate each, on while SETTLE is high, so the gates carry no current and drop nothing (off, SG
* floats and nothing leaks into the nodes: a PMOS drain switch leaked ~nA through the follower at
* ff_hot and an NMOS-only switch could not pass the level-2 current at ss_cold). One follower and
* sink a level replaced one a node (9 MOS fewer: XYH2-4, XZH2-4, XQH2-4)
XYG2 YD U2 SG2 VSSA sg13_lv_nmos w=1u l=1.5u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWG2 SG2 SETTLE G2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVG2 SG2 SB G2 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZG2 SG2 NS ZG2 VSSA sg13_lv_nmos w=0.3u l=4u m=9 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQG2 ZG2 SETTLE VSSA VSSA sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWH2 SG2 SETTLE H2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVH2 SG2 SB H2 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XYG3 YD U3 SG3 VSSA sg13_lv_nmos w=1u l=1.5u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWG3 SG3 SETTLE G3 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVG3 SG3 SB G3 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZG3 SG3 NS ZG3 VSSA sg13_lv_nmos w=0.3u l=4u m=9 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQG3 ZG3 SETTLE VSSA VSSA sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWH3 SG3 SETTLE H3 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVH3 SG3 SB H3 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XYG4 YD U4 SG4 VSSA sg13_lv_nmos w=1u l=1.5u m=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWG4 SG4 SETTLE G4 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVG4 SG4 SB G4 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XZG4 SG4 NS ZG4 VSSA sg13_lv_nmos w=0.3u l=4u m=9 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQG4 ZG4 SETTLE VSSA VSSA sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XWH4 SG4 SETTLE H4 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XVH4 SG4 SB H4 VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* the followers' drains (YD) from VDDA through one PMOS on ENB: with EN low SETTLE is high, and the
* follower, its transmission gate and its sink made a path from VDDA to VSSA; each follower leaked
* ~4 nA at ff_hot (its gate U and the sinks' line NS at VSSA, but Vgs = 0 at 70 C and a Vds of
* 1.3 V is not off). With the switch off, the followers see only its leakage. A switch at the sinks'
* foot instead (the first cut of this fix) left SG, G and H with no DC path with EN low, and the
* operating point failed to converge. 2u/0.13u: carries the three followers' ~0.35 uA (tt) while
* SETTLE is high with a few mV drop
XYE YD ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* while SETTLE is high the replica chain's nodes are tied to the main chain's (they sit at the
* same voltages at rest), so one copy stack a level serves both chains' gates
XTR1 R1 SETTLE A1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XTR2 R2 SETTLE V1 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XTR3 R3 SETTLE A2 VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* the sinks' line: a 0.3u/0.6u copy of IB (through a switch on while SETTLE is high) into a
* 2-unit 0.3u/4u diode, each sink 9 units; SB high pulls the line to VSSA
XNSF NSA IB VDDA VDDA sg13_lv_pmos w=0.3u l=0.6u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNSS NS SB NSA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XNSD NS NS VSSA VSSA sg13_lv_nmos w=0.3u l=4u m=2 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XNSO NS SB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* start-up boost: a comparator on the replica's current drives XBG1: MPJ sources 25 nA into BG,
* MNB (2 x the VREF diode) sinks twice the replica's current, so BG is high until the replica
* carries 12.5 nA. MPJ runs only while SETTLE is high (XMPJS), after which MNB holds BG at VSSA
* (saves its 25 nA while listening).
XMPJS BGA SB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPJ BG IB BGA VDDA sg13_lv_pmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNB BG VREF VSSA VSSA sg13_lv_nmos w=2u l=2u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* EN = 0 holds BG at VSSA, so the booster is off in power-down
XMBC BG ENB VSSA VSSA sg13_lv_nmos w=0.15u l=2u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* ENV clamp (review R3): a diode from ENV to VSSA, W/L 1/50 of the VREF diode's, drawn as two
* 0.15u/3.75u NMOS in series with their gates on ENV (one 0.15u/7.5u device). At rest ENV = VREF, so
* it carries 1/50 of the replica's current (~0.5 nA); a lift dV of ENV multiplies that by
* exp(dV / n U_t), whichever the corner, because VREF carries the threshold. A -30 dBm mark
* (80-115 mV) draws a few nA of the 150 nA sink; a -10 dBm mark, where the top source can't follow
* and VTOP collapses, is held lower and falls sooner: at ss_cold the first 1-mark's CMP is ~110 ns
* shorter and the low after it 265 ns against 109 (the frame bench, extracted cells). 1/25 gained
* 23 ns more there for 4 mV of the tt step; 1/100 two thirds of the gain. The first cut's two
* diodes from ENV into VREF conducted by the corner's threshold: strong at ff_hot, off at ss_cold
XMCL ENV ENV CL VSSA sg13_lv_nmos w=0.15u l=3.75u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMCM CL ENV VSSA VSSA sg13_lv_nmos w=0.15u l=3.75u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* EN = 0 clamps ENV to VSSA
XMCE ENV ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* limiter at RFIN: antiparallel wide short NMOS diodes, ~0.5 mA at 0.4 V
XML1 RFIN RFIN VSSA VSSA sg13_lv_nmos w=40u l=0.13u as=11.6p ad=11.6p ps=80.6u pd=80.6u
XML2 VSSA VSSA RFIN VSSA sg13_lv_nmos w=40u l=0.13u as=11.6p ad=11.6p ps=80.6u pd=80.6u
* input tuning C: brings RFIN to ~0.8 pF so the board's L gives loaded Q ~7; 17.38 um (17.76 with
* the 8.2u coupling caps) so that the drawn detector's RFIN capacitance at tt stays 626 fF (an AC
* run at 433.92 MHz on the merged extraction, EN high, SETTLE low), on which the board's L is centred
XCTUNE RFIN VSSA cap_cmim w=17.38u l=17.38u
.ends nunok_detector
