* chuq_core, extracted for the grid tests
.subckt chuq_core vcc vss bias
X0 out bias xa_e vss npn13g2 nx=1
X1 vss xa_e vss rppd l=3u w=1u b=0
X2 vcc out vss rppd l=3u w=2u b=0
X3 out bias vcc vss sg13_lv_nmos w=1u l=0.13u
X4 out_b bias xb_e vss npn13g2 nx=1
X5 xb_e net_7_3 vss rppd l=1.5u w=1u b=0
X6 net_7_3 vss vss rppd l=1.5u w=1u b=0
X7 vcc out_b vss rppd l=3u w=2u b=0
X8 vcc bias out_b vss sg13_lv_nmos w=1u l=0.13u
X9 vss out vss rppd l=2u w=1u b=0
X10 out vss cap_cmim l=10u w=10u
Cw0 out vss 1e-15
.ends chuq_core
