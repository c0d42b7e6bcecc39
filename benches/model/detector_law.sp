* Model characterisation: the detector's envelope against input power, in its real surroundings
* The detector fed by nunok_bias and loaded by its next stages (the threshold network and the
* preamp's gates, themselves biased by nunok_bias), the RF input through the board (50 ohm source,
* the matching L of Q 30, ESD diodes and pad), SETTLE from a kit buffer at the logic's timing.
* One 1-mark (1333 ns) at 16 us, EN rising at 0.2 us, to tfall after the mark's end. The same deck
* runs at each power of the list `powers` (tags such as m40 for -40 dBm, set by
* scripts/model_char.py in a .control block ahead of this one; alterparam and reset, one ngspice
* session), each from its own start-up, and prints, for each tag:
*   rest_mv_P      ENV at rest (its mean over 15.85-15.95 us)
*   step_mv_P      ENV at the mark's end less the rest: ENV's mean over the mark's last 100 ns
*                  (17.233-17.333 us), which carries a carrier ripple of some +-30 mV, the row's point
*   amp_mv_P       RFIN's amplitude over the last 300 ns of the mark (half of peak to peak)
*   rise50_ns_P, rise90_ns_P   from the carrier's start to 50 % and 90 % of SIG's step (SIG is
*                  ENV less V_fix through R_s and the preamp's gate: ENV without the ripple)
*   fall50_ns_P, fall90_ns_P   from the carrier's end to 50 % and 90 % of SIG's way back to rest
*   thr_mv_P       THR's rise over the mark (means over the same two windows)
* and once (first power): vfix_mv (ENV - SIG at rest), on50_us and on90_us (ENV at 50 % and 90 %
* of its rest after EN rises), fall_window_ns (tfall). A measure that finds nothing prints no
* number (ngspice keeps a failed measure's old value, which would be the previous power's), and
* scripts/model_char.py fails on the missing figure: so does a fall that has not reached 90 % by
* the run's end.
* Board and input network as the whole-circuit benches (benches/include/board.spice).
.include ../../cells/nunok_afe.spice
.include ../include/board.spice
* KLU solves the same equations as Sparse in less time: the tt -30 dBm mark's step read 118.103 mV
* against 118.115 mV (0.01 %) in 34 s against 54 s of CPU; at ss_cold the -40 dBm run's figures
* and on50_us, on90_us, vfix_mv read the same to the digits printed. The noise deck keeps Sparse
* (KLU breaks .noise).
.options klu

.param pin_dbm=-30
.param ten=0.2u tenoff=1
* ton: the mark starts 15.8 us after EN (was 6 us, 0.55 us after SETTLE's fall). SETTLE's fall moves
* the drawn detector's ENV by a few mV, which its keeps undo over several microseconds; measured
* from a rest taken in that drift, the -40 and -35 dBm falls at ss_hot and ff_hot never came within
* 10 % of it (the CI run of dd380af). tb/model_tb.sv runs the model on the same timing.
.param ton=16u tmark=1333n
* tfall: the run ends 4 us after the mark (it ended at 12 us, 4.67 us after it); the fall is
* measured inside this window. The slowest fall90 read 2.88 us (-20 dBm at ss_cold); at most
* 0.52 us at tt, 0.62 us at ss_hot, 0.23 us at ff_hot.
.param tfall=4u
.csparam tstop={ton + tmark + tfall} tfall={tfall}
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
* EN: a logic level with 5 ns edges through 1 kOhm
Ven en_s 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
Ren en_s en 1k
.include ../include/settle_drive.spice
* carrier envelope: EMF peak of pin_dbm from 50 ohm, 5 ns edges
.param vemf={sqrt(8*50*pow(10, pin_dbm/10)*1e-3)}
Vemf emf 0 pwl(0 0 {ton} 0 {ton+5n} {vemf} {ton+tmark} {vemf} {ton+tmark+5n} 0)
Xboard emf rfin vdda 0 nunok_board
* the core's blocks but the comparator (it does not load ENV): bias, detector, threshold, preamp
xbias vdda 0 en ib_det ib_thr ib_pre ib_cmp nunok_bias
xdet  rfin env ib_det vdda 0 en settle nunok_detector
xthr  env sig thr ib_thr settle en vdda 0 nunok_threshold
xpre  sig thr outp outn ib_pre vdda 0 nunok_preamp
* the comparator's IB line and the preamp's outputs loaded as in the core: a diode PMOS for the
* unused bias output, the comparator's input gates as wire and gate capacitance (estimate)
XLC ib_cmp ib_cmp vdda vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cw_ibdet ib_det 0 10f
Cw_ibthr ib_thr 0 10f
Cw_ibpre ib_pre 0 10f
Cw_env env 0 2f
Cw_sig sig 0 2f
Cw_thr thr 0 2f
Cl_outp outp 0 20f
Cl_outn outn 0 20f

.control
save v(env) v(sig) v(thr) v(rfin)
let first = 1
foreach tag $powers
  strslice sg $tag 0 1
  strslice mag $tag 1 3
  strcmp res $sg m
  if $res = 0
    alterparam pin_dbm = -$mag
  else
    alterparam pin_dbm = $mag
  end
  reset
  tran 1n $&tstop
  meas tran rest avg v(env) from=15.85u to=15.95u
  meas tran endv avg v(env) from=17.233u to=17.333u
  meas tran sig0 avg v(sig) from=15.85u to=15.95u
  meas tran sig1 avg v(sig) from=17.233u to=17.333u
  meas tran thr0 avg v(thr) from=15.85u to=15.95u
  meas tran thr1 avg v(thr) from=17.233u to=17.333u
  meas tran rmax max v(rfin) from=17.033u to=17.333u
  meas tran rmin min v(rfin) from=17.033u to=17.333u
  let step = endv - rest
  let sstep = sig1 - sig0
  let v50 = sig0 + 0.5*sstep
  let v90 = sig0 + 0.9*sstep
  let v10 = sig0 + 0.1*sstep
  * a failed measure keeps its old value: start each from 0 and print only what was found
  let tr50 = 0
  let tr90 = 0
  let tf50 = 0
  let tf10 = 0
  meas tran tr50 when v(sig)=$&v50 rise=1 td=16u
  meas tran tr90 when v(sig)=$&v90 rise=1 td=16u
  meas tran tf50 when v(sig)=$&v50 fall=1 td=17.333u
  meas tran tf10 when v(sig)=$&v10 fall=1 td=17.333u
  let step_mv = step*1000
  let rest_mv = rest*1000
  let amp_mv = (rmax - rmin)*500
  let rise50_ns = (tr50 - 16u)*1e9
  let rise90_ns = (tr90 - 16u)*1e9
  let fall50_ns = (tf50 - 17.333u)*1e9
  let fall90_ns = (tf10 - 17.333u)*1e9
  let thr_mv = (thr1 - thr0)*1000
  echo "rest_mv_$tag = $&rest_mv"
  echo "step_mv_$tag = $&step_mv"
  echo "amp_mv_$tag = $&amp_mv"
  if tr50 > 16u
    echo "rise50_ns_$tag = $&rise50_ns"
  end
  if tr90 > 16u
    echo "rise90_ns_$tag = $&rise90_ns"
  end
  if tf50 > 17.333u
    echo "fall50_ns_$tag = $&fall50_ns"
  end
  if tf10 > 17.333u
    echo "fall90_ns_$tag = $&fall90_ns"
  end
  echo "thr_mv_$tag = $&thr_mv"
  if first = 1
    let e50 = 0.5*rest
    let e90 = 0.9*rest
    let ton50 = 0
    let ton90 = 0
    meas tran ton50 when v(env)=$&e50 rise=1
    meas tran ton90 when v(env)=$&e90 rise=1
    let vfix_mv = (rest - sig0)*1000
    let on50_us = (ton50 - 0.2u)*1e6
    let on90_us = (ton90 - 0.2u)*1e6
    let fall_window_ns = tfall*1e9
    echo "vfix_mv = $&vfix_mv"
    if ton50 > 0.2u
      echo "on50_us = $&on50_us"
    end
    if ton90 > 0.2u
      echo "on90_us = $&on90_us"
    end
    echo "fall_window_ns = $&fall_window_ns"
    let first = 0
  end
end
.endc
.end
