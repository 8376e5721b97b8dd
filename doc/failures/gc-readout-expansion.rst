Gain-control readout: the low-gain channel expands under 10 dB more RF
======================================================================

The gain-control check of the tester reads SEL 01 and 10 at IGC 100 uA
and 10 uA. At 10 uA and -20 dBm the corrected readings are only 3 to
19 uV, so the first procedure raised the RF by 10 dB for the low-gain
readings and subtracted 10 dB from the result.

`signoff sim signoff/chuq.toml gc_readout` on the extracted core showed
that this reads the range 5 to 6 dB short: 13.3 dB against 19.2 dB of
AC range at tt, and 15.8 dB against 20.6 dB at slow_hot. The first stage
runs at 0.3 mA at IGC 10 uA, and at -10 dBm its base swing rectifies
enough to raise its current and its gain.

The readings are now taken at -20 dBm at both settings. The range then
reads 18.0 dB against 19.2 dB at tt and 20.1 dB against 20.6 dB at
slow_hot, still a little short for the same reason but conservative,
and the screen needs only to resolve the 63 uV that the 8 dB limit
implies at slow_hot.
