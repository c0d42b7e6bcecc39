* nunok_afe: the NUNOK analog front end, the five blocks joined as in the plan's block diagram.
* RFIN -> detector -> ENV -> threshold -> SIG (= ENV - V_fix) and THR (= mean of ENV)
*      -> preamp (SIG on INP, THR on INN) -> comparator -> CMP (high during a mark).
* The bias block feeds each block a 25 nA PTAT sink and is gated, with every block, by EN.
* Estimated wire loads (Cw*) are plain capacitors on the nets that cross the floorplan; they go
* once a block is drawn and extracted.
.include nunok_bias.spice
.include nunok_detector.spice
.include nunok_threshold.spice
.include nunok_preamp.spice
.include nunok_comparator.spice

.subckt nunok_afe RFIN CMP EN SETTLE VDDA VSSA
xbias VDDA VSSA EN ib_det ib_thr ib_pre ib_cmp nunok_bias
xdet  RFIN ENV ib_det VDDA VSSA EN SETTLE nunok_detector
xthr  ENV SIG THR ib_thr SETTLE EN VDDA VSSA nunok_threshold
xpre  SIG THR OUTP OUTN ib_pre VDDA VSSA nunok_preamp
xcmp  OUTP OUTN CMP ib_cmp EN VDDA VSSA nunok_comparator
* bias lines run from the bias block across the core to each block (~150 um of Metal2 each)
Cw_ibdet ib_det VSSA 10f
Cw_ibthr ib_thr VSSA 10f
Cw_ibpre ib_pre VSSA 10f
Cw_ibcmp ib_cmp VSSA 10f
* short signal hops between neighbouring blocks (~30 um each)
Cw_env  ENV  VSSA 2f
Cw_sig  SIG  VSSA 2f
Cw_thr  THR  VSSA 2f
Cw_outp OUTP VSSA 2f
Cw_outn OUTN VSSA 2f
* EN and SETTLE are routed to every block (~300 um), CMP to the logic's edge (~100 um)
Cw_en     EN     VSSA 20f
Cw_settle SETTLE VSSA 5f
Cw_cmp    CMP    VSSA 5f
.ends nunok_afe
