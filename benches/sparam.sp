CHUQ sparam: three-port S-parameters at maximum gain
* ----------------------------------------------------------------------
* sparam.sp  receive-mode S-parameters from 4 to 8 GHz
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=100u
.include three_port.inc
.end
