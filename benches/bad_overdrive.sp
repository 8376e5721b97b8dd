CHUQ bad_overdrive: 6 GHz overdrive to +10 dBm and recovery of gain and imbalance
* ----------------------------------------------------------------------
* bad_overdrive.sp  stepped 6 GHz drive, then a -30 dBm probe
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* ======================================================================
* Drive schedule
* ======================================================================
* env is the open-circuit peak of the 50-ohm source: 20.0 mV is -30 dBm,
* 63.2 mV -20 dBm, 632 mV 0 dBm, 1.125 V +5 dBm and 2.0 V +10 dBm. The
* probe runs alone for 300 ns as the reference, the drive steps up to
* +10 dBm and holds there for 300 ns, about five bias time constants at
* slow_cold, and the probe then runs alone for the 1 us of recovery.
.param frf=6e9 tstep={1/frf/24} edge=1n
.param aprobe=20.0m a1=63.25m a2=632.5m a3=1.125 a4=2.0
.param t1=300n t2=400n t3=500n t4=600n t5=900n tstop=1.9u
venv  env   0 dc 0 pwl(0 {aprobe} {t1} {aprobe} {t1+edge} {a1} {t2} {a1} {t2+edge} {a2}
+                     {t3} {a2} {t3+edge} {a3} {t4} {a3} {t4+edge} {a4} {t5} {a4}
+                     {t5+edge} {aprobe} {tstop} {aprobe})
vfreq fmark 0 dc {frf}
brf   p1    0 v = v(env) * sin(2 * pi * v(fmark) * time)
rp1   p1    rfin 50
rl_i  iout  0 50
rl_q  qout  0 50

* The default trapezoidal step stalled at slow_cold under the +10 dBm
* drive (timestep too small on a stage-2 unit at 674 ns). Gear with a
* tighter reltol carries it through.
.options method=gear reltol=1e-4 klu
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
save v(env) v(fmark) v(iout) v(qout) v(vcc) v(vtest) v(iref) v(igc)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.xamp_i_b1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_i_b2)
+ v(xdut.xcore.xamp_q_c1) v(xdut.xcore.xamp_q_b1) v(xdut.xcore.amp_q) v(xdut.xcore.xamp_q_b2)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.xbias_br1) v(xdut.xcore.xbias_br2)
+ v(xdut.xcore.xbias_cr1) v(xdut.xcore.xbias_cr2)
+ v(xdut.xcore.det_i) v(xdut.xcore.det_q) v(xdut.xcore.det_s)
+ v(xdut.xcore.out_i) v(xdut.xcore.out_q) v(xdut.xcore.out_s)
run

* ======================================================================
* HBT junction peaks
* ======================================================================
* Every emitter is on GND, so each collector and base voltage is its VCE
* and VBE. The bias references and helpers see only what the base feeds
* let through, and are read in the same way.
let c1i = v(xdut.xcore.xamp_i_c1)
let b1i = v(xdut.xcore.xamp_i_b1)
let c2i = v(xdut.xcore.amp_i)
let b2i = v(xdut.xcore.xamp_i_b2)
let c1q = v(xdut.xcore.xamp_q_c1)
let b1q = v(xdut.xcore.xamp_q_b1)
let c2q = v(xdut.xcore.amp_q)
let b2q = v(xdut.xcore.xamp_q_b2)
let cr1 = v(xdut.xcore.xbias_cr1)
let br1 = v(xdut.xcore.xbias_br1)
let cr2 = v(xdut.xcore.xbias_cr2)
let br2 = v(xdut.xcore.xbias_br2)
let cb1 = v(xdut.xcore.bias1)
let cb2 = v(xdut.xcore.bias2)

let stage1_i_vce = vecmax(abs(c1i))
let stage1_i_vcb = vecmax(abs(c1i - b1i))
let stage1_i_vbe_rev = vecmax(-b1i)
let stage2_i_vce = vecmax(abs(c2i))
let stage2_i_vcb = vecmax(abs(c2i - b2i))
let stage2_i_vbe_rev = vecmax(-b2i)
let stage1_q_vce = vecmax(abs(c1q))
let stage1_q_vcb = vecmax(abs(c1q - b1q))
let stage1_q_vbe_rev = vecmax(-b1q)
let stage2_q_vce = vecmax(abs(c2q))
let stage2_q_vcb = vecmax(abs(c2q - b2q))
let stage2_q_vbe_rev = vecmax(-b2q)
let ref1_vce = vecmax(abs(cr1))
let ref1_vcb = vecmax(abs(cr1 - br1))
let ref2_vce = vecmax(abs(cr2))
let ref2_vcb = vecmax(abs(cr2 - br2))
let helper1_vce = vecmax(abs(cb1))
let helper1_vcb = vecmax(abs(cb1 - br2))
let helper2_vce = vecmax(abs(cb2))
let helper2_vcb = vecmax(abs(cb2 - br2))
print stage1_i_vce stage1_i_vcb stage1_i_vbe_rev stage2_i_vce stage2_i_vcb stage2_i_vbe_rev
+ stage1_q_vce stage1_q_vcb stage1_q_vbe_rev stage2_q_vce stage2_q_vcb stage2_q_vbe_rev
+ ref1_vce ref1_vcb ref2_vce ref2_vcb helper1_vce helper1_vcb helper2_vce helper2_vcb > hbt_peaks.txt

* ======================================================================
* MOS gate peaks
* ======================================================================
* Only the detector gates carry RF. Every other gate on VTEST sits between
* the rails, and the followers are read for their DC shift under drive.
let gi = v(xdut.xcore.det_i)
let gq = v(xdut.xcore.det_q)
let gs = v(xdut.xcore.det_s)
let det_i_vgs = vecmax(abs(gi - v(xdut.xcore.out_i)))
let det_i_vgd = vecmax(abs(gi - v(vtest)))
let det_i_vgb = vecmax(abs(gi))
let det_q_vgs = vecmax(abs(gq - v(xdut.xcore.out_q)))
let det_q_vgd = vecmax(abs(gq - v(vtest)))
let det_q_vgb = vecmax(abs(gq))
let det_s_vgs = vecmax(abs(gs - v(xdut.xcore.out_s)))
let det_s_vgd = vecmax(abs(gs - v(vtest)))
let det_s_vgb = vecmax(abs(gs))
let follower1_vgs = vecmax(abs(v(igc) - cb1))
let follower1_vgd = vecmax(abs(v(igc) - v(vcc)))
let follower1_vgb = vecmax(abs(v(igc)))
let follower2_vgs = vecmax(abs(v(iref) - cb2))
let follower2_vgd = vecmax(abs(v(iref) - v(vcc)))
let follower2_vgb = vecmax(abs(v(iref)))
print det_i_vgs det_i_vgd det_i_vgb det_q_vgs det_q_vgd det_q_vgb det_s_vgs det_s_vgd det_s_vgb
+ follower1_vgs follower1_vgd follower1_vgb follower2_vgs follower2_vgd follower2_vgb > mos_peaks.txt

linearize v(env) v(fmark) v(iout) v(qout)
wrdata tran.dat v(env) v(fmark) v(iout) v(qout)
rusage totalcputime
.endc
.end
