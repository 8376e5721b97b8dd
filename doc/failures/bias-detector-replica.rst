Detector gate bias too low in the whole circuit
===============================================

The first whole-circuit testmode run read all three detector outputs at
25 mV with RF off, against about 160 mV in the detector bench, and RF at
-20 dBm moved them by about 1 mV. The replica in chuq_bias was a
w=2u l=0.5u sg13_lv_nmos at 20 uA, which put vdet at 0.46 V, while the
detectors were sized for the 0.77 V that a w=1u l=2.5u replica gives at
the same current. The detector followers therefore ran near threshold.

The replica is now w=1u l=2.5u. The RF-off outputs read 0.165 V at tt
and 0.202 V at slow_hot, as in the detector bench, and the testmode
errors fell from 0.11 dB and 1.55 degrees to 0.10 dB and 1.34 degrees
at tt.
