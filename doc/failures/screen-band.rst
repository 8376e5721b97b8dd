Wafer screen failing good dice over the band
============================================

The wafer test procedure stepped the CW frequency from 4 to 8 GHz and
applied its pass limits of +-0.70 dB and +-2.50 degrees at every step,
but only the 6 GHz reading of the nominal die was simulated (row
screen_pass of bench testmode). Over the band the nominal die's phase
imbalance from S reached 2.68 degrees at slow_cold and 2.65 degrees at
fast_cold, so the screen failed dice that meet the specification, and at
slow_cold it failed the nominal die itself.

Cause
-----

The phase limit was the specification's 5 degrees less the root sum
square of two 95 % bounds: the detector group's mismatch (2.43 degrees,
1.96 times an rms of 1.24 degrees) and the noise (0.56 degrees). The
mismatch took half of the specification. Taking the mismatch draws of
bench det apart block by block, on the extracted core, put 1.21 of the
1.24 degrees rms in the detector followers XM1, 6 um by 0.13 um, where the kit's length spread
of about 2 nm a device moves the conversion gain as much as its
threshold mismatch does (about 0.94 and 0.48 degrees alone). The
detector network gave 0.37 degrees and the follower loads 0.25.

A second error came out once the band steps were run from RFIN through
the whole circuit (bench band_check, one band step a run, -20 dBm, 5 ps
steps). The amplifiers' second harmonic reaches the detectors as well,
and at the sum node the I and Q harmonics lie 180 degrees apart and
cancel, so the sum reads low and the phase reads high: up to 1.24
degrees over S at 4.5 GHz at fast_cold, 1.16 degrees at 4 GHz at
slow_cold. The det bench drives IOUT and QOUT with a clean sine and does
not see it.

Attempts
--------

The attempts were judged on the 30 fixed-seed samples of bench det at
the four sign-off corners, by the rms of each sample's band readout
error and by the 95 % noise bound of the nominal die.

1. Detector followers at 9 um by 0.26 um in three fingers (2.3 um2
   against 0.78 um2), their loads at 900 ohm in 4 um rppd, the network
   branches at 1.5 kohm in 3 um rppd and their coupling caps at 300 fF,
   which keeps the node bandwidth with the larger gates. The larger
   gates load the outputs, and the stage-2 feedback resistor XRF2 went
   from 521 to 598 ohm to hold core_gain at 12.03 dB at slow_hot. The
   rms of the band readout errors is 0.39 to 0.43 degrees over the
   corners, and about the nominal die's 0.37 to 0.42 degrees (slow_hot
   the largest) and 0.034 dB. This is the circuit kept.
2. The same followers with 3 kohm branches: 1.0 degrees rms of readout
   error and a 0.93 degree noise bound, worse on both.
3. 6 um by 0.26 um followers with 3 kohm branches: not kept, and its
   figures were not recorded.
4. 4.5 kohm branches with 4 um and with 6 um followers: the nominal
   die's 95 % noise bound rose to 1.66 degrees.

With attempt 1 and the old limits the nominal die still read over
2.50 degrees at fast_cold and slow_cold, because of the harmonic error.
The procedure therefore takes a correction off each band reading: the
mean over eight corners (the sign-off corners, fast_hot and the
procedure's own supplies on three process sets) of the nominal die's
transient reading less its S-parameters at that step, up to 0.79
degrees at 4.5 GHz (make band-check, chuq/band_harmonics.toml). What is
left, at most 0.64 degrees and 0.075 dB at any of those corners and
steps, is a part of the pass limits, with the 0.09 degrees that the
transient readings moved when their step was halved to 2.5 ps at
fast_cold. With the correction taken from the four sign-off corners
alone, the screen passed a mean share of only 0.29 of the samples at
the tester corner on slow_cold's process, which det then judged with
the shifts' spread as a worst case. The limits are now +-0.80 dB and
+-3.25 degrees (python3 -m chuq.passlimits), and bench det adds each
corner's harmonic shift (transient less det) to every sample's readings
before the screen is applied.

Integration
-----------

With gear integration at 10 ps, det read the nominal die 0.24 degrees
low at fast_cold against trapezoidal integration at 10 ps and 5 ps and
gear at 2.5 ps, which agreed within 0.002 degrees, so det takes
ngspice's trapezoidal rule. Its band readings moved by 0.0012 degrees
when its step was halved to 5 ps at fast_cold. The testmode bench keeps
its 12.5 ps step, so its 6 GHz readings carry a step error of a few
tenths of a degree. The band screen is judged on det.

Result
------

Rows screen_band_pass and screen_sample_pass of signoff/chuq.toml: the
screen passes the nominal die at every band step in 100 % of 20,000
noise draws at every sign-off corner, and the mean pass share of the 30
samples, every one of which meets the rows, is 0.70 to 0.93. At fast_hot
and the three tester corners (make screen-crossings) the figures are
100 % and 0.71 to 0.94. The
harmonic shift of a sample is taken as that of the nominal die at its
corner; band_check was not run on mismatch samples.
