CHUQ channel model
==================

1 Model
-------

The Monte Carlo record below was made on the present core, with split
stage-2 returns. The off-state reflection record (section 5) was made
on the first drawn core and was not run again. The model's nominal
figures at each corner on the present core are in the datasheet,
section 6.

The channel model is the hybrid in its element form cascaded with the
extracted core, and it is run as the command bench ``model``
(``python3 -m chuq.model``) at every sign-off corner. The element form
is the sizer's production hybrid (alpha 0.88, ring centre 5.68 GHz,
high-pass T centre 4.73 GHz, low-pass pi centre 4.80 GHz) with Q-12
inductors, the estimated bottom-plate and wire loads and the two 7.4 fF
output runs to the core edge. It is solved by the sizer's nodal solver
and never reads spice/chuq_hybrid.spice, so a slip in that netlist moves
the whole circuit and leaves the model where it was.

Two kit devices are simulated at the corner to scale the element
form: one cap_cmim of the CH size and the termination as drawn (rppd,
10 um by 1.65 um). Every capacitor of the element form is scaled by the
cap_cmim's value over its sized value, and the termination by the
rppd's value over 50 ohm. The kit moves the MIM area term, the
cparasitic loads and the rppd sheet resistance with the corner and the
temperature, and leaves the inductors alone.

The core and the whole circuit are simulated in one ngspice run, with
the extracted chuq_core, the schematic hybrid and the select logic
netlist (build/ctrl/chuq_ctrl.spice) in the receive mode of the sparam
bench (IREF and IGC 100 uA, SEL 00, DET into 10 Mohm and 10 pF).
chuq_top is placed with two links between the hybrid outputs and the
core inputs. For the whole circuit the links are 1e-6 ohm and RFIN is
driven from 50 ohm. For the core the links are opened to 1e12 ohm and
hyb_i, hyb_q, IOUT and QOUT each become a 50-ohm port, from 4 to 8 GHz
in 50 MHz steps. The core's four-port is written as a Touchstone file
and read back with scikit-rf, which then joins it to the element form
into 50-ohm loads. Both configurations and the sparam bench place the
same instances in the same order, so a mismatch sample draws the same
devices in all three.

The noise figure is the core's own, from .noise at 6 GHz with a 50-ohm
source and noiseless loads, cascaded with the element form's available
gain. Both are referred to the simulated temperature, as the noise bench
does, so the hybrid's noise factor equals its loss.

The bench prints the figures of the following table.

============================= ===== =====================================================================
Figure                        Unit  Meaning
============================= ===== =====================================================================
phase_error_deg               deg   largest difference of the IOUT to QOUT angle, model against whole circuit, 4 to 8 GHz
amp_error_db                  dB    the same for the IOUT to QOUT amplitude ratio
amp_imbalance_db              dB    model, largest IOUT to QOUT amplitude difference, 4 to 8 GHz
phase_imbalance_deg           deg   model, largest departure of the angle from +90 degrees, 4 to 8 GHz
irr_db                        dB    model, image rejection at 6 GHz from its own imbalance there
nf_db                         dB    model, worse channel at 6 GHz
circuit_amp_imbalance_db      dB    whole circuit, as the sparam bench
circuit_phase_imbalance_deg   deg   whole circuit, as the sparam bench
circuit_nf_db                 dB    whole circuit, .noise at 6 GHz from RFIN
cap_scale, res_scale          1     the corner's scales of the element form
============================= ===== =====================================================================

The row model_phase_agreement holds phase_error_deg to at most 1.5
degrees at every corner.

2 Results at the corners
------------------------

Each corner was run without mismatch by the following command, on the
extraction of chuq_core, with the model bench in the sign-off
configuration::

    signoff sim signoff/chuq.toml model --corner CORNER --samples 0 -j 1 --out FOLDER

The figures are given in the following table. A run took 7.2 to 8.2 s of
CPU, of which 4.1 to 5.3 s was ngspice.

=========================== ====== ======== ========= =========
Figure                      tt     slow_hot slow_cold fast_cold
=========================== ====== ======== ========= =========
phase_error_deg             0.062  0.069    0.063     0.063
amp_error_db                0.008  0.008    0.010     0.007
amp_imbalance_db            0.285  0.434    0.294     0.434
phase_imbalance_deg         1.991  1.473    2.711     2.576
irr_db                      33.70  34.72    31.76     33.02
nf_db                       8.62   9.40     8.46      8.03
circuit_amp_imbalance_db    0.293  0.440    0.298     0.441
circuit_phase_imbalance_deg 1.968  1.536    2.770     2.559
circuit_nf_db               8.79   9.61     8.64      8.16
cap_scale                   1.0002 1.1001   1.0997    0.9003
res_scale                   0.9970 0.9122   1.0822    1.0822
=========================== ====== ======== ========= =========

The model's noise figure reads 0.13 to 0.21 dB under the whole circuit's,
because the core is characterised from a 50-ohm source while the hybrid
outputs are not exactly 50 ohm.

The element form was also compared with chuq_hybrid simulated alone with
the kit models (``python3 -m chuq.model hybrid``, three 50-ohm ports,
without the output runs), with the results in the following table.

====================== ====== ======== ========= =========
Largest difference     tt     slow_hot slow_cold fast_cold
====================== ====== ======== ========= =========
I to Q angle (deg)     0.036  0.063    0.056     0.026
I to Q ratio (dB)      0.007  0.008    0.009     0.007
any S-parameter        0.0019 0.0021   0.0021    0.0017
====================== ====== ======== ========= =========

3 Circuit fault
---------------

The planted fault hybrid_shunt_slip gives the high-pass T's shunt
inductor XL8 the value of the ring's high-pass shunt XL7 (2.105 nH in
place of 2.379 nH). The whole circuit moves and the element form does
not, and phase_error_deg reads 3.74 (tt), 3.57 (slow_hot), 3.64
(slow_cold) and 3.90 degrees (fast_cold). signoff's fault check caught
it at all four corners in 49 s.

4 Monte Carlo
-------------

The figures of this section were made by `make model-mc` at each corner
on the core with split stage-2 returns, the redrawn supply grid and the
recentred stage-2 feedback resistor. The earlier record, made before
the VCC decoupling bank was added, gave a worst sparam sample of 0.71 dB
and 4.05 degrees, where the same seeds now give 0.72 dB and 3.76
degrees, because the added devices changed the order in which ngspice
draws mismatch.

4.1 Spreads
~~~~~~~~~~~

``make model-mc`` draws the channel 10,000 times with seed 20261224 at
one corner. The hybrid is drawn from its element form at the corner's
scales, and the core from its four-port without mismatch with a drawn
gain and phase of each channel. The spreads are listed in the following
table.

================= ======================================================== ==============================
Element           Spread (one sigma)                                       Source
================= ======================================================== ==============================
cap_cmim          1 % over the square root of its area in um2 (0.03 to     kit mismatch model
                  0.07 % for the hybrid's caps)
rppd termination  0.36 % (rsh 1.5 % over root area, w and l 0.01 um each   kit mismatch model (r3_cmc)
                  over root length, on the 43 ohm body, heads fixed)
chuq_ind          1 % each, independent                                    assumed
core I and Q      gain and phase at every frequency, drawn as one pair     30 transistor samples of the
                  with the samples' covariance                             same corner
================= ======================================================== ==============================

The core draw is the sum of the 30 sample deviations weighted by 30
independent normal values and divided by the square root of 29, which
has exactly the samples' covariance between I and Q and across
frequency. At 6 GHz the samples move each channel's gain by 0.51 to
0.62 dB (one sigma), with a correlation of 0.978 to 0.981 between I and
Q and 0.10 to 0.13 dB of spread in their difference, because the two
channels share the mirror reference.

4.2 Results
~~~~~~~~~~~

The core samples come from the model bench with 30 samples, and the
comparison runs from the sparam bench with 30 samples, both at the
corner. The worst point of each figure is the 0.13 % tail (99.87 % for
the imbalances and 0.13 % for the image rejection). The image rejection
is taken as its least value over 4 to 8 GHz. The results are given in
the following table.

================================== ======== ========= ========== ==========
Figure                             tt       slow_hot  slow_cold  fast_cold
================================== ======== ========= ========== ==========
amp_imbalance_db, mean             0.317    0.446     0.317      0.449
amp_imbalance_db, sigma            0.090    0.100     0.088      0.153
amp_imbalance_db, worst 0.13 %     0.641    0.773     0.635      0.952
phase_imbalance_deg, mean          2.523    2.191     3.373      2.802
phase_imbalance_deg, sigma         0.544    0.564     0.591      0.617
phase_imbalance_deg, worst 0.13 %  4.563    4.452     5.722      4.907
irr over the band, mean (dB)       31.55    31.03     29.98      30.80
irr over the band, worst 0.13 %    26.49    26.40     25.60      25.18
yield at 22.8 dB                   100 %    100 %     100 %      100 %
yield within 1.0 dB                100 %    100 %     100 %      99.96 %
yield within 5 degrees             99.98 %  99.99 %   98.52 %    99.91 %
draws, CPU s                       11.5     12.0      11.8       13.9
================================== ======== ========= ========== ==========

The assumed inductor spread sets most of the phase tail. On the earlier
record, with it set to zero (``--inductor-spread 0``), the worst 0.13 %
of the phase imbalance was 3.46, 3.16, 4.34 and 3.96 degrees and every
draw at every corner was within 5 degrees. With I and Q drawn apart
(``--independent``) the earlier tt record gave an amplitude imbalance of
0.99 dB mean and 0.60 dB sigma and 57.2 % of draws within 1.0 dB, so the
pairing is what keeps the amplitude tail under 1 dB. Neither comparison
was run again on this core.

4.3 Seeds
~~~~~~~~~

At each of the 30 seeds the model (element form without spread, core
four-port of that seed) was compared with the sparam bench run of the
same seed. The largest differences are given in the following table,
with the largest phase_error_deg of the model bench over the same seeds.

=================================== ===== ======== ========= =========
Largest over the 30 seeds           tt    slow_hot slow_cold fast_cold
=================================== ===== ======== ========= =========
amplitude imbalance (dB)            0.031 0.032    0.017     0.013
phase imbalance (deg)               0.203 0.196    0.223     0.082
phase_error_deg of the model bench  0.218 0.266    0.262     0.178
=================================== ===== ======== ========= =========

The seed differences are larger than the differences at the nominal
corner (0.06 to 0.07 degrees) because the whole circuit draws mismatch
in the hybrid's caps and termination, which the per-seed model leaves
out. The sparam samples themselves reach 0.47 to 0.72 dB and 2.57 to
3.76 degrees.

4.4 Commands
~~~~~~~~~~~~

``make model-mc CORNER=CORNER`` runs the following commands::

    signoff sim signoff/chuq.toml model --corner CORNER --samples 0 -j 1 --out NOMINAL
    signoff sim signoff/chuq.toml model --corner CORNER --samples 30 -j 1 --out MODEL
    signoff sim signoff/chuq.toml sparam --corner CORNER --samples 30 -j 1 --out SPARAM
    python3 -m chuq.montecarlo CORNER --nominal NOMINAL/spec/model/CORNER \
        --samples MODEL/spec/model --sparam SPARAM/spec/sparam

The CPU time of these runs was not recorded for this core.

5 Off-state reflection
----------------------

With the amplifiers off each core input may reflect up to 0.5. The
hybrid returns the two reflections to RFIN, and how much of them cancels
depends on their phases. ``make model-reflection`` (``python3 -m
chuq.model reflection``) puts a reflection of 0.5 on hyb_i and on hyb_q
at 72 phases each, on the element form at cap and resistor scales of
0.9, 1.0 and 1.1, from 4 to 8 GHz. The worst RFIN return loss is given
in the following table.

===== ===== ============ ============ ================
Cap   Res   Hybrid alone Any phases   Equal phases
===== ===== ============ ============ ================
0.90  0.90  19.44 dB     6.45 dB      18.27 dB
0.90  1.00  19.44 dB     6.45 dB      17.71 dB
0.90  1.10  19.44 dB     6.45 dB      17.23 dB
1.00  0.90  17.62 dB     6.17 dB      16.44 dB
1.00  1.00  17.62 dB     6.17 dB      16.03 dB
1.00  1.10  17.62 dB     6.17 dB      15.68 dB
1.10  0.90  16.25 dB     5.94 dB      15.04 dB
1.10  1.00  16.25 dB     5.94 dB      14.68 dB
1.10  1.10  16.25 dB     5.94 dB      14.36 dB
===== ===== ============ ============ ================

With any phases the worst case is 5.94 dB, against the 10 dB row. An
ideal quadrature hybrid returns half the difference of the two
reflections to RFIN, so no hybrid can do better than 6.02 dB there. The
row holds only while the two inputs reflect alike. It holds at every
scale while their phases differ by at most 41 degrees, and the worst
case with equal phases is 14.36 dB.

The two core inputs are drawn as mirror images. The bench model_off
(``python3 -m chuq.model off``) runs the model's deck with both bias
currents at zero and prints the off-state figures of the following
table. The sweep took 16 s of CPU and each model_off run about 4 s.

=================================== ====== ======== ========= ========= ====================
Figure                              tt     slow_hot slow_cold fast_cold slow_cold, 30 seeds
=================================== ====== ======== ========= ========= ====================
largest core input reflection       0.451  0.432    0.484     0.469     0.483 to 0.492
hyb_q against hyb_i phase (deg)     0.000  0.000    0.000     0.000     0.009 to 1.64
RFIN return loss, model (dB)        17.50  16.21    15.90     19.14     15.69 to 16.01
RFIN return loss, circuit (dB)      17.52  16.23    15.91     19.17     15.71 to 16.04
=================================== ====== ======== ========= ========= ====================

The circuit figures equal those of the sparam_off bench. The largest
phase difference under mismatch, 1.64 degrees, is far inside the 41
degrees that the row allows.
