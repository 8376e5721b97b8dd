CHUQ stability_pins: core two-port behind its ground and VCC pins
* ----------------------------------------------------------------------
* stability_pins.sp  core two-port behind supply and ground pins
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.param iref_on=100u igc_on=100u

* ======================================================================
* Pin impedances
* ======================================================================
* The ports, loads and supplies sit on node 0, so the output current of
* stage 2 returns through its own pin and then the shared leg. The first
* case puts l_own on each pin, the second l_shared in the leg that all
* three share, which the single-pin core could not carry.
.param l_own=50p     r_own=0.2
.param l_shared=50p  r_shared=0.2
.param l_small=10p   r_small=0.05
.param shared=0
.param l_pin={l_own*(1 - shared) + l_small*shared}
.param r_pin={r_own*(1 - shared) + r_small*shared}
.param l_common={l_shared*shared + l_small*(1 - shared)}
.param r_common={r_shared*shared + r_small*(1 - shared)}
.param l_diff=0  r_diff=0  skew_i=0  skew_q=0
.param l_vcc=1n  r_vcc=0.5
.include pin_network.inc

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

xdut   hyb_i hyb_q iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1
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
save v(hyb_i) v(iout) v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* l_own on each pin, maximum gain
op
wrdata own_igc100_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac dec 20 10e6 100e9
wrdata own_igc100_port1.dat v(hyb_i) v(iout)
wrdata own_igc100_ground1.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata own_igc100_port2.dat v(hyb_i) v(iout)
wrdata own_igc100_ground2.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* minimum gain
alter iigc dc = 10u
alter vp1 acmag = 1
alter vp2 acmag = 0
op
wrdata own_igc10_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac dec 20 10e6 100e9
wrdata own_igc10_port1.dat v(hyb_i) v(iout)
wrdata own_igc10_ground1.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata own_igc10_port2.dat v(hyb_i) v(iout)
wrdata own_igc10_ground2.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* l_shared in the shared leg, l_small on each pin. reset reloads the deck,
* so IGC and the port sources start over.
alterparam shared=1
reset
save v(hyb_i) v(iout) v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

op
wrdata shared_igc100_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac dec 20 10e6 100e9
wrdata shared_igc100_port1.dat v(hyb_i) v(iout)
wrdata shared_igc100_ground1.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata shared_igc100_port2.dat v(hyb_i) v(iout)
wrdata shared_igc100_ground2.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)

* minimum gain
alter iigc dc = 10u
alter vp1 acmag = 1
alter vp2 acmag = 0
op
wrdata shared_igc10_dc.dat v(vss) v(vss_rfi) v(vss_rfq) i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
ac dec 20 10e6 100e9
wrdata shared_igc10_port1.dat v(hyb_i) v(iout)
wrdata shared_igc10_ground1.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata shared_igc10_port2.dat v(hyb_i) v(iout)
wrdata shared_igc10_ground2.dat i(vsense_vss) i(vsense_rfi) i(vsense_rfq)
rusage totalcputime
.endc

.end
