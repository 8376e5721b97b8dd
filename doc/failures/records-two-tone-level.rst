Two-tone level of the core linearity run
========================================

The first lin_core run at tt and 6 GHz drove the two tones at -20 and
-14 dBm each at hyb_i. The core's 1 dB compression point for one tone
is -16.7 dBm, and two tones of -20 dBm each already peak at -14 dBm, so
both levels drove the core into compression. IM3 rose by only 7.2 dB
for the 6 dB step instead of 18 dB, and the input IP3 read -12.3 dBm at
one level and -8.5 dBm at the other. The single-tone staircase that
followed started at -30 dBm after only 200 ns, and its first level still
drifted by 0.14 dB over the reading window while the bias came down from
the two-tone drive.

The two tones now run at -35 and -30 dBm each, where IM3 rises with a
slope of 2.7, the staircase starts at -40 dBm and is held 300 ns, and it
steps by 3 dB around the compression point. The post now counts a
plateau of a few femtovolts, which linearize leaves where a source is
at zero, as no drive. The first run had read one as a third two-tone
level at -216 dBm.
