* nunok_preamp block bench: gain, -3 dB frequency, current, output common mode, input range
* The preamp is fed by nunok_bias (IB_PRE) and loaded by the real comparator (IB_CMP from the same
* bias), whose OUT drives one kit buffer. The bias's other outputs are loaded as their blocks load
* them: IB_THR by nunok_threshold (its sink at SIG, fed through R_s from ENV, here the inputs'
* common-mode source; SETTLE low), IB_DET by a copy of the detector's input diode (XMP0, PMOS 1u/2u).
* EN high, through 1 kOhm. Every figure is from the operating point, an AC or a DC sweep: the bias
* cell's operating point is checked by ib_pre_na and ib_cmp_na (IB_PRE's and IB_CMP's currents).
* Prints gain_db (differential, low frequency), f3db_mhz, idd_na (preamp VDDA current, its IB_PRE
* included), vocm_mv (output common mode at 0.2 V input), all at -2 mV differential input, and over
* the input common-mode range 0-0.45 V (differential +-2 mV DC): gain_min_db, vocm_min_mv, vocm_max_mv.
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice
.include ../../cells/nunok_bias.spice
.include ../../cells/nunok_threshold.spice
* the kit buffer sg13g2_buf_1 comes from signoff, which supplies the kit cells (as benches/frame.sp)

.param vcm=0.2
* supplies: the preamp has its own source so its current is read alone
VDP VDDP 0 {vdd}
VDA VDDA 0 {vdd}
VENS ENS 0 {vdd}
REN ENS EN 1k
VSET SETTLE 0 0
* inputs: common mode plus a differential part (DC for the range check, AC for the gain)
VCM CM 0 {vcm}
* DC: INP 2 mV below INN, past the comparator's down trip, so the comparator load sits
* latched (OUT low) as in use rather than at its balance point, where its positive feedback
* shows a large Miller input capacitance; 2 mV keeps the preamp linear (its linear range is
* only about +-I_diode/gm_pair = +-5 mV)
VIP INP CM DC -0.001 AC 0.5
VIN INN CM DC 0.001 AC -0.5
* the bias block; IB_PRE and IB_CMP through ammeters
XB VDDA 0 EN IBD IBT IBP_B IBC_B nunok_bias
VMP IBP IBP_B 0
VMC IBC IBC_B 0
* IB_DET: the detector's input diode (PMOS 1u/2u, as its XMP0)
XLD IBD IBD VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* IB_THR: the threshold, its ENV on the common-mode source
XT CM SIGT THRT IBT SETTLE EN VDDA 0 nunok_threshold
XPRE INP INN OUTP OUTN IBP VDDP 0 nunok_preamp
XCMP OUTP OUTN OUT IBC EN VDDA 0 nunok_comparator
* kit buffer as the logic's input (ports X A VDD VSS)
XB1 OUTB OUT VDDA 0 sg13g2_buf_1

.control
save all
op
let idd_na = -i(vdp)*1e9
let vocm_mv = (v(outp)+v(outn))/2*1000
let ib_pre_na = i(vmp)*1e9
let ib_cmp_na = i(vmc)*1e9
print idd_na vocm_mv ib_pre_na ib_cmp_na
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
