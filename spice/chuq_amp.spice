* ----------------------------------------------------------------------
* chuq_amp.spice  two-stage resistive-feedback channel amplifier
* ----------------------------------------------------------------------

.subckt chuq_amp in out vcc gnd bias1 bias2

* ======================================================================
* Input network
* ======================================================================
* The shunt keeps the input near 0.45 reflection with the amplifier off.
* The series resistor lifts the real part of the active input, which the
* Miller capacitance of the 30-unit first stage pulls down to about 40 ohm.
XRSER  in     n1     gnd  rppd     w=40u   l=0.4u        $ 4.4 ohm
XRSH   n1     gnd    gnd  rppd     w=2u    l=1.04u       $ 170 ohm off-state path
XCIN   n1     b1          cap_cmim w=70u   l=70u         $ 7.4 pF DC block

* ======================================================================
* Stage 1, 3.0 mA at IGC 100 uA
* ======================================================================
* Three Nx=10 devices against the Nx=1 reference make the 1:30 mirror,
* at 0.1 mA a unit (fT about 120 GHz).
XRB1   bias1  b1     gnd  rppd     w=1u    l=7.5u        $ 2.0 kohm base feed
XQ1A   c1     b1     gnd  gnd      npn13G2 Nx=10
XQ1B   c1     b1     gnd  gnd      npn13G2 Nx=10
XQ1C   c1     b1     gnd  gnd      npn13G2 Nx=10
XRC1   vcc    c1     gnd  rppd     w=8u    l=3.27u       $ 115 ohm, 0.38 V at slow_cold
XRF1   c1     f1     gnd  rppd     w=2u    l=1.5u        $ 230 ohm feedback
XCF1   f1     b1          cap_cmim w=40u   l=40u         $ 2.4 pF feedback DC block

* ======================================================================
* Interstage
* ======================================================================
XCC    c1     b2          cap_cmim w=50u   l=50u         $ 3.8 pF DC block

* ======================================================================
* Stage 2, 4.0 mA
* ======================================================================
XRB2   bias2  b2     gnd  rppd     w=1u    l=7.5u        $ 2.0 kohm base feed
XQ2A   out    b2     gnd  gnd      npn13G2 Nx=10
XQ2B   out    b2     gnd  gnd      npn13G2 Nx=10
XQ2C   out    b2     gnd  gnd      npn13G2 Nx=10
XQ2D   out    b2     gnd  gnd      npn13G2 Nx=10
XRC2   vcc    out    gnd  rppd     w=10u   l=3.04u       $ 86 ohm, 0.38 V at slow_cold
XRF2   out    f2     gnd  rppd     w=2u    l=3.59u       $ 500 ohm feedback
XCF2   f2     b2          cap_cmim w=26u   l=26u         $ 1.0 pF feedback DC block

* ======================================================================
* Estimated wire loads
* ======================================================================
XCW1   in     gnd    cparasitic c=5f
XCW2   b1     gnd    cparasitic c=5f
XCW3   c1     gnd    cparasitic c=8f
XCW4   b2     gnd    cparasitic c=5f
XCW5   out    gnd    cparasitic c=8f

.ends chuq_amp
