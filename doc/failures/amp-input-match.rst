Amplifier input reflection limited by the first stage
=====================================================

With a plain shunt resistor at the input and shunt feedback alone, the
input reflection with the amplifier on could not be brought below about
0.17 at slow_hot while the off-state reflection stayed under 0.5. The
Miller and junction capacitance of the 30-unit first stage (fixed by the
1:30 mirror) pulls the real part of the active input down to about 40 ohm,
and raising it through the shunt or the feedback resistor costs the off
state or adds capacitive reactance.

A 4.4 ohm series resistor now sits ahead of the 170 ohm shunt and lifts the
real part. The on-state reflection is at most 0.15 and the off-state at most
0.45 over the four corners. The cost is about 0.3 dB of gain and 0.2 dB of
noise figure (4.3 dB at 6 GHz, tt).
