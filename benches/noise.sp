CHUQ noise: noise figure to each output at 6 GHz
* ----------------------------------------------------------------------
* noise.sp  input-referred noise of both channels
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
vsel0 sel0_drv 0 dc 0
vsel1 sel1_drv 0 dc 0

* KLU breaks .noise, so the sparse solver is asked for
.options sparse

vp1 p1 0 dc 0 ac 1
rp1 p1 rfin 50
* The correlator inputs are noiseless, so the figure is the two-port's own.
rl_i iout 0 50 noisy=0
rl_q qout 0 50 noisy=0

.control
noise v(iout) vp1 lin 1 6e9 6e9
wrdata noise_iout.dat inoise_spectrum
noise v(qout) vp1 lin 1 6e9 6e9
wrdata noise_qout.dat inoise_spectrum
.endc
.end
