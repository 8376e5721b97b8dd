Drawings that start together break the kit's PCell loader
==========================================================

The first clean-clone run with the grid faults failed in the build of
narrowed_supply_strap, with no fault planted yet in the drawing: the
layout script stopped at the import of the kit's PCell library with
'No such file or directory: /tmp/via_stack_code_pre.py'. The loader
writes each preprocessed PCell module under one fixed name in the temp
folder, imports it and deletes it, and signoff had started two fault
builds and a bench that each draw the core at the same moment, so one
process deleted the file that another was about to import.

layout/kit.py now loads the PCell library through a temp folder of its
own for each drawing and removes it afterwards. Six drawings started at
once all finished, and the next clean-clone run built both grid faults.
