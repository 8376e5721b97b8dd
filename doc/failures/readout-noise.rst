Test-mode readout buried in the die's own flicker noise on DET
==============================================================

The testmode bench showed the readout within 0.09 dB and 0.3 degrees of
the S-parameters, but ngspice devices are silent in transient, and the
wafer test procedure budgeted only the meter's own 1 uV. A DC meter
reads DET down to about 1 Hz, where the detectors and their gate bias
chain make flicker noise. testmode now takes .noise of DET with the RF
off at each SEL code and reduces it through the meter timing of the
procedure (chuq/meternoise.py).

Cause
-----

vdet feeds the three detector gates through 25 kohm and 2.4 pF, which
filter nothing at these frequencies, and the source-follower detector
passes about 0.6 of its gate noise to DET. With the earlier bias chain
DET carried 30.4 uV/rtHz at 1 Hz at slow_hot (35.5 at tt, 29.7 at
slow_cold, 25.4 at fast_cold, schematic of the bias with the same
detectors). At slow_hot the sink XQD gave 18.8 uV/rtHz, from its base
current flicker through the 370 kohm base feed from bias2, the 4 um by
0.5 um pmos mirror XMP1 and XMP2 gave 14.1 and 14.7, the follower XM1
8.2, the 1 um by 2.5 um replica XMN1 4.4, and the stage-2 mirror devices
about 4.8 each through bias2.

With 0.2 s readings and 1 s from each RF-off reading to its RF-on
reading, as the procedure then implied, each corrected reading carried
63 to 88 uV rms, and 95 % of the readings of a nominal die lay within
2.53 dB and 21.7 degrees of the S-parameters at slow_hot (0.93 dB and
7.7 degrees at tt). The noise is 1/f, so a longer aperture does not
help: the rms depends only on the ratio of spacing to aperture.

Attempts
--------

The attempts were judged by the rows readout_noise_amplitude,
readout_noise_phase and screen_pass of signoff/chuq.toml.

1. Quiet bias chain. XQD takes its base from br2, which the helper loop
   holds at the reference's VBE and which carries none of the base
   current noise of bias2. An nmos in its emitter opens with VTEST off,
   so that a saturated sink cannot pull current out of br2 through XRR2
   (doc/failures/bias-vtest-off.rst), and XRR2 went to 48.2 um for the
   extra base current. The pmos pair went to 40 um by 5 um in four
   fingers and the replica to 3.3 um by 10 um in three 1.1 um fingers,
   which keeps vdet within 25 mV of the 1 um device. DET then carries
   8.6, 8.1, 6.7 and 6.5 uV/rtHz at 1 Hz (slow_hot, tt, slow_cold,
   fast_cold, extracted), with the follower XM1 the largest part. With
   the old timing the readout still read 0.69 dB and 5.69 degrees at
   slow_hot, over the 5 degree line.
2. Averaging. Sixteen alternating pairs of 20 ms readings 60 ms apart
   brought the 95 % bounds to 0.151 dB and 1.22 degrees, but with pass
   limits that cover this noise and the detector mismatch the nominal
   die passed only 29 % of the time at slow_cold and 78 % at fast_cold,
   because its own phase imbalance at 6 GHz reads 2.31 and 2.20 degrees.
3. Larger readings. A 1.8 kohm detector load (twice the present one) on
   a copy of the schematic raised the readings 1.52 times at slow_hot and
   1.37 times at slow_cold, but the follower then passes more of its own
   noise (9.5 against 8.6 uV/rtHz at slow_hot), so the ratio gained only
   1.37 and 1.20 times, while the output resistance doubles and the DET
   settling outgrows the 60 ns holds of testmode. It was not kept.

Fix
---

The bias chain of attempt 1 is kept, and the procedure takes 48
alternating pairs of 20 ms readings, one every 25 ms, with the RF
switched between readings. Each corrected reading then carries 1.4 to
1.9 uV rms of die noise, and the pass limits are the specification's
less the root sum square of the detector mismatch and the noise bound.
The figures at each corner are in the wafer test procedure, section 4.
