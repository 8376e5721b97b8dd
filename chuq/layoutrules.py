# ----------------------------------------------------------------------
# layoutrules.py  LU.b and wide-metal spacing of the drawn core
# ----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout" / "chuq_core.py"
RULES   = ROOT / "layout" / "rules.py"
CELL    = "chuq_core"

REQUIRED = ("nplus_areas", "lu_b_violations", "wide_metal_violations")
LINE     = re.compile(r"([a-z][a-z0-9_]*) = (\d+)")

DRAW_SECONDS    = 120
MEASURE_SECONDS = 300


class LayoutRulesError(Exception):
    pass


# ======================================================================
# Environment
# ======================================================================

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LayoutRulesError("SIGNOFF_DIR is not set, so there is no run folder to draw into")
    if not Path(folder).is_dir():
        raise LayoutRulesError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        raise LayoutRulesError("PYTHON_EXE is not set, so the layout can't be drawn")
    if not os.access(path, os.X_OK):
        raise LayoutRulesError(f"PYTHON_EXE {path} is not an executable")
    return path


# ======================================================================
# Parsing
# ======================================================================

def parse(text):
    """Figures of rules.py. Any other line, a repeat or a missing figure is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise LayoutRulesError(f"rules.py printed a line that is not understood: {line!r}")
        if match[1] in figures:
            raise LayoutRulesError(f"rules.py printed {match[1]} twice")
        figures[match[1]] = int(match[2])
    for name in REQUIRED:
        if name not in figures:
            raise LayoutRulesError(f"rules.py printed no {name}")
    return figures


# ======================================================================
# Drawing and measuring
# ======================================================================

def call(command, log, seconds):
    try:
        result = subprocess.run([str(word) for word in command], cwd=ROOT,
                                capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LayoutRulesError(f"{Path(command[1]).name} took longer than {seconds} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:]
        raise LayoutRulesError(f"{Path(command[1]).name} exited with {result.returncode}"
                               + (f" ({tail[0]})" if tail else ""))
    return result.stdout


def run(folder, script=SCRIPT, cell=CELL):
    python = klayout_python()
    gds = folder / f"{cell}.gds"
    if gds.exists():
        gds.unlink()

    call([python, script, gds], folder / "draw.log", DRAW_SECONDS)
    if not gds.is_file():
        raise LayoutRulesError(f"{Path(script).name} wrote no {gds.name}")

    output = call([python, RULES, gds, cell], folder / "rules.log", MEASURE_SECONDS)
    return parse(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.layoutrules")
    parser.add_argument("--script", default=SCRIPT, help="layout script, called as SCRIPT OUT.gds")
    parser.add_argument("--cell", default=CELL, help="top cell to measure")
    args = parser.parse_args(argv)

    figures = run(run_folder(), Path(args.script).resolve(), args.cell)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LayoutRulesError, OSError) as error:
        sys.exit(f"layoutrules: {error}")
