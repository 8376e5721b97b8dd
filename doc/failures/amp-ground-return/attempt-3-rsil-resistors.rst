Ground return, attempt 3: load and feedback resistors in rsil
=============================================================

The stage gain follows gm, which falls as 1/T at a fixed current. rsil has
a temperature coefficient of +3100 ppm/K against 170 ppm/K for rppd, and
its resistance at slow_hot and fast_cold is nearly equal, where rppd moves
by 20 %. The collector loads (115 and 86 ohm) and the feedback resistors
(230 and 500 ohm) were replaced by rsil of the same typical value
(w 8, 10, 2 and 1 um; l 130.1, 121.6, 64.4 and 70.8 um) in the extracted
netlist of stability_pins, without the added wiring.

The results at IGC 100 uA are given in the table below.

.. list-table::
   :header-rows: 1

   * - Change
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
   * - rsil
     - 0.908
     - 0.773
     - 0.424
     - 12.20 dB
     - 0.252
   * - rsil and 1.5 ohm stage-2 degeneration
     - 1.000
     - 1.000
     - 0.703
     - 10.87 dB
     - 0.245

rsil narrows the gain spread by about 1.3 dB, against the 7.6 dB between
slow_hot and fast_cold, and raises the input reflection that
amp_input_reflection_on already misses. Not kept.
