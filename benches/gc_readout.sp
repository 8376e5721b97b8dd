CHUQ gc_readout: gain-control range read through the detectors
* ----------------------------------------------------------------------
* gc_readout.sp  SEL 01 and 10 readings at IGC 100 uA and 10 uA
* ----------------------------------------------------------------------
* A design aid for the tester procedure. It judges no row, and signoff
* does not run it. Both gains are read at -20 dBm, and the range read
* this way is compared with the AC range of the same run. At -10 dBm the
* low-gain channel expands under drive and reads about 5 dB short.
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u

vp1 p1 0 dc 0 ac 1 sin(0 0 6e9 0 0 0)
rp1 p1 rfin 50
rl_i iout 0 50
rl_q qout 0 50

* SEL 00 for wait, then 01 and 10 for hold each, as in testmode
.param wait=550n hold=100n edge=200p
.param t1={wait} t2={wait+hold}
vsel0 sel0_drv 0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {vtest} {t2} {vtest} {t2+edge} 0)
vsel1 sel1_drv 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {vtest})

.options klu

.control
set num_threads=1
save det iout qout

* AC range
ac lin 1 6e9 6e9
wrdata ac100.dat v(iout) v(qout)
alter iigc dc=10u
ac lin 1 6e9 6e9
wrdata ac10.dat v(iout) v(qout)

* IGC 10 uA, offsets, then -20 dBm (63.2 mV of open-circuit peak)
tran 1n 752n 0 1n
meas tran off10_i avg v(det) from=630n to=650n
meas tran off10_q avg v(det) from=730n to=750n
alter @vp1[sin] = [ 0 63.25m 6e9 0 0 0 ]
tran 8.3333p 752n 0 8.3333p
meas tran on10_i avg v(det) from=630n to=650n
meas tran on10_q avg v(det) from=730n to=750n

* IGC 100 uA, offsets, then -20 dBm
alter iigc dc=100u
alter @vp1[sin] = [ 0 0 6e9 0 0 0 ]
tran 1n 752n 0 1n
meas tran off100_i avg v(det) from=630n to=650n
meas tran off100_q avg v(det) from=730n to=750n
alter @vp1[sin] = [ 0 63.25m 6e9 0 0 0 ]
tran 8.3333p 752n 0 8.3333p
meas tran on100_i avg v(det) from=630n to=650n
meas tran on100_q avg v(det) from=730n to=750n
rusage totalcputime
.endc
.end
