Kit cell models in Icarus
=========================

Icarus 13 refused to compile the kit's standard-cell Verilog models
with the routed netlist. Every cell has `ifnone` conditions on
edge-sensitive paths in its specify block, which Icarus does not
support, and `-gno-specify` did not help. Every path delay in those
models is zero, so the bench runner writes a copy of the models with the
specify blocks removed into its run folder and compiles that copy. The
runner stops if the copy holds no cell or an unmatched `specify`.
