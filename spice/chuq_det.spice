* ----------------------------------------------------------------------
* chuq_det.spice  square-law source-follower detector
* ----------------------------------------------------------------------
* The follower mean current is held by its rppd load, so RF on the gate
* lifts the source by G v^2 / (4 Vov), with G = gm / (gm + gmb + 1/RL)
* near 0.6. The load also degenerates the threshold mismatch, which
* reaches the conversion gain only as G (1 - G) dVt / Vov. The gate DC
* comes from vbias through the detector network, so vbias is not used
* here and is kept for the common port list.

.subckt chuq_det in out vtest vss vbias

* detector
XM1  vtest  in  out  vss  sg13_lv_nmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; Rout near 350 ohm with 6 fF on the node

* load and output filter
XR1  out  vss  vss  rppd w=2u l=6.65u         ; 900 ohm, sets about 180 uA at 0.16 V
XC1  out  vss  cap_cmim w=36.5u l=36.5u       ; 2 pF, keeps 6 GHz at DET under 20 uV

.ends chuq_det
