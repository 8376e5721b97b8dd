CHUQ corner crossings
=====================

1 Crossings
-----------

The four sign-off corners pair the resistor and HBT corners against each
other and hold the cap corner with the process. The specification's
ranges allow other combinations, and each block's shortest bench is run
once at those crossings, outside CI, by `make crossings`. The crossing
corners are defined in benches/crossings.toml, which includes the
sign-off configuration so that every row is judged there as well. CI does
not read that file.

The crossing corners are listed in the following table.

================== ======= ======= ======= ===== ===== ===== ======= =======================================
Corner             Process VCC (V) Temp    res   cap   hbt   VTEST   Crossing
================== ======= ======= ======= ===== ===== ===== ======= =======================================
fast_hot_low       ff      1.4     85 C    bcs   bcs   bcs   1.08 V  fast and hot at low supply
slow_hot_high      ss      1.4     85 C    wcs   wcs   wcs   1.08 V  slow HBT with high resistors, hot
cap_fast_hbt_slow  ss      1.4     -20 C   wcs   bcs   wcs   1.08 V  low caps against slow HBTs
cap_slow_hbt_fast  ff      1.6     -20 C   wcs   wcs   bcs   1.32 V  high caps against fast HBTs
vtest_off          tt      1.5     27 C    typ   typ   typ   0       receive mode with VTEST off
vtest_off_cold     ss      1.4     -20 C   wcs   wcs   wcs   0       the same at the headroom corner
vcc_off            tt      0       27 C    typ   typ   typ   1.2 V   amplifiers off with VCC at zero
================== ======= ======= ======= ===== ===== ===== ======= =======================================

The amplifiers-off transient of -20 dBm is also run at the sign-off corner
fast_cold, where VCE reaches the model's vce_max (section 4).

2 Runs
------

Every run is one bench at one corner with no mismatch samples, in its own
folder build/crossings/BENCH/CORNER, as in this example:

    signoff sim benches/crossings.toml --schematic bias_op --corner vtest_off --samples 0 -j 1 --out build/crossings/bias_op/vtest_off

All figures below are **schematic**. The whole-circuit benches are run
with `--schematic`, so they use the schematic of chuq_core even where a
layout exists. Note that the core's estimated wire loads now come from its
extraction and are therefore absent here. The block benches include their
blocks directly and are schematic in any case. The crossings configuration
turns on ngspice's safe-operating-area warnings (warn=1, at most 500 a run)
for every run. The CPU time of each run is given in its log beside the run
folder, and no run took more than 28 s.

The bench used for each block is given in the following table.

================== ============================= ============================================
Block              Bench                         Corners
================== ============================= ============================================
chuq_hybrid        hybrid, alone into 50 ohm     the four process crossings
amplifiers         sparam, sparam_off, power     process crossings, vtest_off, vcc_off
chuq_bias          bias_op                       process crossings, vtest_off, vcc_off
chuq_det           det                           the four process crossings
chuq_mux           gate_sweep                    the four process crossings
================== ============================= ============================================

With VTEST off the detectors and the mux have no supply, so only the
receive path and the bias are run there.

3 Results
---------

3.1 Hybrid
~~~~~~~~~~

The hybrid alone is listed in the following table. Its budget is at most
5.7 dB of loss and at least 12 dB of input return loss at every corner.

================== ========= ========= ========= ========= =========
Corner             Loss      Amplitude Phase     Input RL  Output RL
================== ========= ========= ========= ========= =========
fast_hot_low       4.87 dB   0.40 dB   1.74 deg  19.4 dB   12.3 dB
slow_hot_high      4.77 dB   0.34 dB   1.54 deg  16.3 dB   10.9 dB
cap_fast_hbt_slow  4.90 dB   0.45 dB   1.47 deg  19.4 dB   13.5 dB
cap_slow_hbt_fast  4.77 dB   0.34 dB   1.53 deg  16.3 dB   10.9 dB
================== ========= ========= ========= ========= =========

3.2 Whole circuit
~~~~~~~~~~~~~~~~~

The S-parameter rows of the whole circuit are listed in the following
table. The imbalance figures are nominal, without mismatch. Every row
judged by signoff was met.

================== ========= ========= ========= ========= ========= =========
Corner             Gain      Amplitude Phase     RL on     RL off    Isolation
================== ========= ========= ========= ========= ========= =========
fast_hot_low       10.69 dB  0.34 dB   1.23 deg  19.3 dB   19.0 dB   41.2 dB
slow_hot_high      10.33 dB  0.19 dB   2.46 deg  16.3 dB   15.4 dB   40.8 dB
cap_fast_hbt_slow  14.42 dB  0.42 dB   2.06 deg  19.3 dB   18.7 dB   42.2 dB
cap_slow_hbt_fast  16.47 dB  0.11 dB   1.89 deg  16.2 dB   15.4 dB   43.5 dB
vtest_off          13.66 dB  0.15 dB   1.47 deg  17.6 dB             42.3 dB
vtest_off_cold     14.86 dB  0.13 dB   2.12 deg  16.2 dB             42.9 dB
vcc_off                                                    17.1 dB
fast_cold                                                  18.6 dB
================== ========= ========= ========= ========= ========= =========

The amplifier-rail power in receive mode with VTEST off is 23.53 mW at
vtest_off (power bench), against 21.21 mW with VTEST on at tt. The row
(at most 25 mW) is met, and the rise comes from the bias (section 3.3).

3.3 Bias
~~~~~~~~

The stage currents of one channel from the bias_op transient are listed in
the following table. The targets are 3.0 mA (stage 1, IGC 100 uA), 0.3 mA
(stage 1, IGC 10 uA) and 4.0 mA (stage 2), and each collector resistor may
drop at most 0.4 V at the headroom corner.

================== ========= ========= ========= ========= ========= =========
Corner             Stage 1   Stage 1   Stage 2   Drop 1    Drop 2    Gate bias
                   IGC 100   IGC 10
================== ========= ========= ========= ========= ========= =========
fast_hot_low       3.024 mA  0.304 mA  4.041 mA  0.317 V   0.317 V   0.818 V
slow_hot_high      2.997 mA  0.303 mA  4.006 mA  0.379 V   0.378 V   0.870 V
cap_fast_hbt_slow  2.984 mA  0.299 mA  3.970 mA  0.373 V   0.371 V   0.747 V
cap_slow_hbt_fast  3.055 mA  0.307 mA  4.077 mA  0.382 V   0.381 V   0.656 V
vtest_off          3.018 mA  0.304 mA  4.717 mA  0.347 V   0.405 V   0 V
vtest_off_cold     2.984 mA  0.299 mA  4.649 mA  0.373 V   0.435 V   0 V
vcc_off            failed
================== ========= ========= ========= ========= ========= =========

With both bias currents at zero every stage carries under 0.1 uA at every
crossing that ran (0.086 uA in stage 1 at cap_slow_hbt_fast).

With VTEST off the stage-2 current rises by 16 to 18 %, and at
vtest_off_cold its collector resistor drops 0.435 V, over the 0.4 V line.
The detector-bias sink saturates and its base current lifts the stage-2
reference (doc/failures/bias-vtest-off.rst). This is a miss of the
headroom budget, and no specification row fails.

bias_op at vcc_off fails. The bench holds IREF and IGC at 100 uA in its
first two states, and with VCC at zero the source followers of chuq_bias
cannot carry the reference currents, so those pins rise to the sources'
compliance and ngspice finds no operating point. The amplifiers-off state
with VCC at zero (both bias currents at zero) is covered by sparam_off at
vcc_off (17.1 dB). Note that on a tester IREF and IGC must not be forced
before VCC is up, because the follower gates would then see the full
compliance of the current sources.

3.4 Detectors and mux
~~~~~~~~~~~~~~~~~~~~~

The detector group (det, at 6 GHz) and the gate sweep are listed in the
following table. The readout limits
are 0.5 dB and 5 degrees, and detector plus gate resistance is at most
1 kohm.

================== ========= ========= ========= ========== ========== ==========
Corner             Detector  Amplitude Phase     Drift      Detector   Detector
                   output    error     error     (largest)  and gate   gate min
================== ========= ========= ========= ========== ========== ==========
fast_hot_low       0.226 V   0.029 dB  0.28 deg  0.28 %     442 ohm    6.8 mS
slow_hot_high      0.204 V   0.025 dB  0.29 deg  0.35 %     556 ohm    4.7 mS
cap_fast_hbt_slow  0.109 V   0.016 dB  0.12 deg  0.15 %     609 ohm    4.4 mS
cap_slow_hbt_fast  0.123 V   0.015 dB  0.08 deg  0.23 %     459 ohm    12.9 mS
================== ========= ========= ========= ========== ========== ==========

4 Amplifiers off at fast_cold
-----------------------------

With IREF and IGC at zero every collector returns to VCC, so VCE sits at
the model's vce_max of 1.6 V at fast_cold. The short transient of 6 GHz at
-20 dBm was run there with both bias currents at zero:

    signoff sim benches/crossings.toml --schematic function --corner fast_cold --samples 0 -j 1 --at iref_on=0 --at igc_on=0 --out build/crossings/function/fast_cold

ngspice printed its limit of 500 safe-operating-area warnings within the
first 21 ps, all of the form |Vce| exceeded Vce_max = 1.6 on units of both
stages of both channels, with at most |Vce| = 1.60015 V. The RF on the
collectors is well under a millivolt (0.64 mV peak at IOUT), so the excess
is the rail itself. The base of each unit is held low by its mirror, and
the relevant breakdown is BVCER, well above 1.6 V, so no change is made.
The sparam_off operating point at fast_cold printed no warning. The
transient gives 25.7 dB of image rejection with the amplifiers off.

5 Open items
------------

The following cases are open:

- bias_op has no operating point at vcc_off, because the bench forces the
  bias currents with no rail. It stays in `make crossings` as a listed
  miss.
- The stage-2 headroom misses its 0.4 V line with VTEST off at the
  headroom corner. The proposed change to chuq_bias is in
  doc/failures/bias-vtest-off.rst.
- The imbalance rows were run without mismatch samples, and the testmode
  readout was not run at the crossings.
- The crossings have not been run on the extracted core.
