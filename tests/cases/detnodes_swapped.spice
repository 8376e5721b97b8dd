* as detnodes_unequal with the larger values on the other nodes
.subckt chuq_core iout qout det_i det_q det_s vss
C0 det_i vss 3.9e-15
C1 det_q vss 4.0e-15
C2 det_s vss 4.1e-15
C3 det_i qout 1e-17
C4 det_q iout 3e-17
.ends chuq_core
