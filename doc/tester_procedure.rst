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

The meter must resolve 1 uV on DET, which sits between 110 mV and 200 mV
over the corners, and its noise after averaging must be below 1 uV. A
6.5-digit meter on its 1 V range, or a 200 mV offset nulled before a
more sensitive range, meets this. Section 4 gives the reason.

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
RF applied, under SEL 00                 300 ns    testmode (bias settling, slowest part 80 ns)
IGC changed                              1 us      bias_step (stage currents settled within 1 us)
======================================== ========= ==============================================

At -20 dBm the amplifiers rectify enough to raise their stage-2 current
under drive, by 27 % at tt and 61 % at fast_cold, and the output level
settles in two parts, the slower with a time constant of 57 ns at tt,
74 ns at slow_cold and 80 ns at fast_cold. The RF is therefore applied
with SEL 00, and the first RF-on reading waits 300 ns. Against a 550 ns
wait the readout errors moved by at most 0.004 dB and 0.045 degrees
(testmode at tt, slow_cold and fast_cold), and DET drifts by at most
0.8 uV over a reading window.

3 Readings
----------

The readings are taken in the order of the following table, at 6 GHz.

===== ==================== ======= ========= ======= =============
Step  RF                   SEL     Hold      IGC     Reading
===== ==================== ======= ========= ======= =============
1     off                  00      300 ns    100 uA  none
2     off                  01      100 ns    100 uA  offset of I
3     off                  10      100 ns    100 uA  offset of Q
4     off                  11      100 ns    100 uA  offset of I+Q
5     6 GHz, -20 dBm       00      300 ns    100 uA  none
6     6 GHz, -20 dBm       01      100 ns    100 uA  I
7     6 GHz, -20 dBm       10      100 ns    100 uA  Q
8     6 GHz, -20 dBm       11      100 ns    100 uA  I+Q
9     6 GHz, -20 dBm       01      1 us      10 uA   I at low gain
10    6 GHz, -20 dBm       10      100 ns    10 uA   Q at low gain
11    off                  01      300 ns    10 uA   offset of I at low gain
12    off                  10      100 ns    10 uA   offset of Q at low gain
===== ==================== ======= ========= ======= =============

With P the offset-corrected readings (RF on less RF off), which rise with
power, the imbalance is computed as follows.

::

    amplitude imbalance (dB) = 10 log10(P_I / P_Q)
    phi                      = acos((P_S - P_I - P_Q) / (2 sqrt(P_I P_Q)))
    phase imbalance (deg)    = phi - 90
    gain-control range (dB)  = 10 log10(P(100 uA) / P(10 uA)), each channel

A corrected reading that is not positive, or an acos argument outside
-1 to 1, fails the die. `python3 -m chuq.readout --off I Q S --on I Q S`
makes the computation and prints the meter sensitivity of that die, and
`make readout` runs steps 1 to 8 on the extracted core at tt.

The VCC current gives the rail power. Stepping the CW frequency from 4 to
8 GHz and repeating steps 5 to 8 at each frequency screens the imbalance
over the band, with the offsets of steps 2 to 4.

4 Meter resolution
------------------

The corrected readings at -20 dBm and maximum gain are given below, from
the testmode runs of the sign-off (extracted core, nominal). The
sensitivity is the largest change of the derived figure for 1 uV on one
corrected reading.

========== ======== ======== ======== ============ ==============
Corner     P_I      P_Q      P_S      dB per uV    deg per uV
========== ======== ======== ======== ============ ==============
tt         1.190 mV 1.137 mV 2.403 mV 0.0038       0.025
slow_hot   0.397 mV 0.378 mV 0.795 mV 0.0115       0.076
slow_cold  1.752 mV 1.686 mV 3.576 mV 0.0026       0.017
fast_cold  3.033 mV 2.869 mV 6.106 mV 0.0015       0.010
========== ======== ======== ======== ============ ==============

Each corrected reading is the difference of two meter readings, so a
meter error of 1 uV on each can move the derived phase by 0.15 degrees
and the amplitude by 0.023 dB at slow_hot, the weakest corner.

The gain-control readings at IGC 10 uA are taken at the same -20 dBm.
They are 3.2 to 3.9 uV at slow_hot and 15 to 19 uV at tt, from
`signoff sim signoff/chuq.toml gc_readout` on the extracted core. The
screen only has to show that the range exceeds 8 dB, and at that point
the low-gain reading would be 63 uV at slow_hot, where 2 uV of meter
error moves the range by 0.14 dB. The same runs read the range through
the detectors 0.5 dB (slow_hot) and 1.2 dB (tt) under the AC range,
because the low-gain first stage expands slightly under drive, so the
detector reading is conservative. Raising the RF by 10 dB for the
low-gain readings is not allowed, because the first stage then expands
enough to read 5 to 6 dB short (doc/failures/gc-readout-expansion.rst).

5 Pass limits
-------------

A die passes when every figure in the following table holds. The
imbalance limits are the specification's less the largest readout error
of the detector group with mismatch (0.28 dB and 2.47 degrees, rows
detector_mismatch_amplitude and detector_mismatch_phase) and less the
meter error of section 4 at slow_hot. The gain-control limit is the
specification's plus the 0.14 dB of meter error at that limit.

============================================= ==================
Figure                                        Pass limit
============================================= ==================
Amplitude imbalance, 4 to 8 GHz               within +-0.69 dB
Phase imbalance, 4 to 8 GHz                   within +-2.38 deg
Gain-control range, each channel, 6 GHz       at least 8.2 dB
Amplifier-rail power, tt supplies             at most 25 mW
Every corrected reading                       positive
============================================= ==================

The phase limit is tighter than the spread that the circuit shows with
mismatch (3.76 degrees at its worst sample over the band), so the screen
rejects some die that meet the specification. A tighter detector match
would widen it.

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
