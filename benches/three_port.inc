* ----------------------------------------------------------------------
* three_port.inc  RFIN, IOUT and QOUT ports, 4 to 8 GHz
* ----------------------------------------------------------------------
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* ports behind 50 ohm
vp1 p1 0 dc 0 ac 1
rp1 p1 rfin 50
vp2 p2 0 dc 0 ac 0
rp2 p2 iout 50
vp3 p3 0 dc 0 ac 0
rp3 p3 qout 50

.control
ac lin 81 4e9 8e9
wrdata port1.dat v(rfin) v(iout) v(qout)
alter vp1 ac=0
alter vp2 ac=1
ac lin 81 4e9 8e9
wrdata port2.dat v(rfin) v(iout) v(qout)
alter vp2 ac=0
alter vp3 ac=1
ac lin 81 4e9 8e9
wrdata port3.dat v(rfin) v(iout) v(qout)
.endc
