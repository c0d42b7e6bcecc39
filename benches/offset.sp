* offset: preamp + comparator input offset and hysteresis at the preamp input, at ENV's rest level
* The core at rest (cells/nunok_afe.spice's blocks, no carrier): nunok_bias feeds every block;
* nunok_detector's ENV at rest (RFIN on the board with no carrier) sets the common mode, so the ramp
* rides on the corner's true level (here 175, 130 and 116 mV at tt, ss_cold and ff_hot);
* nunok_threshold's THR (R_f, C_f, SETTLE's switch) drives the preamp's INN as in the core;
* the comparator's OUT drives one kit buffer. The run starts with EN low and the core clamped; EN
* rises at 0.1 us (through 1 kOhm, 5 ns edge) and SETTLE falls at the logic's timing (a kit buffer,
* benches/include/settle_drive.spice), so the core comes up as it does on the chip and the comparator's
* latch starts from a defined state: no figure rests on ngspice finding the listening operating
* point, whose transient fallback can leave ENV and THR off their rest and OUT high through the up
* ramp (doc/failures.md). Where that operating point was found, the two starts gave vos_mv within
* 0.13 mV of each other (159 mismatch samples, a threshold cell tried in its place; -0.416 / -0.418,
* -0.289 / -0.290 and -0.722 / -0.720 mV at tt, ss_cold and ff_hot on an earlier cell, no mismatch).
* INP = ENV plus a differential ramp through 400 kOhm (about R_s): -20 mV held to 10 us, then
* -20 -> +20 -> -20 mV at 2 mV/us. The threshold's SIG is left to its IB_THR sink (it would feed
* INP in the core). The trips are read on the pins (v(INP) - v(INN)), so a slow drift of THR only
* bends the ramp. The up trip is searched during the up ramp, the down trip during the down ramp
* (OUT is low at the start, below the trip). Any offset of THR from ENV shifts the ramp's span on
* the pins by as much: the +-20 mV span leaves room for the largest offsets and such a shift (with
* +-10 mV, three ff_hot samples of the CI run of bde0f11 started above their trip and gave no value).
* The ramp's rate: the 1 mV/us ramp against 0.1 mV/us, checked on the former deck (ideal 25 nA
* sinks, a 0.2 V reference; same cells and seeds, extracted preamp): vos_mv differed by at most
* 0.06 mV (tt and ff_hot, seeds 1-4); 2 mV/us against 1 mV/us (both +-20 mV, ff_hot samples 5, 23,
* 37 and 40 of that CI run, rerun by hand): at most 0.05 mV.
* hyst_mv differs from a slow ramp's by up to 0.3 mV (ff_hot): the comparator's hysteresis
* current follows OUT slowly and its first stage leads a ramp (high-pass degeneration); both
* are symmetric and cancel in vos_mv.
* Prints vos_mv (mid-point of the up and down trips) and hyst_mv (up minus down, full width),
* both as the difference v(INP) - v(INN) at the preamp's pins, in mV; vcm_mv (ENV's mean over
* 9-10 us, the common mode the ramp rides on).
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

.param va=0.02 tw=20u th=10u
VDA VDDA 0 {vdd}
Vddd vddd 0 {vddd}
* EN rises at ten through 1 kOhm; SETTLE from a kit buffer at the logic's timing
.param ten=0.1u tenoff=1
VENS ENS 0 pwl(0 0 {ten} 0 {ten + 5n} {vddd})
REN ENS EN 1k
.include include/settle_drive.spice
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
tran 50n 50u 0 50n
let vdif = v(inp)-v(inn)
let vh = 0.5*v(vdda)[0]
meas tran tup find vdif when v(out)=vh rise=1 from=10u to=30u
meas tran tdn find vdif when v(out)=vh fall=1 from=30u
meas tran vcm avg v(env) from=9u to=10u
let vos_mv = (tup+tdn)/2*1000
let hyst_mv = (tup-tdn)*1000
let vcm_mv = vcm*1000
print vos_mv hyst_mv vcm_mv
.endc
.end
