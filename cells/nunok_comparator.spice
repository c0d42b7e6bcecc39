* nunok_comparator: continuous-time comparator with built-in hysteresis, rail-to-rail output.
* First stage: PMOS pair with split tails joined by R_D (rhigh) and C_D (cap_cmim): degenerated
* at DC (gain / ~3), full gm above 1/(2 pi R_D C_D) ~ 0.4 MHz, so the stage leads the preamp's
* output pole and the delay depends less on overdrive. Loads: NMOS diodes with cross devices at
* 0.9x (gain without latching). Second stage: the two diode currents copied and compared at X.
* OUT = X AND EN. Hysteresis: I_H ~1.7 nA steered into the winning side's load.
* EN = 0: IB to VDDA, the copies cut from VSSA, Y high, X low (OUT stays low while the bias starts).
* Current at tt (25 nA IB): 179 nA with OUT low, 249 nA with OUT high.
* The design's failures (latch, delay, power-down leakage, timestep stops) are in doc/failures.md.
* Junction areas: as=ad=W*0.29u, ps=pd=2*(W+0.29u) (W the total width).
.subckt nunok_comparator INP INN OUT IB EN VDDA VSSA
* bias input: diode PMOS, 1x unit (2u/2u, 25 nA) of the PMOS ratios
XMPB IB IB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* power-down: EN = 0 pulls the bias line to VDDA, every PMOS source off
XMPEN IB EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* split tails: 3 fingers of the unit each (75 nA a side); split so that R_D and C_D sit
* between the pair's sources (the tails' mismatch gives ~0.3 mV at the preamp input)
XMPT1 S1 IB VDDA VDDA sg13_lv_pmos w=6u l=2u ng=3 as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMPT2 S2 IB VDDA VDDA sg13_lv_pmos w=6u l=2u ng=3 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* R_D: rhigh ~1.8 MOhm (600u x 0.5u): DC degeneration gm R_D/2 ~ 2. More R (900-1200u) was
* faster but raised the offset sigma to 2.9 mV (see doc/failures.md); 600u is the compromise
XRD S1 S2 VSSA rhigh w=0.5u l=600u b=0
* C_D: 216 fF, zero at R_D C_D ~ 380 ns, pole ~130 ns: the gain step sits below the preamp's pole
XCD S1 S2 cap_cmim w=12u l=12u
* input pair: 0.5 um2 each (3.1 mV Vt sigma each, ~0.7 mV diff at the preamp input, gain ~6.5);
* small gates keep the preamp's output pole up (2u wide cost 3-5 ns at ss_hot)
XMP1 A INP S1 S1 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP2 B INN S2 S2 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* load diodes: 1u/1u, 1 um2 (3.9 mV Vt sigma, the largest offset term after the x3 of R_D);
* L=1u also lifts A and B (a higher Vds for the cross devices); 1u/0.5u was faster, 2.6 mV sigma
XMN1 A A VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 B B VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* cross-coupled devices at 0.9x the diode: differential gain ~1/(1-0.9) without latching;
* at 1.1-1.15x the latch's hysteresis varied 0-1.6 mV over corners and up to 7 mV over samples
XMN3 A B VSSA VSSA sg13_lv_nmos w=0.9u l=1u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMN4 B A VSSA VSSA sg13_lv_nmos w=0.9u l=1u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
* second stage: MN5 copies B's diode at 0.4x (the only static branch, OUT high), the mirror
* doubles it at X (MP6 = 2 fingers of MP5); MN6 copies A's at 2 x 0.4x (fingers: equal
* per-finger widths keep the ratio at every corner; 0.8u single was -0.5 mV off at ff_hot)
XMN5 Y B S5 VSSA sg13_lv_nmos w=0.4u l=1u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMN6 X A S6 VSSA sg13_lv_nmos w=0.8u l=1u ng=2 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* PMOS mirror: small (0.3u/0.3u) so Y is fast; its offset is divided by the first stage's gain
XMP5 Y Y VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP6 X Y VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u ng=2 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* hysteresis: I_H ~1/15 of the unit (long, narrow PMOS: 1.7 nA tt, 2.3 nA ff_hot), steered by
* X and Z into the load of the side that won: +-0.25 mV (tt) to +-0.4 mV (ff_hot), preamp input
XMPH H IB VDDA VDDA sg13_lv_pmos w=0.3u l=6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPHA A X H VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPHB B Z H VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* C_H: NMOS gate (9 um2, 80-100 fF at H's 0.3-0.5 V) holds H while X and Z cross (both switches
* off for a moment); without it H, a nA-fed node, stopped ~1 in 60 ff_hot transients with
* 'timestep too small'. A MOS gate, not cap_cmim: the kit's cap_cmim puts a 55 mOhm series
* resistor before its plate, a femtosecond node, and with two of them ~1 run in 120 still stopped
XMCH VSSA H VSSA VSSA sg13_lv_nmos w=3u l=3u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* output logic: Z = NAND(X, EN), OUT = NOT Z; X's gates at minimum width (0.15u): X is the
* slowest node, and 0.5u gates cost 10 ns at ss_hot
XMNA Z X ZN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNB ZN EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPA Z X VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPC Z EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* ENB = NOT EN, minimum size (no static current; ~0.3 nA leakage at ff_hot with EN low)
XMPI ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNI ENB EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* power-down cuts: MN7/MN8 under MN5/MN6 (1:2 as they are, so their few-mV drops match):
* off, they stop the second stage's leakage (the copies' Vgs ~0 still leaked ~4 nA each at ff_hot)
XMN7 S5 EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN8 S6 EN VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=2 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* MPY: Y to VDDA with EN low (MP5/MP6 off); MNX: X low with EN low, so OUT stays low after EN
* rises until the first stage runs (it floated to ~0.8 V and OUT rose for up to 4 us at ss_cold)
XMPY Y EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNX X ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNO OUT Z VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* output PMOS: L=0.5u, off while OUT is low (power-down too): at L=0.13u it leaked 2.5 nA at ff_hot;
* it still drives the one logic input in a few ns
XMPO OUT Z VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* wire loads: OUT routes to the logic; IB comes from the bias block
CwOUT OUT VSSA 3f
CwIB IB VSSA 2f
.ends nunok_comparator
