* ----------------------------------------------------------------------
* chuq_hybrid.spice  lumped rat-race quadrature hybrid
* ----------------------------------------------------------------------
* Values come from python3 -m chuq.sizer (alpha 0.88, ring centre
* 5.71 GHz, high-pass T 4.65 GHz, low-pass pi 4.88 GHz). The ring's
* 0/180 degree outputs are turned into quadrature by a +45 degree
* high-pass T and a -45 degree low-pass pi, and the two phase network
* centres are set below the ring's so that their phase slope cancels the
* ring's over 4 to 8 GHz. This cancellation is what gives the octave
* bandwidth. The high-pass T sits on the output of the low-pass arm and
* the low-pass pi on the output of the high-pass arm, so each path holds
* one high-pass and one low-pass section and the Q-12 loss slopes of the
* two paths cancel as well. The phase network is centred 0.4 degrees
* above quadrature for the pull of the detector network.
* Note that rfin and hyb_i are DC-grounded through the inductors and the
* termination, while hyb_q is DC-blocked.

.subckt chuq_hybrid rfin hyb_i hyb_q gnd

* ======================================================================
* Ring arms, two 45 degree units each
* ======================================================================

* low-pass arm rfin to rb
XL1   rfin m1   chuq_ind lval=1.226n            ; L2, 70.7 ohm x alpha
XL2   m1   rb   chuq_ind lval=1.226n            ; L2
XC1   m1   gnd  cap_cmim w=15.68u l=15.68u      ; 2 C2, two unit shunts merged

* low-pass arm rb to iso
XL3   rb   m2   chuq_ind lval=1.226n            ; L2
XL4   m2   iso  chuq_ind lval=1.226n            ; L2
XC2   m2   gnd  cap_cmim w=15.68u l=15.68u      ; 2 C2

* low-pass arm iso to rd
XL5   iso  m3   chuq_ind lval=1.226n            ; L2
XL6   m3   rd   chuq_ind lval=1.226n            ; L2
XC3   m3   gnd  cap_cmim w=15.68u l=15.68u      ; 2 C2

* high-pass arm rd to rfin
XC4   rd   m4   cap_cmim w=20.50u l=20.50u      ; C1
XC5   m4   rfin cap_cmim w=20.50u l=20.50u      ; C1
XL7   m4   gnd  chuq_ind lval=2.094n            ; L1/2, two unit shunts merged

* ring node shunts, L1 || C2 at rfin and rd removed (resonant at centre)
XC6   rb   gnd  cap_cmim w=15.68u l=15.68u      ; 2 C2, arms rfin-rb and rb-iso
XC7   iso  gnd  cap_cmim w=15.68u l=15.68u      ; 2 C2, arms rb-iso and iso-rd

* ======================================================================
* Isolated port
* ======================================================================

XR1   iso  gnd  gnd  rppd w=10u l=1.65u         ; 50 ohm, 2 x 3.5 ohm heads included

* ======================================================================
* Phase network
* ======================================================================

* high-pass T, +45 degrees at 4.65 GHz, rb to hyb_q
XC8   rb   tq     cap_cmim w=33.14u l=33.14u    ; CH
XL8   tq   gnd    chuq_ind lval=2.420n          ; LH
XC9   tq   hyb_q  cap_cmim w=33.14u l=33.14u    ; CH

* low-pass pi, -45 degrees at 4.88 GHz, rd to hyb_i
XC10  rd     gnd    cap_cmim w=13.37u l=13.37u  ; CL
XL9   rd     hyb_i  chuq_ind lval=1.153n        ; LL
XC11  hyb_i  gnd    cap_cmim w=13.37u l=13.37u  ; CL

* ======================================================================
* Estimated wire loads
* ======================================================================

XCW1  rfin   gnd  cparasitic c=5f
XCW2  m1     gnd  cparasitic c=5f
XCW3  rb     gnd  cparasitic c=5f
XCW4  m2     gnd  cparasitic c=5f
XCW5  iso    gnd  cparasitic c=5f
XCW6  m3     gnd  cparasitic c=5f
XCW7  rd     gnd  cparasitic c=5f
XCW8  m4     gnd  cparasitic c=5f
XCW9  tq     gnd  cparasitic c=5f
XCW10 hyb_i  gnd  cparasitic c=5f
XCW11 hyb_q  gnd  cparasitic c=5f

.ends chuq_hybrid
