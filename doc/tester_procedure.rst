CHUQ wafer test procedure
=========================

1 Set-up
--------

The die is tested with a CW source on RFIN behind 50 ohm, 50-ohm loads on
IOUT and QOUT, and a DC meter on DET (10 Mohm and 10 pF with its probe).
VCC is 1.5 V, VTEST 1.2 V, IREF 100 uA and IGC 100 uA. The current
sources need 1.6 V of compliance, because the pins reach 1.53 V at
110 uA at slow_cold (bench bias_pins). A diode from each bias pin to VCC
holds the pins under 0.85 V if they are forced before VCC is up, and no
reading is taken until VCC, VTEST and both currents are on. The VSS
probe connection must stay within 20 pH of the ground of the source and
loads, as the datasheet gives.

The meter reads DET with a 20 ms aperture (one power-line cycle at
50 Hz), one triggered reading every 25 ms with autozero off, and its own
noise must be at most 1 uV rms on each reading. DET sits between 160 mV
and 310 mV over the corners (bench det, fast_hot included), so a
6.5-digit meter on its 1 V range, or a 310 mV offset nulled before a
more sensitive range, meets this. The CW
source must switch its output on and off in the 5 ms between two
readings (RF on and off, or pulse modulation), because every corrected
reading alternates the two. Section 4 gives the reason.

2 Waits
-------

Every reading is taken after the waits in the following table. Each is
the settling that the transient benches show on the extracted core, and
a tester that waits longer reads the same values.

======================================== ========= ==============================================
Event                                    Wait      Shown by
======================================== ========= ==============================================
IREF and IGC applied after the rails     3 us      power (reads the rail power from 2.5 to 3 us)
SEL code change                          100 ns    testmode (ten DET time constants into 10 pF)
RF switched on or off                    300 ns    testmode (bias settling, slowest part 80 ns)
IGC changed                              1 us      bias_step (stage currents settled within 1 us)
======================================== ========= ==============================================

At -20 dBm the amplifiers rectify enough to raise their stage-2 current
under drive, by 27 % at tt and 61 % at fast_cold, and the output level
settles in two parts, the slower with a time constant of 57 ns at tt,
74 ns at slow_cold and 80 ns at fast_cold. Every reading therefore
starts at least 300 ns after the RF was switched. Against a 550 ns
wait the readout errors moved by at most 0.004 dB and 0.045 degrees
(testmode at tt, slow_cold and fast_cold), and DET drifts by at most
0.8 uV over a reading window.

3 Readings
----------

Each corrected reading of one SEL code is taken as 48 pairs of meter
readings, RF off then RF on, one reading every 25 ms, with the RF
switched between readings. The corrected reading P is the mean of the 48
RF-on readings less the mean of the 48 RF-off readings. One corrected
reading takes 2.4 s. The codes are read in the order of the following
table, at 6 GHz.

===== ======= ========= ======= ===========================
Step  SEL     Wait      IGC     Corrected reading
===== ======= ========= ======= ===========================
1     00      300 ns    100 uA  none, RF off
2     01      100 ns    100 uA  P_I
3     10      100 ns    100 uA  P_Q
4     11      100 ns    100 uA  P_S
5     01      1 us      10 uA   P_I at low gain
6     10      100 ns    10 uA   P_Q at low gain
===== ======= ========= ======= ===========================

The wait is counted from the SEL or IGC change. Within a code, each
reading starts at least 300 ns after the RF is switched (section 2),
which the 5 ms gap between readings covers. The imbalance and the
gain-control range are computed as follows.

::

    amplitude imbalance (dB) = 10 log10(P_I / P_Q)
    phi                      = acos((P_S - P_I - P_Q) / (2 sqrt(P_I P_Q)))
    phase imbalance (deg)    = phi - 90
    gain control, each channel: P(10 uA) <= P(100 uA) x 10^(-8.2/10)

A P_I, P_Q or P_S that is not positive, or an acos argument outside -1 to
1, fails the die. A low-gain reading is 3 to 50 uV at -20 dBm, so noise
can make it zero or negative. Such a reading lies under the noise and
passes the gain-control check, which asks only that the low-gain power
be at least 8.2 dB under the high-gain one.
`python3 -m chuq.readout --off I Q S --on I Q S` makes the imbalance
computation from the means, and `make readout` runs the sequence on the
extracted core at tt with one reading a code (bench testmode).

The VCC current, read with the RF off, gives the rail power; the -20 dBm
drive raises it (section 2).

The imbalance is screened over the band by stepping the CW frequency
from 4 to 8 GHz by 0.5 GHz and repeating steps 2 to 4 at each of the
nine frequencies (the 6 GHz step is the one of the table). At each step
the amplitude and phase imbalance computed as above are corrected by
taking off the values of the following table. With the -20 dBm drive
the amplifiers' second harmonic reaches the detectors as well, and at
the sum node the I and Q harmonics cancel, so the phase reads high. Each
value is the mean over eight corners (the four sign-off corners,
fast_hot, and this procedure's own supplies at 27 C on the process sets
of slow_hot, slow_cold and fast_cold) of the nominal die's reading less
its S-parameters, from RFIN-driven transients of the whole
circuit (`make band-check`, which writes chuq/band_harmonics.toml). The
nominal die's corrected readings then lie within 0.075 dB and 0.64
degrees of its S-parameters at every corner and step.

========= ================ ================
Step      Amplitude        Phase
========= ================ ================
4.0 GHz   0.008 dB         0.746 deg
4.5 GHz   0.035 dB         0.785 deg
5.0 GHz   0.049 dB         0.527 deg
5.5 GHz   0.036 dB         0.208 deg
6.0 GHz   0.003 dB         0.059 deg
6.5 GHz   -0.019 dB        0.128 deg
7.0 GHz   -0.013 dB        0.253 deg
7.5 GHz   -0.001 dB        0.235 deg
8.0 GHz   0.002 dB         -0.027 deg
========= ================ ================

The band takes 27 corrected readings and the low-gain check two more,
so a die is read in about 70 s.

4 Noise on DET
--------------

DET carries the die's own flicker noise, mostly that of the selected
detector and of its gate bias chain, which a DC meter reads down to
about 1 Hz. The noise is 1/f, so a longer aperture does not lower it:
the rms of one RF-on less RF-off difference depends only on the ratio of
spacing to aperture. Averaging alternating pairs lowers it about as the
root of their count. The bench testmode takes .noise of DET with the RF
off at each SEL code from 1 mHz, reduces it to the rms of one corrected
reading through the timing of section 3, adds the meter's 1 uV a
reading, and draws the nominal die's readings 20,000 times with that
noise (fixed seed) through the formulas and limits of this procedure.
The results on the extracted core are given in the following table.
fast_hot (ff, 1.6 V, 85 C, passives and HBT bcs) is a crossing run by
`make crossings` outside CI.

========== ========== ============= ============ ============ ============ ========== ==========
Corner     P_I        DET noise at  Die noise on Readout      Readout      Die passed Low-gain
                      1 Hz          a reading    error, 95 %  error, 95 %  at 6 GHz   P_I
========== ========== ============= ============ ============ ============ ========== ==========
tt         1.655 mV   6.8 uV/rtHz   1.51 uV      0.035 dB     0.15 deg     100 %      20.2 uV
slow_hot   0.509 mV   6.4 uV/rtHz   1.43 uV      0.053 dB     0.38 deg     100 %      4.5 uV
slow_cold  2.680 mV   5.9 uV/rtHz   1.32 uV      0.088 dB     0.26 deg     100 %      44.8 uV
fast_cold  4.917 mV   5.7 uV/rtHz   1.26 uV      0.016 dB     0.21 deg     100 %      78.3 uV
fast_hot   0.810 mV   7.8 uV/rtHz   1.73 uV      0.044 dB     0.36 deg     100 %      6.8 uV
========== ========== ============= ============ ============ ============ ========== ==========

The readout error is the 95 % bound of the derived imbalance less the
S-parameter value, and includes the detectors' own error without noise.
The share of draws that pass is that of the nominal die, which meets
every row. The low-gain readings are the high-gain ones scaled by the AC
power ratio of each output at IGC 10 uA. bench gc_readout, last run on
an earlier revision of the detector bias, read the range through the
detectors 0.5 to 1.2 dB under the AC range, which still leaves every
low-gain reading more than 10 dB under the high-gain one. With one
reading of 0.2 s and 1 s from each RF-off reading to its RF-on reading,
the nominal die of an earlier revision of the detectors read within
0.69 dB and 5.7 degrees only, at slow_hot
(doc/failures/readout-noise.rst).

The testmode bench runs the sequence at 6 GHz, where the correction of
section 3 is small, with a 12.5 ps step that leaves a few tenths of a
degree of step error in its readings. The band screen is simulated by
bench det (section 5), which draws each band step's readings with the
same noise. The nominal die's 95 % noise bound over the band steps is at
most 0.068 dB and 0.56 degrees, both at slow_hot.

5 Pass limits
-------------

A die passes when every figure in the following table holds. Each
imbalance limit is the specification's less three parts of the
corrected reading's error, each taken at the corner where it is largest
(`python3 -m chuq.passlimits` on the det runs of the eight corners of
section 3):

- the largest error of the nominal die's corrected reading over the
  corners and band steps (section 3), 0.075 dB and 0.64 degrees, with
  the 0.002 dB and 0.09 degrees that the transient readings moved when
  their time step was halved at fast_cold;
- 1.96 times the rms of the detector group's mismatch error, each
  sample's readout error less the nominal die's at the same step, over
  the 30 fixed-seed samples of bench det and the nine band steps,
  0.066 dB and 0.83 degrees (slow_hot);
- the nominal die's 95 % noise bound over the band steps (section 4),
  0.068 dB and 0.56 degrees (slow_hot).

The last two are taken in root sum square, which leaves 0.83 dB and
3.27 degrees, rounded down to the limits of the table. The mismatch part
is a 95 % bound and not a worst case, so a die just outside the
specification can pass where its readout error exceeds the guard band
in its favour. The harmonic shift of each sample is taken as that of
the nominal die at its corner; the RFIN-driven transients were not run
on mismatch samples. The gain-control limit is 0.2 dB over the
specification's, for the noise on a low-gain reading at that limit
(2 uV on 63 uV at slow_hot is 0.14 dB).

============================================= ==================
Figure                                        Pass limit
============================================= ==================
Amplitude imbalance, corrected, 4 to 8 GHz    within +-0.80 dB
Phase imbalance, corrected, 4 to 8 GHz        within +-3.25 deg
Gain-control range, each channel, 6 GHz       at least 8.2 dB
Amplifier-rail power, RF off, tt supplies     at most 25 mW
P_I, P_Q and P_S                              positive
============================================= ==================

Bench det applies the screen at each band step to the nominal die and to
each of its 30 samples: it scales the readings at the pin drive to each
step by the band AC of the whole circuit, adds the corner's harmonic
shift less the correction, and draws each step's readings 20,000 times
with the die's own DET noise (fixed seed) through the timing of
section 3. A sample that misses the gain, either imbalance or the input
return loss row in that AC counts as failed. The following table gives
the result on the extracted core, at the sign-off corners in CI and at
the last four, which are crossings, by `make screen-crossings` outside
CI. At a corner outside the table of section 3, such as the process
crossings of `make crossings`, det moves each reading the largest
departure of the corners' shifts from their mean, 0.078 dB and 0.57
degrees, further from zero.

================ ========== ========== ========== ========== ========== ========== ==========
Corner           Nominal    Nominal    Samples    Mean       Samples    Worst      Worst
                 die        die, worst meeting    share of   passed in  sample,    sample,
                 passed     corrected  the rows   samples    half the   corrected  S
                            reading               passed     draws      reading
================ ========== ========== ========== ========== ========== ========== ==========
tt               100 %      2.30 deg   30 of 30   0.89       27 of 30   4.09 deg   3.38 deg
slow_hot         100 %      1.80 deg   30 of 30   0.93       28 of 30   3.75 deg   3.01 deg
slow_cold        100 %      2.72 deg   30 of 30   0.74       22 of 30   4.60 deg   3.89 deg
fast_cold        100 %      2.91 deg   30 of 30   0.70       21 of 30   4.61 deg   3.85 deg
fast_hot         100 %      1.75 deg   30 of 30   0.94       28 of 30   3.52 deg   2.62 deg
tester_slow_hot  100 %      2.04 deg   30 of 30   0.93       28 of 30   3.88 deg   3.16 deg
tester_slow_cold 100 %      2.68 deg   30 of 30   0.71       21 of 30   4.62 deg   3.93 deg
tester_fast_cold 100 %      2.67 deg   30 of 30   0.81       24 of 30   4.45 deg   3.62 deg
================ ========== ========== ========== ========== ========== ========== ==========

The share of samples passed is the mean, over the 30 samples, of the
share of noise draws in which the screen passes the sample at every
step, and the corrected readings in the table are noise-free. The
samples' amplitude readings reach at most 0.70 dB (a sample at
tester_fast_cold), under the 0.80 dB limit, so the samples that the
screen fails are mostly those whose phase imbalance comes near
3.25 degrees at some step, while the specification allows 5. Over the
band the screen fails about 3 in 10 dice that meet the specification at
slow_cold, fast_cold and the tester corner on slow_cold's process, about
2 in 10 at the tester corner on fast_cold's process, and about 1 in 10
or fewer at the other four corners. The nominal die passes at every
step in every draw at all eight corners.

6 What the screen cannot see
----------------------------

The detectors return only the magnitude of the I to Q angle, so the sign
of the quadrature (QOUT lagging IOUT) is not screened. A die whose I and
Q paths were exchanged reads the same as a good one. The screen also
measures no return loss, noise figure, reverse isolation or compression,
since the tester has no network analyser and no noise source. These rest
on the design and the sign-off runs. The imbalance is seen only at the
frequencies stepped, and the gain is seen only as a ratio through the
detectors, not as an absolute figure.
