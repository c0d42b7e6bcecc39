* nunok_threshold block bench: ENV through 0.5 MOhm, fed by nunok_bias, loaded by the real preamp, SETTLE at the logic's timing
* The bias block nunok_bias feeds IB_THR to the threshold (through an ammeter), IB_PRE to the
* threshold's next cell nunok_preamp (SIG on INP, THR on INN, as in cells/nunok_afe.spice). IB_DET and
* IB_CMP are loaded by copies of the detector's and the comparator's input diodes (PMOS 1u/2u and
* 2u/2u, as their XMP0 and XMPB); the gates of those blocks' mirrors on the lines are left out, as
* nothing here is read from them. The preamp's outputs are left open: with the real comparator and
* its kit buffer on them, tau_us read 3.0646 us at tt against 3.0650 us without, in twice the run time.
* EN rises at 1 us (5 ns edge, through 1 kOhm); SETTLE from a kit buffer at the logic's timing
* (benches/include/settle_drive.spice: high until 5.25 us after EN rises).
* ENV: a detector stand-in through ENV's source resistance (0.5 MOhm), 0 with EN low, up to a
* 0.2 V rest in 100 ns once EN rises, a 100 mV step (5 ns edge) at 10 us.
* Prints vfix_mv (ENV - SIG, mean over 8-9.9 us), tau_us (THR from 10 us to 63 % of ENV's step),
* settle_err_mv (THR - ENV 100 ns after SETTLE falls), thr_err_9us_mv (THR - ENV at 9.9 us),
* idd_na (the threshold's VDDA current plus its IB_THR current), is_na (IB_THR's current),
* vdda_na (the threshold's VDDA current alone).
.include ../../cells/nunok_threshold.spice
.include ../../cells/nunok_bias.spice
.include ../../cells/nunok_preamp.spice
* the kit buffer sg13g2_buf_1 comes from signoff, which supplies the kit cells

.param tr=5n ten=1u tenoff=1 tstep=10u
* supplies: the threshold alone on vddt and the bias alone on vddb (each current read alone);
* the preamp and the diode loads on vddo; the logic (SETTLE's buffer) on vddd
VDDT vddt 0 {vdd}
VDDB vddb 0 {vdd}
VDDO vddo 0 {vdd}
Vddd vddd 0 {vddd}
* EN: logic level, 5 ns edges, through 1 kOhm
VEN en_s 0 PWL(0 0 {ten} 0 {ten+tr} {vddd})
REN en_s en 1k
.include ../include/settle_drive.spice
* ENV: detector stand-in, 0 with EN low, rises to a 0.2 V rest when EN rises (its own 100 ns),
* 100 mV step at tstep; source resistance 0.5 MOhm
VENV env_s 0 PWL(0 0 {ten} 0 {ten+100n} 0.2 {tstep} 0.2 {tstep+tr} 0.3)
RENV env_s env 500k
* the bias block; IB_THR through an ammeter
XB vddb 0 en ibd ibt_b ibp ibc nunok_bias
VMIS ibt ibt_b 0
* IB_DET: the detector's input diode (PMOS 1u/2u, as its XMP0); IB_CMP: the comparator's (2u/2u, its XMPB)
XLD ibd ibd vddo vddo sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XLC ibc ibc vddo vddo sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* the block under test
XT env sig thr ibt settle en vddt 0 nunok_threshold
* next stage: the preamp on SIG and THR
XPRE sig thr outp outn ibp vddo 0 nunok_preamp

.control
save time v(env) v(sig) v(thr) v(settle) i(VDDT) i(VMIS)
tran 2n 50u 0 20n
let dvs = v(env) - v(sig)
let dte = v(thr) - v(env)
meas tran vfixv avg dvs from=8u to=9.9u
meas tran ist avg i(VMIS) from=8u to=9.9u
meas tran iddt avg i(VDDT) from=8u to=9.9u
meas tran tsf when v(settle)=0.5 fall=1
let tm = tsf + 100n
meas tran errs find dte at=$&tm
meas tran errl find dte at=9.9u
meas tran thr0 find v(thr) at=9.99u
meas tran env0 find v(env) at=9.99u
meas tran env1 find v(env) at=49u
let thr63 = thr0 + 0.632*(env1 - env0)
meas tran t63 when v(thr)=$&thr63 rise=1 from=10u
let vfix_mv = vfixv*1e3
let tau_us = (t63 - 10u)*1e6
let settle_err_mv = errs*1e3
let thr_err_9us_mv = errl*1e3
let is_na = ist*1e9
let vdda_na = -iddt*1e9
let idd_na = (ist - iddt)*1e9
echo "vfix_mv = $&vfix_mv"
echo "tau_us = $&tau_us"
echo "settle_err_mv = $&settle_err_mv"
echo "thr_err_9us_mv = $&thr_err_9us_mv"
echo "idd_na = $&idd_na"
echo "is_na = $&is_na"
echo "vdda_na = $&vdda_na"
.endc
.end
