CHUQ lin_top: large-signal response and long spectrum of the whole circuit
* ----------------------------------------------------------------------
* lin_top.sp  6 GHz AC gain, then a stepped 6 GHz tone at RFIN
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* ======================================================================
* Drive staircase
* ======================================================================
* env is the open-circuit peak of the 50-ohm source at RFIN. The tone
* holds -20 dBm for 300 ns, whose last 150 ns is the long spectral
* record, then steps through -16, -13, -10, -6, -3, 0, +3 and +6 dBm,
* 120 ns each. vac carries the small-signal reference and is silent in
* the transient.
.param frf=6e9 tstep={1/frf/24} edge=1n hold=120n
.param l0=63.25m l1=100.2m l2=141.6m l3=200.0m l4=317.0m l5=447.7m l6=632.5m l7=893.4m
.param l8=1.2619
.param t0=300n tstop={t0+8*hold}
venv  env   0 dc 0 pwl(0 {l0} {t0} {l0} {t0+edge} {l1} {t0+hold} {l1} {t0+hold+edge} {l2}
+                     {t0+2*hold} {l2} {t0+2*hold+edge} {l3} {t0+3*hold} {l3} {t0+3*hold+edge} {l4}
+                     {t0+4*hold} {l4} {t0+4*hold+edge} {l5} {t0+5*hold} {l5} {t0+5*hold+edge} {l6}
+                     {t0+6*hold} {l6} {t0+6*hold+edge} {l7} {t0+7*hold} {l7} {t0+7*hold+edge} {l8}
+                     {tstop} {l8})
vfreq fmark 0 dc {frf}
brf   p1    p0 v = v(env) * sin(2 * pi * v(fmark) * time)
vac   p0    0 dc 0 ac 1
rp1   p1    rfin 50
rl_i  iout  0 50
rl_q  qout  0 50

.options klu
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
save v(env) v(fmark) v(iout) v(qout)
ac lin 1 6e9 6e9
wrdata ac6.dat v(iout) v(qout)
run
linearize v(env) v(fmark) v(iout) v(qout)
wrdata tran.dat v(env) v(fmark) v(iout) v(qout)
rusage totalcputime
.endc
.end
