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
noise must be at most 1 uV rms on each reading. DET sits between 110 mV
and 270 mV over the corners, so a 6.5-digit meter on its 1 V range, or a
270 mV offset nulled before a more sensitive range, meets this. The CW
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
drive raises it (section 2). Stepping the CW frequency from 4 to
8 GHz and repeating steps 2 to 4 at each frequency screens the imbalance
over the band.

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
                      1 Hz          a reading    error, 95 %  error, 95 %             P_I
========== ========== ============= ============ ============ ============ ========== ==========
tt         1.154 mV   8.1 uV/rtHz   1.80 uV      0.042 dB     0.20 deg     100 %      14.0 uV
slow_hot   0.383 mV   8.6 uV/rtHz   1.92 uV      0.075 dB     0.56 deg     100 %      3.4 uV
slow_cold  1.712 mV   6.7 uV/rtHz   1.51 uV      0.094 dB     0.37 deg     100 %      28.4 uV
fast_cold  2.963 mV   6.5 uV/rtHz   1.44 uV      0.012 dB     0.17 deg     100 %      46.7 uV
fast_hot   0.627 mV   9.6 uV/rtHz   2.14 uV      0.056 dB     0.54 deg     100 %      5.2 uV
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
the same die would read within 0.69 dB and 5.7 degrees only, at slow_hot
(doc/failures/readout-noise.rst).

5 Pass limits
-------------

A die passes when every figure in the following table holds. The
imbalance limits are the specification's less the root sum square of
two 95 % bounds of the readout error, each taken at the corner where it
is largest. The first is that of the detector group with mismatch,
1.96 times the rms of the signed readout errors of the 30 fixed-seed
samples of bench det, 0.28 dB and 2.43 degrees at slow_hot. Those
samples drive the core alone at IOUT and QOUT at half the test-mode
level, and their worst reads 0.31 dB and 3.40 degrees (rows
detector_mismatch_amplitude and detector_mismatch_phase). The guard
band therefore does not bound the readout error of every die at
-20 dBm, and a die whose phase imbalance lies near 5 degrees can pass.
The second is the 95 % bound of the noise error of section 4, 0.094 dB
(slow_cold) and 0.56 degrees (slow_hot). The gain-control limit is
0.2 dB over the specification's, for the noise on a low-gain reading at
that limit (2 uV on 63 uV at slow_hot is 0.14 dB).

============================================= ==================
Figure                                        Pass limit
============================================= ==================
Amplitude imbalance, 4 to 8 GHz               within +-0.70 dB
Phase imbalance, 4 to 8 GHz                   within +-2.50 deg
Gain-control range, each channel, 6 GHz       at least 8.2 dB
Amplifier-rail power, RF off, tt supplies     at most 25 mW
P_I, P_Q and P_S                              positive
============================================= ==================

The phase limit is tighter than the spread that the circuit shows with
mismatch (3.80 degrees at its worst sample over the band), so the screen
rejects some die that meet the specification. The nominal die reads 2.31
degrees at 6 GHz at slow_cold, 0.19 degrees inside the limit, and the
screen passes it in every draw of section 4 at every corner. A tighter
detector match would widen the limit.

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
