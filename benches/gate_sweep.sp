* gate_sweep.sp  on-conductance of the detector select gates
* ----------------------------------------------------------------------
* Design aid. It includes child cells of chuq_core directly, so it would
* simulate them as bare schematic once the core is drawn, and it judges no
* row. signoff does not run it.
*
* Each mux copy has one gate enabled. Its input sits 0.5 mV above and
* its output 0.5 mV below the swept level, so the input current in uA
* is the on-conductance in mS. The sweep runs over the fraction of
* VTEST, because a .dc card takes no parameter.

.include ../spice/chuq_detnet.spice
.include ../spice/chuq_det.spice
.include ../spice/chuq_mux.spice

* ======================================================================
* Supplies and detector bias
* ======================================================================
vtest vtest 0 {vtest}
ibias vtest vbias 20u
XMR  vbias vbias 0 0 sg13_lv_nmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR  vbias 0 cap_cmim w=40u l=40u

* ======================================================================
* Detectors with RF off
* ======================================================================
rsi iout 0 25
rsq qout 0 25
XNET iout qout det_i det_q det_s vbias 0 chuq_detnet
XDI  det_i out_i vtest 0 vbias chuq_det
XDQ  det_q out_q vtest 0 vbias chuq_det
XDS  det_s out_s vtest 0 vbias chuq_det
iinji 0 out_i 0
iinjq 0 out_q 0
iinjs 0 out_s 0

* ======================================================================
* One enabled gate a copy
* ======================================================================
vsig sig 0 0
ein  in_x  0 sig 0 {vtest}
vup  in_up in_x 0.5m
eout out_x 0 sig 0 {vtest}
vdn  out_x out_dn 0.5m

vhi hi 0 {vtest}

vsi in_up gi_i 0
XMI gi_i 0 0 hi 0 0 vtest 0 vtest 0 0 out_dn vtest 0 chuq_mux
vsq in_up gi_q 0
XMQ 0 gi_q 0 0 vtest hi 0 0 vtest 0 0 out_dn vtest 0 chuq_mux
vss in_up gi_s 0
XMS 0 0 gi_s 0 vtest 0 vtest hi 0 0 0 out_dn vtest 0 chuq_mux

.options method=gear reltol=1e-4

.control
save v(out_i) v(out_q) v(out_s) v(in_x) i(vsi) i(vsq) i(vss)

* detector output resistance
dc iinji 0 10u 10u
let rout = (v(out_i)[1] - v(out_i)[0]) / 10e-6
let level = v(out_i)[0]
dc iinjq 0 10u 10u
let rout = (v(out_q)[1] - v(out_q)[0]) / 10e-6
dc iinjs 0 10u 10u
let rout = (v(out_s)[1] - v(out_s)[0]) / 10e-6
let big = (dc1.rout + dc2.rout + abs(dc1.rout - dc2.rout)) / 2
let rout_det_ohm = (big + dc3.rout + abs(big - dc3.rout)) / 2
let det_out_v = dc1.level
print det_out_v rout_det_ohm

* gate sweep 0 to VTEST
dc vsig 0 1 2m
let g_i = i(vsi) * 1e6
let g_q = i(vsq) * 1e6
let g_s = i(vss) * 1e6
let above = 1e6 * (v(in_x) gt 0.3)
let gdi = vecmin(g_i + above)
let gdq = vecmin(g_q + above)
let gds = vecmin(g_s + above)
let gwi = vecmin(g_i)
let gwq = vecmin(g_q)
let gws = vecmin(g_s)
let low = (gdi + gdq - abs(gdi - gdq)) / 2
let g_det_min_ms = (low + gds - abs(low - gds)) / 2
let low = (gwi + gwq - abs(gwi - gwq)) / 2
let g_sweep_min_ms = (low + gws - abs(low - gws)) / 2
let r_i = dc1.rout + 1000 / gdi
let r_q = dc2.rout + 1000 / gdq
let r_s = dc3.rout + 1000 / gds
let big = (r_i + r_q + abs(r_i - r_q)) / 2
let r_total_ohm = (big + r_s + abs(big - r_s)) / 2
print g_det_min_ms g_sweep_min_ms r_total_ohm
.endc
