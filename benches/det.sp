CHUQ det: detector group of the core read against known pin voltages
* ----------------------------------------------------------------------
* det.sp  three detector outputs at once, one RF window
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.include core_fixture.inc
.param iref_on=100u igc_on=100u

* ======================================================================
* Stimulus
* ======================================================================
.param freq      = 6e9
.param emf       = 0.22
.param ratio_db  = 0.5
.param phase_deg = 93
.param t_q       = {phase_deg/360/freq}

* ======================================================================
* IOUT and QOUT driven behind 50 ohm
* ======================================================================
* The amplifiers stay biased with their inputs in 50 ohm, so IOUT and
* QOUT carry the output impedance that the detectors see in test mode.
* 0.22 V of EMF puts about 100 mV peak on IOUT, half of what -20 dBm at
* RFIN gives in test mode, because the full level takes 60 % more Newton
* iterations. The testmode rows cover the full level.
rin_i  hyb_i  0      50
rin_q  hyb_q  0      50
vrfi   src_i  0      dc 0 ac {emf} sin(0 {emf} {freq} 0 0 0)
vrfq   src_q  0      dc 0 ac {emf*10**(-ratio_db/20)} {-phase_deg}
+      sin(0 {emf*10**(-ratio_db/20)} {freq} {t_q} 0 0)
rsi    src_i  iout   50
rsq    src_q  qout   50

.options method=gear reltol=1e-4 klu

.control
save v(iout) v(qout)

* reference at the pins
ac lin 1 6e9 6e9
wrdata pins.dat v(iout) v(qout)

* Offsets are the operating point, which the transient starts from with
* the sources at zero, so they have no drift. At slow_cold the outputs
* follow the RF with about 5 ns, but the RF also kicks the detector gate
* bias hold by 150 uV, and it comes back through a 40 uV undershoot with
* about 55 ns. The readout of a 4 ns window is within 0.06 degrees of
* the one from 28 to 32 ns (24 periods) for starts from 28 to 48 ns, but
* 0.08 degrees higher at 24 ns and 0.23 degrees higher at 20 ns, so the
* window cannot move earlier. A 20 ps step or reltol 1e-3 moves the
* phase by up to 0.44 and 0.09 degrees for no gain in time, since the
* gear steps stay near 10 ps.
*
* The drift is read against the 4 ns before, because the means of 2 ns
* half windows differ by up to 5 uV even late in the run. The run ends
* past the window, because an average that ends on the final point of a
* run is unreliable.
save v(xdut.out_i) v(xdut.out_q) v(xdut.out_s)
tran 1n 32.5n 0 10p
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
