* ----------------------------------------------------------------------
* grid_flat_cell.spice  one unit under the flattener's top cell
* ----------------------------------------------------------------------
.subckt grid_cell b c vcc vss
XQ1  c  b  e  vss  npn13G2 Nx=1
XRE  e  vss vss  rppd w=1u
+ l=3u
XRC  vcc c  vss  rppd w=2u l=3u
XM1  vcc b  c  vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends grid_cell
