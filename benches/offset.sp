* offset: preamp + comparator input offset and hysteresis at the preamp input
* Preamp and comparator with their real loads (the comparator's OUT drives one kit buffer), both
* fed by the bias block nunok_bias (IB_PRE, IB_CMP, with the core's 10 fF bias-line wires); its
* unused outputs loaded as their blocks load them: IB_DET by the detector's diode PMOS (1u/2u),
* IB_THR as the threshold's direct sink, from the 0.2 V reference through 0.9 MOhm (ENV's source
* resistance + R_s). EN rises at 0.1 us; the bias starts within ~4 us (ss_cold).
* INN is held at 0.2 V through 6 MOhm with 0.6 pF to ground (the threshold's R_f/C_f); INP = 0.2 V
* plus a differential ramp through 400 kOhm: -10 mV held to 10 us, then -10 -> +10 -> -10 mV at
* 1 mV/us. The trips are read on the pins (v(INP) - v(INN)), so the kick that the preamp's start
* gives INN (~-20 mV, recovering with R_f C_f) only bends the ramp. The up trip is searched
* during the up ramp, the down trip during the down ramp (OUT is low from EN's rise: the
* comparator holds X low in power-down).
* Speed, one run: ~1.8 s with the preamp's schematic, ~3.6 s with its extracted netlist (the old
* deck: 0.1 mV/us over +-20 mV, ideal 25 nA sinks, 20 ns steps: 6.7 s and 18.6 s). Check against
* a slow ramp (this deck at 0.1 mV/us over +-20 mV, 20 ns steps; same cells and seeds, extracted
* preamp): vos_mv differs by at most 0.06 mV, fast/slow in mV: tt seeds 1-4: -0.265/-0.229,
* 1.836/1.897, 2.332/2.353, -1.087/-1.042; ff_hot seeds 1-4: -0.550/-0.511, 1.197/1.257,
* 2.651/2.711, -1.053/-1.002.
* hyst_mv differs from the slow ramp's by up to 0.3 mV (ff_hot): the comparator's hysteresis
* current follows OUT slowly and its first stage leads a ramp (high-pass degeneration); both
* are symmetric and cancel in vos_mv.
* Prints vos_mv (mid-point of the up and down trips) and hyst_mv (up minus down, full width),
* both as the difference v(INP) - v(INN) at the preamp's pins, in mV.
.include ../cells/nunok_bias.spice
.include ../cells/nunok_preamp.spice
.include ../cells/nunok_comparator.spice

.param vref=0.2 va=0.01 tw=20u th=10u
VDA VDDA 0 {vdd}
* EN: a 5 ns edge from a source (EN is static while the trips are measured). Through 1 kOhm and
* 20 fF (the afe's EN wire) the node rang under trapezoidal integration, and about 1 run in 120
* stopped with 'timestep too small' (trouble with node "en")
VEN EN 0 PWL(0 0 0.1u 0 0.105u {vdd})
VR REF 0 {vref}
RF REF INN 6meg
CF INN 0 0.6p
VS SRC REF PWL(0 {-va} {th} {-va} {th+tw} {va} {th+2*tw} {-va})
RS SRC INP 400k
XBIAS VDDA 0 EN IBD IBT IBP IBC nunok_bias
* bias lines across the core (as in nunok_afe)
CWP IBP 0 10f
CWC IBC 0 10f
* IB_DET: the detector's input diode PMOS; IB_THR: the threshold's sink at SIG
XLD IBD IBD VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
RLT IBT REF 900k
XPRE INP INN OUTP OUTN IBP VDDA 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDA 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB OUTB OUT VDDA 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(out) v(vdda)
tran 50n 50u 0 50n
let vdif = v(inp)-v(inn)
let vh = 0.5*v(vdda)[0]
meas tran tup find vdif when v(out)=vh rise=1 from=10u to=30u
meas tran tdn find vdif when v(out)=vh fall=1 from=30u
let vos_mv = (tup+tdn)/2*1000
let hyst_mv = (tup-tdn)*1000
print vos_mv hyst_mv
.endc
.end
