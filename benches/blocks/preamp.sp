* nunok_preamp block bench: gain, -3 dB frequency, current, output common mode, input range
* The preamp is loaded by the real comparator (whose OUT drives one kit buffer);
* each IB pin is fed by an ideal 25 nA sink standing in for the bias block.
* Prints gain_db (differential, low frequency), f3db_mhz, idd_na (preamp VDDA current,
* its 25 nA IB included), vocm_mv (output common mode at 0.2 V input), all at -2 mV differential input, and over the input
* common-mode range 0-0.45 V (differential +-2 mV DC): gain_min_db, vocm_min_mv, vocm_max_mv.
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice
* the kit buffer sg13g2_buf_1 comes from signoff, which supplies the kit cells (as benches/frame.sp)

.param vcm=0.2
* supplies: the preamp has its own source so its current is read alone
VDP VDDP 0 {vdd}
VDA VDDA 0 {vdd}
VEN EN 0 {vdd}
* inputs: common mode plus a differential part (DC for the range check, AC for the gain)
VCM CM 0 {vcm}
* DC: INP 2 mV below INN, past the comparator's down trip, so the comparator load sits
* latched (OUT low) as in use rather than at its balance point, where its positive feedback
* shows a large Miller input capacitance; 2 mV keeps the preamp linear (its linear range is
* only about +-I_diode/gm_pair = +-5 mV)
VIP INP CM DC -0.001 AC 0.5
VIN INN CM DC 0.001 AC -0.5
* bias stand-ins: 25 nA sinks
IBP IBP 0 25n
IBC IBC 0 25n
XPRE INP INN OUTP OUTN IBP VDDP 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDA 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB OUTB OUT VDDA 0 sg13g2_buf_1

.control
save all
op
let idd_na = -i(vdp)*1e9
let vocm_mv = (v(outp)+v(outn))/2*1000
print idd_na vocm_mv
ac dec 40 1k 1g
let vd = v(outp)-v(outn)
let vdm = abs(vd)
let g0 = vdm[0]
let gain_db = 20*log10(g0)
meas ac f3 when vdm=g0/sqrt(2) fall=1
let f3db_mhz = f3/1e6
print gain_db f3db_mhz
* input common-mode range at this corner: gain from +-1 mV DC, CM 0 to 0.45 V
alter vip dc=0.001
alter vin dc=-0.001
dc vcm 0 0.45 0.05
let dp = v(outp)-v(outn)
alter vip dc=-0.001
alter vin dc=0.001
dc vcm 0 0.45 0.05
let dn = v(outp)-v(outn)
let gcm = (dc1.dp - dn)/0.004
let gcm_db = 20*log10(abs(gcm))
let vocmr = (v(outp)+v(outn))/2*1000
print gcm_db vocmr
let gain_min_db = vecmin(gcm_db)
let vocm_min_mv = vecmin(vocmr)
let vocm_max_mv = vecmax(vocmr)
print gain_min_db vocm_min_mv vocm_max_mv
.endc
.end
