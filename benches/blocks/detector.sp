* nunok_detector block bench: OOK carrier through 50 ohm and the board L, loaded by the threshold and preamp
.include ../../cells/nunok_detector.spice

.param pin_dbm=-30
.param f0=433.92e6
* EMF peak of a 50 ohm source delivering pin_dbm into a matched load
.param pdbm={pin_dbm}
.param vemf={sqrt(8*50*pow(10, pdbm/10)*1e-3)}
* board L, centred on the tt input C (0.77 pF: detector, limiter, tuning C, ESD, pad); Q 30
.param lval=175.2n
.param resr={2*3.14159265*f0*lval/30}

Vdd VDDA 0 {vdd}
Vss VSSA 0 0

* ---- source: OOK envelope with 5 ns edges, 1-mark 6.000-7.333 us, 0-mark 8.000-8.667 us
Venv ENVC 0 PWL(0 0 6u 0 6.005u 1 7.333u 1 7.338u 0 8u 0 8.005u 1 8.667u 1 8.672u 0)
Bsrc SRC 0 V = v(ENVC) * {vemf} * sin(2*3.14159265*{f0}*time)
Rsrc SRC N1 50
Lin N1 N2 {lval}
Resr N2 RFIN {resr}
XD1 VDDA RFIN VSSA diodevdd_2kv
XD2 VDDA RFIN VSSA diodevss_2kv
Cpad RFIN VSSA 100f

* ---- stand-ins: bias block's 25 nA sink on IB; EN through 1 kohm with 5 ns edges
Iib IB 0 25n
Vens ENS 0 PWL(0 0 0.5u 0 0.505u {vdd})
Ren ENS EN 1k

Xdet RFIN ENV IB VDDA VSSA EN nunok_detector

* ---- loads: threshold (R_s 400 k + 25 nA sink at SIG; R_f 6 M + C_f 0.6 pF) and preamp gates
XRs ENV SIG VSSA rhigh w=0.5u l=135u b=0
Isig SIG 0 25n
XRf ENV THR VSSA rhigh w=0.5u l=2030u b=0
XCf THR VSSA cap_cmim w=20u l=20u
Vpre PS 0 0.75
XMPA VSSA SIG PS PS sg13_lv_pmos w=8u l=2.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMPB VSSA THR PS PS sg13_lv_pmos w=8u l=2.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u

.save v(ENV) v(RFIN) i(Vdd) v(VDDA) v(xdet.vtop) v(xdet.vref)
.control
tran 0.05n 9.5u 0 0.1n
meas tran env_rest_v find v(env) at=5.95u
meas tran env_end find v(env) at=7.333u
let env_step_mv = (env_end - env_rest_v) * 1000
let vhalf = env_rest_v + (env_end - env_rest_v) / 2
meas tran t_rise when v(env)=$&vhalf rise=1 td=6u
meas tran t_fall when v(env)=$&vhalf fall=1 td=7.333u
let rise_ns = (t_rise - 6u) * 1e9
let fall_ns = (t_fall - 7.333u) * 1e9
meas tran env_mark_v max v(env) from=6u to=9u
meas tran rfin_max_v max v(rfin) from=5u to=9.5u
meas tran rfin_min_v min v(rfin) from=5u to=9.5u
meas tran idd_avg avg i(vdd) from=4u to=5.95u
let idd_na = -idd_avg * 1e9
* ENV 1 us and 2 us after EN rises (start-up check, target: at rest within ~2 us)
meas tran env_1us find v(env) at=1.5u
meas tran env_2us find v(env) at=2.5u
print env_rest_v
print env_step_mv
print rise_ns
print fall_ns
print env_mark_v
print rfin_max_v
print rfin_min_v
print idd_na
print env_1us
print env_2us
* headroom: the top source's Vds (VDDA - VTOP) at rest, and ENV 5 us after EN (when SETTLE falls)
meas tran vdd_v find v(vdda) at=5.95u
meas tran vtop_v find v(xdet.vtop) at=5.95u
meas tran vref_v find v(xdet.vref) at=5.95u
meas tran env_5us find v(env) at=5.5u
let vtop_vds_mv = (vdd_v - vtop_v) * 1000
let env_5us_err_mv = (env_5us - env_rest_v) * 1000
print vtop_vds_mv
print vref_v
print env_5us_err_mv
.endc
.end
