Amplifier input reflection over budget on the extracted core
============================================================

With the amplifiers on, each core input reflected 0.121 at 8 GHz on the
schematic and 0.233 on the first extraction at tt, against a budget of
0.18, and 0.258 at slow_hot. With the amplifiers off the extracted
inputs reflected 0.519 at slow_cold and 0.504 at fast_cold, against 0.5.
Both channels read alike, to 0.0001 (core_match).

At 8 GHz the on-state input was 39 - j18 ohm. The extraction put 90 fF on
the first-stage base (b1), which the input DC block ties to the pin at
these frequencies, and 18 fF on the node behind the series resistor (n1),
against 5 fF each in the estimated wire loads. Most of the b1 load was the
bottom plates of the input and feedback DC blocks and the widened base
lines.

Three changes were tried, each measured with core_match at the four
corners:

1. Layout. The base lines were cut back to the cell's own strip, the
   feedback block was turned so that its bottom plate faces the feedback
   resistor, and the input block went from 7.4 pF to 3.8 pF. b1 fell from
   102 fF to 66 fF, and the on-state reflection from 0.258 to 0.246 at
   slow_hot (0.233 to 0.224 at tt). Kept.
2. Off-state shunt. The shunt went from 170 ohm to 150 ohm. The
   off-state reflection fell to 0.484 at slow_cold, so that row is met,
   and the on-state one to 0.242 at slow_hot. Kept.
3. Resistive re-match. The series resistor was raised from 4.4 ohm to
   between 8 and 17 ohm and the shunt set between 130 and 150 ohm, on the
   schematic with the extracted loads added as estimated caps (which gave
   the extracted figure within 0.003). The best on-state reflection was
   0.180 to 0.188 at slow_hot and slow_cold, for 0.6 to 0.9 dB less gain,
   and with a 10 ohm series resistor the noise figure at tt rose to
   9.35 dB, over its 9 dB stretch line. A 2 pF input block with 10 ohm gave
   0.213 at slow_hot. Not kept.

The on-state budget of 0.18 is therefore out of reach with resistive
matching alone, because the shunt capacitance at the first base is set by
the input DC block and the 30-unit array. The row amp_input_reflection_on
stays open at 0.241 (slow_hot). The binding return-loss rows hold at
16.2 dB on and 15.9 dB off, and the imbalance rows, which this budget
protects, hold at 0.71 dB and 4.05 degrees over the mismatch samples.
