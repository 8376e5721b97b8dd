Time step of the overdrive run at slow_cold
===========================================

The bad_overdrive run stopped at slow_cold with "timestep too small" at
674 ns, 73 ns into the +10 dBm hold, on one stage-2 unit of the I
amplifier (xdut.xcore.x87). The deck used the default trapezoidal
integration, which had carried the same drive through at tt. With
method=gear and reltol=1e-4, as the kit notes advise for SG13G2 runs
that stall, the slow_cold run went through to its end at 1.9 us. It took
3004 s of CPU against 424 s for the trapezoidal run up to the stall, so
the record is kept out of CI. Every corner of the record now runs with
these options. The first tt run, made with trapezoidal integration, is
kept beside them as a check of the method.
