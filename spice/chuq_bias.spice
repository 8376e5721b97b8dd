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
* follower sinks, so it is 40 x 2 kohm divided by three.
* The reference, both sinks and the detector-bias sink sit on vss_ref,
* which the core ties by a Kelvin line to the middle of the I channel's
* stage-2 emitter plane. A reference on vss would follow the vss pin's
* drop, which moves with IGC. Every device on the reference base shares
* its ground, since a sink on another ground would copy the offset. The sinks are
* mirrored from IREF rather than made of resistors, so the followers
* carry nothing with the amplifiers off.
XRK2   iref   cr2    vss  rppd     w=1u    l=15.2u       $ 4 kohm, sets the reference VCE
XQR2   cr2    br2    vss_ref vss   npn13G2 Nx=1          $ reference unit
XRR2   bias2  br2    vss  rppd     w=0.5u  l=51.1u       $ 26.5 kohm, 80 kohm / 3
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
* The emitter resistor drops Vt ln 5, so the Nx=1 output sinks about
* 20 uA from the 100 uA reference. Its base is fed from bias2 through a
* resistor of its own, which drops what the reference base resistor
* drops. With VTEST off the sink saturates, and on the shared reference
* base node its base current lifted the stage-2 current by 18 %.
XQD    nd     bqd    ed   vss      npn13G2 Nx=1          $ 20 uA detector-bias sink
XRQD   bias2  bqd    vss  rppd     w=0.5u  l=710.1u      $ 370 kohm, its own base feed from bias2
XRD    ed     vss_ref vss rppd     w=1u    l=7.8u        $ 2.1 kohm degeneration
XMP1   nd     nd     vtest vtest   sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 20 uA diode, VSG near 0.55 V
XMP2   vdet   nd     vtest vtest   sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1:1 copy into the replica
XMN1   vdet   vdet   vss  vss      sg13_lv_nmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long replica, sets the detector gates near 0.77 V
XCV    vdet   vss         cap_cmim w=40u   l=40u         $ 2.4 pF gate bias hold

.ends chuq_bias
