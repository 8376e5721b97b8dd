CHUQ bias_pins: IGC and IREF pin voltages, forced with VCC off and in use
* ----------------------------------------------------------------------
* bias_pins.sp  bias pin clamp and driver compliance
* ----------------------------------------------------------------------
.include ../spice/chuq_core.spice

* ======================================================================
* Supplies
* ======================================================================
* VCC follows vsw, so the control block can switch it off and back to
* {vdd} without reading the parameter.
vsw    vsw    0      dc 0
evcc   vcc    0      vsw    0      {vdd}
vtst   vtest  0      dc {vtest}
rsel0  sel0   0      100
rsel1  sel1   0      100

* ======================================================================
* Bias currents
* ======================================================================
iigc   0      igc    dc 110u
iiref  0      iref   dc 110u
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
* Clamp replicas
* ======================================================================
* Each replica copies its pin voltage onto a clamp of its own, so the
* current in vrep1 and vrep2 is the clamp current at that state.
erep1  rep1   0      igc    0      1
vrep1  rep1   rep1q  dc 0
xrep1  vcc    rep1q  rep1q  0      npn13G2 Nx=1
erep2  rep2   0      iref   0      1
vrep2  rep2   rep2q  dc 0
xrep2  vcc    rep2q  rep2q  0      npn13G2 Nx=1

.options method=gear reltol=1e-4 klu

.control
* Every state is read at the end of a short transient, because a failed
* operating point would silently become a transient start.
save v(igc) v(iref) v(vcc) v(xdut.bias1) v(xdut.bias2) i(vrep1) i(vrep2)

* ======================================================================
* VCC at zero, 110 uA forced into both pins
* ======================================================================
tran 1n 1u
meas tran igc_forced_v  avg v(igc)  from=0.8u to=1u
meas tran iref_forced_v avg v(iref) from=0.8u to=1u
meas tran igc_peak      max v(igc)
meas tran iref_peak     max v(iref)
meas tran igc_early     avg v(igc)  from=0.6u to=0.8u
meas tran iref_early    avg v(iref) from=0.6u to=0.8u
* The larger of two scalars is written (a + b + abs(a - b)) / 2, which
* needs no user-defined max().
let pin_max_v = (igc_peak + iref_peak + abs(igc_peak - iref_peak)) / 2
let drift_igc = abs(igc_forced_v - igc_early)
let drift_iref = abs(iref_forced_v - iref_early)
let forced_drift_mv = 1e3 * (drift_igc + drift_iref + abs(drift_igc - drift_iref)) / 2

* follower gates against drain (vcc), source and body (vss)
let gate_d1 = vecmax(abs(v(igc) - v(vcc)))
let gate_s1 = vecmax(abs(v(igc) - v(xdut.bias1)))
let gate_b1 = vecmax(abs(v(igc)))
let gate_d2 = vecmax(abs(v(iref) - v(vcc)))
let gate_s2 = vecmax(abs(v(iref) - v(xdut.bias2)))
let gate_b2 = vecmax(abs(v(iref)))
let gate1 = (gate_d1 + gate_s1 + abs(gate_d1 - gate_s1)) / 2
let gate1 = (gate1 + gate_b1 + abs(gate1 - gate_b1)) / 2
let gate2 = (gate_d2 + gate_s2 + abs(gate_d2 - gate_s2)) / 2
let gate2 = (gate2 + gate_b2 + abs(gate2 - gate_b2)) / 2
let gate_max_v = (gate1 + gate2 + abs(gate1 - gate2)) / 2
print pin_max_v forced_drift_mv gate_max_v

* ======================================================================
* VCC on, driver compliance at 110 uA and 10 uA
* ======================================================================
* Each state is its own plot, so its figures are printed before the next run.
alter vsw dc = 1
tran 1n 1u
meas tran igc110_v  avg v(igc)  from=0.8u to=1u
meas tran iref110_v avg v(iref) from=0.8u to=1u
meas tran clamp_igc110  avg i(vrep1) from=0.8u to=1u
meas tran clamp_iref110 avg i(vrep2) from=0.8u to=1u
let clamp_igc110_pa = 1e12 * clamp_igc110
let clamp_iref110_pa = 1e12 * clamp_iref110
print clamp_igc110_pa clamp_iref110_pa

alter iigc dc = 10u
alter iiref dc = 10u
tran 1n 1u
meas tran igc10_v  avg v(igc)  from=0.8u to=1u
meas tran iref10_v avg v(iref) from=0.8u to=1u
meas tran clamp_igc10  avg i(vrep1) from=0.8u to=1u
meas tran clamp_iref10 avg i(vrep2) from=0.8u to=1u
let clamp_igc10_pa = 1e12 * clamp_igc10
let clamp_iref10_pa = 1e12 * clamp_iref10
print clamp_igc10_pa clamp_iref10_pa
rusage totalcputime
.endc

.end
