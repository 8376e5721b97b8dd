Stage-1 mirror node peak after an IGC step at fast_cold
=======================================================

A 10 % step of IGC with a 1 ns edge lifted bias1 by 2.67 mV at
fast_cold, and bias1 first peaked 0.39 mV above its final value about
5 ns after the edge. This is an overshoot of 14.8 % against the 10 %
limit of bias_loop_overshoot. The same peak read 13.1 % at the crossing
cap_slow_hbt_fast, and at fast_hot_low bias1 swung back by 1.65 %
against the 1 % limit of bias_loop_ringing. The stage currents
themselves overshot by under 0.012 %, because the 2 kohm base feeds and
the 1 pF decoupling cap filter bias1.

Cause
-----

XCC1 and XCC2 were pure integrators on igc and iref. The helper loop
then relies on the pole of the follower and bias1 for its phase margin,
and any wiring on bias1 moves that pole toward the crossover. The loop
was opened at the follower gate on the extracted core at fast_cold,
IGC 100 uA, with the zero resistors shorted in a copy of the netlist.
The margin was 66.0 degrees at 152 MHz, and 1 pF more on bias1 took it
to 53.4 degrees at 134 MHz.

Earlier attempts
----------------

The first three attempts changed the reference bypass cap XCB1, which
sets how soon the reference sees the step but leaves the loop without a
zero. Each was drawn and run with bias_step on the extraction at
fast_cold, as listed in the following table.

================== ========== ==========
XCB1               Overshoot  Ringing
================== ========== ==========
18 um, 0.49 pF     14.8 %     0.00001 %
22 um, 0.73 pF     12.5 %     1.26 %
24 um, 0.86 pF     10.1 %     2.64 %
26 um, 1.01 pF     9.3 %      3.68 %
================== ========== ==========

A larger cap traded the peak for ringing past the 1 % row, so no size
met both rows. XCB1 stays at 18 um.

Fix
---

A 300 ohm rppd (XRZ1, XRZ2, 2 um by 2.04 um) is placed in series with
each 2 pF integrator cap, which puts a zero near 265 MHz. Each resistor
is drawn between the bottom plate of its cap and the vss track. The
zero moves no DC level. At fast_cold the broken-loop margin of the
stage-1 loop is now 94.1 degrees at 173 MHz (IGC 100 uA), and 78.0
degrees at 145 MHz with 1 pF more on bias1.

The results on the extracted core at the sign-off corners are given in
the following table. The margin is the least of both loops at IGC
100 uA and 10 uA, and it is set at every corner by the stage-1 loop at
IGC 10 uA.

========== ========== ========== ============
Corner     Overshoot  Ringing    Phase margin
========== ========== ========== ============
tt         0.044 %    0.0000 %   80.1 deg
slow_hot   0.013 %    0.0000 %   77.2 deg
slow_cold  0.020 %    0.0000 %   84.4 deg
fast_cold  4.68 %     0.0000 %   83.3 deg
========== ========== ========== ============

The overshoot that is left at fast_cold is on bias1, and the stage
currents overshoot by 0.002 %. The rows also hold at every crossing with VCC on
(Corner crossings, section 3.4).

The runs were made as follows::

    make layout
    signoff sim signoff/chuq.toml bias_step --corner CORNER --samples 0 -j 1 --out build/try/bias_step.CORNER
    signoff sim signoff/chuq.toml bias_loop --corner CORNER --samples 0 -j 1 --out build/try/bias_loop.CORNER
