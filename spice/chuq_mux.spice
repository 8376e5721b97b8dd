* ----------------------------------------------------------------------
* chuq_mux.spice  detector select transmission gates
* ----------------------------------------------------------------------
* Detector outputs stay below 0.3 V, where only the n device of a gate
* conducts at the slow corner, so the n device alone is sized for the
* on-resistance. The p device covers the upper half of the sweep.

.subckt chuq_mux in_i in_q in_s en_i en_ib en_q en_qb en_s en_sb sel0 sel1 out vtest vss

* I gate
XMNI  in_i  en_i   out  vss    sg13_lv_nmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u      ; under 200 ohm at 0.3 V, slow_cold
XMPI  in_i  en_ib  out  vtest  sg13_lv_pmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Q gate
XMNQ  in_q  en_q   out  vss    sg13_lv_nmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMPQ  in_q  en_qb  out  vtest  sg13_lv_pmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* sum gate
XMNS  in_s  en_s   out  vss    sg13_lv_nmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMPS  in_s  en_sb  out  vtest  sg13_lv_pmos w=6u l=0.13u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* select pull-downs
XRP0  sel0  vss  vss  rhigh w=0.5u l=50u      ; 136 k, 10 uA at 1.32 V
XRP1  sel1  vss  vss  rhigh w=0.5u l=50u

.ends chuq_mux
