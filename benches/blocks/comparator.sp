* nunok_comparator block bench: trips, hysteresis, delay at 3 and 30 mV overdrive, current
* Preamp + comparator, OUT loaded by one kit buffer, both fed by nunok_bias (IB_PRE, IB_CMP, through
* ammeters), so the delays are the chip's (the bias's current varies over corners: 16.8 nA at ss_cold,
* 39.9 nA at ff_hot on its own bench). The bias's other outputs are loaded as their blocks load them:
* IB_THR by nunok_threshold (its sink at SIG, fed through R_s from ENV, here the 0.2 V reference;
* SETTLE low), IB_DET by a copy of the detector's input diode (XMP0, PMOS 1u/2u). EN rises at 0.1 us
* (5 ns edge, through 1 kOhm); the bias and the blocks start before the first step at 10 us
* (ib_late_pct checks it). The ramp's up trip is searched from 5 us, past the start's glitch on OUT,
* its down trip on the way down. INN is held at 0.2 V and INP driven, each through 1 kOhm (a stiff INN keeps
* the overdrive exactly as set; the offset bench has the real threshold's R_f/C_f).
* Run 1: a slow ramp (0.4 mV/us) finds the up and down trips (input difference at the preamp's
* pins). At this rate the comparator's hysteresis current has not fully followed OUT, and its
* first stage leads a ramp (high-pass degeneration): hyst_mv reads 0.15-0.35 mV where a DC sweep
* gives 0.4-0.8 mV (new cell).
* Run 2: steps with 5 ns edges, 5 us apart from 10 us: from 10 mV before the up trip to 3 mV past it, from
* 10 mV above the down trip to 3 mV below it, then the same two with 30 mV of overdrive. The
* 10 mV start is where the marks start (SIG - THR ~ -V_fix) and leaves the preamp saturated.
* Maximum step 5 ns: at 20 ns the solver stepped over OUT's edge and the delays read up to 10 ns
* off (checked against 0.5 ns: within 0.4 ns).
* Prints trip_up_mv, trip_dn_mv, hyst_mv; delay_rise_ns, delay_fall_ns, delay_ns (worse) at
* 3 mV; delay30_rise_ns, delay30_fall_ns, delay30_ns (worse) at 30 mV; idd_na (comparator VDDA
* current with its output stage and its IB_CMP, OUT low at rest), idd_high_na (the same, OUT high);
* ib_cmp_na, ib_pre_na (IB_CMP's and IB_PRE's currents, 8.5-10 us of run 2) and ib_late_pct (IB_CMP's
* mean over 8.5-9.5 us against its mean over 43-45 us, less 100 %: the bias has settled before the steps).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice
.include ../../cells/nunok_bias.spice
.include ../../cells/nunok_threshold.spice

.param vref=0.2 tu=0 td=0 ramp=1
* ramp (ramp=1): -20 mV -> +20 mV -> -20 mV, 100 us each way
* steps (ramp=0): tu-10m; 10u: tu+3m; 15u: td+10m; 20u: td-3m; 25u: tu-10m; 30u: tu+30m;
* 35u: td+10m; 40u: td-30m; to 45u
.param a0='ramp ? -0.02 : tu-0.01'
.param a1='ramp ? 0.02 : tu+0.003'
.param a2='ramp ? -0.02 : td+0.01'
.param a3='ramp ? -0.02 : td-0.003'
.param a5='ramp ? -0.02 : tu+0.03'
.param a7='ramp ? -0.02 : td-0.03'
VDP VDDP 0 {vdd}
VDC VDDC 0 {vdd}
VDA VDDA 0 {vdd}
VENS ENS 0 PWL(0 0 0.1u 0 0.105u {vdd})
REN ENS EN 1k
VSET SETTLE 0 0
VR REF 0 {vref}
RF REF INN 1k
VS SRC REF PWL(0 {a0} 5u {a0} 105u {a1} 205u {a2} 210u {a2})
VST SRCS REF PWL(0 {a0} 10u {a0} 10.005u {a1} 15u {a1} 15.005u {a2} 20u {a2} 20.005u {a3}
+ 25u {a3} 25.005u {a0} 30u {a0} 30.005u {a5} 35u {a5} 35.005u {a2} 40u {a2} 40.005u {a7} 45u {a7})
ESEL SIN 0 VOL='ramp ? v(src) : v(srcs)'
RS SIN INP 1k
* the bias block; IB_PRE and IB_CMP through ammeters
XBIAS VDDB 0 EN IBD IBT IBP_B IBC_B nunok_bias
VDB VDDB 0 {vdd}
VMP IBP IBP_B 0
VMC IBC IBC_B 0
* IB_DET: the detector's input diode (PMOS 1u/2u, as its XMP0)
XLD IBD IBD VDDB VDDB sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* IB_THR: the threshold, its ENV on the reference
XT REF SIGT THRT IBT SETTLE EN VDDB 0 nunok_threshold
XPRE INP INN OUTP OUTN IBP VDDP 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDC 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB OUTB OUT VDDA 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(out) v(vdda) i(vdc) i(vmc) i(vmp)
tran 20n 210u 0 50n
let vdif = v(inp)-v(inn)
let vh = 0.5*v(vdda)[0]
meas tran tup find vdif when v(out)=vh rise=1 from=5u to=105u
meas tran tdn find vdif when v(out)=vh fall=1 from=105u
let trip_up_mv = tup*1000
let trip_dn_mv = tdn*1000
let hyst_mv = trip_up_mv - trip_dn_mv
print trip_up_mv trip_dn_mv hyst_mv
alterparam ramp=0
alterparam tu=$&tup
alterparam td=$&tdn
reset
tran 1n 45u 0 5n
let vh = 0.5*v(vdda)[0]
meas tran tr when v(out)=vh rise=1 from=10u
meas tran tf when v(out)=vh fall=1 from=20u
meas tran tr30 when v(out)=vh rise=1 from=30u
meas tran tf30 when v(out)=vh fall=1 from=40u
let delay_rise_ns = (tr-10.0025u)*1e9
let delay_fall_ns = (tf-20.0025u)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let delay30_rise_ns = (tr30-30.0025u)*1e9
let delay30_fall_ns = (tf30-40.0025u)*1e9
let delay30_ns = max(delay30_rise_ns, delay30_fall_ns)
meas tran ilo avg i(vdc) from=8.5u to=10u
meas tran ihi avg i(vdc) from=18.5u to=20u
let idd_na = -ilo*1e9
let idd_high_na = -ihi*1e9
meas tran icmp avg i(vmc) from=8.5u to=10u
meas tran ipre avg i(vmp) from=8.5u to=10u
meas tran icmp0 avg i(vmc) from=8.5u to=9.5u
meas tran icmp1 avg i(vmc) from=43u to=45u
let ib_cmp_na = icmp*1e9
let ib_pre_na = ipre*1e9
let ib_late_pct = (icmp0/icmp1 - 1)*100
print delay_rise_ns delay_fall_ns delay_ns delay30_rise_ns delay30_fall_ns delay30_ns idd_na idd_high_na
print ib_cmp_na ib_pre_na ib_late_pct
.endc
.end
