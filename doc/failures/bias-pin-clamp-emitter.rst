Bias pin clamp with its emitter on VCC
======================================

The first pin clamps (XQP1, XQP2) were npn13G2 units with collector and
base on the pin and the emitter on VCC. They met the bias_pins row with
a forced pin at 0.845 V (slow_cold, VCC at zero, 110 uA). With IREF and
IGC at zero, however, the pins sit 0.2 to 2.3 mV above ground (bias_step
operating point, extracted core), so at fast_cold with VCC at 1.6 V the
emitter junction of each clamp was reverse-biased by 1.598 V against the
model's vbe_max of 1.6 V.

The clamp is now the base-collector diode of the same unit, with base
and emitter on the pin and the collector on VCC. Its emitter junction
sees no voltage, and the rail now lies across the base-collector
junction, whose vbc_max is 5.1 V. The forced pin reads 0.843 V at
slow_cold, and in normal operation each clamp carries under 1 pA at
every corner.

Both forms were drawn, passed DRC and LVS, and were run with bias_pins
at the four sign-off corners on the extracted core::

    signoff sim signoff/chuq.toml bias_pins --corner CORNER --samples 0 -j 1 --out build/try/bias_pins.CORNER
