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
* SEL 00 for wait with the RF on, then 01 for hold_i and 10 and 11 for
* hold each, with 200 ps edges. Each reading is the last 15 ns of its
* code.
*
* At -20 dBm the amplifiers rectify and the stage-2 current rises from
* its operating point. IOUT and the detector outputs settle with it:
*
*   corner      stage-2 rise   slow part   fast part
*   fast_cold   61 %           80 ns       34 ns
*   slow_cold   32 %           74 ns       31 ns
*   tt          27 %           57 ns       26 ns
*
* fast_cold is therefore the slowest corner. There the I output is still
* 3.9 uV (0.13 %) short at 400 ns, which moves the readout by 0.004 dB
* and 0.05 degrees against a 550 ns wait. A 200 ns wait moved it by 0.16
* degrees, so the wait must not be cut further.
*
* The I code gets the longer hold, because DET starts from 0 V and
* takes 60 ns to come within 0.5 uV at slow_cold. The steps between
* codes settle within 1.3 uV in 40 ns. Each transient runs 2 ns past
* its last window, because an average that ends on the final point of
* a run is unreliable.
.param wait=300n hold_i=100n hold=60n edge=200p
.param t1={wait} t2={wait+hold_i} t3={wait+hold_i+hold}
vsel0 sel0_drv 0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {vtest} {t2} {vtest} {t2+edge} 0
+ {t3} 0 {t3+edge} {vtest})
vsel1 sel1_drv 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {vtest})

* KLU takes about a third off each transient step of the extracted core
.options klu

.control
* DET noise with the RF off at each SEL code, from 1 mHz. KLU breaks
* .noise, so these runs take the sparse solver. They come first, so
* that their plots are noise1, noise3 and noise5 and the SEL level
* stays in the const plot.
option sparse
let high = @vtst[dc]
alter vsel0 dc = high
noise v(det) vp1 dec 10 1m 100k
setplot noise1
wrdata noise_i.dat onoise_spectrum
alter vsel0 dc = 0
alter vsel1 dc = high
noise v(det) vp1 dec 10 1m 100k
setplot noise3
wrdata noise_q.dat onoise_spectrum
alter vsel0 dc = high
noise v(det) vp1 dec 10 1m 100k
setplot noise5
wrdata noise_s.dat onoise_spectrum
alter vsel0 dc = 0
alter vsel1 dc = 0
option klu

ac lin 1 6e9 6e9
wrdata sp6.dat v(iout) v(qout)

* low-gain outputs, for the gain-control readings of the screen
alter iigc dc = 10u
ac lin 1 6e9 6e9
wrdata sp6_low.dat v(iout) v(qout)
alter iigc dc = 100u

save det

* offsets, no RF and a long time step
tran 1n 522n 0 1n
wrdata det_off.dat v(det)
meas tran off_i avg v(det) from=385n to=400n
meas tran off_q avg v(det) from=445n to=460n
meas tran off_s avg v(det) from=505n to=520n
meas tran ripple_off_i pp v(det) from=385n to=400n
meas tran ripple_off_q pp v(det) from=445n to=460n
meas tran ripple_off_s pp v(det) from=505n to=520n
meas tran first_off_i avg v(det) from=385n to=392.5n
meas tran first_off_q avg v(det) from=445n to=452.5n
meas tran first_off_s avg v(det) from=505n to=512.5n
meas tran second_off_i avg v(det) from=392.5n to=400n
meas tran second_off_q avg v(det) from=452.5n to=460n
meas tran second_off_s avg v(det) from=512.5n to=520n

* readings at -20 dBm, 63.2 mV of open-circuit peak
* 12.5 ps is 13 points a carrier period. Against 8.33 ps it moved the
* readout errors by at most 0.044 dB and 0.077 degrees at tt and
* fast_cold, and takes a quarter off the bench's CPU time.
alter @vp1[sin] = [ 0 63.25m 6e9 0 0 0 ]
tran 12.5p 522n 0 12.5p
meas tran on_i avg v(det) from=385n to=400n
meas tran on_q avg v(det) from=445n to=460n
meas tran on_s avg v(det) from=505n to=520n
meas tran ripple_on_i pp v(det) from=385n to=400n
meas tran ripple_on_q pp v(det) from=445n to=460n
meas tran ripple_on_s pp v(det) from=505n to=520n

* drift, second half of each reading window less its first half
meas tran first_i avg v(det) from=385n to=392.5n
meas tran first_q avg v(det) from=445n to=452.5n
meas tran first_s avg v(det) from=505n to=512.5n
meas tran second_i avg v(det) from=392.5n to=400n
meas tran second_q avg v(det) from=452.5n to=460n
meas tran second_s avg v(det) from=512.5n to=520n
wrdata det_on.dat v(det)
rusage totalcputime
.endc
.end
