# ----------------------------------------------------------------------
# plots.py  Touchstone files and plots of the make targets
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import sparam

ROOT = Path(__file__).resolve().parent.parent
MAKE = ROOT / "build" / "make"
FIGURES = ROOT / "doc" / "figures"


def touchstone(folder, count, name, out):
    return touchstone_stem(folder, "port", count, name, out)


def touchstone_stem(folder, stem, count, name, out):
    freq, s = sparam.read_ports(folder, count, stem)
    sparam.network(freq, s, name).write_touchstone(str(out / name))
    return freq, s


def sparams(corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = ROOT / "build" / "touchstone"
    out.mkdir(parents=True, exist_ok=True)
    freq, s = touchstone(MAKE / "sparam" / corner, 3, f"chuq_{corner}", out)
    touchstone(MAKE / "hybrid" / corner, 3, f"chuq_hybrid_{corner}", out)
    touchstone_stem(MAKE / "stability" / corner, "igc100_port", 2, f"chuq_amp_{corner}", out)

    s21, s31 = s[:, 1, 0], s[:, 2, 0]
    ghz = freq / 1e9
    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    axes[0].plot(ghz, sparam.db(s21), label="RFIN to IOUT")
    axes[0].plot(ghz, sparam.db(s31), label="RFIN to QOUT")
    axes[0].axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(loc="lower left", fontsize=8)
    axes[1].plot(ghz, sparam.db(s21) - sparam.db(s31))
    axes[1].axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes[1].axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axes[1].set_ylabel("amplitude\nimbalance (dB)")
    axes[2].plot(ghz, sparam.quadrature_angle_deg(s21, s31) - 90.0)
    axes[2].axhline(5.0, color="grey", linestyle="--", linewidth=0.8)
    axes[2].axhline(-5.0, color="grey", linestyle="--", linewidth=0.8)
    axes[2].set_ylabel("phase\nimbalance (deg)")
    axes[2].set_xlabel("frequency (GHz)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"CHUQ schematic, {corner}, IGC 100 uA (make sparams)", fontsize=10)
    figure.tight_layout()
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURES / f"sparams_{corner}.png", dpi=90)
    print(f"wrote {out}/chuq_{corner}.s3p, chuq_hybrid_{corner}.s3p, chuq_amp_{corner}.s2p (10 MHz to 100 GHz) and doc/figures/sparams_{corner}.png")


def main(argv):
    if len(argv) != 2 or argv[0] != "sparams":
        raise SystemExit("usage: python3 -m chuq.plots sparams CORNER")
    sparams(argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])
