Ground return, attempt 5: stage-2 degeneration with split returns
=================================================================

Each stage-2 emitter was taken to its return through a resistor of 40
times the value in the table, which degenerates the stage by that value
in all.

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
   * - 0.5 ohm
     - 1.000
     - 1.000
     - 0.743
     - 11.55 dB
   * - 1 ohm
     - 1.000
     - 1.000
     - 0.816
     - 11.10 dB

fast_cold stays under 1 while core_gain at slow_hot falls under 12 dB
already at 0.5 ohm. Not kept.
