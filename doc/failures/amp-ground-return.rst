Amplifier unstable with real ground and supply pins
===================================================

The output current of stage 2 returns to its emitters through the core's
vss pin, and the emitters of stage 1 sit on the same pin. With 50 pH and
0.2 ohm in series with vss and 1 nH and 0.5 ohm in series with VCC
(stability_pins), the pin impedance adds to every Z-parameter of the
channel two-port. At fast_cold and 10 GHz the open-circuit transimpedance
Z21 of the extracted channel is 540 ohm lagging by 120 degrees. Its
product with the pin impedance (0.2 + j3.1 ohm) is then mostly real, and
the Rollett condition 2 Re(Z11) Re(Z22) >= abs(Z12 Z21) + Re(Z12 Z21), with
the pin impedance in every term, misses by a factor of 1.9 (1546 against
2944 ohm squared). The VCC bank does not help, because the ground pin and
not the supply carries the return.

The figures below are from the extracted core at IGC 100 uA. IGC 10 uA is
stable at every corner, where the least mu is the passive floor of
1.0003 at 10 MHz, below the DC blocks. The gain column is the
weaker 4 to 8 GHz gain of the I channel with ideal pins, which core_gain
holds to 12 dB.

.. list-table:: Least mu with pin impedances before any change
   :header-rows: 1

   * - Corner
     - Least mu
     - Frequency
     - Gain, ideal pins
   * - tt
     - 0.788
     - 10.0 GHz
     - 15.97 dB
   * - slow_hot
     - 1.000
     - 10 MHz
     - 12.07 dB
   * - slow_cold
     - 0.627
     - 8.9 GHz
     - 17.47 dB
   * - fast_cold
     - 0.263
     - 10.0 GHz
     - 19.64 dB

1 Attempts
----------

Each attempt was simulated by adding the element to both channels of the
extracted netlist of stability_pins at the four corners, with the ideal
pins run beside it for the gain. None was drawn, because each one takes
core_gain under 12 dB at slow_hot before fast_cold reaches mu 1. The
records are:

1. Stage-2 emitter degeneration (amp-ground-return/attempt-1-stage2-degeneration.rst).
2. Less gain above the band (amp-ground-return/attempt-2-high-frequency-gain.rst).
3. Load and feedback resistors that track temperature
   (amp-ground-return/attempt-3-rsil-resistors.rst).

The stage-2 returns were then split from the shared pin
(amp-ground-split.rst), and the row now holds two cases. The case with
50 pH on each pin holds at every corner, and the case with 50 pH in the
leg that the pins share reads 0.668 at fast_cold and 0.955 at slow_cold.
Three levers were tried again on that case with the split, with the
same result as on the single pin:

4. Capacitor across the stage-2 feedback resistor
   (amp-ground-return/attempt-4-split-feedback-capacitor.rst).
5. Stage-2 emitter degeneration (amp-ground-return/attempt-5-split-degeneration.rst).
6. Series RC at the stage-1 collector (amp-ground-return/attempt-6-split-collector-rc.rst).

2 Cause of the miss
-------------------

The least mu follows the gain of the corner. The extracted gain ranges
from 12.07 dB at slow_hot to 19.64 dB at fast_cold, because the stage
currents are fixed by the mirrors while gm falls as 1/T and the rppd loads
move with the resistor corner. slow_hot already holds mu 1, and fast_cold
needs about 5 ohm of stage-2 degeneration, which costs 3.8 dB at
slow_hot. A passive network in the channel cannot remove that spread.
The remaining levers lie outside the amplifier alone: stage currents
that rise with temperature, or gain set by a resistor ratio over both
stages.

3 Feedback and load resizing
----------------------------

Stronger local feedback with larger loads was run as a check of the
cause, on the same extracted netlist with the rppd lengths rescaled at
tt, slow_cold and fast_cold, and core_gain at slow_hot and fast_cold. The
spread between the corners stayed at 7.3 to 7.6 dB in every case, and
the least mu moved with the fast_cold gain, as the table below shows.

======================================== ============== =============== =============
Change, both channels                    Gain slow_hot  Gain fast_cold  mu fast_cold
======================================== ============== =============== =============
none                                     12.02 dB       19.60 dB        0.263
RF2 350 ohm                              11.49 dB       19.06 dB        0.289
RF2 350 ohm, RC2 120 ohm                 12.02 dB       19.45 dB        0.256
RF1 170 ohm                              11.06 dB       18.64 dB        0.321
RF1 170 ohm, RC1 150 ohm                 11.35 dB       18.83 dB        0.311
RF1 180, RC1 150, RF2 300, RC2 130 ohm   11.33 dB       18.64 dB        0.309
======================================== ============== =============== =============

The loop gain of each stage is near 2, so its gain follows gm, and gm
follows 1/T at the fixed mirror currents that the stage-current rows
hold within 10 %.

4 Ground inductance that holds
------------------------------

With the landed amplifier, 0.2 ohm in vss and 1 nH and 0.5 ohm in VCC,
stability_pins was swept in the ground inductance (`signoff sim
signoff/chuq.toml stability_pins --at l_vss=5p,10p,20p,30p` at tt,
slow_cold and fast_cold, and 20p and 25p at fast_cold and slow_hot).
Every corner holds mu 1.0003 or more up to 20 pH, with at least 1.26
from 4 to 8 GHz. At 25 pH fast_cold falls to 0.984 and at 30 pH to
0.805, while tt and slow_cold still hold at 30 pH. The datasheet
therefore asks for at most 20 pH between the core's vss and the ground
of its source and loads.

5 Cost
------

The amplifier schematic and layout are unchanged, so gain, noise figure
and input match are as before. The noise row was not rerun.
