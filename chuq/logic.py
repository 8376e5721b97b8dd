# ----------------------------------------------------------------------
# logic.py  Icarus runs of the select decoder bench
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from chuq import flow

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl" / "chuq_ctrl.sv"
BENCH   = ROOT / "rtl" / "chuq_ctrl_tb.sv"
CELLS   = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

# 11 reset samples and 12 ordered pairs with two samples each, six outputs a sample
EXPECTED_CHECKS = (11 + 12 * 2) * 6

FAIL_LINE  = re.compile(r"chuq_tb fail \S.*")
COUNT_LINE = re.compile(r"chuq_tb (checks|failures) (\d+)")


class LogicError(Exception):
    pass


# ======================================================================
# Parsing
# ======================================================================

def parse_bench(text):
    """(checks, failures) from the bench's output. Any other line is an error."""
    counts = {}
    failed_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if FAIL_LINE.fullmatch(line):
            failed_lines += 1
            continue
        match = COUNT_LINE.fullmatch(line)
        if not match:
            raise LogicError(f"bench printed a line that is not understood: {line!r}")
        if match[1] in counts:
            raise LogicError(f"bench printed {match[1]} twice")
        counts[match[1]] = int(match[2])
    for name in ("checks", "failures"):
        if name not in counts:
            raise LogicError(f"bench printed no {name} count, so it did not finish")
    if counts["failures"] != failed_lines:
        raise LogicError(f"bench counts {counts['failures']} failures and printed {failed_lines}")
    if counts["checks"] != EXPECTED_CHECKS:
        raise LogicError(f"bench made {counts['checks']} checks, not {EXPECTED_CHECKS}")
    return counts["checks"], counts["failures"]


def strip_specify(text):
    """The kit's cell models without their specify blocks."""
    stripped, count = re.subn(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    if not re.search(r"^\s*module\s+sg13g2_", stripped, re.M):
        raise LogicError("the cell models hold no sg13g2 module")
    if re.search(r"\b(end)?specify\b", stripped):
        raise LogicError("the cell models hold an unmatched specify")
    return stripped, count


# ======================================================================
# Running
# ======================================================================

def need(tool):
    if shutil.which(tool) is None:
        raise LogicError(f"{tool} is not on PATH")


def cell_models(work):
    """Copy of the kit's cell models that Icarus can compile."""
    root = os.environ.get("PDK_ROOT", "")
    folder = Path(root) / CELLS
    cells, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not root or not path.is_file():
            raise LogicError(f"no cell model {path}; PDK_ROOT must name the kit")
    # Icarus refuses the kit's ifnone edge paths. Every path delay in the
    # kit's models is zero, so the specify blocks are dropped.
    stripped, _ = strip_specify(cells.read_text())
    copy = Path(work) / "sg13g2_stdcell_nospecify.v"
    copy.write_text(stripped)
    return [copy, primitives]


def simulate(name, sources, work):
    need("iverilog")
    need("vvp")
    for path in sources:
        if not Path(path).is_file():
            raise LogicError(f"{name}: no source {path}")
    image = Path(work) / f"{name}.vvp"
    log = Path(work) / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"{name}: iverilog failed; see {log}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp stopped with exit code {run.returncode}; see {log}")
    if run.stderr.strip():
        raise LogicError(f"{name}: vvp wrote to stderr; see {log}")
    return parse_bench(run.stdout)


# ======================================================================
# Command
# ======================================================================

def run(work, netlist=None):
    """{run name: (checks, failures)} for the RTL and the routed netlist."""
    work = Path(work)
    if netlist is None:
        netlist = flow.run_flow(work / "flow") / "6_final.v"
    results = {"rtl": simulate("rtl", [BENCH, RTL], work)}
    results["gate"] = simulate("gate", [BENCH, netlist, *cell_models(work)], work)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.logic")
    parser.add_argument("--netlist", help="routed netlist to simulate in place of a new flow run")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        results = run(folder, args.netlist)
    else:
        with tempfile.TemporaryDirectory(prefix="chuq_logic_") as scratch:
            results = run(scratch, args.netlist)

    for name, (checks, failures) in results.items():
        print(f"{name}_checks = {checks}")
        print(f"{name}_failures = {failures}")
    print(f"checks = {sum(checks for checks, _ in results.values())}")
    print(f"failures = {sum(failures for _, failures in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, flow.FlowError, OSError) as error:
        sys.exit(f"logic: {error}")
