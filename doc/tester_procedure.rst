CHUQ wafer test procedure
=========================

1 Set-up
--------

The die is tested with a CW source on RFIN behind 50 ohm, 50-ohm loads on
IOUT and QOUT, and a DC meter on DET (10 Mohm and 10 pF with its probe).
VCC is 1.5 V, VTEST 1.2 V, IREF 100 uA and IGC 100 uA. VCC and VTEST
must be up before IREF and IGC are forced, because with no rail the bias
followers cannot carry the reference currents and their gates rise to
the compliance of the sources.

2 Readings
----------

Each SEL code is held for at least 100 ns, ten DET time constants, before
DET is read. The RF is applied with SEL 00 and left on for at least
550 ns before the first RF-on reading. At -20 dBm the amplifiers raise
their own stage-2 current under drive, and the output level settles with
a time constant of about 55 ns at slow_cold. The readings are taken in
the order of the following table.

===== ==================== ======= ========= =============
Step  RF                   SEL     Hold      Reading
===== ==================== ======= ========= =============
1     off                  00      550 ns    none
2     off                  01      100 ns    offset of I
3     off                  10      100 ns    offset of Q
4     off                  11      100 ns    offset of I+Q
5     6 GHz, -20 dBm       00      550 ns    none
6     6 GHz, -20 dBm       01      100 ns    I
7     6 GHz, -20 dBm       10      100 ns    Q
8     6 GHz, -20 dBm       11      100 ns    I+Q
===== ==================== ======= ========= =============

The holds are the least that the testmode bench shows to be settled. A
tester that waits longer reads the same values.

With P the offset-corrected readings, which rise with power, the
imbalance is computed as follows.

::

    amplitude imbalance (dB) = 10 log10(P_I / P_Q)
    phi                      = acos((P_S - P_I - P_Q) / (2 sqrt(P_I P_Q)))
    phase imbalance (deg)    = phi - 90

A corrected reading that is not positive, or an acos argument outside
-1 to 1, fails the die. The detectors return only the magnitude of the
I to Q angle, so the sign of the quadrature is not screened here.
`python3 -m chuq.readout --off I Q S --on I Q S` makes the computation,
and `make readout` runs the whole procedure on the extracted core at tt.

Two more readings at IGC 10 uA (SEL 01 and 10) give the gain-control
range as the ratio of the I and Q readings. The VCC current gives the
rail power, and stepping the CW frequency from 4 to 8 GHz screens the
imbalance over the band.
