* nunok_comparator block bench: trips, hysteresis, delay at 3 and 30 mV overdrive, current
* Preamp + comparator, OUT loaded by one kit buffer; each IB pin fed by a 25 nA sink, the plan's
* interface value for the bias block (the real block gives 18.7 nA at ss_cold and 35.5 nA at
* ff_hot; benches/offset.sp and the whole-circuit benches use it). INN is held at 0.2 V and INP
* driven, each through 1 kOhm (a stiff INN keeps the overdrive exactly as set; the offset bench
* has the real R_f/C_f).
* Run 1: a slow ramp (0.4 mV/us) finds the up and down trips (input difference at the preamp's
* pins). At this rate the comparator's hysteresis current has not fully followed OUT, and its
* first stage leads a ramp (high-pass degeneration): hyst_mv reads 0.15-0.35 mV where a DC sweep
* gives 0.4-0.8 mV (new cell).
* Run 2: steps with 5 ns edges, 5 us apart: from 10 mV before the up trip to 3 mV past it, from
* 10 mV above the down trip to 3 mV below it, then the same two with 30 mV of overdrive. The
* 10 mV start is where the marks start (SIG - THR ~ -V_fix) and leaves the preamp saturated.
* Maximum step 5 ns: at 20 ns the solver stepped over OUT's edge and the delays read up to 10 ns
* off (checked against 0.5 ns: within 0.4 ns).
* Prints trip_up_mv, trip_dn_mv, hyst_mv; delay_rise_ns, delay_fall_ns, delay_ns (worse) at
* 3 mV; delay30_rise_ns, delay30_fall_ns, delay30_ns (worse) at 30 mV; idd_na (comparator VDDA
* current with its output stage and 25 nA IB, OUT low at rest), idd_high_na (the same, OUT high).
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice

.param vref=0.2 tu=0 td=0 ramp=1
* ramp (ramp=1): -20 mV -> +20 mV -> -20 mV, 100 us each way
* steps (ramp=0): tu-10m; 5u: tu+3m; 10u: td+10m; 15u: td-3m; 20u: tu-10m; 25u: tu+30m;
* 30u: td+10m; 35u: td-30m; to 40u
.param a0='ramp ? -0.02 : tu-0.01'
.param a1='ramp ? 0.02 : tu+0.003'
.param a2='ramp ? -0.02 : td+0.01'
.param a3='ramp ? -0.02 : td-0.003'
.param a5='ramp ? -0.02 : tu+0.03'
.param a7='ramp ? -0.02 : td-0.03'
VDP VDDP 0 {vdd}
VDC VDDC 0 {vdd}
VDA VDDA 0 {vdd}
VEN EN 0 {vdd}
VR REF 0 {vref}
RF REF INN 1k
VS SRC REF PWL(0 {a0} 5u {a0} 105u {a1} 205u {a2} 210u {a2})
VST SRCS REF PWL(0 {a0} 5u {a0} 5.005u {a1} 10u {a1} 10.005u {a2} 15u {a2} 15.005u {a3}
+ 20u {a3} 20.005u {a0} 25u {a0} 25.005u {a5} 30u {a5} 30.005u {a2} 35u {a2} 35.005u {a7} 40u {a7})
ESEL SIN 0 VOL='ramp ? v(src) : v(srcs)'
RS SIN INP 1k
IBP IBP 0 25n
IBC IBC 0 25n
XPRE INP INN OUTP OUTN IBP VDDP 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDC 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB OUTB OUT VDDA 0 sg13g2_buf_1

.control
save v(inp) v(inn) v(out) v(vdda) i(vdc)
tran 20n 210u 0 50n
let vdif = v(inp)-v(inn)
let vh = 0.5*v(vdda)[0]
meas tran tup find vdif when v(out)=vh rise=1
meas tran tdn find vdif when v(out)=vh fall=1
let trip_up_mv = tup*1000
let trip_dn_mv = tdn*1000
let hyst_mv = trip_up_mv - trip_dn_mv
print trip_up_mv trip_dn_mv hyst_mv
alterparam ramp=0
alterparam tu=$&tup
alterparam td=$&tdn
reset
tran 1n 40u 0 5n
let vh = 0.5*v(vdda)[0]
meas tran tr when v(out)=vh rise=1 from=5u
meas tran tf when v(out)=vh fall=1 from=15u
meas tran tr30 when v(out)=vh rise=1 from=25u
meas tran tf30 when v(out)=vh fall=1 from=35u
let delay_rise_ns = (tr-5.0025u)*1e9
let delay_fall_ns = (tf-15.0025u)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let delay30_rise_ns = (tr30-25.0025u)*1e9
let delay30_fall_ns = (tf30-35.0025u)*1e9
let delay30_ns = max(delay30_rise_ns, delay30_fall_ns)
meas tran ilo avg i(vdc) from=3.5u to=5u
meas tran ihi avg i(vdc) from=13.5u to=15u
let idd_na = -ilo*1e9
let idd_high_na = -ihi*1e9
print delay_rise_ns delay_fall_ns delay_ns delay30_rise_ns delay30_fall_ns delay30_ns idd_na idd_high_na
.endc
.end
