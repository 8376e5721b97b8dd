Ground net named gnd could not take a pin impedance
===================================================

The ground of chuq_core, its children, chuq_hybrid and chuq_top was a
port named gnd, and the layout's pin carried the same label, so the
extracted subcircuit's port was gnd as well. ngspice treats any node
named gnd as node 0, even where it is a subcircuit port. A bench that put
an inductance in series with the core's ground therefore changed nothing:
100 pH between the ground port and node 0 left the stability figures of
the ideal ground (mu 2.34 at tt on the schematic core), while the same
100 pH on a copy with the port renamed gave mu -1.07 at 8.9 GHz.

The ground is now the net vss in every cell, in the select logic's
netlist and on the layout's pin. Benches that need an ideal ground tie
vss to node 0 at the instance. The pin benches (stability_pins and
sparam_pins) put their impedance between vss and node 0 and print the AC
current through it, and their reductions refuse a run in which that
current is zero, so a ground shorted by its name cannot pass again.
