* ----------------------------------------------------------------------
* chuq_det.spice  square-law source-follower detector
* ----------------------------------------------------------------------
* The follower mean current is held by its rppd load, so RF on the gate
* lifts the source by G v^2 / (4 Vov), with G = gm / (gm + gmb + 1/RL)
* near 0.6. The conversion gain moves with the threshold as
* G (1 - G) dVt / Vov, and at 0.13 um with the kit's length spread as
* well, which set a 95 % readout bound of 2.4 degrees over the three
* detectors. At 0.26 um in three 3 um fingers both are about a third.
* The gate DC comes from vbias through the detector network, so vbias
* is not used here and is kept for the common port list.

.subckt chuq_det in out vtest vss vbias

* detector
XM1  vtest  in  out  vss  sg13_lv_nmos w=9u l=0.26u ng=3
+ as=2.16p ad=2.16p ps=13.44u pd=13.44u      ; 2.3 um2 for matching

* load and output filter
XR1  out  vss  vss  rppd w=4u l=13.3u         ; 900 ohm at 4 um for matching
XC1  out  vss  cap_cmim w=36.5u l=36.5u       ; 2 pF, keeps 6 GHz at DET under 20 uV

.ends chuq_det
