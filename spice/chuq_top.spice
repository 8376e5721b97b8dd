* ----------------------------------------------------------------------
* chuq_top.spice  CHUQ front end with hybrid and select logic
* ----------------------------------------------------------------------
.include chuq_ind.spice
.include chuq_hybrid.spice
.include chuq_core.spice
.include ../build/ctrl/chuq_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt chuq_top rfin iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1
xhybrid rfin hyb_i hyb_q vss  chuq_hybrid
xcore   hyb_i hyb_q iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1
+       en_i en_ib en_q en_qb en_s en_sb  chuq_core
xctrl   sel0 sel1 en_i en_ib en_q en_qb en_s en_sb vtest vss  chuq_ctrl

* ======================================================================
* Estimated wire loads
* ======================================================================
* Hybrid outputs to the core edge, 100 um of 3 um TopMetal2 each. The
* run inside the core belongs to the core and comes with its extraction.
xcw_hyb_i  hyb_i vss  cparasitic c=7.4f
xcw_hyb_q  hyb_q vss  cparasitic c=7.4f
.ends chuq_top
