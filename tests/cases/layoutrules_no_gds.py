# ----------------------------------------------------------------------
# layoutrules_no_gds.py  layout script that writes nothing
# ----------------------------------------------------------------------
import sys

print(f"drawing {sys.argv[1]}")
