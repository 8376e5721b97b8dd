* ----------------------------------------------------------------------
* fixture.inc  pins, supplies and loads of the front end
* ----------------------------------------------------------------------

* supplies and bias currents, each deck sets iref_on and igc_on
vcc   vcc   0  dc {vdd}
vtst  vtest 0  dc {vtest}
iiref 0 iref   dc {iref_on}
iigc  0 igc    dc {igc_on}

* select inputs through a driver resistance, each deck drives sel0_drv and sel1_drv
rsel0 sel0_drv sel0 100
rsel1 sel1_drv sel1 100

* meter and probe on DET
rdet  det 0 10meg
cdet  det 0 10p

xdut  rfin iout qout det vcc vtest 0 0 0 iref igc sel0 sel1  chuq_top
