# ----------------------------------------------------------------------
# layoutrules_no_metal1.py  layout the rules can't measure (no Metal1)
# ----------------------------------------------------------------------
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("rules_case")
cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
