* nunok_preamp: PMOS-input differential preamp, partial-diode loads, differential output.
* Each load is an NMOS diode carrying ~1/8 of its side's current beside a matched NMOS
* sink for the rest, so the gain is about gm_pair / (gm_diode + gds) = 6x (a plain diode load would
* give ~0 dB in weak inversion, design review R6). No feedback.
* OUTP rises with INP: OUTP is the drain of the INN-side input device.
* Bias: IB sinks 25 nA (bias block); PMOS diode MPB mirrors it.
*   tail 300 nA (12x), sink reference 25 nA (1x), total ~350 nA at tt (budget 400 nA).
* Every ratio uses fingers of one unit size: PSP's narrow- and short-channel effects make
* a single wide or long device carry far from its W/L share.
* Junction areas: as=ad=W*0.29u, ps=pd=2*(W+0.29u).
.subckt nunok_preamp INP INN OUTP OUTN IB VDDA VSSA
* bias input: diode PMOS, the 1x unit of every PMOS ratio (L=2u keeps the mirrors ratio-true)
XMPB IB IB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* tail: 12 fingers of the 2u unit = 300 nA (fingers: a wide single PSP finger does not
* scale with W); its mismatch only scales the gain
XMPT TAIL IB VDDA VDDA sg13_lv_pmos w=24u l=2u ng=12 as=6.96p ad=6.96p ps=48.58u pd=48.58u
* input pair: W*L = 20 um2 each (PMOS Vt sigma 2.2 mV/um -> 0.49 mV each, 0.7 mV diff);
* W/L = 3.2 keeps Vsg ~0.35 V so the drains (~0.18 V) stay saturated at INP = INN = 0 V;
* n-well tied to the common source (no body effect over the 0-0.45 V input range)
XMP1 OUTN INP TAIL TAIL sg13_lv_pmos w=8u l=2.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMP2 OUTP INN TAIL TAIL sg13_lv_pmos w=8u l=2.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* sink reference: 1x PMOS copy (25 nA) into an NMOS diode of 4 fingers 0.5u/8u (6.25 nA each);
* the sinks are fingers of the same 0.5u/8u unit so the ratio holds (PSP's W and L effects)
XMPR NREF IB VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMNR NREF NREF VSSA VSSA sg13_lv_nmos w=2u l=8u ng=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* sinks: 21 fingers = 131 nA = 7/8 of a side's 150 nA, leaving ~19 nA to the diode (the
* sinks' own gds, ~I/1.5 V here, eats gain, so the diode share is 1/8 for >= 14 dB);
* W*L = 84 um2 each: NMOS Vt sigma 3.9 mV/um -> 0.43 mV, ~0.55 mV diff at the input
XMN3 OUTN NREF VSSA VSSA sg13_lv_nmos w=10.5u l=8u ng=21 as=3.045p ad=3.045p ps=21.58u pd=21.58u
XMN4 OUTP NREF VSSA VSSA sg13_lv_nmos w=10.5u l=8u ng=21 as=3.045p ad=3.045p ps=21.58u pd=21.58u
* diodes: the remaining ~19 nA each; W/L 1/8 (long, narrow) lifts the output common mode
* to ~0.18 V at tt, ~0.09 V at ff_hot (sinks' Vds), ~0.25 V at ss_cold (pair's Vsd at 0 V
* input); 2 um2 of gate keeps the output pole near 3 MHz; offset share ~0.55 mV at the input
XMN1 OUTN OUTN VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN2 OUTP OUTP VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends nunok_preamp
