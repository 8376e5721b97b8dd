Time step of the det bench
==========================

With a 1 ns print step and no maximum step, the local truncation error
alone set the step during the RF-on readings. The corrected readings
came out 21 % lower than with a 5 ps maximum step, and the derived
phase imbalance moved by 0.7 degrees. A maximum step of 10 ps (17
points a period) is now given. The corrected readings then agree within
7 % with a 2.5 ps run, and the derived imbalance within 0.01 dB and
0.02 degrees, since the error is common to all three codes.
