Mirror reference with a high collector voltage
==============================================

The first cut of chuq_bias ran stage 1 at 2.68 mA and stage 2 at 3.66 mA
at tt, 11 % and 9 % under their targets. The reference collector sat at the
IGC pin, two junction drops up (1.56 V), so its collector-base voltage was
0.77 V against 0.39 V in the amplifier devices. Avalanche in the VBIC model
then cut the reference base current to about half, and the 60 kohm reference
base resistor no longer dropped what the 2 kohm amplifier base feeds did.

A 4 kohm resistor now sits between each pin and its reference collector and
brings the reference VCE down to that of the amplifier devices. Stage 1
reads 3.01 mA after the change. The bias_op bench holds each ratio.
