* ----------------------------------------------------------------------
* grid_flat_top.spice  two-level netlist for the flattener
* ----------------------------------------------------------------------
.include grid_flat_cell.spice

.subckt chuq_core vcc vss bias
xa    bias out vcc vss  grid_cell        $ channel a
xb    bias out_b vcc vss  grid_cell
XRL   out vss vss rppd w=1u l=2u         ; load
XC1   out vss cap_cmim w=10u l=10u
.ends chuq_core
