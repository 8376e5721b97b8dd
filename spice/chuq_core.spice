* ----------------------------------------------------------------------
* chuq_core.spice  both channels, bias, detectors and mux
* ----------------------------------------------------------------------
.include chuq_amp.spice
.include chuq_bias.spice
.include chuq_detnet.spice
.include chuq_det.spice
.include chuq_mux.spice

.subckt chuq_core hyb_i hyb_q iout qout det vcc vtest vss iref igc sel0 sel1
+ en_i en_ib en_q en_qb en_s en_sb

* bias
xbias   iref igc vtest vcc vss bias1 bias2 vdet  chuq_bias

* channels
xamp_i  hyb_i amp_i vcc vss bias1 bias2  chuq_amp
xamp_q  hyb_q amp_q vcc vss bias1 bias2  chuq_amp
xcout_i amp_i iout  cap_cmim w=45u l=45u         $ 3 pF, 13 ohm at 4 GHz
xcout_q amp_q qout  cap_cmim w=45u l=45u         $ same as I

* detectors and mux
xdetnet iout qout det_i det_q det_s vdet vss  chuq_detnet
xdet_i  det_i out_i vtest vss vdet  chuq_det
xdet_q  det_q out_q vtest vss vdet  chuq_det
xdet_s  det_s out_s vtest vss vdet  chuq_det
xmux    out_i out_q out_s en_i en_ib en_q en_qb en_s en_sb sel0 sel1 det vtest vss  chuq_mux

.ends chuq_core
