* The logic in Icarus through ngspice's d_cosim, shared by the whole-circuit benches.
* Its inputs come from analog nets through bridges at half the logic supply; its outputs
* leave through bridges with 2 ns edges, and SETTLE reaches the analog core through a kit
* buffer (a real driver). CMP reaches the logic through cmpb, the output of the kit buffer that
* loads it, as at the logic's edge; the deck instantiates that buffer after the core, as the quiet
* deck does, so the kit's mismatch draws come in the same order in both and a sample is one die.
* The bridges take the bit vectors MSB first: din = {ADDR[7:0], TEST, CMP, EN, CLK},
* dout = {CMPO, STROBE, DATA, SETTLE, WAKE} (tb/nunok_cosim.sv).
* Nodes the deck provides: vddd, clk, en, cmpb, test, a7..a0 (ADDR as levels).
* Nodes it gets: settle (the kit buffer's output), wake, data, strobe, cmpo (bridge outputs).
.model nunok_adc adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model nunok_dac dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
.model nunok_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/nunok_cosim.vvp"]
Aadc [a7 a6 a5 a4 a3 a2 a1 a0 test cmpb en clk] [d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_test d_cmp d_en d_clk] nunok_adc
Alogic [d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0 d_test d_cmp d_en d_clk] [d_cmpo d_strobe d_data d_settle d_wake] nunok_rtl
Adac [d_cmpo d_strobe d_data d_settle d_wake] [cmpo strobe data settle_l wake] nunok_dac
XBsettle settle settle_l vddd 0 sg13g2_buf_1
