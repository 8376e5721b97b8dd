# ----------------------------------------------------------------------
# ngspice.py  run a bench deck at one corner outside sign-off
# ----------------------------------------------------------------------
"""Used by the make targets. sign-off runs the same decks through its own
header; this module writes an equivalent one from the locked corners."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "chuq.limits.toml"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|could not find", re.I | re.M)


def corners(path=LIMITS):
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


def models(corner, mismatch=False):
    """The kit's corner sections for one locked corner."""
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES":   f"res_{corner.get('res', 'typ')}{end}",
        "CAP":   f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT":   f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO":   f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def header(corner, seed=None):
    lines = models(corner, seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


def flatten(path):
    """The deck's lines with project includes resolved to absolute paths."""
    path = Path(path).resolve()
    out = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = os.path.expandvars(match[1])
            target = Path(name) if os.path.isabs(name) else path.parent / name
            if not target.is_file():
                raise FileNotFoundError(f"{path}: include {name} not found")
            line = f".include {target.resolve()}"
        out.append(line)
    return out


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, corner_name, folder, seed=None, post=None, extra=()):
    """Run deck at a corner in folder; returns the log text and the post's output."""
    corner = corners()[corner_name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    body = flatten(deck)
    params = [f".param {name}={value}" for name, value in extra]
    text = [f"* {Path(deck).stem} at {corner_name}"] + header(corner, seed) + body[1:] + params
    text = [line for line in text if line.strip().lower() != ".end"] + [".end"]
    run_deck = folder / "run.sp"
    run_deck.write_text("\n".join(text) + "\n")
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(run_deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERROR.search(log):
        raise RuntimeError(f"ngspice failed on {deck} at {corner_name}; see {folder / 'run.log'}")
    output = ""
    if post:
        environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name, "SIGNOFF_TEMP": str(corner["temp"])}
        done = subprocess.run(post, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
        output = done.stdout
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise RuntimeError(f"post of {deck} failed at {corner_name}; see {folder / 'post.log'}")
    return log, output


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m chuq.ngspice DECK CORNER FOLDER [POST]")
    log, output = run(argv[0], argv[1], argv[2], post=argv[3] if len(argv) > 3 else None)
    figures = re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log + output)
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
