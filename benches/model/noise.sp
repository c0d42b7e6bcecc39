* Model characterisation: input-referred noise of the listening chain (.noise, no carrier)
* The detector fed by nunok_bias and loaded by the threshold network and the preamp, as in
* benches/model/detector_law.sp, at its listening operating point: EN high, SETTLE low (from a kit
* buffer), no carrier; the RF input through the board's 50 ohm, matching L and ESD. The output is
* the preamp's differential output; its noise, integrated from 100 Hz to 100 MHz, divided by the
* preamp's low-frequency gain in this circuit, is the noise at the preamp's input (SIG - THR) over
* the preamp's band. It covers the detector, R_s, R_f with C_f (which high-pass ENV's noise at
* SIG - THR), the bias sinks and the preamp; the comparator, a latch with hysteresis, has no
* small-signal point and is left out. ngspice's devices are silent in transient, so the model adds
* this figure as seeded Gaussian samples: an estimate from .noise.
* Prints: gain0_db (preamp gain, OUTP-OUTN over SIG-THR at 1 kHz), f3db_mhz (its -3 dB),
* onoise_uv (integrated output noise, uV rms), noise_in_uv (input-referred, uV rms).
.include ../../cells/nunok_afe.spice

.param ten=0 tenoff=1
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}
Vsl settle_l 0 0
XBsettle settle settle_l vddd 0 sg13g2_buf_1
* the board: 50 ohm source (here the noise analysis's input), matching L with its ESR, ESD, pad
.param fc=433.92e6 lmatch=175.2n
Vsrc src 0 dc 0 ac 1
Rsrc src n1 50
Lm n1 n2 {lmatch}
Resr n2 rfin {2*3.14159265*fc*lmatch/30}
XDpos vdda rfin 0 diodevdd_2kv
XDneg vdda rfin 0 diodevss_2kv
Cpad rfin 0 100f
xbias vdda 0 en ib_det ib_thr ib_pre ib_cmp nunok_bias
xdet  rfin env ib_det vdda 0 en settle nunok_detector
xthr  env sig thr ib_thr settle en vdda 0 nunok_threshold
xpre  sig thr_pin outp outn ib_pre vdda 0 nunok_preamp
XLC ib_cmp ib_cmp vdda vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cw_ibdet ib_det 0 10f
Cw_ibthr ib_thr 0 10f
Cw_ibpre ib_pre 0 10f
Cw_env env 0 2f
Cw_sig sig 0 2f
Cw_thr thr 0 2f
Cl_outp outp 0 20f
Cl_outn outn 0 20f
* the preamp's gain in this circuit: a 0 V source in series with INN (no DC change), AC 1 for the
* gain and AC 0 for the noise analysis, whose input is the RF source
Vg thr_pin thr dc 0 ac 0

.control
op
print v(env) v(sig) v(thr) v(outp) v(outn)
alter vsrc acmag=0
alter vg acmag=1
ac dec 20 100 100meg
let gd = mag(v(outp) - v(outn))
meas ac g0 find gd at=1k
let g3 = g0/sqrt(2)
meas ac f3 when gd=$&g3 fall=1
let gain0_db = 20*log10(g0)
let f3db_mhz = f3/1e6
echo "gain0_db = $&gain0_db"
echo "f3db_mhz = $&f3db_mhz"
set g0s = $&g0
alter vg acmag=0
alter vsrc acmag=1
noise v(outp, outn) Vsrc dec 20 100 100meg
setplot noise2
let onoise_uv = onoise_total*1e6
let noise_in_uv = onoise_total/$g0s*1e6
echo "onoise_uv = $&onoise_uv"
echo "noise_in_uv = $&noise_in_uv"
.endc
.end
