# ----------------------------------------------------------------------
# flow.py  stock OpenROAD flow of chuq_ctrl and its sign-off figures
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "constraint.sdc"
STA      = ROOT / "flow" / "sta.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN   = "chuq_ctrl"
OUTPUTS  = 6

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_KEYS = ("outputs", "timed", "setup_ns", "hold_ns", "unrouted")
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ======================================================================
# Parsing
# ======================================================================

def parse_sta(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("chuq_"):
            continue
        parts = line.split()
        if parts[0] == "chuq_fail":
            raise FlowError("timing script: " + line[len("chuq_fail"):].strip())
        key = parts[0][len("chuq_"):]
        if key not in STA_KEYS or len(parts) != 2:
            raise FlowError(f"timing script printed an unknown line: {line!r}")
        if key in found:
            raise FlowError(f"timing script printed {key} twice")
        try:
            value = float(parts[1])
        except ValueError:
            raise FlowError(f"timing script printed no number for {key}: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{key} is {parts[1]}, so a path is unconstrained or the design is not linked")
        found[key] = value
    missing = [key for key in STA_KEYS if key not in found]
    if missing:
        raise FlowError(f"timing script printed no {', '.join(missing)}")
    if found["outputs"] != OUTPUTS:
        raise FlowError(f"the routed block has {found['outputs']:g} outputs, not {OUTPUTS}")
    if found["timed"] != found["outputs"]:
        raise FlowError(f"only {found['timed']:g} of {found['outputs']:g} outputs are timed for setup and hold")
    return found


def parse_route(metrics_text, drc_report_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowError(f"routing metrics hold no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{DRC_METRIC} is {count!r}, not a count")
    if count == 0 and drc_report_text.strip():
        raise FlowError("the router counts no violation, yet its DRC report is not empty")
    return count


def worst_slack(corners):
    """(slack, where) of the smallest setup or hold slack over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    candidates = [(figures[check], f"{corner} {check}")
                  for corner, figures in corners.items()
                  for check in ("setup_ns", "hold_ns")]
    return min(candidates)


# ======================================================================
# Running
# ======================================================================

def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


def need(tool):
    if shutil.which(tool) is None:
        raise FlowError(f"{tool} is not on PATH")


def run_flow(work, cores=1):
    """Run the stock flow into WORK from scratch and return its results folder."""
    need("make")
    need("openroad")
    need("yosys")
    home = flow_home()
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")
    results = results_dir(work)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}; see {log}")
    return results


def time_corner(results, corner, work):
    need("openroad")
    library = flow_home() / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    environment = dict(os.environ,
                       CHUQ_LIB=str(library),
                       CHUQ_ODB=str(results / "6_final.odb"),
                       CHUQ_SPEF=str(results / "6_final.spef"),
                       CHUQ_SDC=str(SDC))
    log = Path(work) / f"sta_{corner}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                          env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit code {done.returncode}; see {log}")
    return parse_sta(done.stdout)


def route_violations(work):
    metrics = Path(work) / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    report = Path(work) / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    return parse_route(metrics.read_text(), report.read_text())


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ======================================================================
# Command
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.flow")
    parser.add_argument("--out", help="run folder, in place of SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give --out or set SIGNOFF_DIR")
    work = Path(folder).resolve() / "flow"

    cpu_start, wall_start = cpu_seconds(), time.monotonic()
    results = run_flow(work)
    corners = {corner: time_corner(results, corner, work) for corner in CORNERS}
    drc = route_violations(work)
    unrouted = {figures["unrouted"] for figures in corners.values()}
    if len(unrouted) != 1:
        raise FlowError("the corners count different unrouted nets")
    unrouted = int(unrouted.pop())
    slack, where = worst_slack(corners)

    print(f"worst slack at {where}", file=sys.stderr)
    for corner, figures in corners.items():
        print(f"{corner}_setup_ns = {figures['setup_ns']:.4f}")
        print(f"{corner}_hold_ns = {figures['hold_ns']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"cpu_s = {cpu_seconds() - cpu_start:.1f}")
    print(f"wall_s = {time.monotonic() - wall_start:.1f}")
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {drc + unrouted}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
