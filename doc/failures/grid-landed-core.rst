Supply grid of the first drawn core
===================================

The extraction holds capacitance only, so no simulated row saw what the
core's wires do to the DC currents. The first drawn core returned each
row of ten stage units along a 1 um Metal2 emitter bus to a 3 um Metal3
spine, tied the mirror references to that spine near the bottom bar, and
fed both collector loads through single-cut via stacks and 0.3 um to
1 um wires.

The grid measurement (bench power_grid) was run once on that layout,
the GDS of the revision before the grid was redrawn, with its
extraction and its idle currents at IREF and IGC 110 uA. That GDS has no
terminal map, so layout/grid_stand_in_map.py paired its devices with the
schematic through the nets they land on, and chuq.powergrid.measure
solved the vss, VCC, collector, IREF, IGC and QD emitter nets. vtest was
not mapped in that run. The figures are given in the table below, with
the kit's worst-case resistance set (the larger of LEF and typical ITF,
raised by 20 % for 85 C) and with the typical ITF set.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst-case set
     - Typical set
     - Set by
   * - Current density over the LEF rating
     - 14.7
     - 14.7
     - 0.3 um Metal1 from the stage-2 collector strap to its load, 4.4 mA
   * - Stage-1 collector wire
     - 11.1
     - 11.1
     - 0.3 um Metal1 to the stage-1 load, 3.3 mA
   * - VCC vias
     - 11.0
     - 11.0
     - one cut a level to the stage-2 load, 4.4 mA
   * - Stage-1 mirror drop
     - 21.0 mV
     - 13.8 mV
     - an I-channel unit against XQR1
   * - Stage-2 mirror drop
     - 22.1 mV
     - 14.7 mV
     - an I-channel unit against XQR2
   * - VCC drop to a collector resistor
     - 428 mV
     - 188 mV
     - the single-cut stack and 1 um Metal4 strap of the stage-2 load

The typical-set mirror drops agree with the hand estimate of the design
review (12.7 to 14.6 mV), and the density figures with its reading of
the collector wires (about ten times the rating). A mirror output copies
its reference only at equal emitter potential, about 4 % a millivolt, so
every stage ran at about 0.6 of its mirror target on the drawn wires,
while every row on the extraction saw the full current.

The core is now drawn as follows. Every unit and every mirror reference
has the same via stack from its emitter pad to a TopMetal1 plane over its
array, and each reference senses its own stage plane through a sense line
that carries only the reference current (TopMetal1 for XQR1, TopMetal2
for XQR2 with its sinks XQB1 and XQB2). Stage 1 returns to the bottom bar
and stage 2 to the top bar, each by its own strap. The collector lines
widen in steps toward their strap, the collector straps are Metal2 sized
for the current they carry, and each load resistor is fed through a via
farm of a few hundred cuts a level, from the TopMetal1 rail for stage 1
and over a TopMetal2 strap for stage 2. On that layout power_grid reads a
density ratio of 0.785, mirror drops of 0.28 and 0.42 mV and a VCC drop
of 3.85 mV.

The added collector metal cost about 0.06 dB of core gain at slow_hot
and 8 GHz, where core_gain had 0.02 dB of margin. Metal2 beside every
collector line alone took 0.3 dB, so the lines were widened in Metal1
instead, the stage-1 feedback resistor was moved to its collector strap,
the ground planes keep clear of the output tap line, and the stage-2
feedback resistor was recentred from 500 to 521 ohm. core_gain reads
12.02 dB at slow_hot.
