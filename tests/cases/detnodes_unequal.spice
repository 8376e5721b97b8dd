* detector nodes with unequal loads, written for the detnodes tests
.subckt other det_i vss
C0 det_i vss 9e-15
.ends other
.subckt chuq_core iout qout det_i det_q det_s vss
X0 det_i det_q vss rppd l=17u w=1u
C0 det_i vss 4.0e-15
C1 det_q vss 4.1e-15
C2 det_s vss 3.9f
C3 det_i qout 3e-17
C4 det_q iout 1e-17
C5 det_s iout 2e-17
.ends chuq_core
