* NUNOK restart: listening again 10 us after EN rises, straight after a strong signal (design review R7)
* The node's own transceiver gates the receiver off for its bursts: EN, high since 0.5 us, falls
* at 3.2 us during a -10 dBm 1-mark (1333 ns from 2.5 us), so ENV and THR are high when EN falls;
* the mark ends, EN stays low for 10 us and rises at 13.2 us, and the node's own frame (0xA5) at
* -30 dBm starts 10 us later, at 23.2 us. The strong burst is one mark long: what R7 asks is the
* state that EN's fall leaves, and the carrier is what costs time points. Analog blocks on
* transistors, logic in Icarus. The run ends once WAKE is latched, else at 48 us. Prints wake (1 if
* WAKE rose after EN's second rise), wake_us, and ENV and THR at EN's second rise (both clamped low
* during EN low, so the restart comes from below).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_afe.spice
.include include/board.spice
.include include/logic.spice
.include include/frame.spice

.param pin_dbm=-30 strong_dbm=-10 addr=165
.param emf={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}
.param emf_s={sqrt(8*50*1e-3*pow(10,strong_dbm/10))}
.param ts=2.5u t0=23.2u
.param ten1=0.5u tenoff=3.2u ten2=13.2u

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss  vssa 0 0
* the strong 1-mark, then the own frame (win, frm, tbit: benches/include/frame.spice)
Bemf emf 0 v = {emf_s} * win(time, {ts}, {ts + 2*tbit/3}) + {emf} * frm(time, {t0}, {addr})
Xboard emf rfin vdda vssa nunok_board

Ven enp 0 pwl(0 0 {ten1} 0 {ten1 + 5n} {vddd} {tenoff} {vddd} {tenoff + 5n} 0 {ten2} 0 {ten2 + 5n} {vddd})
Ren enp en 1k
Vclk clk 0 pulse(0 {vddd} 10n 2n 2n 60.5n 125n)
Vtest test 0 0

Xafe rfin cmp en settle vdda vssa nunok_afe
* CMP's load, a kit buffer (benches/include/logic.spice reads its output cmpb)
XBcmp cmpb cmp vddd 0 sg13g2_buf_1

.control
save v(wake) v(xafe.env) v(xafe.thr) v(vddd)
* WAKE is latched once high: the run stops there (0.5 V is below half the lowest logic supply)
stop when v(wake) > 0.5
tran 5n 48u
let tend = time[length(time) - 1]
meas tran vddd_v avg v(vddd) from=0.1u to=0.4u
meas tran wake_v max v(wake) from=13.3u to=$&tend
meas tran env_off_v find v(xafe.env) at=3.2u
meas tran env_restart_v find v(xafe.env) at=13.2u
meas tran thr_restart_v find v(xafe.thr) at=13.2u
print env_off_v env_restart_v thr_restart_v
* WAKE's rise time is taken before the figure 'wake' is set: a vector named wake would hide v(wake).
* WAKE leaves a bridge that moves only on the logic's edges (2 ns), so past 0.3 V it has risen. The
* run stops at a point past 0.5 V, but the last point kept can lie below it (0.484 V read at
* ss_hot), so WAKE is judged and timed at 0.3 V; a run that stopped early stopped on WAKE, and if
* its kept points never reach 0.3 V, WAKE's time is the run's end.
if wake_v > 0.3
  meas tran wake_s when v(wake)=0.3 rise=1 from=13.3u
  let wake_us = wake_s * 1e6
  let wake = 1
  print wake wake_us
else
  if tend < 47.99e-6
    let wake_us = tend * 1e6
    let wake = 1
    print wake wake_us
  else
    let wake = 0
    print wake
  end
end
.endc
.end
