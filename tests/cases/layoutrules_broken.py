# ----------------------------------------------------------------------
# layoutrules_broken.py  layout script that stops with an error
# ----------------------------------------------------------------------
import sys

sys.exit("layoutrules_broken.py: no PCell library named nokit")
