Hybrid: imbalance with reflecting amplifier inputs
==================================================

Into 50 ohm the hybrid meets its share at every corner (0.54 dB and
2.6 degrees at worst). When both outputs see an equal reflection of 0.18
at the worst phase, the sizer model gives up to 0.78 dB and 4.5 degrees,
over the 0.60 dB and 3.5 degree share. The cause is the output match of
11.3 to 15 dB at 8 GHz together with the rppd corner, which returns part
of the reflected power to the outputs instead of absorbing it.

This is not fixed. Two-section phase units and a unit at the isolated port
were tried in the sizer model and moved the bound by less than 0.05 dB.
The bound assumes the worst reflection phase at every frequency, so the
figure that counts is the sparam bench with the simulated amplifier
inputs. If that misses, the amplifier input match must be improved toward
0.1, because the hybrid output match is limited by the single-section
phase units.
