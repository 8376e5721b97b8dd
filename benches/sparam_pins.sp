CHUQ sparam_pins: front end behind its ground and VCC pins
* ----------------------------------------------------------------------
* sparam_pins.sp  front-end S-parameters behind pin impedances
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.param iref_on=100u igc_on=100u

* ======================================================================
* Pin impedances
* ======================================================================
* The hybrid and stage 1 return through vss and each channel's stage 2
* through its own pin, and the source, loads and supplies sit on node 0.
* A difference between the two stage-2 returns degenerates one channel
* only, so the deck runs them equal and then each 3 pH and 15 mohm over
* the other.
.param l_pin=10p     r_pin=0.05
.param l_common=10p  r_common=0.05
.param l_diff=3p     r_diff=0.015
.param skew_i=0      skew_q=0
.param l_vcc=1n      r_vcc=0.5
.include pin_network.inc
ivz        0         vcc       dc 0 ac 0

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

xdut   rfin iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1  chuq_top

* ports behind 50 ohm
vp1    p1     0      dc 0 ac 1
rp1    p1     rfin   50
rp2    iout   0      50
rp3    qout   0      50

.control
save v(rfin) v(iout) v(qout) v(vcc) v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* equal returns
op
wrdata even_igc100_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac lin 81 4e9 8e9
wrdata even_on.dat v(rfin) v(iout) v(qout)
wrdata even_ground.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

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
wrdata pins_off.dat v(rfin) v(iout) v(qout)

* minimum gain
alter iiref dc = 100u
alter iigc dc = 10u
op
wrdata even_igc10_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* I return over the Q return. reset reloads the deck,
* so the bias sources start over.
alterparam skew_i=1
reset
save v(rfin) v(iout) v(qout) v(vcc) v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
op
wrdata skew_i_igc100_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac lin 81 4e9 8e9
wrdata skew_i_on.dat v(rfin) v(iout) v(qout)
wrdata skew_i_ground.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter iigc dc = 10u
op
wrdata skew_i_igc10_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* Q return over the I return
alterparam skew_i=0
alterparam skew_q=1
reset
save v(rfin) v(iout) v(qout) v(vcc) v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
op
wrdata skew_q_igc100_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac lin 81 4e9 8e9
wrdata skew_q_on.dat v(rfin) v(iout) v(qout)
wrdata skew_q_ground.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter iigc dc = 10u
op
wrdata skew_q_igc10_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
rusage totalcputime
.endc
.end
