Detector group read before the gate bias settled
================================================

The first detector-group bench on the core read the three outputs from
12 to 16 ns after the RF was applied, with the offsets from the
operating point. The corrected readings were still rising by 4 to 7 %
over that window at tt. The RF changes the mean charge of the three
detector gates, which is drawn through the 25 kohm feeds from the gate
bias hold (vdet, 2.4 pF) in chuq_bias. The hold then recovers through
its long replica with about 30 ns at slow_cold, and every detector
output follows it with the source-follower gain. At slow_cold the phase
read 3.6 degrees at 12 ns and settled to 2.7 degrees from 28 ns on.

The outputs are now read from 28 to 32 ns, where the drift over the
window is under 0.3 % of each reading at tt and slow_cold. A max step of
16.7 ps in place of 10 ps made the run slower and its readings noisy, so
the step stays at 10 ps. KLU in place of the default sparse solver gives
the same readings to seven digits and takes the run on the extracted
core from 15 to about 11 CPU seconds at tt.
