CHUQ sparam_off: input match with both bias currents at zero
* ----------------------------------------------------------------------
* sparam_off.sp  S-parameters with the amplifiers off
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=0 igc_on=0
.include three_port.inc
.end
