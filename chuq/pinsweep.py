# ----------------------------------------------------------------------
# pinsweep.py  largest pin inductance that keeps the pin rows
# ----------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ======================================================================
# Rows and steps
# ======================================================================
LIMITS = {
    "amp_imbalance_db":    ("max", 1.0),
    "phase_imbalance_deg": ("max", 5.0),
    "input_rl_db":         ("min", 10.0),
    "off_input_rl_db":     ("min", 10.0),
}
CORNERS = ("tt", "slow_cold")

# Ground steps in pH, with 0.05 ohm for every 10 pH. VCC steps in nH,
# with the pin resistance held at 0.5 ohm. Each sweep holds the other
# pin at its nominal impedance.
GROUND_PH = (10, 20, 30, 40, 50, 60, 80, 100, 150, 200)
VCC_NH = (1, 2, 3, 5, 7, 10, 15, 20, 30)
OHM_PER_PH = 0.005

SWEEPS = {
    "ground": (GROUND_PH, lambda ph: {"l_vss": f"{ph}p", "r_vss": f"{ph * OHM_PER_PH:.4g}"}),
    "vcc":    (VCC_NH, lambda nh: {"l_vcc": f"{nh}n"}),
}
UNITS = {"ground": "pH", "vcc": "nH"}

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


# ======================================================================
# Search
# ======================================================================

def margins(figures):
    """Distance of each row's figure inside its limit; negative is a miss."""
    result = {}
    for name, (kind, limit) in LIMITS.items():
        if name not in figures:
            raise ValueError(f"no figure {name}")
        value = figures[name]
        if value != value:
            raise ValueError(f"{name} is not a number")
        result[name] = limit - value if kind == "max" else value - limit
    return result


def tightest(by_corner):
    """(margin, corner, row) of the smallest margin over corners and rows."""
    return min((margin, corner, name)
               for corner, figures in by_corner.items()
               for name, margin in margins(figures).items())


def search(steps, evaluate):
    """Walk the steps upward until a row misses at any corner.

    evaluate(step) returns {corner: figures}. Returns (largest passing
    step or None, its tightest row, the first failing step or None, the
    row that failed there).
    """
    passed, passed_row = None, None
    for step in steps:
        row = tightest(evaluate(step))
        if row[0] < 0:
            return passed, passed_row, step, row
        passed, passed_row = step, row
    return passed, passed_row, None, None


# ======================================================================
# Runs
# ======================================================================

def parse(text, corner):
    """Figures of the sparam_pins line for one corner in signoff's output."""
    for line in text.splitlines():
        if line.startswith(f"sparam_pins {corner}") and ":" in line:
            figures = {name: float(value) for name, value in FIGURE.findall(line.split(":", 1)[1])}
            if figures:
                return figures
    raise ValueError(f"no sparam_pins figures for {corner}")


def run(out, sweep, step, corner):
    settings = SWEEPS[sweep][1](step)
    folder = Path(out) / sweep / f"{step}{UNITS[sweep]}" / corner
    command = ["signoff", "sim", "signoff/chuq.toml", "sparam_pins", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: signoff sim failed, see sim.log")
    return parse(done.stdout, corner)


def both_corners(out, sweep, step):
    """Both corners of one step, one ngspice run each, side by side."""
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = {corner: pool.submit(run, out, sweep, step, corner) for corner in CORNERS}
        return {corner: future.result() for corner, future in runs.items()}


def report(sweep, result):
    passed, passed_row, failed, failed_row = result
    unit = UNITS[sweep]
    lines = []
    if passed is None:
        lines.append(f"{sweep}: the first step already misses ({failed_row[2]} at {failed_row[1]}, "
                     f"{failed_row[0]:+.3g} inside its limit)")
        return lines
    lines.append(f"{sweep}: largest {passed} {unit}, tightest {passed_row[2]} at {passed_row[1]} "
                 f"({passed_row[0]:+.3g} inside its limit)")
    if failed is None:
        lines.append(f"{sweep}: every step passed, so the limit lies above {passed} {unit}")
    else:
        lines.append(f"{sweep}: {failed} {unit} misses on {failed_row[2]} at {failed_row[1]} "
                     f"({failed_row[0]:+.3g})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chuq.pinsweep")
    parser.add_argument("--out", default="build/pin_sweep")
    args = parser.parse_args(argv)

    lines = []
    for sweep in SWEEPS:
        steps = SWEEPS[sweep][0]
        result = search(steps, lambda step: both_corners(args.out, sweep, step))
        lines += report(sweep, result)
    summary = "\n".join(lines) + "\n"
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "summary.txt").write_text(summary)
    sys.stdout.write(summary)


if __name__ == "__main__":
    main()
