CHUQ stability: I channel of the core as a two-port, hyb_i to IOUT
* ----------------------------------------------------------------------
* stability.sp  core two-port for Edwards-Sinsky mu
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice
.include core_fixture.inc
.param iref_on=100u igc_on=100u

* ======================================================================
* Ports
* ======================================================================
* Port 1 is hyb_i and port 2 is IOUT. The Q channel stays in its own
* 50 ohm at both ends, because it loads IOUT through the sum detector.
vp1    src1   0      dc 0 ac 1
rp1    src1   hyb_i  50
vp2    src2   0      dc 0 ac 0
rp2    src2   iout   50
rq_in  hyb_q  0      50
rq_out qout   0      50

.control
save v(hyb_i) v(iout)

* maximum gain
ac dec 20 10e6 100e9
wrdata igc100_port1.dat v(hyb_i) v(iout)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc100_port2.dat v(hyb_i) v(iout)

* minimum gain
alter iigc dc = 10u
alter vp1 acmag = 1
alter vp2 acmag = 0
ac dec 20 10e6 100e9
wrdata igc10_port1.dat v(hyb_i) v(iout)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10e6 100e9
wrdata igc10_port2.dat v(hyb_i) v(iout)
rusage totalcputime
.endc

.end
