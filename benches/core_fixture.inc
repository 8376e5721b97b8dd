* ----------------------------------------------------------------------
* core_fixture.inc  pins, supplies and loads of chuq_core alone
* ----------------------------------------------------------------------

* supplies and bias currents, each deck sets iref_on and igc_on
vcc    vcc    0      dc {vdd}
vtst   vtest  0      dc {vtest}
iiref  0      iref   dc {iref_on}
iigc   0      igc    dc {igc_on}
rsel0  sel0   0      100
rsel1  sel1   0      100

* Every select gate is held off, as chuq_ctrl holds it at SEL 00. The
* resistors stand in for the output resistance of its drivers.
ren_i  en_i   0      1k
ren_q  en_q   0      1k
ren_s  en_s   0      1k
ren_ib en_ib  vtest  1k
ren_qb en_qb  vtest  1k
ren_sb en_sb  vtest  1k

* meter and probe on DET
rdet   det    0      10meg
cdet   det    0      10p

xdut   hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1
+      en_i en_ib en_q en_qb en_s en_sb  chuq_core
