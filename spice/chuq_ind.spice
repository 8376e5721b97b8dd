* ----------------------------------------------------------------------
* chuq_ind.spice  lumped inductor with Q of 12 at 6 GHz
* ----------------------------------------------------------------------
* The series resistance is fixed at its 6 GHz value, so Q falls to 8 at
* 4 GHz and rises to 16 at 8 GHz.

.subckt chuq_ind a b lval=1n
L1  a  mid  {lval}
R1  mid  b  {2*3.14159265358979*6e9*lval/12}
.ends chuq_ind
