* ----------------------------------------------------------------------
* chuq_hybrid.spice  lumped rat-race quadrature hybrid
* ----------------------------------------------------------------------
* Values come from python3 -m chuq.sizer (alpha 0.88, ring centre
* 5.68 GHz, high-pass T 4.73 GHz, low-pass pi 4.80 GHz). The ring's
* 0/180 degree outputs are turned into quadrature by a +45 degree
* high-pass T and a -45 degree low-pass pi, and the two phase network
* centres are set below the ring's so that their phase slope cancels the
* ring's over 4 to 8 GHz. This cancellation is what gives the octave
* bandwidth. The high-pass T sits on the output of the low-pass arm and
* the low-pass pi on the output of the high-pass arm, so each path holds
* one high-pass and one low-pass section and the Q-12 loss slopes of the
* two paths cancel as well. The phase network is centred 0.4 degrees
* above quadrature for the pull of the detector network, with the plate
* loads below included.
* Note that rfin and hyb_i are DC-grounded through the inductors and the
* termination, while hyb_q is DC-blocked.

.subckt chuq_hybrid rfin hyb_i hyb_q vss

* ======================================================================
* Ring arms, two 45 degree units each
* ======================================================================

* low-pass arm rfin to rb
XL1   rfin m1   chuq_ind lval=1.233n            ; L2, 45 deg of 0.88 x 70.7 ohm at 5.68 GHz
XL2   m1   rb   chuq_ind lval=1.233n            ; L2
XC1   m1   vss  cap_cmim w=15.72u l=15.72u      ; 2 C2 = 0.373 pF, two unit shunts merged

* low-pass arm rb to iso
XL3   rb   m2   chuq_ind lval=1.233n            ; L2
XL4   m2   iso  chuq_ind lval=1.233n            ; L2
XC2   m2   vss  cap_cmim w=15.72u l=15.72u      ; 2 C2

* low-pass arm iso to rd
XL5   iso  m3   chuq_ind lval=1.233n            ; L2
XL6   m3   rd   chuq_ind lval=1.233n            ; L2
XC3   m3   vss  cap_cmim w=15.72u l=15.72u      ; 2 C2

* high-pass arm rd to rfin
XC4   rd   m4   cap_cmim w=20.55u l=20.55u      ; C1 = 0.637 pF, high-pass unit at 5.68 GHz
XC5   m4   rfin cap_cmim w=20.55u l=20.55u      ; C1
XL7   m4   vss  chuq_ind lval=2.105n            ; L1/2, two unit shunts merged

* ring node shunts, L1 || C2 at rfin and rd removed (resonant at centre)
XC6   rb   vss  cap_cmim w=15.72u l=15.72u      ; 2 C2, arms rfin-rb and rb-iso
XC7   iso  vss  cap_cmim w=15.72u l=15.72u      ; 2 C2, arms rb-iso and iso-rd

* ======================================================================
* Isolated port
* ======================================================================

XR1   iso  vss  vss  rppd w=10u l=1.65u         ; 50 ohm, 2 x 3.5 ohm heads included

* ======================================================================
* Phase network
* ======================================================================

* high-pass T, +45 degrees at 4.73 GHz, rb to hyb_q
XC8   rb   tq     cap_cmim w=32.86u l=32.86u    ; CH = 1.625 pF
XL8   tq   vss    chuq_ind lval=2.379n          ; LH
XC9   tq   hyb_q  cap_cmim w=32.86u l=32.86u    ; CH

* low-pass pi, -45 degrees at 4.80 GHz, rd to hyb_i
XC10  rd     vss    cap_cmim w=13.48u l=13.48u  ; CL = 0.275 pF
XL9   rd     hyb_i  chuq_ind lval=1.172n        ; LL
XC11  hyb_i  vss    cap_cmim w=13.48u l=13.48u  ; CL

* ======================================================================
* Bottom-plate loads
* ======================================================================
* The cap_cmim model leaves its plates to extraction, and this block is
* never drawn. The second pin of every cap is its Metal5 plate, 0.6 um
* larger than the MIM on each side, at 7.136 aF/um2 and 27.527 aF/um to
* substrate. Shunt caps have that plate on vss. The two CH plates load
* the Q path alone (about 1.4 degrees of lag at 6 GHz), and the phase
* network above is centred with them.

XCP4  m4     vss  cparasitic c=5.77f            ; XC4, 21.75 um plate
XCP5  rfin   vss  cparasitic c=5.77f            ; XC5
XCP8  tq     vss  cparasitic c=12.03f           ; XC8, 34.06 um plate
XCP9  hyb_q  vss  cparasitic c=12.03f           ; XC9

* ======================================================================
* Estimated wire loads
* ======================================================================

XCW1  rfin   vss  cparasitic c=5f
XCW2  m1     vss  cparasitic c=5f
XCW3  rb     vss  cparasitic c=5f
XCW4  m2     vss  cparasitic c=5f
XCW5  iso    vss  cparasitic c=5f
XCW6  m3     vss  cparasitic c=5f
XCW7  rd     vss  cparasitic c=5f
XCW8  m4     vss  cparasitic c=5f
XCW9  tq     vss  cparasitic c=5f
XCW10 hyb_i  vss  cparasitic c=5f
XCW11 hyb_q  vss  cparasitic c=5f

.ends chuq_hybrid
