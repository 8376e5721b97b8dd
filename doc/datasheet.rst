CHUQ datasheet
==============

1 Description
-------------

CHUQ is a C-band quadrature receive front end on IHP SG13G2 for the
correlator channel of a passive microwave imaging chip. A lumped
rat-race hybrid with a compensating high-pass/low-pass phase network
splits RFIN into I and Q, two npn13G2 resistive-feedback amplifiers drive
the 50-ohm correlator inputs IOUT and QOUT, and three square-law
detectors with a mux bring I, Q and I+Q power to the DC pin DET, so a
wafer tester with only a CW source and a DC meter can screen gain
control and both imbalances.

The amplifiers, bias, detectors and mux form one drawn cell, chuq_core,
of 584 um by 360 um, with its VCC decoupling. The hybrid with its Q-12 lumped inductors sits
outside the drawn core, and the select logic is a routed block of kit
standard cells on the test rail. Every transistor figure in this sheet
is simulated from the capacitance extraction of chuq_core, with the
hybrid as its schematic and the select logic as its routed netlist with
extracted net loads.

2 Block diagram
---------------

::

                 chuq_hybrid (schematic, Q-12 inductors)
  RFIN ──► rat-race ring ──► ±45° phase network ──► hyb_i, hyb_q
               │ isolated port
               └── rppd 50 ohm ── VSS

                 chuq_core (drawn, simulated from its extraction)
  hyb_i ──► chuq_amp ──► IOUT ──┐
  hyb_q ──► chuq_amp ──► QOUT ──┤
                                └──► chuq_detnet ──► chuq_det x3 ──► chuq_mux ──► DET
  IREF, IGC ──► chuq_bias ──► stage-1, stage-2 and detector bias

  SEL[1:0] ──► chuq_ctrl (routed, kit cells on VTEST) ──► mux enables

3 Pins
------

The pins are listed in the following table.

=========== ============== ============================== ==========================================
Pin         Type           Range                          Function
=========== ============== ============================== ==========================================
RFIN        RF input       50 ohm                         signal input, -20 dBm CW in test mode
IOUT, QOUT  RF output      into 50 ohm, AC-coupled        I and Q outputs, QOUT lags IOUT by 90 deg
VCC         supply         1.4 to 1.6 V                   amplifier rail, TopMetal1 bar along the bottom edge
VTEST       supply         1.08 to 1.32 V                 detectors, mux and select logic
VSS         ground         section 3.1                    stage 1, bias, detectors, hybrid and every substrate tie (TopMetal2 bottom bar and a shape over each stage-1 array)
VSSRFI      ground         section 3.1                    I channel's stage-2 emitters and the stage-2 mirror reference (TopMetal2 bar on the top edge)
VSSRFQ      ground         section 3.1                    Q channel's stage-2 emitters (TopMetal2 bar, the mirror image of VSSRFI)
IREF        bias input     100 uA into the pin            stage-2 and detector bias reference
IGC         bias input     10 to 100 uA into the pin      gain control, 100 uA is maximum gain
SEL[1:0]    logic input    VTEST levels, 136 kohm down    00 none, 01 I, 10 Q, 11 I+Q
DET         analog output  into 10 Mohm and 10 pF         selected detector voltage
=========== ============== ============================== ==========================================

Each bias pin sits at a mirror base plus the VGS of its NMOS follower,
so the current source that drives it needs the compliance given in the
following table, which lies above VCC at slow_cold. The figures come
from the bias_pins bench on the extracted core with VCC on (`signoff sim
signoff/chuq.toml bias_pins` at each corner).

=========== ============ ============= ============ =============
Corner      IGC 10 uA    IGC 110 uA    IREF 10 uA   IREF 110 uA
=========== ============ ============= ============ =============
tt          1.153 V      1.377 V       1.154 V      1.382 V
slow_hot    1.110 V      1.372 V       1.113 V      1.384 V
slow_cold   1.318 V      1.523 V       1.319 V      1.529 V
fast_cold   1.181 V      1.378 V       1.181 V      1.380 V
=========== ============ ============= ============ =============

A diode from each bias pin to VCC (the base-collector junction of an
npn13G2) carries under 1 pA in operation. With VCC at zero and 110 uA
forced into both pins it holds them at 0.843 V or less (slow_cold), so
IREF and IGC may be driven before VCC is up.

3.1 Supply and ground connection
--------------------------------

The core has three grounds, which are joined nowhere inside it and must
meet on the chip's ground plane. VSS carries stage 1, the bias, the
detectors, the mux, the logic, the hybrid and the VCC bank, and every
substrate tie and device body sits on it. VSSRFI and VSSRFQ each carry
one channel's stage-2 emitter current, so the load current of a channel
returns to its emitters without crossing the pin that stage 1 and the
input use. The stage-2 mirror reference senses the I return, so the
stage-2 currents do not follow IGC (4.333 mA out of VSSRFI at IGC 100
and 10 uA at tt, with 0.31 mA of bias), and only the difference between
the two returns moves the Q channel's current (0.06 mV with 0.2 ohm on
each pin, 0.08 mV with one return 15 mohm over the other).

Both channels share the VCC pin, and I and Q are 90 degrees apart, so a
shared pin impedance moves the imbalance. VCC is decoupled inside the
core by six low-loss cap_cmim units of 8.1 pF and two damped units of
8.1 pF, each behind 28 ohm of rppd.

The run of each ground inside the core is estimated as a flat strap
(partial self-inductance from its drawn length and width) and is put in
series with its pin in both pin benches: 5.8 pH for VSS (the two
stage-1 planes to the VSS shapes over them, in parallel) and 57.5 pH for
each stage-2 return (its TopMetal1 run of 137 um to the top edge). The
limits of the connection are given in the following table. They come
from `make pin-sweep`, which steps one quantity at a time with the rest
at the nominal impedances of the pin benches (10 pH and 0.05 ohm on
each ground pin and in the shared leg, 1 nH and 0.5 ohm at VCC), each
ground step with 0.005 ohm a picohenry. The front-end rows run at tt and
slow_cold and the stability case that the step moves at tt, slow_cold
and fast_cold.

====================================================== ================== =================================================
Connection                                             Largest that holds Binding row where it misses
====================================================== ================== =================================================
Each ground pin's own inductance, outside the core     10 pH, 0.05 ohm    amplitude imbalance at 20 pH, slow_cold, 1.07 dB
One stage-2 return over the other                      5 pH, 0.025 ohm    phase imbalance at 10 pH, slow_cold, 5.29 deg
Leg shared by the three grounds                        20 pH, 0.1 ohm     amplitude imbalance at 30 pH, slow_cold, 1.02 dB
VCC pin inductance, with 0.5 ohm                       30 nH (last step)  none up to 30 nH, the largest step run
====================================================== ================== =================================================

The stability row of the project holds 50 pH and 0.2 ohm on each
ground pin at every corner but not 50 pH in the shared leg (least mu
0.674 at fast_cold and 0.950 at slow_cold), so the shared leg must stay
at 20 pH or less, where it also bounds the imbalance. The VCC steps
were judged with the 50 pH case of stability_pins, because the shared
case misses at the nominal VCC pin already. An integrator who
ties the three grounds together on the chip makes that leg the whole
ground connection, and the first drawn core with one ground pin held mu
1 at every corner up to 20 pH in it.

3.2 Supply currents and the drawn grid
--------------------------------------

The DC current of each pin is given in the following table. The
receive-mode figures come from the power bench and the pin benches at
tt (IREF and IGC 100 uA), and the figures at 110 uA from the operating
point that the power_grid bench takes from a 3 us power-up transient of
the extracted core at tt.

=========== ===================== ======================= =========================================
Pin         IREF, IGC 100 uA      IREF, IGC 110 uA        Path inside the core
=========== ===================== ======================= =========================================
VCC         14.3 mA (21.4 mW)     15.7 mA                 rail, via farms on the four collector loads
VSS         6.7 mA                7.3 mA                  stage-1 planes, return straps, bars
VSSRFI      4.3 mA                4.8 mA                  I stage-2 plane and run, with 0.35 mA of bias
VSSRFQ      4.0 mA                4.4 mA                  Q stage-2 plane and run
VTEST       not run               0.65 mA                 detector followers and bias replica
IREF, IGC   100 uA each           110 uA each             mirror references
=========== ===================== ======================= =========================================

VCC enters along the bottom edge as the whole TopMetal1 bar below the
TopMetal2 ground bar. VSS is that ground bar together with a TopMetal2
shape over each stage-1 array, and the integrator must tie every VSS
shape and each bar along its length. The grid was drawn to the ratings
and drops in the following table, which the power_grid bench
(signoff/chuq.toml) checks on the drawn shapes with each ground pin held
at 0 V and with the larger of the kit's LEF and typical ITF resistance
of every layer and cut, raised by 20 % for 85 C (0.162 ohm/sq Metal1,
0.124 Metal2 to Metal5, 0.025 TopMetal1, 0.017 TopMetal2; 24 ohm a cut
Via1 to Via4, 4.8 TopVia1, 2.6 TopVia2).

===================================================== ============================== ===========
Bound                                                 Limit                          Drawn
===================================================== ============================== ===========
Current density of a wire or cut over 0.1 mA          0.8 of the LEF rating          0.786
Mirror reference to its farthest output unit          1 mV                           0.41 mV
Same, plus the largest offset between the returns     1 mV                           0.50 mV
VCC pin to a collector resistor                       5 mV                           3.85 mV
===================================================== ============================== ===========

The LEF ratings are 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5,
15 and 16 mA/um for TopMetal1 and TopMetal2, and 0.4, 1.4 and 10 mA a
cut for Via1 to Via4, TopVia1 and TopVia2. Each stage-1 array returns
through a TopMetal1 plane to the VSS shape above it and a strap to the
bottom bar, and each stage-2 plane through a TopMetal1 run with
TopMetal2 over it to its own bar. XQR1 senses the stage-1 planes through
a line that carries only its own current. XQR2, the sinks XQB1 and XQB2
and the detector-bias sink's degeneration sense the middle of the I
stage-2 plane through a TopMetal2 line, so the Q channel's current moves
only with the difference between the two returns. The stage-2 mirror
drop is the loop from the reference's emitter to its pin and from the Q
return's pin to its farthest unit, and the offsets between the returns
are those of the pin benches' resistances (0.2 and 0.05 ohm on each
return, and 0.065 against 0.05 ohm both ways). A sense line landing on
one TopVia2 cut instead of its array reads 1.30 mV (planted fault
starved_reference_landing), and a stage-2 supply strap drawn 1 um wide
reads 11.2 mV to the loads (narrowed_supply_strap). The bench fails on
any piece of grid metal that reaches no pin.

4 Modes
-------

Three modes are defined in the following table. The detectors stay
biased whenever VTEST and IREF are present, so the load on IOUT and QOUT
is the same in receive and test mode.

============== ======== =============== ============ =========================
Mode           IREF     IGC             SEL          Purpose
============== ======== =============== ============ =========================
Receive        100 uA   10 to 100 uA    00           normal operation
Test           100 uA   100 uA, 10 uA   01, 10, 11   detector readout
Amplifiers off 0        0               00           hybrid only, input matched
============== ======== =============== ============ =========================

The select decoder is listed in the following table. Each enable has its
complement, which drives the p device of its transmission gate.

======== ====== ====== ====== ===================
SEL[1:0] en_i   en_q   en_s   DET carries
======== ====== ====== ====== ===================
00       0      0      0      nothing (receive)
01       1      0      0      I detector
10       0      1      0      Q detector
11       0      0      1      I+Q sum detector
======== ====== ====== ====== ===================

5 Absolute maximum ratings
--------------------------

The ratings in the following table rest on the runs of `make
bad-inputs` (doc/bad_inputs.rst) on the extracted core. The HBT limits
are the safe-operating-area values of the kit's npn13G2 model card
(VCE 1.6 V, VBC 5.1 V, VBE 1.6 V in either direction). No stress above
these ratings was simulated.

====================================== ============== ==========================================================
Rating                                 Value          Basis
====================================== ============== ==========================================================
RF input power at RFIN, CW             +10 dBm        bad_overdrive at tt and slow_cold: largest HBT VCE 1.425 V
VCC                                    1.6 V          the specification's rail, which sets the largest VCE
VTEST                                  1.32 V         sg13_lv core supply with 10 % tolerance
IREF, IGC                              110 uA         the largest simulated (bias_step, bias_pins), higher was not run
IREF, IGC with VCC at zero             110 uA         bias_pins: the pin clamps hold the pins at 0.843 V or less
====================================== ============== ==========================================================

The kit's process specification could not be read on this machine, so
its BVceo and BVcbo were not compared with these runs. Under +10 dBm
every gate-to-channel voltage stays below 0.82 V and ngspice printed no
safe-operating-area warning.

6 Performance
-------------

The table gives the worst figure over the corners tt, slow_hot,
slow_cold and fast_cold, and over 30 fixed-seed mismatch samples where
the row has them, from `signoff run signoff/chuq.toml` and `signoff run
signoff/chuq_core.toml`. The source column says whether a figure comes
from the extracted core (with the hybrid as its schematic and the logic
as its routed netlist), from the Python model, from ideal elements or
from the logic flow.

=================================================== ============ ============ ============== ====================== ==========
Parameter                                           Limit        Worst        Where          Run                    Source
=================================================== ============ ============ ============== ====================== ==========
Gain, 4 to 8 GHz, maximum gain                      >= 5 dB      6.88 dB      slow_hot       sparam                 extracted
Amplitude imbalance, with mismatch                  <= 1.0 dB    0.61 dB      fast_cold s26  sparam, 30 samples     extracted
Phase imbalance, with mismatch                      <= 5 deg     4.03 deg     fast_cold s23  sparam, 30 samples     extracted
Input return loss, amplifiers on                    >= 10 dB     16.3 dB      slow_hot       sparam                 extracted
Input return loss, amplifiers off                   >= 10 dB     15.9 dB      slow_cold      sparam_off             extracted
Input return loss, minimum gain (IGC 10 uA)         >= 10 dB     16.2 dB      slow_cold      sparam_min             extracted
Gain control range at 6 GHz                         >= 8 dB      17.8 dB      slow_cold      gain_control           extracted
Detector amplitude error, 6 GHz, -20 dBm            <= 0.5 dB    0.083 dB     slow_cold      testmode               extracted
Detector phase error, 6 GHz, -20 dBm                <= 5 deg     0.21 deg     slow_cold      testmode               extracted
Readout amplitude error with noise, 95 % (project)  <= 0.5 dB    0.088 dB     slow_cold      testmode, .noise       extracted
Readout phase error with noise, 95 % (project)      <= 5 deg     0.38 deg     slow_hot       testmode, .noise       extracted
Nominal die passed, 6 GHz (project)                 >= 99 %      100 %        every corner   testmode, .noise       extracted
Nominal die passed over the band (project)          >= 99 %      100 %        every corner   det, .noise            extracted
Mean share of samples passed, band (project)        >= 0.51      0.70         fast_cold      det, 30 samples        extracted
Amplifier-rail power, tt                            <= 25 mW     21.4 mW      tt             power                  extracted
Noise figure at 6 GHz, tt (stretch, from .noise)    <= 9 dB      8.88 dB      tt             noise                  extracted
Reverse isolation (stretch)                         >= 30 dB     42.2 dB      slow_hot       sparam                 extracted
Image rejection, 6 GHz, -20 dBm, transient          >= 22.8 dB   30.3 dB      fast_cold      function               extracted
Stability, least mu, 10 MHz to 100 GHz              >= 1         1.0007       fast_cold      stability              extracted
Amplitude imbalance with pin impedances (project)   <= 1.0 dB    0.85 dB      slow_cold      sparam_pins            extracted
Phase imbalance with pin impedances (project)       <= 5 deg     3.90 deg     slow_cold      sparam_pins            extracted
Stability with pin impedances (project, unmet)      >= 1         0.674        fast_cold      stability_pins         extracted
Helper-loop phase margin (project)                  >= 60 deg    77.1 deg     slow_hot       bias_loop              extracted
Bias pin voltage, VCC at zero, 110 uA (project)     <= 1.32 V    0.843 V      slow_cold      bias_pins              extracted
Model phase agreement with the circuit              <= 1.5 deg   0.069 deg    slow_hot       model                  model and extracted
Select logic bench and reset test failures          0            0                           logic                  RTL and routed netlist
Select logic slack, slow and fast, 5 % derate       >= 0 ns      3.42 ns      slow setup     flow                   routed
Select logic routing violations                     0            0                           flow                   routed
Sizer element values at 5.6 GHz                     <= 3 %       2.07 %                      sizer                  ideal elements
Grid current density over the rating (project)      <= 0.8       0.786        tt             power_grid             drawn, extracted currents
Grid mirror drop (project)                          <= 1 mV      0.41 mV      tt             power_grid             drawn, extracted currents
Grid mirror error with return offsets (project)     <= 1 mV      0.50 mV      tt             power_grid             drawn, extracted currents
Grid VCC drop (project)                             <= 5 mV      3.85 mV      tt             power_grid             drawn, extracted currents
=================================================== ============ ============ ============== ====================== ==========

The least mu lies at 10 MHz, where the output coupling cap blocks and
the output sees only the detector network. Where the amplifier has gain
mu is at least 1.002, and from 4 to 8 GHz at least 2.0.

The model's own figures at each corner are listed in the following
table (bench model, no mismatch). The noise figure comes from the core's
.noise cascaded with the hybrid's available gain, and reads from 0.37 dB
under the whole circuit's (slow_hot) to 0.03 dB over it (fast_cold),
because the core is characterised from a 50-ohm source. Only the tt
figure is a row of the specification.

=============================== ====== ======== ========= =========
Model figure                    tt     slow_hot slow_cold fast_cold
=============================== ====== ======== ========= =========
Amplitude imbalance (dB)        0.288  0.439    0.295     0.433
Phase imbalance (deg)           2.004  1.477    2.719     2.592
Image rejection at 6 GHz (dB)   33.65  34.67    31.70     32.97
Noise figure at 6 GHz (dB)      8.72   10.06    8.09      7.69
Circuit noise figure (dB)       8.92   10.43    8.13      7.66
Phase agreement (deg)           0.062  0.070    0.064     0.064
=============================== ====== ======== ========= =========

The pin rows put 1 nH and 0.5 ohm in series with VCC and an impedance
in each of the three ground pins, in series with the estimated
inductance of its run inside the core, to a common node that joins the
ground of the source and loads through a shared leg. stability_pins
takes the worse of 50 pH and 0.2 ohm on each pin with 10 pH and
0.05 ohm shared, and 10 pH and 0.05 ohm on each pin with 50 pH and
0.2 ohm shared. sparam_pins has 10 pH and 0.05 ohm on each pin and in
the leg, and takes the worst of equal returns and either return at
13 pH and 0.065 ohm.

Two rows of the project's own stay unmet after three recorded attempts
each. Each amplifier input reflects at most 0.241 with the amplifiers on
(slow_hot) against its 0.18 budget line, set by the extracted load on
the first base, while the input return loss at RFIN holds at 16.2 dB.
With 50 pH in the leg that its three grounds share the amplifier is
potentially unstable at slow_cold and fast_cold (least mu 0.674 at
fast_cold), because the load current returns to the stage-2 emitters
through that leg, which the input also uses, and the gain spreads from
12.0 dB at slow_hot to 19.6 dB at fast_cold at fixed mirror currents.
It holds mu 1 at every corner with 50 pH on each pin, and with 20 pH or
less in the shared leg (section 3.1).

7 Typical curves
----------------

The curves below are PNG files generated by chuq/plots.py and committed.
Each names its run and its netlist in its title.

Gain and both imbalances at every corner, nominal, from `make corners`
(bench sparam, extracted core):

.. image:: figures/sparams_corners.png

Gain of the weaker output against frequency at six IGC settings, tt,
from `make gain-control` (bench gain_sweep, extracted core):

.. image:: figures/gain_control_tt.png

DET through the test sequence with the RF off and on, and the corrected
reading, tt, from `make readout` (bench testmode, extracted core):

.. image:: figures/readout_tt.png

8 Model and Monte Carlo
-----------------------

The model (chuq/model.py, doc/model.rst) cascades the hybrid in its
element form (sized values, Q-12 inductors, the corner's capacitor and
resistor scales, plate and wire loads) with the extracted core's
four-port simulated at the corner. `make model-mc` draws 10,000 channels
at a corner with a fixed seed: the hybrid caps and termination with the
kit's mismatch for their sizes, the inductors with 1 % each (an
assumption, since the kit has no inductor model), and the core's I and
Q gain and phase as pairs with the covariance of its 30 transistor
samples. The results are listed in the following table, with the worst
point taken at the 0.13 % tail. They were made on this revision.

================================== ======== ========= ========== ==========
Figure                             tt       slow_hot  slow_cold  fast_cold
================================== ======== ========= ========== ==========
Amplitude imbalance, mean (dB)     0.317    0.446     0.317      0.449
Amplitude imbalance, sigma (dB)    0.090    0.100     0.088      0.153
Amplitude imbalance, worst (dB)    0.641    0.773     0.635      0.952
Phase imbalance, mean (deg)        2.52     2.19      3.37       2.80
Phase imbalance, sigma (deg)       0.54     0.56      0.59       0.62
Phase imbalance, worst (deg)       4.56     4.45      5.72       4.91
Image rejection, worst (dB)        26.49    26.40     25.60      25.18
Yield at 22.8 dB image rejection   100 %    100 %     100 %      100 %
Yield within 1.0 dB                100 %    100 %     100 %      99.96 %
Yield within 5 deg                 99.98 %  99.99 %   98.52 %    99.91 %
================================== ======== ========= ========== ==========

The assumed inductor spread sets most of the phase tail. With it at zero
every draw at every corner was within 5 degrees on an earlier revision,
which was not run again. At each of the 30 seeds the model agrees with
the sparam run of that seed within 0.032 dB and 0.23 degrees.

With the amplifiers off, a reflection of 0.5 on each input at opposite
phases would bring RFIN to 5.94 dB of return loss. The input return loss
holds because the two inputs are mirror images, and a project row holds
their off-state reflections within 41 degrees of each other (0 degrees
without mismatch, at most 1.64 degrees over 30 samples at slow_cold).

9 Linearity
-----------

The linearity comes from the model, with the core's large-signal
response from a power sweep of the extracted core and the hybrid's loss
from its element form (`make model-linearity`, doc/bad_inputs.rst). The
points at tt are listed in the following table.

=== ================ ================
GHz Input P1dB       Input IP3
    (dBm at RFIN)    (dBm at RFIN)
=== ================ ================
4   -13.2            -13.0
6   -12.5            -12.5
8   -10.9            -11.3
=== ================ ================

The test-mode drive of -20 dBm lies 7.5 dB under the 6 GHz compression
point. The whole circuit, driven in transient at tt, compresses by 1 dB
at -12.9 dBm (I) and -13.2 dBm (Q), and agrees with the model within
0.38 dB of gain at every level from -20 to +3 dBm. The outputs saturate
near 0.8 V peak to peak (+2.6 dBm). At -20 dBm each output carries its
second harmonic at -18.5 dBc and its third at -31 to -33 dBc, and no
other product within 24 GHz rises above -80 dBc. The image rejection
read from the S-parameters over the band is at least 31.6 dB at every
corner (4 GHz, fast_cold).

10 Behaviour under bad inputs
-----------------------------

The figures below come from `make bad-inputs` on the extracted core
(doc/bad_inputs.rst), at tt and slow_cold for the overdrive and at tt,
slow_cold and fast_cold for the pins. The overdrive at fast_cold was not
run to its end, so no recovery figure is given there.

RF overdrive compresses the outputs to about 0.8 V peak to peak from
0 dBm up, and +5 dBm and +10 dBm add only compression, with Q following
I within 0.03 V. When a +10 dBm tone held for 300 ns is removed, the
amplifier bias, raised by rectification under drive, falls back with
the 55 ns time constant of the stage-2 bias. Gain and both imbalances
are back within 0.1 dB and 0.5 degrees of the undriven probe reading
320 ns after the release at tt and 360 ns after it at slow_cold, where
the first 20 ns read 13 dB low on I and 7.7 dB of imbalance. A tester or
a receiver should therefore wait 1 us after any overdrive.

The pin faults are listed in the following table, at tt.

================== ======= ========= ======== ======== =========
Quantity           receive IREF open IGC open SEL open VTEST off
================== ======= ========= ======== ======== =========
Stage 1 (mA)       3.018   3.032     0.000    3.018    3.018
Stage 2 (mA)       4.011   0.000     4.011    4.011    4.011
VCC power (mW)     21.41   9.11      12.34    21.41    21.41
VTEST current (mA) 0.593   0.000     0.593    0.593    0.000
DET (mV)           3.603   0.114     3.603    3.603    0.000
Gain to IOUT (dB)  13.31   -14.96    -8.95    13.31    13.31
Gain to QOUT (dB)  13.10   -15.00    -9.75    13.10    13.10
================== ======= ========= ======== ======== =========

An open IREF turns stage 2 and the detector bias off, so the gain falls
to about -15 dB and DET reads nothing at any SEL code. An open IGC turns
stage 1 off and leaves -7 to -10 dB of gain through the feedback
network. At slow_cold it also lifts the stage-2 current by 9 % (4.31 mA),
close to the headroom line, which no row covers. A floating SEL is held
at receive mode by the on-chip pull-downs, and VTEST off leaves the
amplifier path as in receive mode, with DET at 0 V.

11 Select logic
---------------

chuq_ctrl is synthesised and routed by the stock OpenROAD flow on the
ihp-sg13g2 platform (flow/), at the slow and fast corners with a 5 %
derate, against a 10 ns virtual clock with 3 ns of input and output
delay. The routed block holds 14 cells, the six decode gates and eight
port buffers, in a 60 um core. Its worst slack is 3.42 ns (slow corner,
setup), and it routes with no violation and no unrouted net. The
transistor runs simulate its routed netlist with the extracted load of
every net. A self-checking Icarus bench drives every SEL code and every
transition, and a reset test watches for any unknown output from time
zero. Both pass on the RTL and on the routed netlist (420 checks).

12 Layout
---------

chuq_core is drawn by layout/chuq_core.py from the kit's PCells (cmim,
rppd, rhigh, nmos, pmos, ptap1, ntap1) and the kit's fixed npn13G2 cell.
The I and Q halves are exact mirror images, each with its 30 and 40 unit
HBTs in one array. The bias sits at the bottom centre with equal-length
bias runs to both halves, and the three detectors with their nodes and
gates at the top centre, drawn as one identical cell placed I, S, Q with
Q mirrored. Each detector node is shielded by grounded Metal2 and Metal3.
VCC runs on TopMetal1 rails with TopMetal2 over them, and VSS on
TopMetal2 bars. Every unit emitter and every mirror reference has the
same via stack to a TopMetal1 ground plane over its array, and the
references sense their planes through lines of their own (section 3.2).
The collector lines widen in steps toward a Metal2 strap sized for its
current, and each collector load is fed through a via farm of a few
hundred cuts a level. The VCC decoupling bank
stands in one column of four cap_cmim units outside each VCC rail, the
lowest of each column being the damped one, with its own TopMetal2 VSS
rail joined to both bars. The integrator zeros of the bias loops lie
under their caps, and the pin clamps outside the two reference
resistors.

The drawn core has zero DRC errors in the kit's deck and matches its
schematic in LVS (`signoff run signoff/chuq_core.toml`). The extracted
detector nodes agree within 0.0002 fF, with no coupling extracted from the
opposite output. The own measurement of LU.b and of the wide-metal
spacing (bench layout_rules) finds no violation.

.. image:: figures/chuq_core_layout.png

13 Test
-------

The wafer screen is given in doc/tester_procedure.rst: the waits, the
reading order, the computation, the band steps and their correction,
the gain-control check and the pass limits. DET carries 5.7 to 7.8
uV/rtHz of flicker noise at 1 Hz over the corners, mostly from the
detector followers, so each corrected reading averages 48 alternating
RF-off and RF-on readings of 20 ms, one every 25 ms, with the RF
switched between readings. The CW frequency is stepped from 4 to 8 GHz
by 0.5 GHz, and each step's imbalance is corrected for the amplifiers'
second harmonic, which the sum detector reads as well. The pass limits
(+-0.80 dB, +-3.25 degrees) are the specification's less the residual
of that correction and 95 % bounds of the detector group's mismatch and
of the noise. Over the band the screen passes the nominal die at every
step in every one of 20,000 noise draws at each of the four sign-off
corners, and it passes a mean share of 0.70 (fast_cold) to 0.93
(slow_hot) of the 30 fixed-seed mismatch samples, every one of which meets the specification (bench det, rows
screen_band_pass and screen_sample_pass). It thus fails about 3 in 10
dice that meet the specification at slow_cold and fast_cold, and at the
procedure's own supplies on slow_cold's process, at fast_hot and the
other tester corners 2 in 10 or fewer (`make screen-crossings`, outside
CI). The phase limit is tighter than the specification's 5 degrees by
the detector mismatch and noise guard band and the residual of the
correction, and a die just outside the specification can pass where its
readout error exceeds that guard band in its favour.
The screen cannot see the sign of the quadrature.

14 Open items
-------------

signoff/pending lists what is not met. At this revision it holds the
two project rows of section 6 that stay unmet after their recorded
attempts, the misses of the corner crossings run outside CI
(doc/crossings.rst), and the CPU time of CI, 121 CPU-minutes against
its budget of 100. The HBT arrays have no dummy units and no common
centroid, and the core has no guard rings. The hybrid's capacitors and
termination are not drawn yet, so the hybrid is simulated as its
schematic. Every row of the specification is met on the
extraction at the four sign-off corners.
