* chuq_core, extracted by Magic
.subckt chuq_core hyb_i hyb_q iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1 en_i en_ib en_q en_qb en_s en_sb
X30 vcc iref bias2 vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X52 out_q det_q vtest vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X70 igc xbias_cz1 cap_cmim l=36u w=36u
X71 vcc igc bias1 vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u
+ l=0.13u pre_layout=0
Xbias_XQP1 vcc igc igc vss npn13g2 nx=1
X47 xbias_cr1 igc vss rppd l=15.2u w=1u b=0
Cw148 igc vcc 3.3085e-16
.ends chuq_core
