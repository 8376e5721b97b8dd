# ----------------------------------------------------------------------
# post.py  reductions of the front-end benches
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from . import irr, sparam

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
T_STANDARD = 290.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise FileNotFoundError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


# ======================================================================
# AC benches
# ======================================================================

def front_end(folder):
    freq, s = sparam.read_ports(folder, 3)
    sparam.network(freq, s, "chuq").write_touchstone(str(Path(folder) / "chuq"))
    return sparam.front_end_figures(s)


def amplifiers_off(folder):
    freq, s = sparam.read_ports(folder, 3)
    return {"input_rl_db": sparam.return_loss_db(s[:, 0, 0])}


def gain_at(path):
    """Gain in dB to IOUT and QOUT from one run with a 1 V source behind 50 ohm."""
    freq, volts = sparam.read_wrdata(path, 2)
    if len(freq) != 1:
        raise ValueError(f"{path}: expected one frequency, found {len(freq)}")
    return sparam.db(2.0 * volts[0])


def gain_control(folder):
    high = gain_at(Path(folder) / "gc100.dat")
    low = gain_at(Path(folder) / "gc10.dat")
    return {"gain_max_db": float(min(high)), "gain_min_db": float(max(low)), "range_db": float(min(high - low))}


def noise_figure(folder, temp_c):
    """Noise figure of each output from its input-referred noise.

    ngspice gives the noise at the simulation temperature, so the factor
    against the 50-ohm source at that temperature is referred to the
    standard 290 K source: F = 1 + (F_sim - 1) T_sim / 290.
    """
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise ValueError("temperature below absolute zero")
    figures = {}
    for name in ("iout", "qout"):
        freq, values = read_table(Path(folder) / f"noise_{name}.dat", 1)
        density = values[:, 0]
        if np.any(density <= 0):
            raise ValueError(f"noise_{name}.dat: input noise is not positive")
        factor_sim = density ** 2 / (4 * BOLTZMANN * kelvin * sparam.Z0)
        factor = 1 + (factor_sim - 1) * kelvin / T_STANDARD
        figures[f"nf_{name}_db"] = float(np.max(10 * np.log10(factor)))
    figures["nf_db"] = max(figures.values())
    return figures


# ======================================================================
# Transient benches
# ======================================================================

def read_table(path, count):
    """Time and real vectors of a wrdata file of count real vectors."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or len(table) < 1:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if not np.array_equal(table[:, 0::2], np.repeat(table[:, :1], count, axis=1)):
        raise ValueError(f"{path}: the vectors do not share one scale")
    return table[:, 0], table[:, 1::2]


def function(folder, freq=6e9, settle=16e-9):
    time, values = read_table(Path(folder) / "tran.dat", 2)
    i_amp = irr.one_bin(time, values[:, 0], freq, settle)
    q_amp = irr.one_bin(time, values[:, 1], freq, settle)
    return {
        "irr_db": float(irr.image_rejection_db(i_amp, q_amp)),
        "i_peak_mv": 1e3 * abs(i_amp),
        "q_peak_mv": 1e3 * abs(q_amp),
        "iq_angle_deg": float(np.degrees(np.angle(i_amp / q_amp))),
    }


# ======================================================================
# Entry
# ======================================================================

def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m chuq.post BENCH")
    folder = run_folder()
    bench = argv[0]
    if bench in ("sparam", "sparam_min"):
        figures = front_end(folder)
    elif bench == "sparam_off":
        figures = amplifiers_off(folder)
    elif bench == "sparam_pins":
        from . import pins
        figures = pins.figures(folder)
    elif bench == "gain_control":
        figures = gain_control(folder)
    elif bench == "noise":
        figures = noise_figure(folder, float(os.environ["SIGNOFF_TEMP"]))
    elif bench == "function":
        figures = function(folder)
    elif bench == "testmode":
        from . import testmode
        figures = testmode.figures(folder)
    elif bench == "det":
        from . import detgroup
        figures = detgroup.figures(folder)
    elif bench == "band_check":
        from . import detgroup
        figures = detgroup.check_figures(folder)
    else:
        raise SystemExit(f"post: no bench {bench}")
    sparam.print_figures(figures)


if __name__ == "__main__":
    main(sys.argv[1:])
