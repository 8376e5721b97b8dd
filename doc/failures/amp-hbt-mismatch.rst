Amplifier imbalance over mismatch samples
=========================================

The first amplifier built each stage from three or four npn13G2 devices
of Nx=10. Over 30 fixed-seed samples the front end reached 2.14 dB of
amplitude imbalance (fast_cold) and 7.1 degrees of phase imbalance
(slow_cold), against the specification's 1.0 dB and 5 degrees. Runs
with one model section at a time in its mismatch form showed that the
HBTs carried most of it, the resistors some, and the capacitors and MOS
devices none.

The kit's mismatch model scales the area of every npn13G2 instance by a
draw of 10 % sigma whatever its Nx, so a stage of three large devices
keeps most of that spread. Each stage is now built of separate Nx=1
units (30 in stage 1, 40 in stage 2) at the same current density. The
worst samples then fell to 0.86 dB and 3.8 degrees.

The shared Nx=1 mirror reference still moves the gain of both channels
together by about 0.7 dB sigma. This does not enter the imbalance, and
the gain row is judged at the corners without samples.
