* ----------------------------------------------------------------------
* chuq_amp.spice  two-stage resistive-feedback channel amplifier
* ----------------------------------------------------------------------

.subckt chuq_amp in out vcc vss vss_rf bias1 bias2

* ======================================================================
* Input network
* ======================================================================
* The shunt keeps the input under 0.5 reflection with the amplifier off.
* The extracted load on the first base sets the on-state match, so the
* feedback block's bottom plate faces the feedback resistor and the input
* block is no larger than the 4 GHz match needs.
* The series resistor lifts the real part of the active input, which the
* Miller capacitance of the 30-unit first stage pulls down to about 40 ohm.
XRSER  in     n1     vss  rppd     w=45u   l=0.5u        $ 4.4 ohm, the kit's shortest rppd
XRSH   n1     vss    vss  rppd     w=2u    l=0.9u        $ 150 ohm off-state path
XCIN   n1     b1          cap_cmim w=50u   l=50u         $ 3.8 pF DC block, 10 ohm at 4 GHz

* ======================================================================
* Stage 1, 3.0 mA at IGC 100 uA
* ======================================================================
* Thirty Nx=1 units against the Nx=1 reference make the 1:30 mirror,
* at 0.1 mA a unit (fT about 120 GHz). The kit draws a 10 % area spread
* for each device whatever its Nx, so the stage is built of separate
* units, and the I to Q current mismatch falls as one over the root of
* their count.
XRB1   bias1  b1     vss  rppd     w=1u    l=7.5u        $ 2.0 kohm base feed
XQ1_01 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_02 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_03 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_04 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_05 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_06 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_07 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_08 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_09 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_10 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_11 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_12 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_13 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_14 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_15 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_16 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_17 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_18 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_19 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_20 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_21 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_22 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_23 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_24 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_25 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_26 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_27 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_28 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_29 c1     b1     vss  vss      npn13G2 Nx=1
XQ1_30 c1     b1     vss  vss      npn13G2 Nx=1
XRC1   vcc    c1     vss  rppd     w=8u    l=3.27u       $ 115 ohm, 0.38 V at slow_cold
XRF1   c1     f1     vss  rppd     w=2u    l=1.5u        $ 230 ohm feedback
XCF1   b1     f1          cap_cmim w=40u   l=40u         $ 2.4 pF feedback DC block, bottom plate off the base

* ======================================================================
* Interstage
* ======================================================================
XCC    c1     b2          cap_cmim w=50u   l=50u         $ 3.8 pF DC block

* ======================================================================
* Stage 2, 4.0 mA
* ======================================================================
XRB2   bias2  b2     vss  rppd     w=1u    l=7.5u        $ 2.0 kohm base feed
* Forty units, 1:40 as in stage 1. Their emitters return through a pin
* of their own, and their substrate stays on vss with every other body.
XQ2_01 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_02 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_03 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_04 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_05 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_06 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_07 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_08 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_09 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_10 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_11 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_12 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_13 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_14 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_15 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_16 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_17 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_18 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_19 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_20 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_21 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_22 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_23 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_24 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_25 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_26 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_27 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_28 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_29 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_30 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_31 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_32 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_33 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_34 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_35 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_36 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_37 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_38 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_39 out    b2     vss_rf vss    npn13G2 Nx=1
XQ2_40 out    b2     vss_rf vss    npn13G2 Nx=1
XRC2   vcc    out    vss  rppd     w=10u   l=3.04u       $ 86 ohm, 0.38 V at slow_cold
XRF2   out    f2     vss  rppd     w=2u    l=4.3u        $ 598 ohm feedback, recentred for the detector network load
XCF2   f2     b2          cap_cmim w=26u   l=26u         $ 1.0 pF feedback DC block

.ends chuq_amp
