Unknown cell directions in the select logic netlist
===================================================

The first synthesis script ran abc with the Liberty file but never read
the file into the design, so every kit cell was an empty box and
`check -assert` reported all six enables as undriven. The script now
reads the Liberty file with `read_liberty -lib` before elaboration, and
the converter to SPICE stops on any output that no cell drives.
