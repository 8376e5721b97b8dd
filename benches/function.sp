CHUQ function: image rejection of the whole circuit in transient
* ----------------------------------------------------------------------
* function.sp  6 GHz at -20 dBm, one-bin Fourier of IOUT and QOUT
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* -20 dBm available from 50 ohm is 63.2 mV of open-circuit peak
.param frf=6e9 arf=63.25m tstep={1/frf/40}
vp1 p1 0 dc 0 sin(0 {arf} {frf} 0 0 0)
rp1 p1 rfin 50
rl_i iout 0 50
rl_q qout 0 50

.tran {tstep} 40n 0 {tstep}

.control
run
linearize v(iout) v(qout)
wrdata tran.dat v(iout) v(qout)
.endc
.end
