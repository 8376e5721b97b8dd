* ----------------------------------------------------------------------
* chuq_core.spice  both channels, bias, detectors and mux
* ----------------------------------------------------------------------
.include chuq_amp.spice
.include chuq_bias.spice
.include chuq_detnet.spice
.include chuq_det.spice
.include chuq_mux.spice

.subckt chuq_core hyb_i hyb_q iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1
+ en_i en_ib en_q en_qb en_s en_sb

* bias
* The stage-2 mirror reference senses the I return, so only the
* difference between the two returns reaches the Q channel's current.
xbias   iref igc vtest vcc vss vss_rfi bias1 bias2 vdet  chuq_bias

* channels
xamp_i  hyb_i amp_i vcc vss vss_rfi bias1 bias2  chuq_amp
xamp_q  hyb_q amp_q vcc vss vss_rfq bias1 bias2  chuq_amp
xcout_i amp_i iout  cap_cmim w=45u l=45u         $ 3 pF, 13 ohm at 4 GHz
xcout_q amp_q qout  cap_cmim w=45u l=45u         $ same as I

* ======================================================================
* VCC decoupling
* ======================================================================
* Both collector loads of each channel hang on vcc, so any supply
* impedance left here is shared by I and Q. Six low-loss units of 8.1 pF
* (49 pF, 0.8 ohm at 4 GHz with 1 nH at the pin) are placed three on each
* side, next to the rail that feeds that channel. 74 um is the largest
* square under the kit's 5625 um2 MIM limit.
xdc1    vcc   vss   cap_cmim w=74u l=74u
xdc2    vcc   vss   cap_cmim w=74u l=74u
xdc3    vcc   vss   cap_cmim w=74u l=74u
xdc4    vcc   vss   cap_cmim w=74u l=74u
xdc5    vcc   vss   cap_cmim w=74u l=74u
xdc6    vcc   vss   cap_cmim w=74u l=74u

* The low-loss bank resonates with 1 nH near 700 MHz at 4.5 ohm, a 31 ohm
* peak with only the 0.5 ohm of the pin. One 8.1 pF unit a side behind
* 28 ohm of rppd (14 ohm for the pair) takes the peak down to 16 ohm.
* The 0.5 um body is the kit's shortest, so the width sets the value.
xdd1    vcc   dmp1  cap_cmim w=74u l=74u
xdd2    vcc   dmp2  cap_cmim w=74u l=74u
xrd1    dmp1  vss   vss  rppd w=7.1u l=0.5u
xrd2    dmp2  vss   vss  rppd w=7.1u l=0.5u

* detectors and mux
xdetnet iout qout det_i det_q det_s vdet vss  chuq_detnet
xdet_i  det_i out_i vtest vss vdet  chuq_det
xdet_q  det_q out_q vtest vss vdet  chuq_det
xdet_s  det_s out_s vtest vss vdet  chuq_det
xmux    out_i out_q out_s en_i en_ib en_q en_qb en_s en_sb sel0 sel1 det vtest vss  chuq_mux

.ends chuq_core
