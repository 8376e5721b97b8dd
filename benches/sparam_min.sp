CHUQ sparam_min: three-port S-parameters at minimum gain
* ----------------------------------------------------------------------
* sparam_min.sp  receive-mode S-parameters at IGC 10 uA
* ----------------------------------------------------------------------
.include ../spice/chuq_top.spice
.include fixture.inc
.param iref_on=100u igc_on=10u
.include three_port.inc
.end
