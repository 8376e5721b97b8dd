* det.sp  detector readout through the select logic at 6 GHz
* ----------------------------------------------------------------------
* The three RF-off readings come first with no RF and a long time step,
* then the three RF-on readings. Every SEL code is held for hold, which
* is about 13 DET time constants at slow_cold. The reading windows
* below are written out for hold = 100n and start = 20n. The reference
* imbalance is the AC ratio of the pin voltages, as the S-parameters
* would give it.

.include ../spice/chuq_detnet.spice
.include ../spice/chuq_det.spice
.include ../spice/chuq_mux.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/ctrl/chuq_ctrl.spice

* ======================================================================
* Stimulus
* ======================================================================
.param freq      = 6e9
.param emf       = 0.16
.param ratio_db  = 0.5
.param phase_deg = 93
.param hold      = 100n
.param start     = 20n
.param edge      = 1n
.param t_rf      = {start + 3*hold}
.param t_q       = {t_rf + phase_deg/360/freq}

* ======================================================================
* Supplies and detector bias
* ======================================================================
vtest vtest 0 {vtest}
ibias vtest vbias 20u
XMR  vbias vbias 0 0 sg13_lv_nmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR  vbias 0 cap_cmim w=40u l=40u

* ======================================================================
* IOUT and QOUT behind 50 ohm, each terminated by its correlator input
* ======================================================================
vrfi src_i 0 dc 0 ac {emf} sin(0 {emf} {freq} {t_rf} 0 0)
vrfq src_q 0 dc 0 ac {emf*10**(-ratio_db/20)} {-phase_deg}
+ sin(0 {emf*10**(-ratio_db/20)} {freq} {t_q} 0 0)
rsi src_i iout 50
rsq src_q qout 50
rli iout 0 50
rlq qout 0 50
vsni iout iout_net 0

* ======================================================================
* Detectors, mux and select logic
* ======================================================================
XNET iout_net qout det_i det_q det_s vbias 0 chuq_detnet
XDI  det_i out_i vtest 0 vbias chuq_det
XDQ  det_q out_q vtest 0 vbias chuq_det
XDS  det_s out_s vtest 0 vbias chuq_det
XCTL sel0 sel1 en_i en_ib en_q en_qb en_s en_sb vtest 0 chuq_ctrl
XMUX out_i out_q out_s en_i en_ib en_q en_qb en_s en_sb sel0 sel1 det vtest 0 chuq_mux

* SEL 01, 10, 11 with RF off, then again with RF on
vsel0 sel0_src 0 pwl(0 0 {start} 0 {start+edge} {vtest}
+ {start+hold} {vtest} {start+hold+edge} 0
+ {start+2*hold} 0 {start+2*hold+edge} {vtest}
+ {start+4*hold} {vtest} {start+4*hold+edge} 0
+ {start+5*hold} 0 {start+5*hold+edge} {vtest})
vsel1 sel1_src 0 pwl(0 0 {start+hold} 0 {start+hold+edge} {vtest}
+ {start+3*hold} {vtest} {start+3*hold+edge} 0
+ {start+4*hold} 0 {start+4*hold+edge} {vtest})
rsel0 sel0_src sel0 100
rsel1 sel1_src sel1 100

* meter and probe
rmeter det 0 10meg
cmeter det 0 10p

.options method=gear reltol=1e-4

.control
* reference at the pins
ac lin 1 6e9 6e9
let ratio = v(iout) / v(qout)
let ref_amp_db = db(ratio)
let ref_phase = abs(cph(ratio)) * 180 / pi
let ref_phase_deg = abs(ref_phase - 360 * floor((ref_phase + 180) / 360)) - 90
let yin = i(vsni) / v(iout)
let cin_ff = imag(yin) / (2 * pi * 6e9) * 1e15
let rin_kohm = 1 / real(yin) / 1000
print ref_amp_db ref_phase_deg cin_ff rin_kohm

* readings
save det out_i out_q out_s vbias
tran 1n 620n 0 10p
meas tran off_i avg v(det) from=100n to=120n
meas tran off_q avg v(det) from=200n to=220n
meas tran off_s avg v(det) from=300n to=320n
meas tran on_i  avg v(det) from=400n to=420n
meas tran on_q  avg v(det) from=500n to=520n
meas tran on_s  avg v(det) from=600n to=620n
meas tran mv_1 pp v(det) from=100n to=120n
meas tran mv_2 pp v(det) from=200n to=220n
meas tran mv_3 pp v(det) from=300n to=320n
meas tran mv_4 pp v(det) from=400n to=420n
meas tran mv_5 pp v(det) from=500n to=520n
meas tran mv_6 pp v(det) from=600n to=620n
meas tran vbias_v avg v(vbias) from=100n to=120n
meas tran quiet_v avg v(out_i) from=100n to=120n
meas tran rfon_i_v avg v(out_i) from=400n to=420n
meas tran rfon_s_v avg v(out_s) from=400n to=420n

let p_i_mv = (on_i - off_i) * 1000
let p_q_mv = (on_q - off_q) * 1000
let p_s_mv = (on_s - off_s) * 1000
let amp_db = 10 * log10(p_i_mv / p_q_mv)
let cosine = (p_s_mv - p_i_mv - p_q_mv) / (2 * sqrt(p_i_mv * p_q_mv))
let phase_deg = -atan(cosine / sqrt(1 - cosine * cosine)) * 180 / pi
let amp_error_db = abs(amp_db - ac1.ref_amp_db)
let phase_error_deg = abs(phase_deg - ac1.ref_phase_deg)
let big = (mv_1 + mv_2 + abs(mv_1 - mv_2)) / 2
let big = (big + mv_3 + abs(big - mv_3)) / 2
let big = (big + mv_4 + abs(big - mv_4)) / 2
let big = (big + mv_5 + abs(big - mv_5)) / 2
let settle_mv = (big + mv_6 + abs(big - mv_6)) / 2 * 1000
print p_i_mv p_q_mv p_s_mv amp_db phase_deg amp_error_db phase_error_deg settle_mv
print mv_1 mv_2 mv_3 mv_4 mv_5 mv_6 vbias_v quiet_v rfon_i_v rfon_s_v
.endc
