# ----------------------------------------------------------------------
# hybrid.py  figures of the hybrid bench
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from chuq import sparam
from chuq.post import run_folder

LOADS = {0: "50 ohm", 1: "open", 2: "short", 3: "50 ohm and 8 kohm sum path"}
FULL_PORTS = (0, 3)


def read_loads(folder):
    """Load code written by the deck as a constant node voltage."""
    _freq, volts = sparam.read_wrdata(Path(folder) / "loads.dat", 1)
    values = volts[:, 0].real
    code = int(round(float(values[0])))
    if code not in LOADS or not np.allclose(values, code, atol=1e-6) or np.any(np.abs(volts.imag) > 1e-6):
        raise ValueError(f"{folder}/loads.dat: {values[0]!r} is no load code")
    return code


def hybrid_figures(s, loads=0):
    """Bench figures from a (points, 3, 3) matrix: 1 rfin, 2 hyb_i, 3 hyb_q."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise ValueError("the hybrid bench needs a three-port S matrix")
    if loads not in LOADS:
        raise ValueError(f"unknown load code {loads}")
    figures = {"input_rl_db": sparam.return_loss_db(s[:, 0, 0])}
    if loads in FULL_PORTS:
        s21, s31 = s[:, 1, 0], s[:, 2, 0]
        figures = {
            "loss_db": -sparam.gain_db(s21, s31),
            "amp_imbalance_db": sparam.amp_imbalance_db(s21, s31),
            "phase_imbalance_deg": sparam.phase_imbalance_deg(s21, s31),
            "input_rl_db": figures["input_rl_db"],
            "output_rl_db": min(sparam.return_loss_db(s[:, 1, 1]), sparam.return_loss_db(s[:, 2, 2])),
        }
    return figures


def main():
    try:
        folder = run_folder()
        loads = read_loads(folder)
        _freq, s = sparam.read_ports(folder, 3)
        sparam.print_figures(hybrid_figures(s, loads))
    except (OSError, ValueError) as error:
        print(f"hybrid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
