* NUNOK supply: analog current listening (EN high, no input) and powered down (EN low)
* nunok_afe on transistors with the board at RFIN and no carrier, SETTLE from a kit buffer at the
* logic's timing, CMP loaded by a kit buffer. EN rises at 1 us and falls at 20 us. Currents are
* averages of VDDA's current over the transient (a failed operating point would leave latches
* undefined): listen_ua over 10-20 us, off_na over 30-40 us.
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_afe.spice
.include include/board.spice
.param ten=1u tenoff=20u
.include include/settle_drive.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss  vssa 0 0
Vemf emf 0 0
Xboard emf rfin vdda vssa nunok_board
Ven enp 0 pwl(0 0 {ten} 0 {ten + 5n} {vddd} {tenoff} {vddd} {tenoff + 5n} 0)
Ren enp en 1k
Xafe rfin cmp en settle vdda vssa nunok_afe
XBcmp cmpb cmp vddd 0 sg13g2_buf_1

.control
save i(vdda) v(cmp)
tran 10n 40u
meas tran ion avg i(vdda) from=10u to=20u
meas tran ioff avg i(vdda) from=30u to=40u
let listen_ua = -ion * 1e6
let off_na = -ioff * 1e9
print listen_ua off_na
.endc
.end
