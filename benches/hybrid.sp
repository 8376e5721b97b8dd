* hybrid.sp  chuq_hybrid alone, three 50-ohm ports
* ----------------------------------------------------------------------
* loads selects the output terminations: 0 50 ohm, 1 open, 2 short,
* 3 50 ohm with 8 kohm between hyb_i and hyb_q (detector sum path).
* Only input_rl_db is meaningful for loads 1 and 2.
* A design aid for make sparams and make crossings. It includes the
* hybrid directly, judges no row, and signoff does not run it.

.include ../spice/chuq_ind.spice
.include ../spice/chuq_hybrid.spice

.param loads=0
.param rout={loads == 1 ? 1e9 : (loads == 2 ? 1e-3 : 50)}
.param rsum={loads == 3 ? 8k : 1e12}

* ======================================================================
* Device and ports
* ======================================================================

xdut  rfin  hyb_i  hyb_q  0  chuq_hybrid

v1    s1  0  dc 0 ac 1
r1    s1  rfin   50
v2    s2  0  dc 0 ac 0
r2    s2  hyb_i  {rout}
v3    s3  0  dc 0 ac 0
r3    s3  hyb_q  {rout}
rsum  hyb_i  hyb_q  {rsum}

* load code for the post script, read back as a node voltage
vcode code 0 dc 0 ac {loads}
rcode code 0 1

* ======================================================================
* One AC run per port
* ======================================================================

.ac lin 81 4e9 8e9

.control
save v(rfin) v(hyb_i) v(hyb_q) v(code)
run
wrdata port1.dat v(rfin) v(hyb_i) v(hyb_q)
wrdata loads.dat v(code)
alter v1 acmag=0
alter v2 acmag=1
run
wrdata port2.dat v(rfin) v(hyb_i) v(hyb_q)
alter v2 acmag=0
alter v3 acmag=1
run
wrdata port3.dat v(rfin) v(hyb_i) v(hyb_q)
rusage totalcputime
.endc

.end
