Detector gate kick after SEL 00
===============================

With a 100 kohm bias feed and 200 fF coupling caps, each detector gate
held its DC through a 40 ns time constant. Switching a detector onto the
discharged 10 pF DET load kicks its gate through Cgs, and the first
RF-off reading after SEL 00 stayed about 20 uV high after 80 ns. On a
corrected reading near 0.3 mV this gave 0.2 dB of amplitude error at
the typical corner.

The feed was changed to a 25 kohm rppd resistor and the coupling caps
to 100 fF, which brings the gate time constant to about 6 ns. The det
bench now reads 0.04 dB and 0.27 degrees at the typical corner.
