Amplifier input reflection over budget on the extracted core
============================================================

With the amplifiers on, each core input reflected 0.121 at 8 GHz on the
schematic and 0.233 on the first extraction at tt, against a budget of
0.18, and 0.258 at slow_hot. Both channels read alike, to 0.0001
(core_match). At 8 GHz the on-state input was 39 - j18 ohm, because the
extraction put 90 fF on the first-stage base (b1), mostly the bottom
plates of the input and feedback DC blocks and the widened base lines,
against 5 fF in the estimated wire loads.

Three attempts were made, each measured with core_match at the four
corners, and each has its own record:

1. The first-base load cut back (core-input-reflection/attempt-1-base-load.rst). Kept.
2. A lower off-state shunt (core-input-reflection/attempt-2-off-state-shunt.rst). Kept.
3. A resistive re-match (core-input-reflection/attempt-3-resistive-rematch.rst). Not kept.

The shunt capacitance at the first base is set by the input DC block and
the 30-unit array, so resistive matching alone cannot reach 0.18 without
taking the noise figure over its 9 dB stretch line. The row
amp_input_reflection_on names the three records as out of reach and is
reported measured and unmet with its figure, while the binding
return-loss rows at RFIN hold.
