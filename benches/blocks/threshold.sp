* nunok_threshold block bench: ENV through 0.5 MOhm, real bias sink, preamp gate loads, SETTLE from a kit buffer
.include ../../cells/nunok_threshold.spice
.include ../../cells/nunok_bias.spice
* the kit buffer sg13g2_buf_1 comes from signoff, which supplies the kit cells (as benches/frame.sp)

.param tr=5n ten=1u tstep=10u
* supplies: the threshold and the bias on their own sources so each current can be read
VDDT vddt 0 {vdd}
VDDB vddb 0 {vdd}
* EN: logic level, 5 ns edges, through 1 kOhm
VEN en_s 0 PWL(0 0 {ten} 0 {ten+tr} {vdd})
REN en_s en 1k
* SETTLE: high for the first 5 us after EN rises, through the kit buffer (ports X A VDD VSS)
VSI settle_in 0 PWL(0 {vdd} {ten+5u} {vdd} {ten+5u+tr} 0)
* the buffer is the logic's: its own supply pin at the same level, so VDDT reads the threshold alone
VDDS vdds 0 {vdd}
XS settle settle_in vdds 0 sg13g2_buf_1
* ENV: detector stand-in, clamped to 0 with EN low, rises to a 0.2 V rest when EN rises
* (its own 100 ns), 100 mV step at tstep; source resistance 0.5 MOhm
VENV env_s 0 PWL(0 0 {ten} 0 {ten+100n} 0.2 {tstep} 0.2 {tstep+tr} 0.3)
RENV env_s env 500k
* the bias block: IB_THR feeds the threshold through an ammeter; other outputs loaded by diode PMOS
XB vddb 0 en ibd ibt_b ibp ibc nunok_bias
VMIS ibt ibt_b 0
XLD ibd ibd vddb vddb sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XLP ibp ibp vddb vddb sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XLC ibc ibc vddb vddb sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
CwIB ibt 0 5f
* the block under test
XT env sig thr ibt settle en vddt 0 nunok_threshold
* next stage: the preamp's input gates (PMOS 8u/2.5u, source and bulk at 0.75 V, drain at VSSA)
VPS ps 0 0.75
XPI 0 sig ps ps sg13_lv_pmos w=8u l=2.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XPN 0 thr ps ps sg13_lv_pmos w=8u l=2.5u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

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
