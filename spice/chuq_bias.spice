* ----------------------------------------------------------------------
* chuq_bias.spice  amplifier mirrors and detector gate bias
* ----------------------------------------------------------------------

.subckt chuq_bias iref igc vtest vcc vss vss_ref bias1 bias2 vdet

* ======================================================================
* Stage-1 mirror, 1:30 from IGC
* ======================================================================
* The source follower supplies the base current of both stage-1 devices,
* which would otherwise take about 9 % of IGC. It is an nmos because an
* npn helper with an open base (IGC at zero) latches on by avalanche at
* fast_cold, where VCE reaches 1.6 V. The reference base resistor is
* 30 times each amplifier base feed, so the base-current drops match.
* Avalanche in the reference lowers its base current, so its collector
* resistor brings its VCE down to that of the amplifier devices.
* The loop integrates on XCC1. Its series resistor adds a zero, without
* which the phase margin fell to about 53 degrees with 1 pF of wiring
* on bias1.
XRK1   igc    cr1    vss  rppd     w=1u    l=15.2u       $ 4 kohm, sets the reference VCE
XQR1   cr1    br1    vss  vss      npn13G2 Nx=1          $ reference unit
XRR1   bias1  br1    vss  rppd     w=0.5u  l=116u        $ 60 kohm, 30 x base feed
XCB1   bias1  br1         cap_cmim w=18u   l=18u         $ 0.5 pF bypass
XMF1   vcc    igc    bias1 vss     sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ wide for a low VGS
XQB1   bias1  br2    vss_ref vss   npn13G2 Nx=1          $ 0.1 mA sink keeps the follower fast
XCC1   igc    cz1         cap_cmim w=36u   l=36u         $ 2 pF loop integrator
XRZ1   cz1    vss    vss  rppd     w=2u    l=2.04u       $ 300 ohm, zero near 265 MHz
XCD1   bias1  vss         cap_cmim w=26u   l=26u         $ 1 pF AC ground for the base feeds

* ======================================================================
* Stage-2 mirror, 1:40 from IREF
* ======================================================================
* The reference base resistor also carries the base currents of both
* follower sinks and of the 20 uA detector-bias sink, so it is 40 x 2 kohm
* divided by 3.2.
* The reference, both sinks and the detector-bias sink sit on vss_ref,
* which the core ties by a Kelvin line to the middle of the I channel's
* stage-2 emitter plane. A reference on vss would follow the vss pin's
* drop, which moves with IGC. Every device on the reference base shares
* its ground, since a sink on another ground would copy the offset. The sinks are
* mirrored from IREF rather than made of resistors, so the followers
* carry nothing with the amplifiers off.
XRK2   iref   cr2    vss  rppd     w=1u    l=15.2u       $ 4 kohm, sets the reference VCE
XQR2   cr2    br2    vss_ref vss   npn13G2 Nx=1          $ reference unit
XRR2   bias2  br2    vss  rppd     w=0.5u  l=48.2u       $ 25 kohm, 80 kohm / 3.2
XCB2   bias2  br2         cap_cmim w=18u   l=18u         $ 0.5 pF bypass
XMF2   vcc    iref   bias2 vss     sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ wide for a low VGS
XQB2   bias2  br2    vss_ref vss   npn13G2 Nx=1          $ 0.1 mA sink keeps the follower fast
XCC2   iref   cz2         cap_cmim w=36u   l=36u         $ 2 pF loop integrator
XRZ2   cz2    vss    vss  rppd     w=2u    l=2.04u       $ 300 ohm, zero near 265 MHz
XCD2   bias2  vss         cap_cmim w=26u   l=26u         $ 1 pF AC ground for the base feeds

* ======================================================================
* Pin clamps
* ======================================================================
* Each pin sits one VGS above a mirror base, up to about 1.53 V, so with
* VCC at zero a forced pin current would otherwise lift the follower
* gate to the compliance of its source. The clamp is the base-collector
* diode of an npn with its emitter on its base, because an emitter on
* VCC would be reverse-biased by the whole rail with the pins at zero.
XQP1   vcc    igc    igc  vss      npn13G2 Nx=1          $ IGC to VCC
XQP2   vcc    iref   iref vss      npn13G2 Nx=1          $ IREF to VCC

* ======================================================================
* Detector gate bias on VTEST
* ======================================================================
* DET carries the low-frequency noise of this chain at about 0.6 of
* vdet, and a DC meter reads it down to 1 Hz, so every device here is
* sized for flicker noise. The sink's base sits on br2, which the helper
* loop holds at the reference's VBE and which carries none of the
* base-current noise that bias2 has through XRR2. A base feed of several
* hundred kilohms from bias2 turned the sink's own base-current flicker
* into 19 uV/rtHz at DET.
* With VTEST off the sink would saturate and pull its emitter current
* out of br2 through XRR2, which lifts every stage-2 unit, so XMS opens
* its emitter then. XRR2 carries its base current as a fifth of a unit.
XQD    nd     br2    ed   vss      npn13G2 Nx=1          $ 20 uA detector-bias sink, Vt ln 5 under the reference
XRD    ed     es     vss  rppd     w=1u    l=7.8u        $ 2.1 kohm degeneration
XMS    es     vtest  vss_ref vss   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ about 250 ohm, opens with VTEST off
XMP1   nd     nd     vtest vtest   sg13_lv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   $ 20 uA diode, 200 um2 for flicker
XMP2   vdet   nd     vtest vtest   sg13_lv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   $ 1:1 copy into the replica
XMN1   vdet   vdet   vss  vss      sg13_lv_nmos w=3.3u l=10u ng=3 as=0.79p ad=0.79p ps=5.84u pd=5.84u   $ 1.1 um fingers keep vdet within 25 mV of a 1 um device
XCV    vdet   vss         cap_cmim w=40u   l=40u         $ 2.4 pF gate bias hold

.ends chuq_bias
