# ----------------------------------------------------------------------
# sparam.py  port voltages to S-parameters and front-end figures
# ----------------------------------------------------------------------
"""Each bench runs one AC analysis per port. In run k the source behind
port k has an AC amplitude of 1 V and every other source is 0, and every
port sits behind 50 ohm. With equal reference impedances

    S_jk = 2 V_j / V_s - delta_jk

where V_j is the voltage at port j in run k.
"""

import math
from pathlib import Path

import numpy as np

Z0 = 50.0


# ======================================================================
# Reading ngspice output
# ======================================================================

def read_wrdata(path, count):
    """Frequency and complex port voltages of an ngspice wrdata file.

    The file holds one (scale, real, imaginary) triple per vector. Returns
    (freq, volts) with volts of shape (points, count).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 3 * count:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {3 * count}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    freq = table[:, 0]
    if not np.allclose(table[:, 0::3], freq[:, None], rtol=1e-9, atol=0):
        raise ValueError(f"{path}: the vectors do not share one frequency scale")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return freq, table[:, 1::3] + 1j * table[:, 2::3]


def s_matrix(runs, source=1.0):
    """S-parameters of shape (points, n, n) from n runs of (points, n) voltages."""
    count = len(runs)
    if count == 0:
        raise ValueError("no runs")
    shapes = {np.shape(run) for run in runs}
    if len(shapes) != 1 or next(iter(shapes))[1:] != (count,):
        raise ValueError(f"each of the {count} runs needs voltages at all {count} ports")
    volts = np.stack(runs, axis=2)
    return 2.0 * volts / source - np.eye(count)[None, :, :]


def read_ports(folder, count, stem="port"):
    """Frequency and S-parameters from files stem1.dat .. stemN.dat."""
    runs, scale = [], None
    for port in range(1, count + 1):
        freq, volts = read_wrdata(Path(folder) / f"{stem}{port}.dat", count)
        if scale is not None and (len(freq) != len(scale) or not np.allclose(freq, scale)):
            raise ValueError(f"{stem}{port}.dat has another frequency scale than {stem}1.dat")
        scale = freq
        runs.append(volts)
    return scale, s_matrix(runs)


def network(freq, s, name=""):
    """A scikit-rf Network with 50-ohm ports."""
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0, name=name)


# ======================================================================
# Figures
# ======================================================================
# Ports are numbered as in the front end: 1 RFIN, 2 IOUT, 3 QOUT.

def db(value):
    return 20.0 * np.log10(np.abs(value))


def quadrature_angle_deg(s21, s31):
    """Signed phase of IOUT relative to QOUT, from -180 to 180 degrees.

    QOUT lags IOUT, so the target is +90. A swapped pair reads near -90.
    """
    return np.degrees(np.angle(np.asarray(s21) / np.asarray(s31)))


def phase_imbalance_deg(s21, s31):
    """Largest departure of the signed I to Q angle from +90 degrees.

    Where the angle lies between 0 and 180 degrees this equals the folded
    magnitude less 90. A swapped quadrature reads near 180 degrees.
    """
    return float(np.max(np.abs(quadrature_angle_deg(s21, s31) - 90.0)))


def amp_imbalance_db(s21, s31):
    return float(np.max(np.abs(db(s21) - db(s31))))


def gain_db(s21, s31):
    return float(min(np.min(db(s21)), np.min(db(s31))))


def return_loss_db(s11):
    return float(np.min(-db(s11)))


def reverse_isolation_db(s12, s13):
    return float(min(np.min(-db(s12)), np.min(-db(s13))))


def front_end_figures(s):
    """The sparam bench figures from a (points, 3, 3) matrix."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise ValueError("the front end needs a three-port S matrix")
    s21, s31 = s[:, 1, 0], s[:, 2, 0]
    return {
        "gain_db": gain_db(s21, s31),
        "amp_imbalance_db": amp_imbalance_db(s21, s31),
        "phase_imbalance_deg": phase_imbalance_deg(s21, s31),
        "input_rl_db": return_loss_db(s[:, 0, 0]),
        "reverse_isolation_db": reverse_isolation_db(s[:, 0, 1], s[:, 0, 2]),
    }


def mu_edwards_sinsky(s):
    """Edwards-Sinsky mu of a (points, 2, 2) matrix, seen from the input.

    mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|)
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("mu needs a two-port S matrix")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def print_figures(figures, out=None):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", file=out)
