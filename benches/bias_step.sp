CHUQ bias_step: stage currents and helper-loop steps of the core
* ----------------------------------------------------------------------
* bias_step.sp  power-up, IGC and IREF steps, gain and off states
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice

* ======================================================================
* Supplies
* ======================================================================
.param tramp=20n
vcc    vcc    0      dc {vdd} pwl(0 0 5n 0 {5n+tramp} {vdd})
vtst   vtest  0      dc {vtest} pwl(0 0 5n 0 {5n+tramp} {vtest})
rsel0  sel0   0      100
rsel1  sel1   0      100

* ======================================================================
* Bias currents
* ======================================================================
* Each pin is driven by a current source with 10 Mohm of output
* resistance and 1 ns edges. The schedule is the one in chuq.biasstep.
*   0 to 2 us     IGC 100 uA, IREF 100 uA   power-up, stage currents
*   2 to 3 us     IGC 110 uA                stage-1 helper loop step
*   3 to 4 us     IREF 110 uA               stage-2 helper loop step
*   4 to 5 us     IGC 10 uA, IREF 100 uA    minimum gain
* The amplifiers-off state is the operating point with the DC values.
* With both currents at zero, IGC and IREF sit a few millivolts above
* ground, pulled down by the reference collectors, which leakage into
* bias1 and bias2 keeps slightly on. A transient takes many
* microseconds to settle there.
iigc   0      igc    dc 0 pwl(0 0 10n 0 {10n+tramp} 100u 2u 100u 2.001u 110u
+                    4u 110u 4.001u 10u)
iiref  0      iref   dc 0 pwl(0 0 10n 0 {10n+tramp} 100u 3u 100u 3.001u 110u
+                    4u 110u 4.001u 100u)
rigc   igc    0      10meg
riref  iref   0      10meg

* ======================================================================
* Core in receive mode
* ======================================================================
ren_i  en_i   0      1k
ren_q  en_q   0      1k
ren_s  en_s   0      1k
ren_ib en_ib  vtest  1k
ren_qb en_qb  vtest  1k
ren_sb en_sb  vtest  1k
rdet   det    0      10meg
cdet   det    0      10p
rin_i  hyb_i  0      50
rin_q  hyb_q  0      50
rl_i   iout   0      50
rl_q   qout   0      50

xdut   hyb_i hyb_q iout qout det vcc vtest 0 0 0 iref igc sel0 sel1
+      en_i en_ib en_q en_qb en_s en_sb  chuq_core

* ======================================================================
* Collector resistor replicas
* ======================================================================
* Stage currents are read across the collector resistors (XRC1 from vcc
* to c1, XRC2 from vcc to the amplifier output). Each replica is the
* same rppd at the same current, so it gives that resistor's value at
* the corner.
xrep1  vcc    rep1   0      rppd w=8u  l=3.27u
irep1  rep1   0      dc 3m
xrep2  vcc    rep2   0      rppd w=10u l=3.04u
irep2  rep2   0      dc 4m

.options method=gear reltol=1e-4 klu
.tran 0.1n 5u 0 1n uic

.control
save v(vcc) v(rep1) v(rep2) v(xdut.bias1) v(xdut.bias2)
+ v(xdut.xamp_i.c1) v(xdut.amp_i) v(xdut.xamp_q.c1) v(xdut.amp_q)
run
let r1 = (v(vcc) - v(rep1)) / 3m
let r2 = (v(vcc) - v(rep2)) / 4m
let stage1_i = (v(vcc) - v(xdut.xamp_i.c1)) / r1
let stage2_i = (v(vcc) - v(xdut.amp_i)) / r2
let stage1_q = (v(vcc) - v(xdut.xamp_q.c1)) / r1
let stage2_q = (v(vcc) - v(xdut.amp_q)) / r2
let bias1 = v(xdut.bias1)
let bias2 = v(xdut.bias2)
wrdata bias.dat stage1_i stage2_i stage1_q stage2_q bias1 bias2

* amplifiers off
op
let r1 = (v(vcc) - v(rep1)) / 3m
let r2 = (v(vcc) - v(rep2)) / 4m
let off_stage1_i = (v(vcc) - v(xdut.xamp_i.c1)) / r1
let off_stage2_i = (v(vcc) - v(xdut.amp_i)) / r2
let off_stage1_q = (v(vcc) - v(xdut.xamp_q.c1)) / r1
let off_stage2_q = (v(vcc) - v(xdut.amp_q)) / r2
print off_stage1_i off_stage2_i off_stage1_q off_stage2_q
rusage totalcputime
.endc

.end
