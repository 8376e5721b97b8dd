Stage-1 mirror node peak after an IGC step at fast_cold
=======================================================

A 10 % step of IGC with a 1 ns edge lifts bias1 by 2.67 mV at
fast_cold, and bias1 first peaks 0.39 mV above its final value about
5 ns after the edge, an overshoot of 14.7 % against the 10 % limit of
the bias_loop_overshoot row. The peak then decays without crossing the
final value again (ringing under 0.0001 %), and the stage-1 currents
overshoot by only 0.004 %, because the 2 kohm base feeds and the 1 pF
decoupling cap filter it. The extra IGC current first charges the 2 pF
compensation cap on igc, which lifts the follower gate, before the
reference transistor takes it up through its 60 kohm base feed. At the
other corners the overshoot is under 0.06 %.

The bypass cap across the reference base resistor (XCB1) sets how soon
the reference sees the step. Four sizes were drawn and run with
bias_step on the extraction at fast_cold:

================== ========== ==========
XCB1               Overshoot  Ringing
================== ========== ==========
18 um, 0.49 pF     14.8 %     0.00001 %
22 um, 0.73 pF     12.5 %     1.26 %
24 um, 0.86 pF     10.1 %     2.64 %
26 um, 1.01 pF     9.3 %      3.68 %
================== ========== ==========

A larger cap trades the peak for ringing past the 1 % row, so no size
meets both. XCB1 stays at 18 um, where the loop does not ring, and the
row bias_loop_overshoot stays open at 14.8 %.
