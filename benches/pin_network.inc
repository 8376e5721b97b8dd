* ----------------------------------------------------------------------
* pin_network.inc  ground and supply pins of the pin benches
* ----------------------------------------------------------------------
* Each of the core's three grounds reaches a common node through its pin
* impedance, in series with the inductance of its run inside the core,
* and the common node reaches node 0, where the source, loads and
* supplies sit, through the shared leg. The deck sets l_pin and r_pin for
* each pin, l_common and r_common for the leg, and l_diff and r_diff,
* which skew_i or skew_q (0 or 1) add to one stage-2 return. A zero-volt
* source in each pin reads its current, positive out of the core.
.include ../build/layout/chuq_core.returns.inc

* ======================================================================
* Ground pins
* ======================================================================
lpin_vss   vss       vss_l     {l_pin + l_run_vss}
rpin_vss   vss_l     vss_s     {r_pin}
vsense_vss vss_s     common    dc 0

lpin_rfi   vss_rfi   rfi_l     {l_pin + skew_i*l_diff + l_run_rfi}
rpin_rfi   rfi_l     rfi_s     {r_pin + skew_i*r_diff}
vsense_rfi rfi_s     common    dc 0

lpin_rfq   vss_rfq   rfq_l     {l_pin + skew_q*l_diff + l_run_rfq}
rpin_rfq   rfq_l     rfq_s     {r_pin + skew_q*r_diff}
vsense_rfq rfq_s     common    dc 0

lcommon    common    common_l  {l_common}
rcommon    common_l  0         {r_common}

* ======================================================================
* VCC pin
* ======================================================================
vcc        vcc_board 0         dc {vdd}
lpin_vcc   vcc_board vcc_l     {l_vcc}
rpin_vcc   vcc_l     vcc       {r_vcc}
