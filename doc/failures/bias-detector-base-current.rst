Stage-2 current high from the detector-bias output
==================================================

With the reference VCE corrected, stage 2 still ran 5.5 % high (4.22 mA) at
tt. The base of the detector-bias output is tied to the stage-2 reference
base, so its base current also flows in the reference base resistor and
drops 2.3 mV more than the amplifier base feeds do. The resistor is now
scaled by the ratio of the reference current to all the currents whose base
current it carries (100 uA out of 320 uA once the follower sinks were added),
which keeps the compensation independent of beta. Stage 2 reads 4.06 mA at tt.
