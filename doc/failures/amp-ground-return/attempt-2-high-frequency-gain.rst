Ground return, attempt 2: less gain above the band
==================================================

Two elements were added to both channels of the extracted netlist of
stability_pins. A capacitor across the 500 ohm stage-2 feedback resistor
raises the feedback above the band. A series RC from the stage-1
collector to vss (100 ohm and 1 pF) loads stage 1 above a few gigahertz.

The results at IGC 100 uA are given in the table below.

.. list-table::
   :header-rows: 1

   * - Element
     - tt
     - slow_cold
     - fast_cold
     - slow_hot gain
     - slow_hot input reflection
   * - none
     - 0.788
     - 0.627
     - 0.263
     - 12.07 dB
     - 0.240
   * - 0.05 pF across the stage-2 feedback resistor
     - 0.930
     - 0.794
     - 0.516
     - 10.78 dB
     - 0.243
   * - 0.1 pF across the stage-2 feedback resistor
     - 1.000
     - 0.886
     - 0.662
     - 9.69 dB
     - 0.250
   * - 100 ohm and 1 pF at the stage-1 collector
     - 0.897
     - 0.744
     - 0.376
     - 10.61 dB
     - 0.275

The channel rolls off slowly from 3 to 30 GHz, and mu falls under 1 from
about 6.5 GHz at tt, so any roll-off that reaches 10 GHz also takes gain
at 8 GHz. A calculation on the schematic's ideal-pin S-parameters at
fast_cold, with an ideal second-order low-pass at 10 GHz scaled to no
loss at 8 GHz and the pin impedance added to every Z-parameter, gave at
most mu 0.76. Not kept.
