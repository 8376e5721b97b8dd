CHUQ gain_sweep: gain against frequency over the IGC range
* ----------------------------------------------------------------------
* gain_sweep.sp  receive-mode gain at six IGC settings
* ----------------------------------------------------------------------
* A design aid for make gain-control and the datasheet plot. It judges
* no row, and signoff does not run it.
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

vp1 p1 0 dc 0 ac 1
rp1 p1 rfin 50
rl_i iout 0 50
rl_q qout 0 50

.control
set num_threads=1
save iout qout
ac lin 41 4e9 8e9
wrdata igc100.dat v(iout) v(qout)
alter iigc dc=70u
ac lin 41 4e9 8e9
wrdata igc70.dat v(iout) v(qout)
alter iigc dc=50u
ac lin 41 4e9 8e9
wrdata igc50.dat v(iout) v(qout)
alter iigc dc=30u
ac lin 41 4e9 8e9
wrdata igc30.dat v(iout) v(qout)
alter iigc dc=20u
ac lin 41 4e9 8e9
wrdata igc20.dat v(iout) v(qout)
alter iigc dc=10u
ac lin 41 4e9 8e9
wrdata igc10.dat v(iout) v(qout)
rusage totalcputime
.endc
.end
