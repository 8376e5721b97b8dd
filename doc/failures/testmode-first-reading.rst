First RF-on reading of testmode taken while the amplifiers settled
==================================================================

The testmode bench applied the RF with SEL 01 and read DET from 80 to
100 ns. At slow_cold DET was still rising there, and P_I read about
3 % low. A run with the RF applied at 20 ns and the inner nodes saved
showed where the time goes. At -20 dBm the amplifier stages rectify,
the stage-2 collector of each channel falls by 140 mV (about 1.6 mA more
current), and the IOUT amplitude grows from 150 mV to 180 mV with a
time constant of about 55 ns, together with the stage-2 base and both
collector levels. The detector gate bias hold dips by 0.36 mV and
recovers with about 25 ns, which is the smaller part. The bias1 and
bias2 mirror nodes move by less than 0.1 mV.

The RF is now applied under SEL 00 and left on before SEL 01 is read.
The wait was first 550 ns, ten of the longer time constants. Runs with
the stage-2 current saved later put the slower part at 57 ns (tt),
74 ns (slow_cold) and 80 ns (fast_cold), and the wait is now 300 ns. A
200 ns wait moved the fast_cold phase error by 0.16 degrees and showed a
DET drift of 2.6 uV, so it was not kept. The bench prints the DET
drift over the last 20 ns of each RF-on window beside the readings.
