CHUQ power: amplifier-rail power after a power-up transient
* ----------------------------------------------------------------------
* power.sp  receive mode, rails and bias currents ramped from zero
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice

* rails and bias currents with real edges
.param tramp=20n
vcc   vcc   0  dc 0 pwl(0 0 5n 0 {5n+tramp} {vdd})
vtst  vtest 0  dc 0 pwl(0 0 5n 0 {5n+tramp} {vtest})
iiref 0 iref   dc 0 pwl(0 0 10n 0 {10n+tramp} 100u)
iigc  0 igc    dc 0 pwl(0 0 10n 0 {10n+tramp} 100u)

* receive mode, SEL low through the driver
rsel0 sel0 0 100
rsel1 sel1 0 100

rp1  rfin 0 50
rl_i iout 0 50
rl_q qout 0 50
rdet det  0 10meg
cdet det  0 10p

xdut rfin iout qout det vcc vtest 0 0 0 iref igc sel0 sel1  chuq_top

* The rail current creeps for about a microsecond after the bias is up,
* so the run goes to 3 us and is read over its last 500 ns. The step may
* grow to 2 ns, since nothing in receive mode moves faster once the
* rails are up.
.options klu
.tran 0.1n 3u 0 2n uic

.control
save vcc#branch v(vcc) v(iref) v(igc)
run
let prail = -v(vcc)*i(vcc)
meas tran prail_avg avg prail from=2.5u to=3u
meas tran prail_early avg prail from=2u to=2.5u
meas tran viref avg v(iref) from=2.5u to=3u
meas tran vigc avg v(igc) from=2.5u to=3u
let amp_rail_mw = prail_avg*1e3
let drift_mw = (prail_avg-prail_early)*1e3
let drift_pct = 100*abs(prail_avg-prail_early)/prail_avg
let iref_pin_mv = viref*1e3
let igc_pin_mv = vigc*1e3
print amp_rail_mw drift_mw drift_pct iref_pin_mv igc_pin_mv
rusage totalcputime
.endc
.end
