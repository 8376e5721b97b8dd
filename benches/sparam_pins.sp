CHUQ sparam_pins: front end with shared ground and VCC pin impedances
* ----------------------------------------------------------------------
* sparam_pins.sp  front-end S-parameters behind pin impedances
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.param iref_on=100u igc_on=100u
.param l_vss=10p  r_vss=0.05
.param l_vcc=1n   r_vcc=0.5

* ======================================================================
* Pin impedances
* ======================================================================
* The hybrid and the core sit on vss, while the source, the loads and
* every supply sit on node 0. vgnd_sense reads the AC current that
* returns through the shared ground.
lvss       vss        vss_r      {l_vss}
rvss       vss_r      vss_sense  {r_vss}
vgnd_sense vss_sense  0          dc 0

vcc        vcc_board  0          dc {vdd}
ivz        0          vcc        dc 0 ac 0
lvcc       vcc_board  vcc_l      {l_vcc}
rvcc       vcc_l      vcc        {r_vcc}

* ======================================================================
* Supplies, bias and select
* ======================================================================
vtst   vtest  0      dc {vtest}
iiref  0      iref   dc {iref_on}
iigc   0      igc    dc {igc_on}
vsel0  sel0_drv 0    dc 0
vsel1  sel1_drv 0    dc 0
rsel0  sel0_drv sel0 100
rsel1  sel1_drv sel1 100
rdet   det    0      10meg
cdet   det    0      10p

xdut   rfin iout qout det vcc vtest vss iref igc sel0 sel1  chuq_top

* ports behind 50 ohm
vp1    p1     0      dc 0 ac 1
rp1    p1     rfin   50
rp2    iout   0      50
rp3    qout   0      50

.control
save v(rfin) v(iout) v(qout) v(vcc) i(vgnd_sense)
ac lin 81 4e9 8e9
wrdata pins_on.dat v(rfin) v(iout) v(qout) i(vgnd_sense)

* VCC impedance that both channels share, 1 A into vcc
alter vp1 acmag = 0
alter ivz acmag = 1
ac dec 40 100e6 10e9
wrdata pins_vcc.dat v(vcc)
alter ivz acmag = 0
alter vp1 acmag = 1

* amplifiers off
alter iiref dc = 0
alter iigc dc = 0
ac lin 81 4e9 8e9
wrdata pins_off.dat v(rfin) v(iout) v(qout) i(vgnd_sense)
.endc
.end
