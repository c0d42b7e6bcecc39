* nunok_bias block bench: IB_* loaded by the real blocks that take them, EN rising, supply ramps
* Each copy of the bias feeds the core's four blocks as cells/nunok_afe.spice joins them, through an
* ammeter on each line: IB_DET the detector (its input diode XMP0, PMOS 1u/2u, and the gates of its
* mirrors, 8 + 1 units), IB_THR the threshold (a direct sink at SIG, fed through R_s, rhigh ~370 kOhm,
* from ENV, the detector's output at rest: no carrier, RFIN grounded, as the board's inductor
* holds it at DC; with the board's ESD diodes on the ramping supplies the operating point at 0 V
* failed), IB_PRE the preamp (diode
* PMOS 2u/2u, tail of 12 units and reference copy on its gate), IB_CMP the comparator (diode PMOS
* 2u/2u, two tails of 3 units and the hysteresis source on its gate). The preamp sits on SIG and THR
* and drives the comparator, whose OUT drives one kit buffer. The threshold's SETTLE low; the
* detector's SETTLE from a kit buffer at the logic's timing (high until 5.25 us after EN rises).
* Prints ib_det_na, ib_thr_na, ib_pre_na, ib_cmp_na (copy A, EN high, 13-14 us); idd_na (the bias's
* VDDA current alone), idd_all_na (idd_na plus the four outputs); off_na (the bias's VDDA with EN
* low, 26-30 us), off_all_na (off_na plus the four blocks' supply with EN low); settle_en_us (after
* EN rises, the last time any IB_* is outside +-5 % of its final value), settle_ramp_b_us and
* settle_ramp_c_us (the same after the ramp's end, copies B and C), settle_ramp_us (the worse),
* settle_ramp_from_start_us (from the ramp's start); startup_na, startup_ramp_na (the start-up
* devices' current once running); ib_det_ramp_b_na, ib_det_ramp_c_na (IB_DET after each ramp).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../../cells/nunok_bias.spice
.include ../../cells/nunok_detector.spice
.include ../../cells/nunok_threshold.spice
.include ../../cells/nunok_preamp.spice
.include ../../cells/nunok_comparator.spice
* Gear integration for this bench: it reads branch currents point by point, and under the
* trapezoidal rule of [spice] a capacitor's current can ring from step to step while its voltage
* stays put (a bias line at ff_hot, 1.08 V read 28-40 nA about its true 34 nA with every node at
* its operating point, and the 5 % settling read 9 us). No carrier runs here for gear to damp.
.option method=gear

.param tr=5n

* copy A: full supply, EN low 0-2 us, high 2-14 us, low again to 30 us; the bias alone on VDDA
* (idd_na), the blocks on their own supply vddla
VDDA vdda 0 {vdd}
VDDLA vddla 0 {vdd}
VENA ena_s 0 PWL(0 0 2u 0 {2u+tr} {vdd} 14u {vdd} {14u+tr} 0)
RENA ena_s ena 1k
XBA vdda 0 ena iba1 iba2 iba3 iba4 nunok_bias
VMA1 lda1 iba1 0
VMA2 lda2 iba2 0
VMA3 lda3 iba3 0
VMA4 lda4 iba4 0
* the detector's SETTLE from a kit buffer at the logic's timing: high until 42 clock cycles (5.25 us)
* after EN rises, high again once EN falls
VSTA sta_l 0 PWL(0 {vdd} {2u + 42*125n} {vdd} {2u + 42*125n + 2n} 0 14u 0 {14u + 2n} {vdd})
XSTA sta sta_l vddla 0 sg13g2_buf_1
XDA 0 enva lda1 vddla 0 ena sta nunok_detector
XTA enva siga thra lda2 0 ena vddla 0 nunok_threshold
XPA siga thra opa ona lda3 vddla 0 nunok_preamp
XCA opa ona cmpa lda4 ena vddla 0 nunok_comparator
XOA cmpba cmpa vddla 0 sg13g2_buf_1

* copy B: 10 us supply ramp 0 -> vdd from 1 us to 11 us, EN held at the full level; bias and blocks
* on the ramp
VDDB vddb 0 PWL(0 0 1u 0 11u {vdd})
VENB enb_s 0 {vdd}
RENB enb_s enb 1k
XBB vddb 0 enb ibb1 ibb2 ibb3 ibb4 nunok_bias
VMB1 ldb1 ibb1 0
VMB2 ldb2 ibb2 0
VMB3 ldb3 ibb3 0
VMB4 ldb4 ibb4 0
* the detector's SETTLE: a kit buffer on the ramping supply, high until 42 cycles after the ramp ends
VSTB stb_l 0 PWL(0 0 1u 0 11u {vdd} {11u + 42*125n} {vdd} {11u + 42*125n + 2n} 0)
XSTB stb stb_l vddb 0 sg13g2_buf_1
XDB 0 envb ldb1 vddb 0 enb stb nunok_detector
XTB envb sigb thrb ldb2 0 enb vddb 0 nunok_threshold
XPB sigb thrb opb onb ldb3 vddb 0 nunok_preamp
XCB opb onb cmpb ldb4 enb vddb 0 nunok_comparator
XOB cmpbb cmpb vddb 0 sg13g2_buf_1

* copy C: the same ramp with EN ramping with the supply (EN strapped high in the same domain)
VDDC vddc 0 PWL(0 0 1u 0 11u {vdd})
RENC vddc enc 1k
XBC vddc 0 enc ibc1 ibc2 ibc3 ibc4 nunok_bias
VMC1 ldc1 ibc1 0
VMC2 ldc2 ibc2 0
VMC3 ldc3 ibc3 0
VMC4 ldc4 ibc4 0
* the detector's SETTLE as copy B's, its buffer on this copy's supply
XSTC stc stb_l vddc 0 sg13g2_buf_1
XDC 0 envc ldc1 vddc 0 enc stc nunok_detector
XTC envc sigc thrc ldc2 0 enc vddc 0 nunok_threshold
XPC sigc thrc opc onc ldc3 vddc 0 nunok_preamp
XCC opc onc cmpc ldc4 enc vddc 0 nunok_comparator
XOC cmpbc cmpc vddc 0 sg13g2_buf_1

.control
save time i(VDDA) i(VDDLA) i(VMA1) i(VMA2) i(VMA3) i(VMA4) i(VMB1) i(VMB2) i(VMB3) i(VMB4) i(VMC1) i(VMC2) i(VMC3) i(VMC4) i(VDDB) i(VDDC)
save @n.xba.xms1.nsg13_lv_nmos[ids] @n.xba.xms2.nsg13_lv_nmos[ids] @n.xbb.xms1.nsg13_lv_nmos[ids] @n.xbb.xms2.nsg13_lv_nmos[ids] @n.xbc.xms1.nsg13_lv_nmos[ids] @n.xbc.xms2.nsg13_lv_nmos[ids]
tran 2n 30u 0 10n
* final values: mean over 13-14 us (copy A), 28-30 us (copies B, C)
meas tran ia1 avg i(VMA1) from=13u to=14u
meas tran ia2 avg i(VMA2) from=13u to=14u
meas tran ia3 avg i(VMA3) from=13u to=14u
meas tran ia4 avg i(VMA4) from=13u to=14u
meas tran idda avg i(VDDA) from=13u to=14u
meas tran offa avg i(VDDA) from=26u to=30u
meas tran offl avg i(VDDLA) from=26u to=30u
meas tran ib1 avg i(VMB1) from=28u to=30u
meas tran ib2 avg i(VMB2) from=28u to=30u
meas tran ib3 avg i(VMB3) from=28u to=30u
meas tran ib4 avg i(VMB4) from=28u to=30u
meas tran ic1 avg i(VMC1) from=28u to=30u
meas tran ic2 avg i(VMC2) from=28u to=30u
meas tran ic3 avg i(VMC3) from=28u to=30u
meas tran ic4 avg i(VMC4) from=28u to=30u
meas tran sua1 avg @n.xba.xms1.nsg13_lv_nmos[ids] from=13u to=14u
meas tran sua2 avg @n.xba.xms2.nsg13_lv_nmos[ids] from=13u to=14u
meas tran sub1 avg @n.xbb.xms1.nsg13_lv_nmos[ids] from=28u to=30u
meas tran sub2 avg @n.xbb.xms2.nsg13_lv_nmos[ids] from=28u to=30u
meas tran suc1 avg @n.xbc.xms1.nsg13_lv_nmos[ids] from=28u to=30u
meas tran suc2 avg @n.xbc.xms2.nsg13_lv_nmos[ids] from=28u to=30u
* last time any IB_* is outside +-5 % of its final value (vecmax of time where out of band)
let wa = (time gt 2u) * (time lt 13.99u)
let oa = (abs(i(VMA1)/ia1-1) gt 0.05) + (abs(i(VMA2)/ia2-1) gt 0.05) + (abs(i(VMA3)/ia3-1) gt 0.05) + (abs(i(VMA4)/ia4-1) gt 0.05)
let ta = vecmax((oa gt 0) * wa * time)
let ob = (abs(i(VMB1)/ib1-1) gt 0.05) + (abs(i(VMB2)/ib2-1) gt 0.05) + (abs(i(VMB3)/ib3-1) gt 0.05) + (abs(i(VMB4)/ib4-1) gt 0.05)
let tb = vecmax((ob gt 0) * time)
let oc = (abs(i(VMC1)/ic1-1) gt 0.05) + (abs(i(VMC2)/ic2-1) gt 0.05) + (abs(i(VMC3)/ic3-1) gt 0.05) + (abs(i(VMC4)/ic4-1) gt 0.05)
let tc = vecmax((oc gt 0) * time)
let ib_det_na = ia1*1e9
let ib_thr_na = ia2*1e9
let ib_pre_na = ia3*1e9
let ib_cmp_na = ia4*1e9
let idd_na = -idda*1e9
let idd_all_na = (-idda + ia1 + ia2 + ia3 + ia4)*1e9
let off_na = -offa*1e9
let off_all_na = -(offa + offl)*1e9
let settle_en_us = (ta - 2u)*1e6
let settle_ramp_b_us = (tb - 11u)*1e6
let settle_ramp_c_us = (tc - 11u)*1e6
let settle_ramp_us = settle_ramp_b_us
if settle_ramp_c_us gt settle_ramp_b_us
  let settle_ramp_us = settle_ramp_c_us
end
let settle_ramp_from_start_us = settle_ramp_us + 10
let startup_na = (abs(sua1) + abs(sua2))*1e9
let startup_ramp_na = (abs(sub1) + abs(sub2) + abs(suc1) + abs(suc2))*1e9
echo "ib_det_na = $&ib_det_na"
echo "ib_thr_na = $&ib_thr_na"
echo "ib_pre_na = $&ib_pre_na"
echo "ib_cmp_na = $&ib_cmp_na"
echo "idd_na = $&idd_na"
echo "idd_all_na = $&idd_all_na"
echo "off_na = $&off_na"
echo "off_all_na = $&off_all_na"
echo "settle_en_us = $&settle_en_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_ramp_b_us = $&settle_ramp_b_us"
echo "settle_ramp_c_us = $&settle_ramp_c_us"
echo "settle_ramp_from_start_us = $&settle_ramp_from_start_us"
echo "startup_na = $&startup_na"
echo "startup_ramp_na = $&startup_ramp_na"
let ibr1 = ib1*1e9
let ibr2 = ic1*1e9
echo "ib_det_ramp_b_na = $&ibr1"
echo "ib_det_ramp_c_na = $&ibr2"
.endc
.end
