CHUQ gain_control: 6 GHz gain at both ends of IGC
* ----------------------------------------------------------------------
* gain_control.sp  gain at IGC 100 uA and 10 uA
* ----------------------------------------------------------------------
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
ac lin 1 6e9 6e9
wrdata gc100.dat v(iout) v(qout)
alter iigc dc=10u
ac lin 1 6e9 6e9
wrdata gc10.dat v(iout) v(qout)
.endc
.end
