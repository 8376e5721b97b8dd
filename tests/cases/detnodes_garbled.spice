* a capacitor line with no value, written for the detnodes tests
.subckt chuq_core iout qout det_i det_q det_s vss
C0 det_i vss 4.0e-15
C1 det_q vss four
C2 det_s vss 4.0e-15
.ends chuq_core
