CHUQ bad_pins: open bias pins, floating select and VTEST off in receive mode
* ----------------------------------------------------------------------
* bad_pins.sp  operating point and 6 GHz gain of each bad input
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u

* SEL drivers, each behind a switchable series resistance
vsel0  sel0_src 0        dc 0
vsel1  sel1_src 0        dc 0
rdrv0  sel0_src sel0_drv 1m
rdrv1  sel1_src sel1_drv 1m

vp1    p1       0        dc 0 ac 1
rp1    p1       rfin     50
rl_i   iout     0        50
rl_q   qout     0        50

* Collector resistor replicas at the stage currents, as in bias_step.
* They have their own supply to keep their 7 mA out of the rail reading.
vccr   vccr     0        dc {vdd}
xrep1  vccr     rep1     0      rppd w=8u  l=3.27u
irep1  rep1     0        dc 3m
xrep2  vccr     rep2     0      rppd w=10u l=3.04u
irep2  rep2     0        dc 4m

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det) v(iout) v(qout)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)

* ======================================================================
* Cases
* ======================================================================
* An open pin is its zero-current source. The pin node then has no
* driver, as on a probe card with the needle lifted.

* nominal
op
wrdata op_nominal.dat v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)
ac lin 1 6e9 6e9
wrdata ac_nominal.dat v(iout) v(qout)

* IREF open
alter iiref dc=0
op
wrdata op_iref_open.dat v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)
ac lin 1 6e9 6e9
wrdata ac_iref_open.dat v(iout) v(qout)
alter iiref dc=100u

* IGC open
alter iigc dc=0
op
wrdata op_igc_open.dat v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)
ac lin 1 6e9 6e9
wrdata ac_igc_open.dat v(iout) v(qout)
alter iigc dc=100u

* both SEL pins open, only the on-chip pull-downs hold them
alter rdrv0 resistance=1e12
alter rdrv1 resistance=1e12
op
wrdata op_sel_open.dat v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)
ac lin 1 6e9 6e9
wrdata ac_sel_open.dat v(iout) v(qout)
alter rdrv0 resistance=1m
alter rdrv1 resistance=1m

* VTEST off in receive mode
alter vtst dc=0
op
wrdata op_vtest_off.dat v(vcc) v(vtest) v(rep1) v(rep2) vcc#branch vtst#branch v(det)
+ v(iref) v(igc) v(sel0) v(sel1) v(xdut.en_i) v(xdut.en_q) v(xdut.en_s)
+ v(xdut.xcore.xamp_i_c1) v(xdut.xcore.amp_i) v(xdut.xcore.xamp_q_c1) v(xdut.xcore.amp_q)
+ v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.vdet)
ac lin 1 6e9 6e9
wrdata ac_vtest_off.dat v(iout) v(qout)
rusage totalcputime
.endc
.end
