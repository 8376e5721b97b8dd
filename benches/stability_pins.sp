CHUQ stability_pins: core two-port with impedances in its vss and VCC pins
* ----------------------------------------------------------------------
* stability_pins.sp  core two-port behind supply and ground pins
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.param iref_on=100u igc_on=100u
.param l_vss=50p  r_vss=0.2
.param l_vcc=1n   r_vcc=0.5

* ======================================================================
* Pin impedances
* ======================================================================
* The ports, loads and supplies sit on node 0 and the core on vss, so
* the output current of stage 2 returns through l_vss and r_vss. vgnd
* reads the AC current in that path.
lvss   vss        vss_r      {l_vss}
rvss   vss_r      vss_sense  {r_vss}
vgnd   vss_sense  0          dc 0

vcc    vcc_board  0          dc {vdd}
lvcc   vcc_board  vcc_l      {l_vcc}
rvcc   vcc_l      vcc        {r_vcc}

* ======================================================================
* Bias, select and detector load
* ======================================================================
vtst   vtest  0      dc {vtest}
iiref  0      iref   dc {iref_on}
iigc   0      igc    dc {igc_on}
rsel0  sel0   0      100
rsel1  sel1   0      100
ren_i  en_i   0      1k
ren_q  en_q   0      1k
ren_s  en_s   0      1k
ren_ib en_ib  vtest  1k
ren_qb en_qb  vtest  1k
ren_sb en_sb  vtest  1k
rdet   det    0      10meg
cdet   det    0      10p

xdut   hyb_i hyb_q iout qout det vcc vtest vss iref igc sel0 sel1
+      en_i en_ib en_q en_qb en_s en_sb  chuq_core

* ======================================================================
* Ports
* ======================================================================
vp1    src1   0      dc 0 ac 1
rp1    src1   hyb_i  50
vp2    src2   0      dc 0 ac 0
rp2    src2   iout   50
rq_in  hyb_q  0      50
rq_out qout   0      50

.control
save v(hyb_i) v(iout) i(vgnd)

* maximum gain
ac dec 20 10e6 100e9
wrdata igc100_port1.dat v(hyb_i) v(iout)
wrdata igc100_ground1.dat i(vgnd)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc100_port2.dat v(hyb_i) v(iout)
wrdata igc100_ground2.dat i(vgnd)

* minimum gain
alter iigc dc = 10u
alter vp1 acmag = 1
alter vp2 acmag = 0
ac dec 20 10e6 100e9
wrdata igc10_port1.dat v(hyb_i) v(iout)
wrdata igc10_ground1.dat i(vgnd)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc10_port2.dat v(hyb_i) v(iout)
wrdata igc10_ground2.dat i(vgnd)
rusage totalcputime
.endc

.end
