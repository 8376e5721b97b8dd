CHUQ bias_op: channel amplifier stage currents from a transient
* ----------------------------------------------------------------------
* bias_op.sp  stage currents against their mirror targets
* ----------------------------------------------------------------------
* Design aid. It includes child cells of chuq_core directly, so it would
* simulate them as bare schematic once the core is drawn, and it judges no
* row. The stage-current rows are judged by bias_step on the core.
* signoff does not run this deck.

.include ../spice/chuq_amp.spice
.include ../spice/chuq_bias.spice

* safe-operating-area checks, for the off state at fast_cold
.option warn=1 maxwarns=10

* ======================================================================
* Supplies and bias currents
* ======================================================================
VCC    vcc    0      {vdd}
VTEST  vtest  0      {vtest}
IREF   0      iref   100u
IGC    0      igc    100u

* ======================================================================
* Amplifier, mirrors and load
* ======================================================================
XBIAS  iref   igc    vtest  vcc  0  0  bias1  bias2  vdet  chuq_bias
XAMP   in     out    vcc    0    0      bias1  bias2  chuq_amp
RSRC   in     0      50
XCOUT  out    pin    cap_cmim w=45u l=45u
RLOAD  pin    0      50

.control
* The operating point is taken from the end of a transient, because a
* failed .op would silently turn into a transient start anyway. The
* ripple of the mirror nodes over the last microsecond shows whether the
* base-current helper loops ring.
save v(bias1) v(bias2) v(vcc) v(xamp.c1) v(out) v(vdet) vcc#branch
+ @q.xamp.xq1_01.qnpn13g2[ic] @q.xamp.xq1_02.qnpn13g2[ic] @q.xamp.xq1_03.qnpn13g2[ic] @q.xamp.xq1_04.qnpn13g2[ic] @q.xamp.xq1_05.qnpn13g2[ic] @q.xamp.xq1_06.qnpn13g2[ic] @q.xamp.xq1_07.qnpn13g2[ic] @q.xamp.xq1_08.qnpn13g2[ic] @q.xamp.xq1_09.qnpn13g2[ic] @q.xamp.xq1_10.qnpn13g2[ic] @q.xamp.xq1_11.qnpn13g2[ic] @q.xamp.xq1_12.qnpn13g2[ic] @q.xamp.xq1_13.qnpn13g2[ic] @q.xamp.xq1_14.qnpn13g2[ic] @q.xamp.xq1_15.qnpn13g2[ic] @q.xamp.xq1_16.qnpn13g2[ic] @q.xamp.xq1_17.qnpn13g2[ic] @q.xamp.xq1_18.qnpn13g2[ic] @q.xamp.xq1_19.qnpn13g2[ic] @q.xamp.xq1_20.qnpn13g2[ic] @q.xamp.xq1_21.qnpn13g2[ic] @q.xamp.xq1_22.qnpn13g2[ic] @q.xamp.xq1_23.qnpn13g2[ic] @q.xamp.xq1_24.qnpn13g2[ic] @q.xamp.xq1_25.qnpn13g2[ic] @q.xamp.xq1_26.qnpn13g2[ic] @q.xamp.xq1_27.qnpn13g2[ic] @q.xamp.xq1_28.qnpn13g2[ic] @q.xamp.xq1_29.qnpn13g2[ic] @q.xamp.xq1_30.qnpn13g2[ic]
+ @q.xamp.xq2_01.qnpn13g2[ic] @q.xamp.xq2_02.qnpn13g2[ic] @q.xamp.xq2_03.qnpn13g2[ic] @q.xamp.xq2_04.qnpn13g2[ic] @q.xamp.xq2_05.qnpn13g2[ic] @q.xamp.xq2_06.qnpn13g2[ic] @q.xamp.xq2_07.qnpn13g2[ic] @q.xamp.xq2_08.qnpn13g2[ic] @q.xamp.xq2_09.qnpn13g2[ic] @q.xamp.xq2_10.qnpn13g2[ic] @q.xamp.xq2_11.qnpn13g2[ic] @q.xamp.xq2_12.qnpn13g2[ic] @q.xamp.xq2_13.qnpn13g2[ic] @q.xamp.xq2_14.qnpn13g2[ic] @q.xamp.xq2_15.qnpn13g2[ic] @q.xamp.xq2_16.qnpn13g2[ic] @q.xamp.xq2_17.qnpn13g2[ic] @q.xamp.xq2_18.qnpn13g2[ic] @q.xamp.xq2_19.qnpn13g2[ic] @q.xamp.xq2_20.qnpn13g2[ic] @q.xamp.xq2_21.qnpn13g2[ic] @q.xamp.xq2_22.qnpn13g2[ic] @q.xamp.xq2_23.qnpn13g2[ic] @q.xamp.xq2_24.qnpn13g2[ic] @q.xamp.xq2_25.qnpn13g2[ic] @q.xamp.xq2_26.qnpn13g2[ic] @q.xamp.xq2_27.qnpn13g2[ic] @q.xamp.xq2_28.qnpn13g2[ic] @q.xamp.xq2_29.qnpn13g2[ic] @q.xamp.xq2_30.qnpn13g2[ic] @q.xamp.xq2_31.qnpn13g2[ic] @q.xamp.xq2_32.qnpn13g2[ic] @q.xamp.xq2_33.qnpn13g2[ic] @q.xamp.xq2_34.qnpn13g2[ic] @q.xamp.xq2_35.qnpn13g2[ic] @q.xamp.xq2_36.qnpn13g2[ic] @q.xamp.xq2_37.qnpn13g2[ic] @q.xamp.xq2_38.qnpn13g2[ic] @q.xamp.xq2_39.qnpn13g2[ic] @q.xamp.xq2_40.qnpn13g2[ic]

* maximum gain, IGC 100 uA
tran 2n 2u
let last = length(time) - 1
let ic1 = @q.xamp.xq1_01.qnpn13g2[ic] + @q.xamp.xq1_02.qnpn13g2[ic] + @q.xamp.xq1_03.qnpn13g2[ic] + @q.xamp.xq1_04.qnpn13g2[ic] + @q.xamp.xq1_05.qnpn13g2[ic] + @q.xamp.xq1_06.qnpn13g2[ic] + @q.xamp.xq1_07.qnpn13g2[ic] + @q.xamp.xq1_08.qnpn13g2[ic] + @q.xamp.xq1_09.qnpn13g2[ic] + @q.xamp.xq1_10.qnpn13g2[ic] + @q.xamp.xq1_11.qnpn13g2[ic] + @q.xamp.xq1_12.qnpn13g2[ic] + @q.xamp.xq1_13.qnpn13g2[ic] + @q.xamp.xq1_14.qnpn13g2[ic] + @q.xamp.xq1_15.qnpn13g2[ic] + @q.xamp.xq1_16.qnpn13g2[ic] + @q.xamp.xq1_17.qnpn13g2[ic] + @q.xamp.xq1_18.qnpn13g2[ic] + @q.xamp.xq1_19.qnpn13g2[ic] + @q.xamp.xq1_20.qnpn13g2[ic] + @q.xamp.xq1_21.qnpn13g2[ic] + @q.xamp.xq1_22.qnpn13g2[ic] + @q.xamp.xq1_23.qnpn13g2[ic] + @q.xamp.xq1_24.qnpn13g2[ic] + @q.xamp.xq1_25.qnpn13g2[ic] + @q.xamp.xq1_26.qnpn13g2[ic] + @q.xamp.xq1_27.qnpn13g2[ic] + @q.xamp.xq1_28.qnpn13g2[ic] + @q.xamp.xq1_29.qnpn13g2[ic] + @q.xamp.xq1_30.qnpn13g2[ic]
let ic2 = @q.xamp.xq2_01.qnpn13g2[ic] + @q.xamp.xq2_02.qnpn13g2[ic] + @q.xamp.xq2_03.qnpn13g2[ic] + @q.xamp.xq2_04.qnpn13g2[ic] + @q.xamp.xq2_05.qnpn13g2[ic] + @q.xamp.xq2_06.qnpn13g2[ic] + @q.xamp.xq2_07.qnpn13g2[ic] + @q.xamp.xq2_08.qnpn13g2[ic] + @q.xamp.xq2_09.qnpn13g2[ic] + @q.xamp.xq2_10.qnpn13g2[ic] + @q.xamp.xq2_11.qnpn13g2[ic] + @q.xamp.xq2_12.qnpn13g2[ic] + @q.xamp.xq2_13.qnpn13g2[ic] + @q.xamp.xq2_14.qnpn13g2[ic] + @q.xamp.xq2_15.qnpn13g2[ic] + @q.xamp.xq2_16.qnpn13g2[ic] + @q.xamp.xq2_17.qnpn13g2[ic] + @q.xamp.xq2_18.qnpn13g2[ic] + @q.xamp.xq2_19.qnpn13g2[ic] + @q.xamp.xq2_20.qnpn13g2[ic] + @q.xamp.xq2_21.qnpn13g2[ic] + @q.xamp.xq2_22.qnpn13g2[ic] + @q.xamp.xq2_23.qnpn13g2[ic] + @q.xamp.xq2_24.qnpn13g2[ic] + @q.xamp.xq2_25.qnpn13g2[ic] + @q.xamp.xq2_26.qnpn13g2[ic] + @q.xamp.xq2_27.qnpn13g2[ic] + @q.xamp.xq2_28.qnpn13g2[ic] + @q.xamp.xq2_29.qnpn13g2[ic] + @q.xamp.xq2_30.qnpn13g2[ic] + @q.xamp.xq2_31.qnpn13g2[ic] + @q.xamp.xq2_32.qnpn13g2[ic] + @q.xamp.xq2_33.qnpn13g2[ic] + @q.xamp.xq2_34.qnpn13g2[ic] + @q.xamp.xq2_35.qnpn13g2[ic] + @q.xamp.xq2_36.qnpn13g2[ic] + @q.xamp.xq2_37.qnpn13g2[ic] + @q.xamp.xq2_38.qnpn13g2[ic] + @q.xamp.xq2_39.qnpn13g2[ic] + @q.xamp.xq2_40.qnpn13g2[ic]
let ic1_igc100_ma = ic1[last]*1e3
let ic2_igc100_ma = ic2[last]*1e3
let ratio1_igc100 = ic1[last]/3.0e-3
let ratio2_igc100 = ic2[last]/4.0e-3
let rc1_drop_v = v(vcc)[last] - v(xamp.c1)[last]
let rc2_drop_v = v(vcc)[last] - v(out)[last]
let rail_ma = -vcc#branch[last]*1e3
let vdet_v = v(vdet)[last]
print ic1_igc100_ma ic2_igc100_ma ratio1_igc100 ratio2_igc100
print rc1_drop_v rc2_drop_v rail_ma vdet_v
meas tran bias1_max max v(bias1) from=1u to=2u
meas tran bias1_min min v(bias1) from=1u to=2u
meas tran bias2_max max v(bias2) from=1u to=2u
meas tran bias2_min min v(bias2) from=1u to=2u
let ripple_igc100_mv = 1e3*max(bias1_max - bias1_min, bias2_max - bias2_min)
print ripple_igc100_mv

* minimum gain, IGC 10 uA
alter IGC dc = 10u
tran 2n 2u
let last = length(time) - 1
let ic1 = @q.xamp.xq1_01.qnpn13g2[ic] + @q.xamp.xq1_02.qnpn13g2[ic] + @q.xamp.xq1_03.qnpn13g2[ic] + @q.xamp.xq1_04.qnpn13g2[ic] + @q.xamp.xq1_05.qnpn13g2[ic] + @q.xamp.xq1_06.qnpn13g2[ic] + @q.xamp.xq1_07.qnpn13g2[ic] + @q.xamp.xq1_08.qnpn13g2[ic] + @q.xamp.xq1_09.qnpn13g2[ic] + @q.xamp.xq1_10.qnpn13g2[ic] + @q.xamp.xq1_11.qnpn13g2[ic] + @q.xamp.xq1_12.qnpn13g2[ic] + @q.xamp.xq1_13.qnpn13g2[ic] + @q.xamp.xq1_14.qnpn13g2[ic] + @q.xamp.xq1_15.qnpn13g2[ic] + @q.xamp.xq1_16.qnpn13g2[ic] + @q.xamp.xq1_17.qnpn13g2[ic] + @q.xamp.xq1_18.qnpn13g2[ic] + @q.xamp.xq1_19.qnpn13g2[ic] + @q.xamp.xq1_20.qnpn13g2[ic] + @q.xamp.xq1_21.qnpn13g2[ic] + @q.xamp.xq1_22.qnpn13g2[ic] + @q.xamp.xq1_23.qnpn13g2[ic] + @q.xamp.xq1_24.qnpn13g2[ic] + @q.xamp.xq1_25.qnpn13g2[ic] + @q.xamp.xq1_26.qnpn13g2[ic] + @q.xamp.xq1_27.qnpn13g2[ic] + @q.xamp.xq1_28.qnpn13g2[ic] + @q.xamp.xq1_29.qnpn13g2[ic] + @q.xamp.xq1_30.qnpn13g2[ic]
let ic2 = @q.xamp.xq2_01.qnpn13g2[ic] + @q.xamp.xq2_02.qnpn13g2[ic] + @q.xamp.xq2_03.qnpn13g2[ic] + @q.xamp.xq2_04.qnpn13g2[ic] + @q.xamp.xq2_05.qnpn13g2[ic] + @q.xamp.xq2_06.qnpn13g2[ic] + @q.xamp.xq2_07.qnpn13g2[ic] + @q.xamp.xq2_08.qnpn13g2[ic] + @q.xamp.xq2_09.qnpn13g2[ic] + @q.xamp.xq2_10.qnpn13g2[ic] + @q.xamp.xq2_11.qnpn13g2[ic] + @q.xamp.xq2_12.qnpn13g2[ic] + @q.xamp.xq2_13.qnpn13g2[ic] + @q.xamp.xq2_14.qnpn13g2[ic] + @q.xamp.xq2_15.qnpn13g2[ic] + @q.xamp.xq2_16.qnpn13g2[ic] + @q.xamp.xq2_17.qnpn13g2[ic] + @q.xamp.xq2_18.qnpn13g2[ic] + @q.xamp.xq2_19.qnpn13g2[ic] + @q.xamp.xq2_20.qnpn13g2[ic] + @q.xamp.xq2_21.qnpn13g2[ic] + @q.xamp.xq2_22.qnpn13g2[ic] + @q.xamp.xq2_23.qnpn13g2[ic] + @q.xamp.xq2_24.qnpn13g2[ic] + @q.xamp.xq2_25.qnpn13g2[ic] + @q.xamp.xq2_26.qnpn13g2[ic] + @q.xamp.xq2_27.qnpn13g2[ic] + @q.xamp.xq2_28.qnpn13g2[ic] + @q.xamp.xq2_29.qnpn13g2[ic] + @q.xamp.xq2_30.qnpn13g2[ic] + @q.xamp.xq2_31.qnpn13g2[ic] + @q.xamp.xq2_32.qnpn13g2[ic] + @q.xamp.xq2_33.qnpn13g2[ic] + @q.xamp.xq2_34.qnpn13g2[ic] + @q.xamp.xq2_35.qnpn13g2[ic] + @q.xamp.xq2_36.qnpn13g2[ic] + @q.xamp.xq2_37.qnpn13g2[ic] + @q.xamp.xq2_38.qnpn13g2[ic] + @q.xamp.xq2_39.qnpn13g2[ic] + @q.xamp.xq2_40.qnpn13g2[ic]
let ic1_igc10_ma = ic1[last]*1e3
let ic2_igc10_ma = ic2[last]*1e3
let ratio1_igc10 = ic1[last]/0.3e-3
let ratio2_igc10 = ic2[last]/4.0e-3
print ic1_igc10_ma ic2_igc10_ma ratio1_igc10 ratio2_igc10
meas tran bias1_max max v(bias1) from=1u to=2u
meas tran bias1_min min v(bias1) from=1u to=2u
meas tran bias2_max max v(bias2) from=1u to=2u
meas tran bias2_min min v(bias2) from=1u to=2u
let ripple_igc10_mv = 1e3*max(bias1_max - bias1_min, bias2_max - bias2_min)
print ripple_igc10_mv

* amplifiers off
alter IGC dc = 0
alter IREF dc = 0
tran 2n 2u
let last = length(time) - 1
let ic1 = @q.xamp.xq1_01.qnpn13g2[ic] + @q.xamp.xq1_02.qnpn13g2[ic] + @q.xamp.xq1_03.qnpn13g2[ic] + @q.xamp.xq1_04.qnpn13g2[ic] + @q.xamp.xq1_05.qnpn13g2[ic] + @q.xamp.xq1_06.qnpn13g2[ic] + @q.xamp.xq1_07.qnpn13g2[ic] + @q.xamp.xq1_08.qnpn13g2[ic] + @q.xamp.xq1_09.qnpn13g2[ic] + @q.xamp.xq1_10.qnpn13g2[ic] + @q.xamp.xq1_11.qnpn13g2[ic] + @q.xamp.xq1_12.qnpn13g2[ic] + @q.xamp.xq1_13.qnpn13g2[ic] + @q.xamp.xq1_14.qnpn13g2[ic] + @q.xamp.xq1_15.qnpn13g2[ic] + @q.xamp.xq1_16.qnpn13g2[ic] + @q.xamp.xq1_17.qnpn13g2[ic] + @q.xamp.xq1_18.qnpn13g2[ic] + @q.xamp.xq1_19.qnpn13g2[ic] + @q.xamp.xq1_20.qnpn13g2[ic] + @q.xamp.xq1_21.qnpn13g2[ic] + @q.xamp.xq1_22.qnpn13g2[ic] + @q.xamp.xq1_23.qnpn13g2[ic] + @q.xamp.xq1_24.qnpn13g2[ic] + @q.xamp.xq1_25.qnpn13g2[ic] + @q.xamp.xq1_26.qnpn13g2[ic] + @q.xamp.xq1_27.qnpn13g2[ic] + @q.xamp.xq1_28.qnpn13g2[ic] + @q.xamp.xq1_29.qnpn13g2[ic] + @q.xamp.xq1_30.qnpn13g2[ic]
let ic2 = @q.xamp.xq2_01.qnpn13g2[ic] + @q.xamp.xq2_02.qnpn13g2[ic] + @q.xamp.xq2_03.qnpn13g2[ic] + @q.xamp.xq2_04.qnpn13g2[ic] + @q.xamp.xq2_05.qnpn13g2[ic] + @q.xamp.xq2_06.qnpn13g2[ic] + @q.xamp.xq2_07.qnpn13g2[ic] + @q.xamp.xq2_08.qnpn13g2[ic] + @q.xamp.xq2_09.qnpn13g2[ic] + @q.xamp.xq2_10.qnpn13g2[ic] + @q.xamp.xq2_11.qnpn13g2[ic] + @q.xamp.xq2_12.qnpn13g2[ic] + @q.xamp.xq2_13.qnpn13g2[ic] + @q.xamp.xq2_14.qnpn13g2[ic] + @q.xamp.xq2_15.qnpn13g2[ic] + @q.xamp.xq2_16.qnpn13g2[ic] + @q.xamp.xq2_17.qnpn13g2[ic] + @q.xamp.xq2_18.qnpn13g2[ic] + @q.xamp.xq2_19.qnpn13g2[ic] + @q.xamp.xq2_20.qnpn13g2[ic] + @q.xamp.xq2_21.qnpn13g2[ic] + @q.xamp.xq2_22.qnpn13g2[ic] + @q.xamp.xq2_23.qnpn13g2[ic] + @q.xamp.xq2_24.qnpn13g2[ic] + @q.xamp.xq2_25.qnpn13g2[ic] + @q.xamp.xq2_26.qnpn13g2[ic] + @q.xamp.xq2_27.qnpn13g2[ic] + @q.xamp.xq2_28.qnpn13g2[ic] + @q.xamp.xq2_29.qnpn13g2[ic] + @q.xamp.xq2_30.qnpn13g2[ic] + @q.xamp.xq2_31.qnpn13g2[ic] + @q.xamp.xq2_32.qnpn13g2[ic] + @q.xamp.xq2_33.qnpn13g2[ic] + @q.xamp.xq2_34.qnpn13g2[ic] + @q.xamp.xq2_35.qnpn13g2[ic] + @q.xamp.xq2_36.qnpn13g2[ic] + @q.xamp.xq2_37.qnpn13g2[ic] + @q.xamp.xq2_38.qnpn13g2[ic] + @q.xamp.xq2_39.qnpn13g2[ic] + @q.xamp.xq2_40.qnpn13g2[ic]
let ic1_off_ua = ic1[last]*1e6
let ic2_off_ua = ic2[last]*1e6
let rail_off_ua = -vcc#branch[last]*1e6
print ic1_off_ua ic2_off_ua rail_off_ua
rusage totalcputime
.endc

.end
