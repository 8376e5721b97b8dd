* amp: channel amplifier S21 and input match, 4 to 8 GHz
* ----------------------------------------------------------------------
* amp.sp  channel amplifier gain, match and gain control
* ----------------------------------------------------------------------
* Design aid. It includes child cells of chuq_core directly, so it would
* simulate them as bare schematic once the core is drawn, and it judges no
* row. signoff does not run it.

.include ../spice/chuq_amp.spice
.include ../spice/chuq_bias.spice

* ======================================================================
* Supplies and bias currents
* ======================================================================
VCC    vcc    0      {vdd}
VTEST  vtest  0      {vtest}
IREF   0      iref   100u
IGC    0      igc    100u

* ======================================================================
* Amplifier and its mirrors
* ======================================================================
XBIAS  iref   igc    vtest  vcc  0  0  bias1  bias2  vdet  chuq_bias
XAMP   in     out    vcc    0    0      bias1  bias2  chuq_amp

* ======================================================================
* Output coupling and load
* ======================================================================
* The coupling cap is the one placed in chuq_core. The detector network
* is stood in for by its two 4 kohm + 4 kohm legs to ground in parallel,
* each midpoint with a small gate.
XCOUT  out    pin    cap_cmim w=45u l=45u
XRD1   pin    dm1    0      rppd  w=0.5u  l=7.8u
XRD2   dm1    0      0      rppd  w=0.5u  l=7.8u
CGD1   dm1    0      2f
XRD3   pin    dm2    0      rppd  w=0.5u  l=7.8u
XRD4   dm2    0      0      rppd  w=0.5u  l=7.8u
CGD2   dm2    0      2f

* ======================================================================
* 50-ohm ports
* ======================================================================
VP1    src1   0      dc 0 ac 1
RP1    src1   in     50
VP2    src2   0      dc 0 ac 0
RP2    src2   pin    50

.control
save v(in) v(pin)

* receive mode, IGC 100 uA
ac lin 81 4e9 8e9
let s11 = 2*v(in) - 1
let s21 = 2*v(pin)
let s21_db = db(s21)
let s21_min_db = vecmin(s21_db)
let s11_max_on = vecmax(mag(s11))
let zin = 50*(1 + s11)/(1 - s11)
let zin_on_re_4g = real(zin[0])
let zin_on_im_4g = imag(zin[0])
let zin_on_re_6g = real(zin[40])
let zin_on_im_6g = imag(zin[40])
let zin_on_re_8g = real(zin[80])
let zin_on_im_8g = imag(zin[80])
let gain_igc100_db = s21_db[40]
print s21_min_db s11_max_on gain_igc100_db
print zin_on_re_4g zin_on_im_4g zin_on_re_6g zin_on_im_6g zin_on_re_8g zin_on_im_8g

* minimum gain, IGC 10 uA
alter IGC dc = 10u
ac lin 1 6e9 6e9
let gain_igc10_db = db(2*v(pin))
let range_db = ac1.gain_igc100_db - gain_igc10_db
print gain_igc10_db range_db

* amplifiers off
alter IGC dc = 0
alter IREF dc = 0
ac lin 81 4e9 8e9
let s11 = 2*v(in) - 1
let s11_max_off = vecmax(mag(s11))
let zin = 50*(1 + s11)/(1 - s11)
let zin_off_re_4g = real(zin[0])
let zin_off_im_4g = imag(zin[0])
let zin_off_re_6g = real(zin[40])
let zin_off_im_6g = imag(zin[40])
let zin_off_re_8g = real(zin[80])
let zin_off_im_8g = imag(zin[80])
print s11_max_off
print zin_off_re_4g zin_off_im_4g zin_off_re_6g zin_off_im_6g zin_off_re_8g zin_off_im_8g
rusage totalcputime
.endc

.end
