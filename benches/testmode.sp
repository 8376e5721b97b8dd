CHUQ testmode: detector readout against S-parameters at 6 GHz
* ----------------------------------------------------------------------
* testmode.sp  AC at 6 GHz, then DET readings with RF off and on
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u

* RF source, silent until the second transient
vp1 p1 0 dc 0 ac 1 sin(0 0 6e9 0 0 0)
rp1 p1 rfin 50
rl_i iout 0 50
rl_q qout 0 50

* ======================================================================
* Select sequence
* ======================================================================
* SEL 00 for wait, then 01, 10 and 11 for hold each, with 200 ps edges.
* At -20 dBm the amplifiers rectify enough to raise the stage-2 current
* by about 40 %, and IOUT then grows by 20 % with a time constant of
* about 55 ns at slow_cold. The detector gate bias hold adds a smaller
* 25 ns part. The first reading therefore waits ten of the longer time
* constants under SEL 00, with the RF on. Each transient runs 2 ns past
* its last window, because an average that ends on the final point of a
* run is unreliable.
.param wait=550n hold=100n edge=200p
.param t1={wait} t2={wait+hold} t3={wait+2*hold}
vsel0 sel0_drv 0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {vtest} {t2} {vtest} {t2+edge} 0
+ {t3} 0 {t3+edge} {vtest})
vsel1 sel1_drv 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {vtest})

* KLU takes about a third off each transient step of the extracted core
.options klu

.control
ac lin 1 6e9 6e9
wrdata sp6.dat v(iout) v(qout)
save det

* offsets, no RF and a long time step
tran 1n 852n 0 1n
wrdata det_off.dat v(det)
meas tran off_i avg v(det) from=630n to=650n
meas tran off_q avg v(det) from=730n to=750n
meas tran off_s avg v(det) from=830n to=850n
meas tran ripple_off_i pp v(det) from=630n to=650n
meas tran ripple_off_q pp v(det) from=730n to=750n
meas tran ripple_off_s pp v(det) from=830n to=850n

* readings at -20 dBm, 63.2 mV of open-circuit peak
* 12.5 ps is 13 points a carrier period. Against 8.33 ps it moved the
* readout errors by at most 0.044 dB and 0.077 degrees at tt and
* fast_cold, and takes a quarter off the bench's CPU time.
alter @vp1[sin] = [ 0 63.25m 6e9 0 0 0 ]
tran 12.5p 852n 0 12.5p
meas tran on_i avg v(det) from=630n to=650n
meas tran on_q avg v(det) from=730n to=750n
meas tran on_s avg v(det) from=830n to=850n
meas tran ripple_on_i pp v(det) from=630n to=650n
meas tran ripple_on_q pp v(det) from=730n to=750n
meas tran ripple_on_s pp v(det) from=830n to=850n

* drift, second half of each reading window less its first half
meas tran first_i avg v(det) from=630n to=640n
meas tran first_q avg v(det) from=730n to=740n
meas tran first_s avg v(det) from=830n to=840n
meas tran second_i avg v(det) from=640n to=650n
meas tran second_q avg v(det) from=740n to=750n
meas tran second_s avg v(det) from=840n to=850n
wrdata det_on.dat v(det)
rusage totalcputime
.endc
.end
