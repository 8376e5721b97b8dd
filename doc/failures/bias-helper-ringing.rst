Base-current helper loop oscillating at fast_cold
=================================================

At fast_cold the stage-2 mirror node swung between 0.80 V and 0.86 V in the
bias_op transient. The mean stage-2 current fell to 3.76 mA and moved with
IGC, which it must not. The helper loop (reference, follower and reference
base resistor) had two poles below its crossover, from the 4 pF decoupling
cap on the follower output and from the 60 to 80 kohm reference base
resistor against the reference input capacitance.

The decoupling cap is now 1 pF, the follower carries a 0.1 mA sink so its
output pole sits near 1 GHz, and 0.5 pF across each reference base resistor
removes the base pole. A 10 % step of IREF and IGC now settles with well
under 1 % overshoot at tt and fast_cold. The bias_op bench prints the ripple
of both mirror nodes over the last microsecond, so ringing shows as a figure.
