CHUQ core_match: amplifier input reflection at hyb_i and hyb_q
* ----------------------------------------------------------------------
* core_match.sp  core inputs on and off, 4 to 8 GHz
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.include core_fixture.inc
.param iref_on=100u igc_on=100u

* ports behind 50 ohm, outputs in their correlator loads
vp1    src1   0      dc 0 ac 1
rp1    src1   hyb_i  50
vp2    src2   0      dc 0 ac 0
rp2    src2   hyb_q  50
rl_i   iout   0      50
rl_q   qout   0      50

.control
save v(hyb_i) v(hyb_q)

* maximum gain
ac lin 81 4e9 8e9
wrdata on_i.dat v(hyb_i)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 81 4e9 8e9
wrdata on_q.dat v(hyb_q)

* both bias currents at zero
alter iiref dc = 0
alter iigc dc = 0
ac lin 81 4e9 8e9
wrdata off_q.dat v(hyb_q)
alter vp2 acmag = 0
alter vp1 acmag = 1
ac lin 81 4e9 8e9
wrdata off_i.dat v(hyb_i)
rusage totalcputime
.endc

.end
