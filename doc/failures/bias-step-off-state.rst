Amplifiers-off stage current read from a transient
==================================================

The first bias_step bench stepped IREF and IGC to zero at 5 us and read
the stage currents 1 us later. They read 13 to 18 uA at tt and were
still falling by 4 uA across the reading window. With both currents at
zero nothing drives the mirror nodes, so bias1 and bias2 sink slowly
through the off devices and the stages turn off over many microseconds.

The off state is now the operating point of the deck with the DC values
of the sources (IREF and IGC at zero, the rails up), which reads about
3 nA a stage at tt.
