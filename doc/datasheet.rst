CHUQ datasheet
==============

1 Description
-------------

CHUQ is a C-band quadrature receive front end on IHP SG13G2. A lumped
rat-race hybrid with a compensating high-pass/low-pass phase network
splits RFIN into I and Q, two npn13G2 resistive-feedback amplifiers drive
the 50-ohm correlator inputs IOUT and QOUT, and three square-law detectors
with a mux bring I, Q and I+Q power to the DC pin DET for wafer test.
Every figure in this sheet is a schematic simulation of the first
transistor build. No layout is drawn yet.

2 Pins
------

The pins are listed in the following table.

=========== ============== ============================== ==========================================
Pin         Type           Range                          Function
=========== ============== ============================== ==========================================
RFIN        RF input       50 ohm                         signal input, -20 dBm CW in test mode
IOUT, QOUT  RF output      into 50 ohm, AC-coupled        I and Q outputs, QOUT lags IOUT by 90 deg
VCC         supply         1.4 to 1.6 V                   amplifier rail
VTEST       supply         1.08 to 1.32 V                 detectors, mux and select logic
GND         ground                                        only ground and substrate tie
IREF        bias input     100 uA into the pin            stage-2 and detector bias reference
IGC         bias input     10 to 100 uA into the pin      gain control, 100 uA is maximum gain
SEL[1:0]    logic input    VTEST levels, 136 kohm down    00 none, 01 I, 10 Q, 11 I+Q
DET         analog output  into 10 Mohm and 10 pF         selected detector voltage
=========== ============== ============================== ==========================================

The IREF and IGC pins sit near 1.57 V at tt, so the bench current
sources need that compliance, which is above VCC at the low rail.

3 Modes
-------

Three modes are defined. The detectors stay biased whenever VTEST and
IREF are present, so the load on IOUT and QOUT is the same in receive and
test mode.

============== ======== =============== ============ =========================
Mode           IREF     IGC             SEL          Purpose
============== ======== =============== ============ =========================
Receive        100 uA   10 to 100 uA    00           normal operation
Test           100 uA   100 uA, 10 uA   01, 10, 11   detector readout
Amplifiers off 0        0               00           hybrid only, input matched
============== ======== =============== ============ =========================

4 Performance
-------------

The table gives the worst schematic figure over the corners tt,
slow_hot, slow_cold and fast_cold, with 30 fixed-seed mismatch samples
for the imbalance rows, from `signoff run signoff/chuq.toml`.

=================================================== ============ ===========
Parameter                                           Limit        Worst
=================================================== ============ ===========
Gain, 4 to 8 GHz, maximum gain                      >= 5 dB      8.43 dB
Amplitude imbalance, with mismatch                  <= 1.0 dB    0.86 dB
Phase imbalance, with mismatch                      <= 5 deg     3.81 deg
Input return loss, amplifiers on                    >= 10 dB     16.5 dB
Input return loss, amplifiers off                   >= 10 dB     15.7 dB
Gain control range at 6 GHz                         >= 8 dB      17.4 dB
Detector amplitude error, 6 GHz, -20 dBm            <= 0.5 dB    0.23 dB
Detector phase error, 6 GHz, -20 dBm                <= 5 deg     3.33 deg
Amplifier-rail power, tt                            <= 25 mW     21.2 mW
Noise figure at 6 GHz, tt (stretch, from .noise)    <= 9 dB      8.44 dB
Reverse isolation (stretch)                         >= 30 dB     41.2 dB
Image rejection, 6 GHz, -20 dBm, transient          >= 22.8 dB   32.1 dB
Stability, least mu, 10 MHz to 100 GHz              >= 1         1.023
=================================================== ============ ===========

The least mu lies at 10 MHz, where the output coupling cap blocks and
the output sees only the detector network. From 10 to 100 GHz mu is at
least 1.4.

5 Not yet characterised
-----------------------

The extracted layout, the Python model of errors and noise, the logic
bench and the stock flow of the select logic are not built yet, and the
off-CI crossings of the corners have not been run. signoff/pending lists
each of them.
