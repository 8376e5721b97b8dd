CHUQ band_check: detector readings at one band step, driven from RFIN
* ----------------------------------------------------------------------
* band_check.sp  whole circuit at -20 dBm, three detectors at once
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
.param freq=6e9 tmax=5p
.csparam step = {tmax}

* every select gate off, the three detector outputs read at once
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* -20 dBm from RFIN, on from the start
vp1  p1    0  dc 0 ac 1 sin(0 63.25m {freq} 0 0 0)
rp1  p1    rfin 50
rl_i iout  0  50
rl_q qout  0  50

.options klu

.control
save v(iout) v(qout) v(xdut.xcore.out_i) v(xdut.xcore.out_q) v(xdut.xcore.out_s)
let fc = @vp1[sin][2]
ac lin 1 $&fc $&fc
wrdata sp.dat v(iout) v(qout)

* The amplifiers rectify at -20 dBm and settle within 300 ns (testmode).
* Offsets are the operating point.
tran 1n 322n 0 $&step
meas tran off_i find v(xdut.xcore.out_i) at=0
meas tran off_q find v(xdut.xcore.out_q) at=0
meas tran off_s find v(xdut.xcore.out_s) at=0
meas tran on_i avg v(xdut.xcore.out_i) from=300n to=320n
meas tran on_q avg v(xdut.xcore.out_q) from=300n to=320n
meas tran on_s avg v(xdut.xcore.out_s) from=300n to=320n
meas tran early_i avg v(xdut.xcore.out_i) from=280n to=300n
meas tran early_q avg v(xdut.xcore.out_q) from=280n to=300n
meas tran early_s avg v(xdut.xcore.out_s) from=280n to=300n
rusage totalcputime
.endc
.end
