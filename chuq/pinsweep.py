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
# The front-end rows of sparam_pins at tt and slow_cold, and mu of the
# stability_pins case that the sweep moves at tt, slow_cold and
# fast_cold, the loop-gain corner.
LIMITS = {
    "amp_imbalance_db":    ("max", 1.0),
    "phase_imbalance_deg": ("max", 5.0),
    "input_rl_db":         ("min", 10.0),
    "off_input_rl_db":     ("min", 10.0),
    "mu_min":              ("min", 1.0),
}
SPARAM_CORNERS = ("tt", "slow_cold")
STABILITY_CORNERS = ("tt", "slow_cold", "fast_cold")

# Ground steps in pH with 0.05 ohm for every 10 pH, VCC steps in nH with
# the pin resistance held at 0.5 ohm. Each sweep holds the rest of the
# pins at their nominal impedance.
PIN_PH = (10, 20, 30, 40, 50, 60, 80, 100)
DIFFERENCE_PH = (0, 3, 5, 10, 15, 20, 30)
SHARED_PH = (10, 20, 30, 40, 50, 60, 80, 100)
VCC_NH = (1, 2, 3, 5, 7, 10, 15, 20, 30)
OHM_PER_PH = 0.005

FIGURE = re.compile(r"(\w+) = ([-+0-9.eE]+|nan|inf)")


def ground(inductance, resistance, ph):
    return {inductance: f"{ph}p", resistance: f"{ph * OHM_PER_PH:.4g}"}


# Each sweep: its steps, its unit, the settings of sparam_pins and of
# stability_pins at a step, and the stability cases that it judges. The
# difference between the returns is in no stability case, so that sweep
# runs sparam_pins alone. The VCC sweep judges the case with 50 pH on each
# ground pin, because the case with 50 pH shared misses at nominal VCC.
SWEEPS = {
    "pin":        (PIN_PH, "pH", lambda ph: ground("l_pin", "r_pin", ph),
                   lambda ph: ground("l_own", "r_own", ph), ("own",)),
    "difference": (DIFFERENCE_PH, "pH", lambda ph: ground("l_diff", "r_diff", ph), None, ()),
    "shared":     (SHARED_PH, "pH", lambda ph: ground("l_common", "r_common", ph),
                   lambda ph: ground("l_shared", "r_shared", ph), ("shared",)),
    "vcc":        (VCC_NH, "nH", lambda nh: {"l_vcc": f"{nh}n"},
                   lambda nh: {"l_vcc": f"{nh}n"}, ("own",)),
}

# ======================================================================
# Search
# ======================================================================

def margins(figures, names=tuple(LIMITS)):
    """Distance of each named row's figure inside its limit; negative is a miss."""
    result = {}
    for name in names:
        kind, limit = LIMITS[name]
        if name not in figures:
            raise ValueError(f"no figure {name}")
        value = figures[name]
        if value != value:
            raise ValueError(f"{name} is not a number")
        result[name] = limit - value if kind == "max" else value - limit
    return result


def expected_rows(stability=True):
    """Rows judged at each corner: the front-end rows where sparam_pins
    runs, and mu where stability_pins runs."""
    rows = {corner: [name for name in LIMITS if name != "mu_min"] for corner in SPARAM_CORNERS}
    if stability:
        for corner in STABILITY_CORNERS:
            rows.setdefault(corner, []).append("mu_min")
    return rows


def tightest(by_corner, stability=True):
    """(margin, corner, row) of the smallest margin over corners and rows."""
    rows = expected_rows(stability)
    if set(by_corner) != set(rows):
        raise ValueError(f"figures for corners {sorted(by_corner)}, expected {sorted(rows)}")
    return min((margin, corner, name)
               for corner, figures in by_corner.items()
               for name, margin in margins(figures, rows[corner]).items())


def search(steps, evaluate, stability=True):
    """Walk the steps upward until a row misses at any corner.

    evaluate(step) returns {corner: figures}. Returns (largest passing
    step or None, its tightest row, the first failing step or None, the
    row that failed there).
    """
    passed, passed_row = None, None
    for step in steps:
        row = tightest(evaluate(step), stability)
        if row[0] < 0:
            return passed, passed_row, step, row
        passed, passed_row = step, row
    return passed, passed_row, None, None


# ======================================================================
# Runs
# ======================================================================

def read_figures(path):
    """Figures that a post printed, one "name = value" a line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no post log")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a figure line")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def stability_mu(figures, cases):
    """Least mu over both gain ends of the named stability cases."""
    names = [f"mu_min_{case}_{level}" for case in cases for level in ("igc100", "igc10")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no figure {missing[0]}")
    return {"mu_min": min(figures[name] for name in names)}


def run(out, sweep, step, bench, corner, settings):
    unit = SWEEPS[sweep][1]
    folder = Path(out) / sweep / f"{step}{unit}" / f"{bench}_{corner}"
    command = ["signoff", "sim", "signoff/chuq.toml", bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    # signoff sim exits non-zero when a row misses, which is what the
    # search looks for, so the run counts as failed only without a post log
    # of figures alone.
    runs = list(folder.glob(f"spec/{bench}/{corner}*/post.log"))
    if len(runs) != 1:
        raise RuntimeError(f"{folder}: signoff sim left no post log, see sim.log")
    return read_figures(runs[0])


def evaluate(out, sweep, step):
    """{corner: figures} of one step, sparam_pins and stability_pins merged,
    at most two ngspice runs side by side."""
    _, _, sparam_settings, stability_settings, cases = SWEEPS[sweep]
    jobs = {("sparam_pins", corner): sparam_settings(step) for corner in SPARAM_CORNERS}
    if stability_settings is not None:
        jobs.update({("stability_pins", corner): stability_settings(step) for corner in STABILITY_CORNERS})
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(run, out, sweep, step, *key, settings) for key, settings in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}
    by_corner = {}
    for (bench, corner), figures in results.items():
        if bench == "stability_pins":
            figures = stability_mu(figures, cases)
        by_corner.setdefault(corner, {}).update(figures)
    return by_corner


def report(sweep, result):
    passed, passed_row, failed, failed_row = result
    unit = SWEEPS[sweep][1]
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
    parser.add_argument("--sweep", choices=sorted(SWEEPS), action="append",
                        help="run only this sweep (repeatable), all by default")
    args = parser.parse_args(argv)

    lines = []
    for sweep, (steps, _, _, stability_settings, _) in SWEEPS.items():
        if args.sweep and sweep not in args.sweep:
            continue
        result = search(steps, lambda step: evaluate(args.out, sweep, step), stability_settings is not None)
        lines += report(sweep, result)
    summary = "\n".join(lines) + "\n"
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "summary.txt").write_text(summary)
    sys.stdout.write(summary)


if __name__ == "__main__":
    main()
