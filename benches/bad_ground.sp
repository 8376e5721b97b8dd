CHUQ bad_ground: vss pin lifted while both stage-2 returns stay on ground
* ----------------------------------------------------------------------
* bad_ground.sp  operating point and 6 GHz gain with vss open
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.param iref_on=100u igc_on=100u

* ======================================================================
* Supplies, bias, select and DET as in the front-end fixture
* ======================================================================
vcc    vcc      0        dc {vdd}
vtst   vtest    0        dc {vtest}
iiref  0        iref     dc {iref_on}
iigc   0        igc      dc {igc_on}
vsel0  sel0_drv 0        dc 0
vsel1  sel1_drv 0        dc 0
rsel0  sel0_drv sel0     100
rsel1  sel1_drv sel1     100
rdet   det      0        10meg
cdet   det      0        10p

* ======================================================================
* Ground pins
* ======================================================================
* The vss pin is a switchable resistance, the returns zero-volt sources
* that read each channel's stage-2 current.
rpin_vss vss    0        1m
vret_i vss_rfi  0        dc 0
vret_q vss_rfq  0        dc 0

xdut   rfin iout qout det vcc vtest vss vss_rfi vss_rfq iref igc sel0 sel1  chuq_top

vp1    p1       0        dc 0 ac 1
rp1    p1       rfin     50
rl_i   iout     0        50
rl_q   qout     0        50

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vss) vcc#branch vret_i#branch vret_q#branch v(iout) v(qout)

* nominal
op
wrdata op_grounded.dat v(vss) vcc#branch vret_i#branch vret_q#branch
ac lin 1 6e9 6e9
wrdata ac_grounded.dat v(iout) v(qout)

* vss pin open, as with a lifted ground needle or an open bond
alter rpin_vss resistance=1e12
op
wrdata op_vss_open.dat v(vss) vcc#branch vret_i#branch vret_q#branch
ac lin 1 6e9 6e9
wrdata ac_vss_open.dat v(iout) v(qout)
rusage totalcputime
.endc
.end
