* NUNOK quiet: no edge on CMP with no input once SETTLE falls (design review R2)
* nunok_afe on transistors, the board at RFIN with no carrier, SETTLE from a kit buffer at the
* logic's timing. The supplies ramp from 0 V over 1 us with EN low (the datasheet's power-up rule),
* EN rises at 1.5 us, SETTLE falls 42 clock cycles later (6.75 us), and the run listens to 24.8 us:
* 18.05 us after SETTLE falls, over three of the threshold's longest time constant (6 us in the
* plan), so THR's answer to any start-up step has died away. Run with mismatch samples at every
* corner. scripts/count_edges.py prints edges (CMP edges after SETTLE falls, and one each for CMP
* high when SETTLE falls and at the run's end) and edges_from_en (CMP edges from EN's rise, what a
* tester watching CMP directly would see; the test pad CMPO is gated by SETTLE in the logic).
* KLU, ngspice's other sparse solver: a quiet run took the same time points as with the default
* solver, and a tt frame gave the same ENV step, marks and WAKE time (to 1e-6), in 10-20 % less CPU
* time; no .noise runs here (KLU breaks it)
.option klu
.include ../cells/nunok_afe.spice
.include include/board.spice
.param ten=1.5u tenoff=1
.param tramp=1u
.include include/settle_drive.spice

Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vddd})
Vss  vssa 0 0
Vemf emf 0 0
Xboard emf rfin vdda vssa nunok_board
Ven enp 0 pwl(0 0 {ten} 0 {ten + 5n} {vddd})
Ren enp en 1k
Xafe rfin cmp en settle vdda vssa nunok_afe
XBcmp cmpb cmp vddd 0 sg13g2_buf_1

.control
save v(cmpb) v(settle) v(en)
tran 5n 24.8u
wrdata quiet.txt v(cmpb) v(settle) v(en)
.endc
.end
