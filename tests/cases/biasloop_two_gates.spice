.subckt chuq_core vcc vss iref igc
X71 vcc igc bias1 vss sg13_lv_nmos w=10u l=0.13u
X72 vcc igc bias3 vss sg13_lv_nmos w=10u l=0.13u
X30 vcc iref bias2 vss sg13_lv_nmos w=10u l=0.13u
.ends chuq_core
