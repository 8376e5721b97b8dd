Imbalance moved by the VCC pin of an undecoupled core
=====================================================

The collector resistors of both channels hang from one VCC node, and
the first drawn core had no capacitor on it. Any impedance in the supply
was then shared by I and Q, whose outputs are 90 degrees apart. On the
whole front end at tt, with the schematic core on a renamed ground so
that a pin impedance could be inserted, 1 nH in VCC took the imbalance
from 0.17 dB and 1.82 degrees to 1.00 dB and 9.82 degrees, and 0.5 ohm
alone gave 0.20 dB and 1.68 degrees. No bench could see it, because
every bench fed VCC from an ideal source.

The core now holds a bank from VCC to vss outside both VCC rails: six
74 um cap_cmim units (8.1 pF each, 49 pF) with their bottom plates
straight to a TopMetal2 vss rail, and two more units each behind 28 ohm
of rppd. The low-loss bank alone would resonate with 1 nH near 700 MHz at
a 31 ohm peak. With the damped units beside it and the amplifiers running,
the peak on the extraction is 8.2 to 9.3 ohm.

The bench sparam_pins runs the whole front end with 1 nH and 0.5 ohm in
VCC and 10 pH and 0.05 ohm of ground shared with the source and loads.
On the extracted core the imbalance is at most 0.47 dB and 2.85 degrees
(fast_cold), and the VCC impedance that the channels share is at most
0.59 ohm from 4 to 8 GHz and peaks at 8.2 to 9.3 ohm near 650 MHz.
