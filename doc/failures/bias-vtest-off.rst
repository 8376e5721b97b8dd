Bias: stage-2 current rises with VTEST off
==========================================

In receive mode with VTEST at 0 V the stage-2 current of each amplifier
rose from 4.03 mA to 4.72 mA at tt (bias_op, crossing vtest_off) and to
4.65 mA at slow_cold, where the collector resistor then drops 0.435 V
against the 0.4 V headroom line. The gain rose by about 1 dB and the rail
power by 2.3 mW (23.5 mW at tt, still under 25 mW).

The detector-bias sink XQD shares the base node br2 of the stage-2
reference. With no VTEST its pmos diode load carries nothing, so XQD
saturates (collector at 7 mV) and its base current grows from 0.03 uA to
0.29 uA. That current flows through the 25 kohm reference base resistor
XRR2 and lifts bias2 by 6.5 mV.

A series base resistor of 100 kohm on XQD was tried and left +9 %. Feeding
the base of XQD from bias2 through its own resistor moves its base current
off XRR2, and the follower holds bias2 whatever XQD does. With a 0.5 um
by 710 um rppd (about 370 kohm, the drop of the reference base) for XQD
and XRR2 lengthened from 48.4 um to 51.1 um for the three base currents it
still carries, the stage-2 current is 4.012 mA with VTEST on and off, and
the detector gate bias stays at 0.777 V (tt). This change is not in
chuq_bias yet, because the core layout is drawn against the present
netlist.
