Detector load ground joined only through the substrate
======================================================

The first drawn detector cell tied its load resistor, the bottom plate of
its 2 pF filter, its node shield and its substrate tie together on a
local Metal2 line, and that line met the core ground nowhere else.
`signoff extract` matched, because the substrate joins the tie to the
rest of the ground, but the LVS check of `signoff run` refused the three
load resistors, whose ground end reached its net only through the
substrate.

Each detector cell now carries its local ground up on a Metal4 strap to
the TopMetal2 ground bar at the top of the core.
