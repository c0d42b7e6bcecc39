* offset: preamp + comparator input offset and hysteresis at the preamp input, at ENV's rest level
* The core at rest (cells/nunok_afe.spice's blocks, no carrier): nunok_bias feeds every block;
* nunok_detector's ENV at rest (RFIN on the board with no carrier) sets the common mode, so the ramp
* rides on the corner's true level (here 175, 130 and 116 mV at tt, ss_cold and ff_hot);
* nunok_threshold's THR (R_f, C_f, SETTLE's switch) drives the preamp's INN as in the core;
* the comparator's OUT drives one kit buffer. The run starts from the operating point with EN high
* (through 1 kOhm) and SETTLE low (from a kit buffer), the core listening at rest: THR sits at ENV's
* rest, as SETTLE leaves it. Started instead by EN's edge at 0.1 us with SETTLE at the logic's
* timing and the ramp from 10 us, the same cells gave vos_mv -0.418, -0.290 and -0.720 mV at tt,
* ss_cold and ff_hot against -0.416, -0.289 and -0.722 mV from the operating point, in 1373 time
* points against 861 (the start and SETTLE's edge took 370).
* INP = ENV plus a differential ramp through 400 kOhm (about R_s): -20 mV held to 2 us, then
* -20 -> +20 -> -20 mV at 2 mV/us. The threshold's SIG is left to its IB_THR sink (it would feed
* INP in the core). The trips are read on the pins (v(INP) - v(INN)), so a slow drift of THR only
* bends the ramp. The up trip is searched during the up ramp, the down trip during the down ramp
* (OUT is low at the start, below the trip). THR sits below ENV by R_f times the current that leaks
* from THR (5.2 mV at ff_hot, sample 23), which shifts the ramp's span on the pins by as much: with
* a +-10 mV ramp three ff_hot samples of the CI run of bde0f11 started above their trip (about
* -5.4 mV) and gave no value.
* The ramp's rate: the 1 mV/us ramp against 0.1 mV/us, checked on the former deck (ideal 25 nA
* sinks, a 0.2 V reference; same cells and seeds, extracted preamp): vos_mv differed by at most
* 0.06 mV (tt and ff_hot, seeds 1-4); 2 mV/us against 1 mV/us (both +-20 mV, ff_hot samples 5, 23,
* 37 and 40 of that CI run, rerun by hand): at most 0.05 mV.
* hyst_mv differs from a slow ramp's by up to 0.3 mV (ff_hot): the comparator's hysteresis
* current follows OUT slowly and its first stage leads a ramp (high-pass degeneration); both
* are symmetric and cancel in vos_mv.
* Prints vos_mv (mid-point of the up and down trips) and hyst_mv (up minus down, full width),
* both as the difference v(INP) - v(INN) at the preamp's pins, in mV; vcm_mv (ENV's mean over
* 1-2 us, the common mode the ramp rides on).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_bias.spice
.include ../cells/nunok_detector.spice
.include ../cells/nunok_threshold.spice
.include ../cells/nunok_preamp.spice
.include ../cells/nunok_comparator.spice
.include include/board.spice

.param va=0.02 tw=20u th=2u
VDA VDDA 0 {vdd}
Vddd vddd 0 {vddd}
* EN high through 1 kOhm; SETTLE low from a kit buffer (ports X A VDD VSS)
VENS ENS 0 {vddd}
REN ENS EN 1k
XBS settle 0 vddd 0 sg13g2_buf_1
* the board at RFIN, no carrier
Vemf emf 0 0
Xboard emf RFIN VDDA 0 nunok_board
XBIAS VDDA 0 EN IBD IBT IBP IBC nunok_bias
XDET RFIN ENV IBD VDDA 0 EN settle nunok_detector
XTHR ENV SIG INN IBT settle EN VDDA 0 nunok_threshold
* the ramp on ENV's level
VS SRC ENV PWL(0 {-va} {th} {-va} {th+tw} {va} {th+2*tw} {-va})
RS SRC INP 400k
XPRE INP INN OUTP OUTN IBP VDDA 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDA 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB OUTB OUT vddd 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(out) v(vdda) v(env)
tran 50n 42u 0 50n
let vdif = v(inp)-v(inn)
let vh = 0.5*v(vdda)[0]
meas tran tup find vdif when v(out)=vh rise=1 from=2u to=22u
meas tran tdn find vdif when v(out)=vh fall=1 from=22u
meas tran vcm avg v(env) from=1u to=2u
let vos_mv = (tup+tdn)/2*1000
let hyst_mv = (tup-tdn)*1000
let vcm_mv = vcm*1000
print vos_mv hyst_mv vcm_mv
.endc
.end
