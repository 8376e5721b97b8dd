Bias: stage-2 current rises with VTEST off
==========================================

In receive mode with VTEST at 0 V the stage-2 current of each amplifier
rose from 4.03 mA to 4.72 mA at tt (bias_op on the schematic, crossing
vtest_off) and to 4.65 mA at slow_cold, where the collector resistor then
dropped 0.435 V against the 0.4 V headroom line. The gain rose by about
1 dB and the rail power by 2.3 mW (23.5 mW at tt, still under 25 mW).

The detector-bias sink XQD shared the base node br2 of the stage-2
reference. With no VTEST its pmos diode load carries nothing, so XQD
saturates (collector at 7 mV) and its base current grows from 0.03 uA to
0.29 uA. That current flowed through the 25 kohm reference base resistor
XRR2 and lifted bias2 by 6.5 mV.

A series base resistor of 100 kohm on XQD was tried and left +9 %. The
change kept is to feed the base of XQD from bias2 through its own
resistor, which moves its base current off XRR2, while the follower holds
bias2 whatever XQD does. XRQD is a 0.5 um by 710.1 um rppd (about
370 kohm, the drop of the reference base), drawn as nine segments of
78.9 um. XRR2 went from 48.4 um to 51.1 um (26.5 kohm) for the three base
currents it still carries.

The fix is now in chuq_bias and in the drawn core. The stage-2 currents
from bias_step on the extraction are listed in the following table, each
run by `make crossings`.

================== ================== ============ ============
Corner pair        Conditions         VTEST on     VTEST off
================== ================== ============ ============
tt, vtest_off      tt, 1.5 V, 27 C    4.006 mA     4.006 mA
slow_cold,         ss, 1.4 V, -20 C   3.954 mA     3.954 mA
vtest_off_cold
================== ================== ============ ============

The two readings of each pair agree to better than 0.1 uA. The rail power
is 21.41 mW at tt with VTEST on and off (power bench), and the gain at
vtest_off is 11.11 dB, as at tt in sign-off. bias_step does not print the
collector drops. At the 93.6 ohm that the stage-2 collector resistor has
at slow_cold (0.435 V at 4.649 mA in the earlier bias_op run), 3.954 mA
drops about 0.370 V, under the 0.4 V line.

The 370 kohm base feed turned the sink's base-current flicker into
19 uV/rtHz on DET (doc/failures/readout-noise.rst). XQD's base now sits
on br2 again, and an nmos in its emitter opens with VTEST off, so no
saturated sink can draw on XRR2. XRR2 is 48.2 um for the sink's base
current, which leaves it with VTEST off, and stage 2 then falls by 0.4 %
at tt and 0.8 % at slow_cold (doc/crossings.rst, section 3.4).
