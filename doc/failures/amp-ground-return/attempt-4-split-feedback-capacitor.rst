Ground return, attempt 4: feedback capacitor with split returns
===============================================================

A capacitor across the 521 ohm stage-2 feedback resistor raises the
feedback above the band. It raised mu from 0.263 to 0.516 at fast_cold
on the single pin (attempt 2), and is tried again with the split.

The element was added to both channels of the extracted netlist of the
core with split returns, and stability_pins and core_gain were run at
the four corners. The figure is the least mu of the case with 10 pH and
0.05 ohm on each ground pin and 50 pH and 0.2 ohm in the leg that they
share, at IGC 100 uA, where it is least. The case with 50 pH on each pin
and IGC 10 uA hold at every corner with and without the element, and
slow_hot holds mu 1 throughout. The tt figure of 1.000 is the passive
floor at 10 MHz.

The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Element
     - tt
     - slow_cold
     - fast_cold
     - core_gain at slow_hot
   * - none
     - 1.000
     - 0.955
     - 0.668
     - 12.02 dB
   * - 50 fF across the stage-2 feedback resistor
     - 1.000
     - 1.000
     - 0.796
     - 10.71 dB
   * - 100 fF across the stage-2 feedback resistor
     - 1.000
     - 1.000
     - 0.866
     - 9.61 dB

Both values meet slow_cold but leave fast_cold under 1, and each takes
core_gain at slow_hot under 12 dB. Not kept.
