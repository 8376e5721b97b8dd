CHUQ datasheet
==============

1 Description
-------------

CHUQ is a C-band quadrature receive front end on IHP SG13G2. A lumped
rat-race hybrid with a compensating high-pass/low-pass phase network
splits RFIN into I and Q, two npn13G2 resistive-feedback amplifiers drive
the 50-ohm correlator inputs IOUT and QOUT, and three square-law detectors
with a mux bring I, Q and I+Q power to the DC pin DET for wafer test.
The amplifiers, bias, detectors and mux form one drawn cell, chuq_core,
of 410 um by 336 um. Every transistor figure in this sheet is simulated
from the capacitance extraction of that cell, with the hybrid and the
select logic as schematics.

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
sources need that compliance, which is above VCC at the low rail. IREF
and IGC must not be forced before VCC is up, because the follower gates
of the bias would then see the full compliance of the sources.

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

The table gives the worst extracted figure over the corners tt,
slow_hot, slow_cold and fast_cold, with 30 fixed-seed mismatch samples
for the imbalance rows, from `signoff run signoff/chuq.toml`.

=================================================== ============ ===========
Parameter                                           Limit        Worst
=================================================== ============ ===========
Gain, 4 to 8 GHz, maximum gain                      >= 5 dB      6.84 dB
Amplitude imbalance, with mismatch                  <= 1.0 dB    0.71 dB
Phase imbalance, with mismatch                      <= 5 deg     4.05 deg
Input return loss, amplifiers on                    >= 10 dB     16.2 dB
Input return loss, amplifiers off                   >= 10 dB     15.9 dB
Gain control range at 6 GHz                         >= 8 dB      17.8 dB
Detector amplitude error, 6 GHz, -20 dBm            <= 0.5 dB    0.066 dB
Detector phase error, 6 GHz, -20 dBm                <= 5 deg     0.25 deg
Amplifier-rail power, tt                            <= 25 mW     21.4 mW
Noise figure at 6 GHz, tt (stretch, from .noise)    <= 9 dB      8.79 dB
Reverse isolation (stretch)                         >= 30 dB     41.8 dB
Image rejection, 6 GHz, -20 dBm, transient          >= 22.8 dB   30.8 dB
Stability, least mu, 10 MHz to 100 GHz              >= 1         1.0003
=================================================== ============ ===========

The least mu lies at 10 MHz, where the output coupling cap blocks and
the output sees only the detector network. Where the amplifier has gain
mu is at least 1.002, and from 4 to 8 GHz at least 2.0.

Each amplifier input reflects at most 0.241 with the amplifiers on
(slow_hot) and 0.484 with them off (slow_cold). The on-state figure is
over its 0.18 budget line, set by the extracted load on the first base,
and the input return loss at RFIN holds at 16.2 dB.

5 Layout
--------

chuq_core is drawn by layout/chuq_core.py from the kit's PCells (cmim,
rppd, rhigh, nmos, pmos, ptap1, ntap1) and the kit's fixed npn13G2 cell.
The I and Q halves are exact mirror images, each with its 30 and 40 unit
HBTs in one array. The bias sits at the bottom centre with equal-length
bias runs to both halves, and the three detectors with their nodes and
gates at the top centre, drawn as one identical cell placed I, S, Q with
Q mirrored. Each detector node is shielded by grounded Metal2 and Metal3.
VCC runs on TopMetal1 and GND on TopMetal2.

The drawn core has zero DRC errors in the kit's deck and matches its
schematic in LVS (`signoff run signoff/chuq_core.toml`). The extracted
detector nodes agree within 0.002 fF, with no coupling extracted from the
opposite output. The own measurement of LU.b and of the wide-metal
spacing (`make rules`) finds no violation.

6 Not yet characterised
-----------------------

The Python model of errors and noise, the logic bench and the stock flow
of the select logic are not built yet. signoff/pending lists each of them
with the two project rows that stay unmet on the extraction and the
crossings that miss a row (doc/crossings.rst).
