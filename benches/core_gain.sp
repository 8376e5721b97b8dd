CHUQ core_gain: channel gain of the drawn core alone
* ----------------------------------------------------------------------
* core_gain.sp  hyb_i to IOUT and hyb_q to QOUT, 4 to 8 GHz
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice

* supplies and bias currents
vcc   vcc   0  dc {vdd}
vtst  vtest 0  dc {vtest}
iiref 0 iref   dc 100u
iigc  0 igc    dc 100u

* SEL 00: inputs low, enables as the decoder holds them
rsel0 sel0  0     100
rsel1 sel1  0     100
ren_i en_i  0     100
ren_q en_q  0     100
ren_s en_s  0     100
renib en_ib vtest 100
renqb en_qb vtest 100
rensb en_sb vtest 100

* meter on DET
rdet  det 0 10meg
cdet  det 0 10p

* 50-ohm ports
vp1 p1 0 dc 0 ac 1
rp1 p1 hyb_i 50
vp2 p2 0 dc 0 ac 0
rp2 p2 hyb_q 50
rli iout 0 50
rlq qout 0 50

xdut hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1
+    en_i en_ib en_q en_qb en_s en_sb  chuq_core

.control
set num_threads=1
save iout qout
ac lin 41 4e9 8e9
let gain_i = db(2 * mag(v(iout)))
let gain_i_db = vecmin(gain_i)
alter vp1 ac=0
alter vp2 ac=1
ac lin 41 4e9 8e9
let gain_q = db(2 * mag(v(qout)))
let gain_q_db = vecmin(gain_q)
let gain_i_db = ac1.gain_i_db
let gain_db = gain_i_db
if gain_q_db < gain_i_db
  let gain_db = gain_q_db
end
print gain_i_db gain_q_db gain_db
rusage totalcputime
.endc
.end
