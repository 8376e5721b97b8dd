Input reflection, attempt 3: resistive re-match
===============================================

The series input resistor was raised from 4.4 ohm to between 8 and 17
ohm with the shunt set between 130 and 150 ohm, on the schematic with the
extracted loads added as estimated caps (which reproduced the extracted
figure within 0.003).

The best on-state reflection was 0.180 to 0.188 at slow_hot and
slow_cold, for 0.6 to 0.9 dB less gain. With a 10 ohm series resistor the
noise figure at tt rose to 9.35 dB, over its 9 dB stretch line. A 2 pF
input block with 10 ohm gave 0.213 at slow_hot. The change was not kept.
