CHUQ lin_core: large-signal response of the drawn core alone
* ----------------------------------------------------------------------
* lin_core.sp  two tones, then a stepped tone at hyb_i
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.include core_fixture.inc
.param iref_on=100u igc_on=100u

* ======================================================================
* Drive schedule
* ======================================================================
* env2 is the open-circuit peak of each of two tones 50 MHz either side
* of frf, env that of one tone at frf, both behind 50 ohm at hyb_i. The
* two tones run first at -35 and -30 dBm each, below the range where the
* bias shifts with drive. The single tone then steps through -40, -30,
* -25, -22, -19, -16, -13, -10, -5 and 0 dBm. The first level of each
* part is held 200 ns or 300 ns and every later one 120 ns, so the bias
* has settled over the last 40 ns of each, where the post reads it.
.param frf=6e9 spacing=50e6 tstep={1/frf/24} edge=1n hold=120n
.param k0=11.25m k1=20.0m
.param l0=6.325m l1=20.0m l2=35.57m l3=50.24m l4=70.96m l5=100.2m l6=141.6m l7=200.0m
.param l8=355.7m l9=632.5m
.param s0={200n+hold} t0={s0+300n} tstop={t0+9*hold}
venv2 env2  0 dc 0 pwl(0 {k0} 200n {k0} {200n+edge} {k1} {s0} {k1} {s0+edge} 0 {tstop} 0)
venv  env   0 dc 0 pwl(0 0 {s0} 0 {s0+edge} {l0} {t0} {l0} {t0+edge} {l1}
+                     {t0+hold} {l1} {t0+hold+edge} {l2} {t0+2*hold} {l2} {t0+2*hold+edge} {l3}
+                     {t0+3*hold} {l3} {t0+3*hold+edge} {l4} {t0+4*hold} {l4} {t0+4*hold+edge} {l5}
+                     {t0+5*hold} {l5} {t0+5*hold+edge} {l6} {t0+6*hold} {l6} {t0+6*hold+edge} {l7}
+                     {t0+7*hold} {l7} {t0+7*hold+edge} {l8} {t0+8*hold} {l8} {t0+8*hold+edge} {l9}
+                     {tstop} {l9})
vfreq fmark 0 dc {frf}
vspc  smark 0 dc {spacing}
brf   p1    0 v = v(env) * sin(2 * pi * v(fmark) * time)
+              + v(env2) * (sin(2 * pi * (v(fmark) - v(smark)) * time) + sin(2 * pi * (v(fmark) + v(smark)) * time))
rp1   p1    hyb_i 50
rin_q hyb_q 0 50
rl_i  iout  0 50
rl_q  qout  0 50

.options klu
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
save v(env) v(env2) v(fmark) v(smark) v(iout)
run
linearize v(env) v(env2) v(fmark) v(smark) v(iout)
wrdata tran.dat v(env) v(env2) v(fmark) v(smark) v(iout)
rusage totalcputime
.endc
.end
