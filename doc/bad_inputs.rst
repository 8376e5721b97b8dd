CHUQ bad inputs, overdrive and linearity records
================================================

1 Records
---------

Every record below was made on the first drawn core, before its supply
grid was redrawn, the stage-2 feedback resistor recentred from 500 to
521 ohm and the stage-2 returns split, and none was run again on the
present core, except the lifted VSS pin of section 2.1, which exists
only on the present core.

These records cover what the sign-off rows do not: RF overdrive up to
+10 dBm and the recovery after it, open or unpowered pins, the front
end's compression and intercept points, its output spectrum and its
image rejection over the band. They run outside CI from
benches/records.toml, which includes the sign-off configuration, adds
the benches of the following table and turns on ngspice's
safe-operating-area warnings (warn=1, maxwarns=500) for every run.

============== ======================== ========== ===========================================
Bench          Circuit                  Netlist    Run
============== ======================== ========== ===========================================
bad_overdrive  chuq_top with fixture    extracted  6 GHz transient, -30 dBm probe, steps to +10 dBm, probe again
bad_pins       chuq_top with fixture    extracted  operating point and 6 GHz AC for five pin cases
bad_ground     chuq_top, own pins       extracted  operating point and 6 GHz AC with VSS grounded and lifted
lin_core       chuq_core alone          extracted  two tones, then a stepped tone at hyb_i, 4, 6 and 8 GHz
lin_top        chuq_top with fixture    extracted  6 GHz AC, then a stepped tone at RFIN with a long first level
sparam         chuq_top with fixture    extracted  the sign-off bench, read again for image rejection over the band
============== ======================== ========== ===========================================

"Extracted" means that chuq_core is simulated from its Magic
capacitance extraction, and the hybrid and the select logic from their
schematics. Every run is one bench at one corner with no mismatch
sample, in its own folder, as in this example::

    signoff sim benches/records.toml bad_overdrive --corner tt --samples 0 -j 1 --out build/records/bad_overdrive/tt

The transient benches write their drive envelope and tone frequency
beside the outputs, so the posts (chuq.badinputs and chuq.linearity)
find the levels and windows from the record itself. Every reading is a
one-bin Fourier amplitude over whole periods of a window where the drive
holds still.

2 Absolute maximum ratings
--------------------------

The ratings that the records support are listed in the following table.
The HBT limits are the SOA values of the kit's npn13G2 model card
(vce_max 1.6 V, vbc_max 5.1 V, and vbe_max 1.6 V for either direction).
The sg13_lv limit is the 1.2 V core supply with 10 % tolerance, because
the kit's MOS models carry no SOA check. The kit's process specification
is a PDF that could not be read on this machine, so its BVceo and BVcbo
were not compared.

========================= =============== ============================================================
Rating                    Value           Basis
========================= =============== ============================================================
RF input power at RFIN    +10 dBm         bad_overdrive at tt, slow_cold, largest HBT VCE 1.425 V
Recovery after overdrive  360 ns          gain within 0.1 dB, imbalance within 0.1 dB and 0.5 deg
IREF, IGC open            no damage       bad_pins, every stage current at or below 4.4 mA
SEL floating              receive mode    on-chip pull-downs hold SEL below 0.1 mV
VTEST off                 receive mode    amplifier path unchanged, DET at 0 V
VSS open, returns on      no damage       bad_ground, stage-2 currents within 2.4 % of grounded
========================= =============== ============================================================

2.1 Lifted VSS pin
~~~~~~~~~~~~~~~~~~

bad_ground puts 1 Tohm in the VSS pin while VSSRFI and VSSRFQ stay on
ground, as with a lifted needle or an open bond. The figures at each
corner are given in the following table (`signoff sim
benches/records.toml bad_ground`, extracted core).

=========== ============= ======================= ============== ========================
Corner      VSS rises to  Stage-2 I and Q         Rail power     Gain I and Q at 6 GHz
=========== ============= ======================= ============== ========================
tt          634 mV        4.29, 3.96 mA           21.0 mW        13.0, 12.6 dB
slow_cold   529 mV        4.27, 3.95 mA           18.1 mW        13.8, 13.4 dB
fast_cold   663 mV        4.29, 3.97 mA           22.4 mW        16.5, 16.1 dB
=========== ============= ======================= ============== ========================

With VSS grounded the same runs read 4.34 and 4.02 mA (tt), so the
stage-2 currents move by at most 2.4 %, because the stage-2 mirror
reference sits on the I return and not on VSS. The path that the VSS
current takes with the pin open was not traced. The same case on the
schematic with the reference still on VSS, before it was moved, drove
each stage-2 channel to 17.2 mA and the rail to 60 mW at tt.

3 RF overdrive
--------------

3.1 Run
~~~~~~~

bad_overdrive drives RFIN from a 50-ohm source with a 6 GHz tone whose
open-circuit peak follows a schedule with 1 ns edges. The probe runs
alone at -30 dBm for 300 ns, and the last 100 ns of it are the
reference. The drive then steps to -20, 0 and +5 dBm for 100 ns each and
to +10 dBm for 300 ns, and falls back to the -30 dBm probe for 1 us.
Gain is the output amplitude over half the source's open-circuit peak
(S21 for a matched input). The recovery is read in 20 ns windows from
the end of the falling edge, and the recovery time ends with the last
window in which either gain is more than 0.1 dB, the amplitude imbalance
more than 0.1 dB, or the I to Q angle more than 0.5 degrees away from
the reference.

The deck runs with method=gear and reltol=1e-4, because the default
trapezoidal integration stalled at slow_cold during the +10 dBm hold
(section 7). The first tt run, made before that change, is kept as
"tt trap" beside the runs with gear.

3.2 Drive
~~~~~~~~~

The probe reading and the response under drive are listed in the
following table for each run (tt trap, slow_cold). Gain and swing are read over
the last 20 ns of each drive level.

============================== ======= =========
Figure                         tt trap slow_cold
============================== ======= =========
probe gain to IOUT (dB)        13.24   14.82
probe gain to QOUT (dB)        13.03   14.60
probe amplitude imbalance (dB) 0.209   0.220
probe I to Q angle (deg)       88.03   87.43
gain to IOUT at -20 dBm (dB)   12.80   14.10
gain to IOUT at 0 dBm (dB)     2.62    1.68
gain to IOUT at +5 dBm (dB)    -2.53   -3.54
gain to IOUT at +10 dBm (dB)   -7.79   -8.71
IOUT swing at -20 dBm (Vpp)    0.271   0.313
QOUT swing at -20 dBm (Vpp)    0.264   0.307
IOUT swing at 0 dBm (Vpp)      0.769   0.701
QOUT swing at 0 dBm (Vpp)      0.781   0.725
IOUT swing at +10 dBm (Vpp)    0.785   0.781
QOUT swing at +10 dBm (Vpp)    0.809   0.777
============================== ======= =========

The output swing saturates at about 0.8 V peak to peak from 0 dBm up,
so +5 dBm and +10 dBm add only compression. Q follows I within 0.03 V.

3.3 Recovery
~~~~~~~~~~~~

The first recovery window and the recovery time are listed in the
following table. The departures are signed, so a negative gain is a loss
against the probe reference.

====================================== ======= =========
Figure                                 tt trap slow_cold
====================================== ======= =========
I gain, first window (dB)              -1.58   -13.03
Q gain, first window (dB)              -0.59   -5.36
amplitude imbalance, first window (dB) -0.99   -7.67
I to Q angle, first window (deg)       +0.52   -7.18
recovery time (ns)                     320     360
====================================== ======= =========

The departures from the probe reference after the release at tt trap are
listed in the following table, from the start of each 20 ns window.

========== =========== =========== ============== ===========
after (ns) I gain (dB) Q gain (dB) imbalance (dB) angle (deg)
========== =========== =========== ============== ===========
0          -1.580      -0.594      -0.986         +0.52
100        -1.025      -0.720      -0.305         -0.06
200        -0.268      -0.220      -0.048         -0.02
300        -0.101      -0.092      -0.008         -0.00
400        -0.072      -0.070      -0.001         -0.00
500        -0.067      -0.067      -0.000         -0.00
600        -0.066      -0.066      -0.000         -0.00
700        -0.066      -0.066      -0.000         -0.00
800        -0.066      -0.066      +0.000         -0.00
900        -0.066      -0.066      +0.000         -0.00
========== =========== =========== ============== ===========

The departures from the probe reference after the release at slow_cold are
listed in the following table, from the start of each 20 ns window.

========== =========== =========== ============== ===========
after (ns) I gain (dB) Q gain (dB) imbalance (dB) angle (deg)
========== =========== =========== ============== ===========
0          -13.025     -5.359      -7.666         -7.18
100        -2.727      -1.824      -0.903         -0.39
200        -0.761      -0.553      -0.208         -0.06
300        -0.192      -0.142      -0.050         -0.02
400        -0.047      -0.035      -0.013         -0.01
500        -0.010      -0.007      -0.003         -0.00
600        -0.001      -0.000      -0.001         -0.00
700        +0.002      +0.002      -0.000         -0.00
800        +0.002      +0.002      +0.000         -0.00
900        +0.002      +0.002      +0.000         -0.00
========== =========== =========== ============== ===========

3.4 Junction and gate peaks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest junction and gate voltages of the whole run, drive and
recovery included, are listed in the following table with the count of
ngspice SOA warnings. The HBTs read are the 30 and 40 units of both
stages of both channels and the bias references and helpers. The MOS
gates read are those of the three detectors, the only gates that carry
RF, and of the two bias followers.

====================================== ======= =========
Figure                                 tt trap slow_cold
====================================== ======= =========
largest HBT VCE (V), limit 1.6         1.369   1.425
largest HBT VCB (V), limit 5.1         1.064   1.061
largest HBT reverse VBE (V), limit 1.6 0.276   0.297
largest MOS VGS or VGD (V), limit 1.32 0.766   0.812
largest MOS VGB (V)                    1.515   1.655
SOA warnings                           0       0
====================================== ======= =========

No HBT comes within 0.17 V of its VCE limit, and every gate-to-channel
voltage stays below 0.82 V. The follower gates (the IGC and IREF pins)
reach 1.5 V to 1.65 V above the grounded bulk, because each pin sits a
follower VGS above its mirror node. VGB is above the 1.32 V line, but
the channel of a follower is inverted throughout, so the oxide sees VGS.
ngspice printed no SOA warning in any of these runs.

4 Bad pins
----------

bad_pins takes the operating point and the 6 GHz AC gain of the whole
circuit in receive mode (IREF and IGC at 100 uA, SEL 00 through 100 ohm)
and again with one fault at a time. An open IREF or IGC pin is its
current source at zero, which leaves the pin node with no driver. A
floating SEL puts 1 Tohm in series with both select drivers, so only
the on-chip pull-downs hold the pins. VTEST off sets the test rail to
0 V. The stage currents are read across the collector resistors, whose
values come from replicas at 3 mA and 4 mA on a rail of their own.
Every operating point converged by gmin stepping, none fell back to a
transient, and no run printed an SOA warning.

The readings at tt (1.5 V, 27 C) are listed in the following table. The
Q stage currents equal the I ones to the digits shown.

================== ======= ========= ======== ======== =========
Quantity           receive IREF open IGC open SEL open VTEST off
================== ======= ========= ======== ======== =========
Stage 1 (mA)       3.018   3.032     0.000    3.018    3.018
Stage 2 (mA)       4.011   0.000     4.011    4.011    4.011
VCC power (mW)     21.41   9.11      12.34    21.41    21.41
VTEST current (mA) 0.593   0.000     0.593    0.593    0.000
DET (mV)           3.603   0.114     3.603    3.603    0.000
detector bias (mV) 776.8   19.5      776.8    776.8    0.000
gain to IOUT (dB)  13.31   -14.96    -8.95    13.31    13.31
gain to QOUT (dB)  13.10   -15.00    -9.75    13.10    13.10
================== ======= ========= ======== ======== =========

The readings at slow_cold (ss, 1.4 V, -20 C) are listed in the following table. The
Q stage currents equal the I ones to the digits shown.

================== ======= ========= ======== ======== =========
Quantity           receive IREF open IGC open SEL open VTEST off
================== ======= ========= ======== ======== =========
Stage 1 (mA)       2.983   2.997     0.000    2.983    2.983
Stage 2 (mA)       3.959   0.000     4.314    3.959    3.959
VCC power (mW)     19.75   8.41      12.24    19.75    19.75
VTEST current (mA) 0.378   0.000     0.395    0.378    0.000
DET (mV)           0.023   0.016     0.023    0.023    0.000
detector bias (mV) 750.8   84.7      760.1    750.8    0.000
gain to IOUT (dB)  15.00   -13.71    -8.15    15.00    15.00
gain to QOUT (dB)  14.77   -13.60    -9.30    14.77    14.77
================== ======= ========= ======== ======== =========

The readings at fast_cold (ff, 1.6 V, -20 C) are listed in the following table. The
Q stage currents equal the I ones to the digits shown.

================== ======= ========= ======== ======== =========
Quantity           receive IREF open IGC open SEL open VTEST off
================== ======= ========= ======== ======== =========
Stage 1 (mA)       3.055   3.077     0.000    3.055    3.055
Stage 2 (mA)       4.073   0.000     4.068    4.073    4.073
VCC power (mW)     23.14   9.85      13.34    23.14    23.14
VTEST current (mA) 0.417   0.000     0.417    0.417    0.000
DET (mV)           2.201   0.331     2.201    2.201    0.000
detector bias (mV) 657.8   37.1      657.6    657.8    0.000
gain to IOUT (dB)  16.95   -13.55    -7.35    16.95    16.95
gain to QOUT (dB)  16.76   -13.59    -8.18    16.76    16.76
================== ======= ========= ======== ======== =========

IREF open turns stage 2 off and takes the detector bias from 0.78 V to
below 0.09 V, so the gain falls to about -15 dB and the detectors are
off as well. IGC open turns stage 1 off and leaves the gain at -7
to -10 dB through the feedback network. A floating SEL and VTEST off
leave the amplifier path exactly as in receive mode.

At slow_cold an open IGC also raises the stage-2 current from 3.96 mA
to 4.31 mA (9 %). bias1 then sits at 7 mV, so the stage-1 helper sink
XQB1, whose base is the stage-2 reference base br2, saturates. The
likely path is its base current through XRR2, which lifts bias2 by
3.4 mV, as the detector-bias sink once did with VTEST off. That path
was not probed. The stage-2 collector resistor (93.5 ohm from its
replica) then drops 0.403 V, on the 0.4 V headroom line, with stage 1
off and 12.2 mW on the rail. No row covers
an open IGC.

5 Linearity through the model
-----------------------------

5.1 Core
~~~~~~~~

lin_core drives hyb_i of the extracted core from a 50-ohm source, with
hyb_q, IOUT and QOUT in 50 ohm. Two tones 50 MHz either side of the
carrier run first at -35 and -30 dBm each, and a single tone then steps
from -40 dBm to 0 dBm, each level held until the bias has settled. The
post reads the gain, phase and harmonics of IOUT over the last 40 ns of
each level, and IM3 at the carrier plus and minus 150 MHz. The core's
figures at tt are listed in the following table. Its input points refer
to the available power at hyb_i, and the compression point to the gain
at -40 dBm.

=== ========= =========== =========== =========== ========= ========= ========= ============== ==========
GHz Gain (dB) IP1dB (dBm) IIP3 at -35 IIP3 at -30 IM3 slope H2 at -40 H3 at -40 Pout max (dBm) drift (dB)
=== ========= =========== =========== =========== ========= ========= ========= ============== ==========
4   18.68     -17.8       -17.6       -16.9       2.63      -31.7     -60.1     2.59           0.073
6   17.35     -16.7       -16.7       -16.1       2.72      -33.5     -62.0     2.65           0.088
8   15.82     -15.2       -15.6       -15.2       2.79      -35.3     -65.5     2.61           0.092
=== ========= =========== =========== =========== ========= ========= ========= ============== ==========

IIP3 at -35 and at -30 is the input IP3 from the two-tone level of that
many dBm a tone. The drift is the largest change of gain between the two
halves of a reading window, and it peaks at -16 dBm, where the bias
moves most. Pout max is the largest output power of the staircase into
50 ohm.

The core compresses early because the 4 mA stage 2 drives 50 ohm in
parallel with its 86-ohm collector resistor, which limits the class-A
swing to about 0.26 V peak to peak. Above that the stage rectifies, its
current rises with drive, and the output saturates near 0.8 V peak to
peak (+2.6 dBm). The second harmonic is -33 dBc already at -40 dBm and
reaches -15 dBc near compression. IM3 rises with a slope of 2.6 to 2.8
rather than 3, and the input IP3 lies within 0.5 dB of the 1 dB
compression point instead of about 10 dB above it. The stage's even-order
distortion and the bias that follows the envelope both add to IM3.

5.2 Front end
~~~~~~~~~~~~~

The model combines the core's curve with the hybrid in its element
form: the production values of the sizer (alpha 0.88, ring 5.68 GHz,
high-pass 4.73 GHz, low-pass 4.80 GHz) with Q-12 inductors, the plate
and wire loads, and the corner's capacitor and resistor scale. The
hybrid is linear, so each input point of the front end is the core's
plus the hybrid's through loss to the channel with less loss. The core
run drives the I amplifier only, and the Q amplifier is taken to have
the same curve. The front end's points at tt are listed in the
following table (`python3 -m chuq.linearity model` on the three lin_core
runs).

=== ============== ================ ===============
GHz Hybrid loss    Input P1dB       Input IP3
    (dB)           (dBm at RFIN)    (dBm at RFIN)
=== ============== ================ ===============
4   4.56           -13.2            -13.0
6   4.13           -12.5            -12.5
8   4.33           -10.9            -11.3
=== ============== ================ ===============

The input IP3 is taken from the -35 dBm two-tone level of the core. At
6 GHz the test-mode drive of -20 dBm therefore lies 7.5 dB below the
model's input compression point, and the whole circuit's gain at that drive is
0.4 dB below its AC gain (section 5.3).

5.3 Check against the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lin_top drives the whole circuit at RFIN with a 6 GHz tone that holds
-20 dBm for 300 ns and then steps from -16 dBm to +6 dBm, 120 ns a
level, after a 6 GHz AC analysis that gives the small-signal gain. The
whole circuit's gain at each level is listed in the following table
against the model's gain at the same input power, in dB. The model has
no value at +6 dBm, which lies above the core's last level once the
hybrid's loss is taken off.

========== ========= ======= ======= ========= ======= =======
RFIN (dBm) I circuit I model I error Q circuit Q model Q error
========== ========= ======= ======= ========= ======= =======
-20        12.94     12.84   -0.10   12.73     12.87   +0.13
-16        12.56     12.55   -0.01   12.34     12.58   +0.24
-13        12.33     12.25   -0.08   12.07     12.28   +0.20
-10        11.73     11.34   -0.38   11.58     11.36   -0.22
-6         8.38      8.39    +0.01   8.38      8.40    +0.02
-3         5.61      5.55    -0.06   5.59      5.55    -0.04
0          2.62      2.64    +0.02   2.64      2.64    -0.01
+3         -0.43     -0.38   +0.05   -0.36     -0.38   -0.03
+6         -3.57                     -3.40
========== ========= ======= ======= ========= ======= =======

The model and the whole circuit agree within 0.38 dB at every level.
The largest difference is at -10 dBm, on the steep part of the curve,
where a small shift of the compression point moves the gain most. The
whole circuit's AC gain is 13.31 dB to IOUT and 13.10 dB to QOUT, and its
1 dB compression points against those gains are -12.9 dBm (I) and
-13.2 dBm (Q), interpolated between -16 and -10 dBm. The model gives
-12.5 dBm for both, 0.4 dB and 0.7 dB higher. Part of that comes from
the model's Q channel, which borrows the I amplifier's curve, and part
from the hybrid's element form, which sees 50 ohm where the core's
input reflects about 0.2.

6 Spectra
---------

6.1 Output spectrum at -20 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The long record is the last 150 ns (900 periods) of the -20 dBm level of
lin_top, read by FFT with 6.7 MHz bins up to 24 GHz. The harmonics at
IOUT and QOUT are listed in the following table in dBc, beside the
model's, which interpolates the core's harmonics at the input power
that -20 dBm at RFIN gives at hyb_i.

========= ========= ========= =========
Harmonic  IOUT      QOUT      Model
========= ========= ========= =========
12 GHz    -18.6     -18.4     -18.5
18 GHz    -31.1     -33.4     -32.4
24 GHz    -50.6     -54.9     -53.5
========= ========= ========= =========

No other bin farther than 50 MHz from a harmonic rises above -80.6 dBc.
The largest lies 53 MHz from the carrier and belongs to its skirt, which
reaches -63.3 dBc within 50 MHz because the bias still drifts (0.002 dB
between the halves of the level's last 40 ns). The second harmonic at -18.5 dBc is the
largest product at the test-mode level. It does not enter the image
rejection or the detector readings, which take the fundamental only, but
it reaches the correlator inputs.

6.2 Image rejection over the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The image rejection at each frequency is computed from S21 and S31 of
the sign-off sparam bench at maximum gain, with chuq.irr.irr_from_imbalance
on the amplitude and phase imbalance of each point. The values every
500 MHz are listed in the following table, in dB, with the lowest value
over the 81 points of each corner.

====== ================ ================ ================ ================
GHz    tt               slow_hot         slow_cold        fast_cold
====== ================ ================ ================ ================
4.0    40.4             43.1             38.2             31.6
4.5    44.9             44.6             42.4             46.0
5.0    48.4             45.2             38.2             50.5
5.5    36.6             36.2             32.8             37.0
6.0    33.7             34.7             31.8             33.0
6.5    34.7             37.2             35.1             32.4
7.0    40.6             37.9             46.5             34.9
7.5    39.3             32.9             34.1             45.3
8.0    33.2             31.9             33.2             39.3
lowest 33.2 at 8.00 GHz 31.8 at 7.85 GHz 31.7 at 5.90 GHz 31.6 at 4.00 GHz
====== ================ ================ ================ ================

The lowest value is 31.6 dB, at 4 GHz and fast_cold, against the 22.8 dB
that 1.0 dB and 5 degrees give together. The whole circuit in transient
at -20 dBm gives 32.7 dB at 6 GHz and tt (lin_top, section 6.1), 1.0 dB
below the AC value, because the two channels compress a little unequally.

7 Failures and open items
-------------------------

7.1 Failures met
~~~~~~~~~~~~~~~~

Two bench failures were met and mended, each with its own note under
doc/failures: the two-tone level of the first core run, which sat in
compression (records-two-tone-level), and the trapezoidal step that
stalled at slow_cold under the +10 dBm drive (records-overdrive-timestep).
The posts of the first tt runs of bad_overdrive, lin_core and lin_top
also stopped on their own checks, because linearize leaves the frequency
mark a few hertz off 6 GHz and wrdata prints the time axis to nine
digits. Both checks now allow for that rounding, and those posts were
rerun on the same run folders with SIGNOFF_DIR set.

7.2 Findings
~~~~~~~~~~~~

The records show no damage mechanism up to +10 dBm, but they show the
following, which no row judges.

- The front end's input 1 dB compression point at 6 GHz is -12.5 dBm in
  the model and -12.9 dBm (I) and -13.2 dBm (Q) in the whole circuit, so
  the -20 dBm test level is about 7 dB below it, and the output carries
  a second harmonic of -18.5 dBc there.
- At slow_cold the first 20 ns after a +10 dBm drive lose 13 dB on IOUT
  and 5.4 dB on QOUT, an imbalance of 7.7 dB and 7.2 degrees, and the
  front end takes 360 ns to return within 0.1 dB and 0.5 degrees.
- At slow_cold an open IGC pin raises the stage-2 current by 9 % (section 4).
- At tt with trapezoidal integration the gain stays 0.066 dB low for the
  whole microsecond after the drive, while at slow_cold with gear it
  returns to within 0.002 dB. Whether that residual is the method or the
  corner is open, because the tt run with gear did not finish.

7.3 Not run
~~~~~~~~~~~

bad_overdrive with gear was started at fast_cold and at tt and stopped
unfinished after 3488 s and 2724 s of CPU. Both were started again, one
core each, and signoff stopped both at the bench's 60-minute limit
(3594 s of CPU each), so the overdrive record holds tt with trapezoidal
integration and slow_cold with gear only. The limit in
benches/records.toml is now 120 minutes, and no run has been made with
it. The core
and whole-circuit linearity runs were made at tt only, and the
front-end points at 4 and 8 GHz rest on the model alone. No two-tone run
of the whole circuit was made, so the front end's IP3 is the model's.
The image rejection over the band was read at the four sign-off corners
without mismatch samples. No plot was made.
