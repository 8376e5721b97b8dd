Model: off-state reflections at any phase miss the return-loss row
==================================================================

The review left open a sweep of the amplifiers-off reflection phase.
With a reflection of 0.5 on each core input at every phase of each, the
element form gives a worst RFIN return loss of 5.94 dB (caps 10 %
high), against the 10 dB row. An ideal quadrature hybrid returns half
the difference of its two output reflections to its input, so with
opposite phases no hybrid can do better than 6.02 dB. The 0.5 budget of
each input does not close the row on its own.

The row holds because the two inputs are mirror images and reflect
alike. With equal phases the worst case is 14.36 dB, and the row holds
at every cap and resistor scale while the two phases differ by at most
41 degrees. The extracted core without mismatch reflects 0.43 to 0.48
at the four corners with under 0.001 degrees between hyb_i and hyb_q,
and the model reads 15.90 to 19.14 dB at RFIN against 15.91 to 19.17 dB
from the whole circuit. Over 30 mismatch seeds at slow_cold the two
phases differ by at most 1.64 degrees and the circuit reads at least
15.71 dB.

No circuit change was made. The sweep and the off-state model run are
kept as the make target model-reflection, and the budget of the
amplifier inputs needs the phase condition beside the 0.5 magnitude.
