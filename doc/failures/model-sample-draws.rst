Model: core and circuit drew different mismatch at one seed
===========================================================

The first model bench simulated the core's four-port and the whole
circuit in two ngspice decks. Without mismatch the model agreed with
the circuit to 0.06 degrees at tt, but at seed 1 it read 0.63 degrees
apart. The whole-circuit deck reproduced the sparam bench's sample 1
exactly, so the core deck was the one that differed.

ngspice draws each mismatch value as it expands the instances, in the
order of the netlist. The core deck held the core and the logic without
the hybrid, whose caps and termination draw first in chuq_top, so the
same seed gave every HBT of the core another draw than in the whole
circuit. The per-seed comparison with the sparam bench was then
between two different circuits.

The two decks were merged into one. chuq_top is placed once, in the
order of the sparam bench, with a link between each hybrid output and
its core input. The links are 1 uohm for the whole circuit and 1 Tohm
for the core's four-port, and plain resistors draw nothing. At seed 1
the model now agrees with the circuit to 0.04 degrees, the circuit
figures equal the sparam bench's to every printed digit, and the
largest difference over 30 seeds is 0.18 to 0.27 degrees, which the
hybrid's own mismatch accounts for.
