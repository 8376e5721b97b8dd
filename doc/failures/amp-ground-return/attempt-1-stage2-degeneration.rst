Ground return, attempt 1: stage-2 emitter degeneration
======================================================

The 40 emitters of stage 2 in each channel were joined and taken to vss
through one resistor, on the extracted netlist of stability_pins.

The results at IGC 100 uA are given in the table below.

.. list-table::
   :header-rows: 1

   * - Degeneration
     - tt
     - slow_cold
     - fast_cold
     - slow_hot gain
   * - none
     - 0.788
     - 0.627
     - 0.263
     - 12.07 dB
   * - 1 ohm
     - 0.960
     - 0.794
     - 0.440
     - 11.15 dB
   * - 2 ohm
     - 1.000
     - 0.950
     - 0.606
     - 10.33 dB
   * - 3.5 ohm
     - not run
     - not run
     - 0.833
     - 9.23 dB
   * - 5 ohm
     - not run
     - not run
     - 1.000
     - 8.25 dB

fast_cold reaches mu 1 only at 5 ohm, where the slow_hot gain is 3.8 dB
under the 12 dB of core_gain. Not kept.
