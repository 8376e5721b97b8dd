# ----------------------------------------------------------------------
# test_hybrid.py  tests of the hybrid bench figures
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from chuq import hybrid


def quadrature(points=2):
    s = np.zeros((points, 3, 3), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1j / math.sqrt(2)
    s[:, 2, 0] = s[:, 0, 2] = 1 / math.sqrt(2)
    return s


def write_ports(folder, s, freq, code=0):
    for port in range(3):
        volts = (s[:, :, port] + np.eye(3)[port]) / 2
        rows = []
        for point, f in enumerate(freq):
            rows.append(" ".join(f"{f:.9e} {v.real:.12e} {v.imag:.12e}" for v in volts[point]))
        (folder / f"port{port + 1}.dat").write_text("\n".join(rows) + "\n")
    (folder / "loads.dat").write_text("".join(f"{f:.9e} {code:.6e} 0.0\n" for f in freq))


# ======================================================================
# Figures
# ======================================================================

def test_ideal_quadrature():
    figures = hybrid.hybrid_figures(quadrature())
    assert figures["loss_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["amp_imbalance_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["phase_imbalance_deg"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_outputs_read_near_180():
    s = quadrature()
    s[:, 1, 0], s[:, 2, 0] = s[:, 2, 0].copy(), s[:, 1, 0].copy()
    assert hybrid.hybrid_figures(s)["phase_imbalance_deg"] == pytest.approx(180.0)


def test_loss_picks_weaker_both_orders():
    for output in (1, 2):
        s = quadrature()
        s[1, output, 0] *= 0.5
        assert hybrid.hybrid_figures(s)["loss_db"] == pytest.approx(9.0309, abs=1e-4)


def test_output_rl_worst_both_orders():
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        s = quadrature()
        s[:, 1, 1], s[:, 2, 2] = first, second
        assert hybrid.hybrid_figures(s)["output_rl_db"] == pytest.approx(13.979, abs=1e-3)


def test_open_outputs_give_input_only():
    s = quadrature()
    s[:, 0, 0] = 0.1
    assert hybrid.hybrid_figures(s, loads=1) == {"input_rl_db": pytest.approx(20.0)}


def test_bad_shape_or_code():
    with pytest.raises(ValueError):
        hybrid.hybrid_figures(np.zeros((2, 4, 4)))
    with pytest.raises(ValueError):
        hybrid.hybrid_figures(quadrature(), loads=7)


# ======================================================================
# Post script
# ======================================================================

def test_post_end_to_end(tmp_path, monkeypatch, capsys):
    s = quadrature()
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = s[:, 2, 2] = 0.05
    s[1, 2, 0] *= 0.5
    write_ports(tmp_path, s, [4e9, 8e9], code=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hybrid.main() == 0
    out = capsys.readouterr().out
    assert "loss_db = 9.0309" in out
    assert "amp_imbalance_db = 6.0206" in out
    assert "input_rl_db = 20\n" in out
    assert "output_rl_db = 26.0206" in out


def test_post_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hybrid.main() == 1


def test_post_missing_run(tmp_path, monkeypatch):
    write_ports(tmp_path, quadrature(), [4e9, 8e9])
    (tmp_path / "port3.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hybrid.main() == 1


@pytest.mark.parametrize("text", ["4e9 x 0\n", "4e9 7 0\n8e9 7 0\n", "4e9 1.5 0\n", ""])
def test_bad_load_code(tmp_path, text):
    (tmp_path / "loads.dat").write_text(text)
    with pytest.raises(ValueError):
        hybrid.read_loads(tmp_path)


def test_load_code_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        hybrid.read_loads(tmp_path)
