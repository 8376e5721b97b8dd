Ground return, attempt 6: stage-1 collector RC with split returns
=================================================================

A series RC of 100 ohm and 1 pF from each stage-1 collector to vss loads
stage 1 above a few gigahertz, as in attempt 2 on the single pin.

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
   * - 100 ohm and 1 pF at the stage-1 collector
     - 1.000
     - 1.000
     - 0.911
     - 10.56 dB

The largest fast_cold figure of the three attempts, still under 1, at
a cost of 1.46 dB of core_gain at slow_hot. Not kept.
