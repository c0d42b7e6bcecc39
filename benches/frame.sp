* NUNOK frame: one PWM frame into the whole receiver, analog blocks on transistors, logic in Icarus
* A frame (preamble 1010, then the 8-bit address addr, MSB first, 500 kb/s, marks of 1/3 or 2/3
* of a bit) of available power pin_dbm from a 50 ohm source through the board's inductor.
* EN rises at 2 us, the frame starts at 12 us (10 us after EN); the run ends once WAKE is latched
* (WAKE stays high until EN falls, so nothing after it bears on a figure), else at 40 us.
* Prints wake (1 if WAKE rose), wake_us, env_rest_v, env_step_mv (ENV's mean over the first 1-mark's
* last 100 ns less its mean at rest before the frame: ENV carries a carrier ripple of some +-15 mV),
* rfin_max_v and rfin_min_v (over the frame), mark1_ns and mark2_ns (CMP's high time in the first
* two bit slots: a 1-mark and a 0-mark), idd_ua (VDDA, listening, before the frame).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_afe.spice
.include include/board.spice
.include include/logic.spice
.include include/frame.spice

.param pin_dbm=-30 addr=165
.param emf={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}
.param t0=12u
.param clk_delay=10n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss  vssa 0 0

* the carrier's peak EMF, switched by the frame's marks
Bemf emf 0 v = {emf} * frm(time, {t0}, {addr})
Xboard emf rfin vdda vssa nunok_board

* EN from the host through 1 kohm with a 5 ns edge; an 8 MHz clock with 2 ns edges, its first edge
* at clk_delay (the chip's clock has no fixed phase to the transmitter)
Ven enp 0 pwl(0 0 2u 0 2.005u {vddd})
Ren enp en 1k
Vclk clk 0 pulse(0 {vddd} {clk_delay} 2n 2n 60.5n 125n)
Vtest test 0 0

Xafe rfin cmp en settle vdda vssa nunok_afe
* CMP's load, a kit buffer (benches/include/logic.spice reads its output cmpb)
XBcmp cmpb cmp vddd 0 sg13g2_buf_1

.control
save v(rfin) v(xafe.env) v(cmpb) v(wake) v(settle) v(vddd) i(vdda)
* WAKE is latched once high: the run stops there (0.5 V is below half the lowest logic supply)
stop when v(wake) > 0.5
tran 5n 40u
let tend = time[length(time) - 1]
meas tran vddd_v avg v(vddd) from=1u to=2u
meas tran wake_v max v(wake) from=2u to=$&tend
meas tran env_rest_v avg v(xafe.env) from=10u to=11.9u
meas tran env_mark_v avg v(xafe.env) from=13.233u to=13.333u
meas tran rfin_max_v max v(rfin) from=12u to=$&tend
meas tran rfin_min_v min v(rfin) from=12u to=$&tend
meas tran cmp1 integ v(cmpb) from=12u to=14u
meas tran cmp2 integ v(cmpb) from=14u to=16u
meas tran idd avg i(vdda) from=10u to=11.9u
let env_step_mv = (env_mark_v - env_rest_v) * 1000
let mark1_ns = cmp1 / vddd_v * 1e9
let mark2_ns = cmp2 / vddd_v * 1e9
let idd_ua = -idd * 1e6
let end_us = tend * 1e6
print env_step_mv mark1_ns mark2_ns idd_ua end_us
* WAKE's rise time is taken before the figure 'wake' is set: a vector named wake would hide v(wake).
* WAKE leaves a bridge that moves only on the logic's edges (2 ns), so past 0.3 V it has risen. The
* run stops at a point past 0.5 V, but the last point kept can lie below it (0.484 V read at
* ss_hot), so WAKE is judged and timed at 0.3 V; a run that stopped early stopped on WAKE, and if
* its kept points never reach 0.3 V, WAKE's time is the run's end.
if wake_v > 0.3
  meas tran wake_s when v(wake)=0.3 rise=1
  let wake_us = wake_s * 1e6
  let wake = 1
  print wake wake_us
else
  if tend < 39.99e-6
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
