Power grid of the routed select logic
=====================================

The first flow run sized the core from a utilisation of 20 %, which gave
a core about 16 um wide for the six decoder cells. The stock power grid
of the ihp-sg13g2 platform then stopped the floorplan with PDN-0185,
because its TopMetal1 straps need about 54 um of core width. The
configuration now fixes a 100 um die with a 60 um core, and the stock
grid is kept. The cells fill little of it, and the extra wire to the
pins is in the extracted loads of the SPICE netlist.
