CHUQ det: detector group read against known pin voltages, and its band screen
* ----------------------------------------------------------------------
* det.sp  detector outputs at once, DET noise and the band AC
* ----------------------------------------------------------------------
.include ../spice/chuq_ind.spice
.include ../spice/chuq_hybrid.spice
.include ../spice/chuq_core.spice
.param iref_on=100u igc_on=100u

* ======================================================================
* Supplies, select gates and DET
* ======================================================================
vcc    vcc    0      dc {vdd}
vtst   vtest  0      dc {vtest}
iiref  0      iref   dc {iref_on}
iigc   0      igc    dc {igc_on}
rsel0  sel0   0      100
rsel1  sel1   0      100
rdet   det    0      10meg
cdet   det    0      10p

* Every select gate is off except in the noise runs. The resistors stand
* in for the output resistance of the select logic's drivers.
ven_i   dri    0  dc 0
ven_ib  drib   0  dc {vtest}
ven_q   drq    0  dc 0
ven_qb  drqb   0  dc {vtest}
ven_s   drs    0  dc 0
ven_sb  drsb   0  dc {vtest}
ren_i   dri    en_i   1k
ren_ib  drib   en_ib  1k
ren_q   drq    en_q   1k
ren_qb  drqb   en_qb  1k
ren_s   drs    en_s   1k
ren_sb  drsb   en_sb  1k

xdut   hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1
+      en_i en_ib en_q en_qb en_s en_sb  chuq_core

* ======================================================================
* Hybrid, linked to the core for the band AC only
* ======================================================================
* The links are open and the core inputs sit in 50 ohm for the readings,
* so that the idle hybrid costs the transient nothing. For the band AC
* the links close and the core inputs see the hybrid, as in chuq_top.
xhyb      rfin   hyb_i_h  hyb_q_h  0  chuq_hybrid
xcw_hyb_i hyb_i_h  0  cparasitic c=7.4f
xcw_hyb_q hyb_q_h  0  cparasitic c=7.4f
rlink_i  hyb_i_h  hyb_i  1e9
rlink_q  hyb_q_h  hyb_q  1e9
rin_i    hyb_i    0      50
rin_q    hyb_q    0      50
vp1      p1       0      dc 0 ac 0
rp1      p1       rfin   50

* ======================================================================
* IOUT and QOUT driven behind 50 ohm
* ======================================================================
* 0.44 V of EMF puts about 200 mV peak on IOUT, the level that -20 dBm
* at RFIN gives. At half that level the RF kick to the gate-bias hold is
* still recovering in the window and adds the same few microvolts to
* all three readings, which read the detectors 0.3 degrees high.
.param freq      = 6e9
.param emf       = 0.44
.param ratio_db  = 0.5
.param phase_deg = 93
.param t_q       = {phase_deg/360/freq}
.param tmax      = 10p
.csparam step = {tmax}
vrfi   src_i  0      dc 0 ac {emf} sin(0 {emf} {freq} 0 0 0)
vrfq   src_q  0      dc 0 ac {emf*10**(-ratio_db/20)} {-phase_deg}
+      sin(0 {emf*10**(-ratio_db/20)} {freq} {t_q} 0 0)
rsi    src_i  iout   50
rsq    src_q  qout   50

.options reltol=1e-4

.control
* DET noise with the RF off at each SEL code, from 1 mHz. KLU breaks
* .noise, so these runs take the sparse solver. They come first, so
* that their plots are noise1, noise3 and noise5.
option sparse
let high = @vtst[dc]
alter ven_i dc = high
alter ven_ib dc = 0
noise v(det) vp1 dec 10 1m 100k
setplot noise1
wrdata noise_i.dat onoise_spectrum
alter ven_i dc = 0
alter ven_ib dc = high
alter ven_q dc = high
alter ven_qb dc = 0
noise v(det) vp1 dec 10 1m 100k
setplot noise3
wrdata noise_q.dat onoise_spectrum
alter ven_q dc = 0
alter ven_qb dc = high
alter ven_s dc = high
alter ven_sb dc = 0
noise v(det) vp1 dec 10 1m 100k
setplot noise5
wrdata noise_s.dat onoise_spectrum
alter ven_s dc = 0
alter ven_sb dc = high
option klu

save v(rfin) v(iout) v(qout)
+ v(xdut.det_i) v(xdut.det_q) v(xdut.det_s)
+ v(xdut.out_i) v(xdut.out_q) v(xdut.out_s)

* pin reference and each detector's gate-source voltage
ac lin 1 6e9 6e9
wrdata pins.dat v(iout) v(qout)
wrdata gates.dat v(xdut.det_i)-v(xdut.out_i) v(xdut.det_q)-v(xdut.out_q)
+ v(xdut.det_s)-v(xdut.out_s)

* band, hybrid linked, 1 V of EMF at RFIN, IOUT and QOUT in 50 ohm
alter rlink_i resistance = 1e-3
alter rlink_q resistance = 1e-3
alter rin_i resistance = 1e9
alter rin_q resistance = 1e9
alter vp1 ac = 1
alter vrfi ac = 0
alter vrfq ac = 0
ac lin 81 4e9 8e9
wrdata band.dat v(rfin) v(iout) v(qout)
wrdata band_gates.dat v(xdut.det_i)-v(xdut.out_i) v(xdut.det_q)-v(xdut.out_q)
+ v(xdut.det_s)-v(xdut.out_s)
alter rlink_i resistance = 1e9
alter rlink_q resistance = 1e9
alter rin_i resistance = 50
alter rin_q resistance = 50
alter vp1 ac = 0

* Offsets are the operating point, which the transient starts from with
* the sources at zero, so they have no drift. The RF kicks the detector
* gate-bias hold, which comes back through an undershoot with about
* 55 ns, so the window cannot move earlier. The drift is read against
* the 4 ns before. The run ends past the window, because an average
* that ends on the final point of a run is unreliable. The run keeps
* ngspice's trapezoidal rule, because gear damps the carrier at this
* step and read the phase 0.24 degrees low at fast_cold.
save v(xdut.out_i) v(xdut.out_q) v(xdut.out_s)
tran 1n 32.5n 0 $&step
meas tran off_i find v(xdut.out_i) at=0
meas tran off_q find v(xdut.out_q) at=0
meas tran off_s find v(xdut.out_s) at=0
meas tran on_i avg v(xdut.out_i) from=28n to=32n
meas tran on_q avg v(xdut.out_q) from=28n to=32n
meas tran on_s avg v(xdut.out_s) from=28n to=32n
meas tran early_i avg v(xdut.out_i) from=24n to=28n
meas tran early_q avg v(xdut.out_q) from=24n to=28n
meas tran early_s avg v(xdut.out_s) from=24n to=28n
rusage totalcputime
.endc

.end
