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
fast_hot           ff      1.6     85 C    bcs   bcs   bcs   1.32 V  fast and hot, for the test-mode noise
slow_hot_high      ss      1.4     85 C    wcs   wcs   wcs   1.08 V  slow HBT with high resistors, hot
cap_fast_hbt_slow  ss      1.4     -20 C   wcs   bcs   wcs   1.08 V  low caps against slow HBTs
cap_slow_hbt_fast  ff      1.6     -20 C   wcs   wcs   bcs   1.32 V  high caps against fast HBTs
vtest_off          tt      1.5     27 C    typ   typ   typ   0       receive mode with VTEST off
vtest_off_cold     ss      1.4     -20 C   wcs   wcs   wcs   0       the same at the headroom corner
vcc_off            tt      0       27 C    typ   typ   typ   1.2 V   amplifiers off with VCC at zero
tester_slow_hot    ss      1.5     27 C    bcs   wcs   wcs   1.2 V   wafer test supplies, slow_hot's sets
tester_slow_cold   ss      1.5     27 C    wcs   wcs   wcs   1.2 V   wafer test supplies, slow_cold's sets
tester_fast_cold   ff      1.5     27 C    wcs   bcs   bcs   1.2 V   wafer test supplies, fast_cold's sets
================== ======= ======= ======= ===== ===== ===== ======= =======================================

bias_step is also run at the sign-off corners tt and slow_cold, and power
at tt, as the VTEST-on references of vtest_off and vtest_off_cold. The
amplifiers-off transient of -20 dBm is run at fast_cold, where VCE
reaches the model's vce_max (section 4).

2 Runs
------

The whole set was run on the core with its redrawn supply grid (5 min
of wall time on one core), and the tables of section 3 give that run.
The same crossings miss as on the first drawn core. It was run again on
the core with split stage-2 returns (342 s of user CPU), where the same
crossings miss, amp_input_reflection_on reading 0.198 to 0.260 at the
four process crossings. The tables were not updated figure by figure
from that run. It was run once more after the detector gate bias chain
was redrawn for flicker noise, with the testmode bench added at
fast_hot, and the same crossings miss. The bias, detector and testmode
tables of section 3 give that run.

The detectors and their network were then redrawn for matching
(doc/failures/screen-band.rst), and `make crossings` was not run again.
On that revision the band screen was run over 30 fixed-seed samples at
fast_hot and at the three tester corners (`make screen-crossings`,
section 3.7), band_check at the same four corners (`make band-check`),
and testmode at fast_hot (section 3.6). The det table of section 3.5
gives the earlier detectors.

Every run is one bench at one corner with no mismatch samples, in its own
folder build/crossings/BENCH/CORNER, as in this example::

    signoff sim benches/crossings.toml bias_step --corner vtest_off --samples 0 -j 1 --out build/crossings/bias_step/vtest_off

chuq_core is simulated from its extraction. The whole-circuit benches
(sparam, sparam_off, power, function) hold the extracted core with the
schematic hybrid and select logic, so signoff reports their rows as met
on the schematic. The core benches (core_match, bias_step, bias_loop)
hold the extracted core alone, and det holds it with the schematic
hybrid, which it links to the core for its band AC only. hybrid and gate_sweep include blocks
below chuq_top directly and are run with `--schematic`. They are kept because no core
bench covers the hybrid or the mux gates. bias_op is no longer run,
because bias_step covers chuq_bias on the extraction.

The bench used for each block is given in the following table.

================== ============================= ========== ============================================
Block              Bench                         Netlist    Corners
================== ============================= ========== ============================================
chuq_hybrid        hybrid, alone into 50 ohm     schematic  the four process crossings
amplifiers         sparam, sparam_off, power     extracted  process crossings, VTEST and VCC crossings
amplifier inputs   core_match                    extracted  the four process crossings
chuq_bias          bias_step                     extracted  process crossings, VTEST and VCC crossings
chuq_bias loops    bias_loop                     extracted  process crossings, VTEST crossings
chuq_det           det                           extracted  the four process crossings
chuq_mux           gate_sweep                    schematic  the four process crossings
================== ============================= ========== ============================================

With VTEST off the detectors and the mux have no supply, so only the
receive path and the bias are run there. The crossings configuration
turns on ngspice's safe-operating-area warnings (warn=1, maxwarns=500)
for every run, and the target adds the warning count and the largest
``|Vce|`` of each run to its log beside the run folder, with its CPU time. The 40 runs of one `make crossings` took 272 s of user and 8 s of
system CPU (258 s of wall time), and no run took more than 32 s. The six
bias_loop runs added since take 3.8 to 5.2 s of user CPU each.

3 Results
---------

3.1 Hybrid
~~~~~~~~~~

The hybrid alone is listed in the following table (schematic,
`signoff sim benches/crossings.toml hybrid --corner CORNER --samples 0 -j 1 --schematic`).
Its budget is at most 5.7 dB of loss and at least 12 dB of input return
loss at every corner, and both are met.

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
table (extracted core,
`signoff sim benches/crossings.toml sparam --corner CORNER --samples 0 -j 1`
and the same with sparam_off). The imbalance figures are nominal. Their
rows are judged over mismatch samples, so these runs leave them out.
Every row judged was met (gain at least 5 dB, return loss at least 10 dB,
isolation at least 30 dB).

================== ========= ========= ========= ========= ========= =========
Corner             Gain      Amplitude Phase     RL on     RL off    Isolation
================== ========= ========= ========= ========= ========= =========
fast_hot_low       8.99 dB   0.48 dB   1.19 deg  19.3 dB   19.4 dB   42.3 dB
slow_hot_high      8.35 dB   0.41 dB   3.26 deg  16.3 dB   15.9 dB   42.0 dB
cap_fast_hbt_slow  12.64 dB  0.45 dB   2.65 deg  19.3 dB   19.3 dB   43.4 dB
cap_slow_hbt_fast  14.84 dB  0.20 dB   2.43 deg  16.2 dB   15.8 dB   44.5 dB
vtest_off          11.11 dB  0.30 dB   1.99 deg  17.6 dB             43.0 dB
vtest_off_cold     12.38 dB  0.30 dB   2.77 deg  16.3 dB             43.5 dB
vcc_off                                                    17.5 dB
fast_cold                                                  19.2 dB
================== ========= ========= ========= ========= ========= =========

The extracted core gives 1.6 to 2.0 dB less gain than the schematic did
at the process crossings. The amplifier-rail power in receive mode is
21.41 mW at both tt and vtest_off (extracted core,
`signoff sim benches/crossings.toml power --corner CORNER --samples 0 -j 1`),
against the 25 mW row. Before the detector-bias fix it rose to 23.53 mW
with VTEST off (schematic).

3.3 Amplifier inputs
~~~~~~~~~~~~~~~~~~~~

The largest reflection at hyb_i and hyb_q from 4 to 8 GHz is listed in
the following table (extracted core,
`signoff sim benches/crossings.toml core_match --corner CORNER --samples 0 -j 1`).
The budget is 0.18 with the amplifiers on and 0.5 with them off. Every
figure lies at 8 GHz, and the two channels agree to 0.0002.

================== ========== ==========
Corner             On         Off
================== ========== ==========
fast_hot_low       0.211      0.418
slow_hot_high      0.260      0.484
cap_fast_hbt_slow  0.242      0.488
cap_slow_hbt_fast  0.197      0.469
================== ========== ==========

The on-state budget is missed at all four crossings, as it is at the
sign-off corners (failure note "Amplifier input reflection over budget on
the extracted core"). The on-state input return loss at RFIN holds at
16.2 dB or more.

3.4 Bias
~~~~~~~~

The stage currents of the I channel, the bias-loop steps and the loop
phase margin are listed in the following table (extracted core,
`signoff sim benches/crossings.toml bias_step --corner CORNER --samples 0 -j 1`
and the same with bias_loop). The Q channel reads the same to 0.1 uA.
The targets are 3.0 mA (stage 1, IGC 100 uA), 0.3 mA (stage 1, IGC
10 uA) and 4.0 mA (stage 2), each within 10 %. The error column is the
largest departure of any stage at either IGC level, and the off column
the largest stage current with IREF and IGC at zero (at most 1 uA). The
overshoot and ringing after a 10 % step are limited to 10 % and 1 %. The
margin is the least of both helper loops, opened at the follower gate at
IGC 100 uA and 10 uA, and is limited to 60 degrees. At tt and slow_cold
it comes from the sign-off configuration's own run at that corner.

================== ========= ========= ========= ======= ========= ========== ========= ========
Corner             Stage 1   Stage 1   Stage 2   Error   Off       Overshoot  Ringing   Margin
                   IGC 100   IGC 10
================== ========= ========= ========= ======= ========= ========== ========= ========
fast_hot_low       3.020 mA  0.300 mA  4.030 mA  0.76 %  0.006 uA  0.417 %    0.000 %   75.7 deg
slow_hot_high      2.993 mA  0.299 mA  3.987 mA  0.42 %  0.003 uA  0.012 %    0.000 %   80.9 deg
cap_fast_hbt_slow  2.979 mA  0.295 mA  3.954 mA  1.62 %  0.001 uA  0.027 %    0.000 %   84.1 deg
cap_slow_hbt_fast  3.051 mA  0.303 mA  4.068 mA  1.70 %  0.003 uA  2.025 %    0.000 %   83.5 deg
tt                 3.014 mA  0.300 mA  4.015 mA  0.46 %  0.003 uA  0.066 %    0.000 %   80.1 deg
vtest_off          3.014 mA  0.300 mA  3.998 mA  0.77 %  0.003 uA  1.908 %    0.179 %   80.0 deg
slow_cold          2.979 mA  0.295 mA  3.954 mA  1.62 %  0.001 uA  0.024 %    0.000 %   84.4 deg
vtest_off_cold     2.979 mA  0.295 mA  3.923 mA  2.57 %  0.001 uA  1.590 %    0.158 %   84.4 deg
vcc_off            missed
================== ========= ========= ========= ======= ========= ========== ========= ========

With VTEST off, XMS opens the detector-bias sink's emitter, and the
sink's base current leaves the reference base resistor XRR2, which is
sized for it. The stage-2 current then falls from 4.015 to 3.998 mA at
tt and from 3.954 to 3.923 mA at the headroom corner, and the stage-2
reference node overshoots by 1.9 % and swings back by 0.18 % after the
IREF step, because the open emitter node follows it slowly. The
schematic crossings before the first fix gave 4.72 mA and 4.65 mA
(failure note "Bias: stage-2 current rises with VTEST off"). bias_step
prints no collector drop. At the 93.6 ohm that the stage-2 collector
resistor has at slow_cold (0.435 V at 4.649 mA in the earlier schematic
bias_op run), 3.954 mA drops about 0.370 V, under the 0.4 V line.

Each helper loop integrates through a 300 ohm zero resistor (failure
note "Stage-1 mirror node peak after an IGC step at fast_cold"). Before
the zero, bias1 overshot by 13.1 % at cap_slow_hbt_fast and swung back
by 1.65 % at fast_hot_low. The largest overshoot left at the crossings is
2.03 % on bias1 at cap_slow_hbt_fast, and no run with VTEST on rings by
more than 0.0001 %. The least margin,
75.7 degrees at fast_hot_low, is that of the stage-1 loop at IGC 10 uA.

bias_step at vcc_off runs but misses its rows. The bench forces IREF and
IGC through 10 Mohm sources while VCC is at zero, so the stages carry
nothing (100 % error) and the step figures have no response to measure.
The pin clamps (XQP1, XQP2) now carry the forced currents into VCC, and
the log holds no safe-operating-area warning. Without them the reference
collectors of chuq_bias rose to 17.5 V above their bases, against a
Vbc_max of 5.1 V, with 1000 warnings in the log. The forced pins are
judged by bias_pins at the sign-off corners, and the amplifiers-off
state with VCC at zero (both bias currents at zero) is covered by
sparam_off at vcc_off (17.5 dB).

3.5 Detectors and mux
~~~~~~~~~~~~~~~~~~~~~

The detector group of the core at 6 GHz is listed in the following table
(extracted core,
`signoff sim benches/crossings.toml det --corner CORNER --samples 0 -j 1`).
The readout limits are 0.5 dB and 5 degrees. The rows that hold them are
judged over mismatch samples, so these nominal runs leave them out.

================== ========= ========= ========= ==========
Corner             Output,   Amplitude Phase     Drift
                   no RF     error     error     (largest)
================== ========= ========= ========= ==========
fast_hot_low       0.246 V   0.042 dB  0.10 deg  0.35 %
slow_hot_high      0.216 V   0.016 dB  0.03 deg  0.48 %
cap_fast_hbt_slow  0.110 V   0.021 dB  0.10 deg  0.14 %
cap_slow_hbt_fast  0.128 V   0.010 dB  0.10 deg  0.29 %
================== ========= ========= ========= ==========

The gate sweep of the mux is listed in the following table (schematic,
`signoff sim benches/crossings.toml gate_sweep --corner CORNER --samples 0 -j 1 --schematic`).
Detector plus gate resistance is at most 1 kohm.

================== ========= ========== ========== ==========
Corner             Detector  Detector   Detector   Gate min
                   output    resistance and gate
================== ========= ========== ========== ==========
fast_hot_low       0.202 V   295 ohm    442 ohm    6.8 mS
slow_hot_high      0.211 V   343 ohm    556 ohm    4.7 mS
cap_fast_hbt_slow  0.129 V   384 ohm    609 ohm    4.4 mS
cap_slow_hbt_fast  0.136 V   381 ohm    459 ohm    12.9 mS
================== ========= ========== ========== ==========

3.6 Test-mode readout at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

fast_hot takes the fast devices, the high test rail and the hot end
together, where the detector followers run at their highest current.
The testmode bench there (whole circuit with the extracted core,
`signoff sim benches/crossings.toml testmode --corner fast_hot --samples 0 -j 1`),
run again with the redrawn detectors, reads 0.022 dB and 0.18 degrees of
readout error without noise. DET sits at 307 mV with the RF off and
carries 7.8 uV/rtHz at 1 Hz, the most of any corner, and the readings
are 0.81 mV (P_I). Through the timing of the wafer test procedure the
readout lies within 0.044 dB and 0.36 degrees of the S-parameters in
95 % of draws, and the screen passes the nominal die at 6 GHz in every
draw.

3.7 Band screen
~~~~~~~~~~~~~~~

The wafer screen over the band was run at fast_hot and at the wafer
test procedure's own supplies (VCC 1.5 V, VTEST 1.2 V, 27 C) on the
process and passive sets of slow_hot, slow_cold and fast_cold, with the
nominal die and 30 fixed-seed samples a corner (`make screen-crossings`,
bench det, extracted core). band_check ran at the same corners for the
correction table. The figures are those of the last four rows of the
screen table in section 5 of the wafer test procedure: the nominal die
passes at every band step in every draw, every sample meets the rows,
and the mean share of samples passed is 0.94 at fast_hot, 0.93 at
tester_slow_hot, 0.71 at tester_slow_cold and 0.81 at
tester_fast_cold.

4 Amplifiers off at fast_cold
-----------------------------

With IREF and IGC at zero every collector returns to VCC, so VCE sits at
the model's vce_max of 1.6 V at fast_cold. The short transient of 6 GHz at
-20 dBm was run there on the extracted core with both bias currents at
zero::

    signoff sim benches/crossings.toml function --corner fast_cold --samples 0 -j 1 --at iref_on=0 --at igc_on=0 --out build/crossings/function/fast_cold

ngspice printed its limit of 500 safe-operating-area warnings between
5.3 ps and 20.8 ps, all of the form ``|Vce|`` exceeded Vce_max = 1.6, on the
140 units of both stages of both channels. The largest was
``|Vce|`` = 1.60017 V. The RF on the outputs is well under a millivolt
(0.52 mV peak at IOUT), so the excess is the rail itself. The base of
each unit is held low by its mirror, and the relevant breakdown is BVCER,
well above 1.6 V, so no change is made. The transient gives 25.3 dB of
image rejection with the amplifiers off, and the sparam_off operating
point at fast_cold printed no warning.

The same case appears in bias_step at cap_slow_hbt_fast, where VCC is
also 1.6 V. During power-up, before stage 1 turns on, its collectors rise
up to 4.1 mV above the rail, and the 60 stage-1 units of both channels
give 500 warnings from 42.5 ns to 50.5 ns (largest ``|Vce|`` = 1.60408 V).
Apart from these two runs, no run printed a warning. bias_step at vcc_off
has printed none since the pin clamps were added (section 3.4).

5 Misses and open items
-----------------------

The crossings that miss a row or a budget line are listed in the
following table. Each stays in `make crossings`, which therefore fails.

================== ============ =========================== ============ ==========
Crossing           Bench        Row or budget line          Figure       Limit
================== ============ =========================== ============ ==========
fast_hot_low       core_match   amp_input_reflection_on     0.211        0.18
slow_hot_high      core_match   amp_input_reflection_on     0.260        0.18
cap_fast_hbt_slow  core_match   amp_input_reflection_on     0.242        0.18
cap_slow_hbt_fast  core_match   amp_input_reflection_on     0.197        0.18
vcc_off            bias_step    stage_current_max_gain      100 %        10 %
vcc_off            bias_step    stage_current_min_gain      100 %        10 %
vcc_off            bias_step    bias_loop_overshoot         no response  10 %
vcc_off            bias_step    bias_loop_ringing           no response  1 %
================== ============ =========================== ============ ==========

The following items are also open:

- The collector drops are no longer printed at the crossings. The
  stage-2 figure at vtest_off_cold is an estimate from its current.
- The imbalance and detector mismatch rows were run without mismatch
  samples, except the band screen at the four corners of section 3.7,
  and the testmode readout was run at fast_hot only.
- The hybrid and the mux gates are run on the schematic only.
