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

* SEL 01, 10, 11 in windows of 100 ns with 200 ps edges
.param hold=100n edge=200p
vsel0 sel0_drv 0 dc 0 pwl(0 {vtest} {hold} {vtest} {hold+edge} 0 {2*hold} 0 {2*hold+edge} {vtest})
vsel1 sel1_drv 0 dc 0 pwl(0 0 {hold} 0 {hold+edge} {vtest})

.control
ac lin 1 6e9 6e9
wrdata sp6.dat v(iout) v(qout)

* offsets, no RF and a long time step
tran 1n 300n 0 1n
meas tran off_i avg v(det) from=80n to=100n
meas tran off_q avg v(det) from=180n to=200n
meas tran off_s avg v(det) from=280n to=300n
meas tran ripple_off_i pp v(det) from=80n to=100n
meas tran ripple_off_q pp v(det) from=180n to=200n
meas tran ripple_off_s pp v(det) from=280n to=300n

* readings at -20 dBm, 63.2 mV of open-circuit peak
alter @vp1[sin] = [ 0 63.25m 6e9 0 0 0 ]
tran 8.3333p 300n 0 8.3333p
meas tran on_i avg v(det) from=80n to=100n
meas tran on_q avg v(det) from=180n to=200n
meas tran on_s avg v(det) from=280n to=300n
meas tran ripple_on_i pp v(det) from=80n to=100n
meas tran ripple_on_q pp v(det) from=180n to=200n
meas tran ripple_on_s pp v(det) from=280n to=300n
.endc
.end
