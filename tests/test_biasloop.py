# ----------------------------------------------------------------------
# test_biasloop.py  broken-loop phase margin of the helper loops
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from chuq import biasloop

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(4, 10.3, 1261)


def pole_and_delay(gain, pole_hz, delay_s, freq=FREQ):
    s = 2j * np.pi * freq
    return gain / (1 + s / (2 * np.pi * pole_hz)) * np.exp(-s * delay_s)


def expected(gain, pole_hz, delay_s):
    """Margin and crossover of gain / (1 + s/p) e^(-s delay), worked by hand."""
    omega = 2 * np.pi * pole_hz * math.sqrt(gain ** 2 - 1)
    phase = -math.atan(omega / (2 * np.pi * pole_hz)) - omega * delay_s
    return 180.0 + math.degrees(phase), omega / (2 * np.pi)


def write_loop(path, gain, freq=FREQ):
    """wrdata file of v(pin) and v(gate) for a loop gain, with 1 V injected."""
    path.parent.mkdir(parents=True, exist_ok=True)
    pin = -np.asarray(gain)
    columns = [freq, pin.real, pin.imag, freq, np.ones_like(freq), np.zeros_like(freq)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def write_run(folder, margins):
    """One loop per file, each a pole and a delay set for the margin wanted."""
    for (loop, level), margin in margins.items():
        delay = math.radians(90.0 - margin) / (2 * np.pi * 1e8)
        write_loop(folder / loop / f"{level}.dat", pole_and_delay(1000.0, 1e5, delay))


# ======================================================================
# Known answers
# ======================================================================

def test_pole_and_delay():
    phase_margin, crossover, low_gain = biasloop.margin(FREQ, pole_and_delay(1000.0, 1e5, 1e-9))
    want_margin, want_crossover = expected(1000.0, 1e5, 1e-9)
    assert want_margin == pytest.approx(54.06, abs=0.05)
    assert phase_margin == pytest.approx(want_margin, abs=0.1)
    assert crossover == pytest.approx(want_crossover, rel=0.005)
    assert low_gain == pytest.approx(20 * math.log10(1000.0 / math.sqrt(1.01)), abs=0.001)


def test_twice_the_delay():
    phase_margin, _, _ = biasloop.margin(FREQ, pole_and_delay(1000.0, 1e5, 2e-9))
    assert phase_margin == pytest.approx(expected(1000.0, 1e5, 2e-9)[0], abs=0.1)
    assert phase_margin == pytest.approx(18.1, abs=0.2)


def test_wrong_sign_reads_negative():
    phase_margin, _, _ = biasloop.margin(FREQ, -pole_and_delay(1000.0, 1e5, 1e-9))
    assert phase_margin == pytest.approx(expected(1000.0, 1e5, 1e-9)[0] - 180.0, abs=0.1)


def test_phase_near_minus_180_at_low_frequency():
    # an open-loop pole in the right half plane, as the extracted loops show
    s = 2j * np.pi * FREQ
    gain = 1000.0 / (s / (2 * np.pi * 1e5) - 1)
    phase_margin, crossover, _ = biasloop.margin(FREQ, gain)
    assert phase_margin == pytest.approx(90.0 - math.degrees(math.atan(1 / 1000.0)), abs=0.05)
    assert crossover == pytest.approx(1e8, rel=0.005)


def test_least_of_two_crossings():
    # a resonant peak lifts the gain back over unity near 500 MHz
    s = 2j * np.pi * FREQ
    omega = 2 * np.pi * 5e8
    peak = (s ** 2 + s * omega / 0.5 + omega ** 2) / (s ** 2 + s * omega / 5.0 + omega ** 2)
    gain = pole_and_delay(1000.0, 1e5, 0.2e-9) * peak
    magnitude = np.abs(gain)
    down = [index for index in range(len(FREQ) - 1) if magnitude[index] > 1 >= magnitude[index + 1]]
    assert len(down) == 2
    each = [180 + math.degrees(np.angle(gain[index])) for index in down]
    each = [value - 360 if value > 180 else value for value in each]
    phase_margin, crossover, _ = biasloop.margin(FREQ, gain)
    assert phase_margin == pytest.approx(min(each), abs=0.5)
    assert crossover == pytest.approx(FREQ[down[int(np.argmin(each))]], rel=0.02)


# ======================================================================
# Worst of the loops
# ======================================================================

@pytest.mark.parametrize("igc, iref", [(70.0, 50.0), (50.0, 70.0)])
def test_least_margin_either_order(tmp_path, igc, iref):
    margins = {("igc", "igc100"): igc, ("igc", "igc10"): igc + 10.0,
               ("iref", "igc100"): iref, ("iref", "igc10"): iref + 5.0}
    write_run(tmp_path, margins)
    figures = biasloop.figures(tmp_path)
    assert figures["phase_margin_igc_deg"] == pytest.approx(igc, abs=0.2)
    assert figures["phase_margin_iref_deg"] == pytest.approx(iref, abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(min(igc, iref), abs=0.2)


@pytest.mark.parametrize("high, low", [(65.0, 80.0), (80.0, 65.0)])
def test_least_over_gain_settings(high, low):
    result = {"phase_margin_igc_igc100_deg": high, "phase_margin_igc_igc10_deg": low,
              "phase_margin_iref_igc100_deg": 90.0, "phase_margin_iref_igc10_deg": 91.0}
    assert biasloop.summarise(result)["phase_margin_deg"] == min(high, low)


# ======================================================================
# Bad inputs
# ======================================================================

def test_no_crossover_below_unity():
    with pytest.raises(ValueError, match="no crossover"):
        biasloop.margin(FREQ, pole_and_delay(0.5, 1e5, 1e-9))


def test_no_crossover_above_unity():
    with pytest.raises(ValueError, match="stays above unity"):
        biasloop.margin(FREQ[:200], pole_and_delay(1000.0, 1e5, 1e-9, FREQ[:200]))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        biasloop.figures(tmp_path)


def test_garbled_file():
    with pytest.raises(ValueError, match="columns"):
        biasloop.loop_gain(CASES / "biasloop_garbled.dat")


def test_dead_injection(tmp_path):
    path = tmp_path / "igc100.dat"
    np.savetxt(path, np.column_stack([FREQ, -np.ones_like(FREQ), 0 * FREQ, FREQ, 0 * FREQ, 0 * FREQ]))
    with pytest.raises(ValueError, match="no signal"):
        biasloop.loop_gain(path)


def test_one_missing_loop(tmp_path):
    margins = {("igc", "igc100"): 70.0, ("igc", "igc10"): 70.0, ("iref", "igc100"): 70.0}
    write_run(tmp_path, margins)
    with pytest.raises(FileNotFoundError):
        biasloop.figures(tmp_path)


# ======================================================================
# Netlist surgery
# ======================================================================

def test_break_moves_only_the_follower_gate():
    text = (CASES / "biasloop_core.spice").read_text()
    broken = biasloop.break_loop(text, "igc")
    lines = broken.splitlines()
    follower = next(line for line in lines if line.startswith("X71 "))
    assert follower.split()[:5] == ["X71", "vcc", biasloop.BREAK, "bias1", "vss"]
    assert "l=0.13u" in follower
    assert "Xbias_XQP1 vcc igc igc vss npn13g2 nx=1" in lines
    assert "X30 vcc iref bias2 vss" in broken
    ends = lines.index(".ends chuq_core")
    assert lines[ends - 3].split()[:3] == ["lloop_hold", "igc", biasloop.BREAK]
    assert lines[ends - 1].startswith("vloop_inject")


def test_break_of_the_other_loop():
    broken = biasloop.break_loop((CASES / "biasloop_core.spice").read_text(), "iref")
    assert f"X30 vcc {biasloop.BREAK} bias2 vss" in broken
    assert "X71 vcc igc bias1 vss" in broken


def test_two_followers_fail():
    with pytest.raises(ValueError, match="2 MOS gates on igc"):
        biasloop.break_loop((CASES / "biasloop_two_gates.spice").read_text(), "igc")


def test_no_follower_fails():
    with pytest.raises(ValueError, match="0 MOS gates on vtest"):
        biasloop.break_loop((CASES / "biasloop_core.spice").read_text(), "vtest")


# ======================================================================
# Command
# ======================================================================

def fake_run(margins):
    """simulate() stand-in that writes each loop's wrdata file."""
    def simulate(deck, folder, name):
        assert "wrdata igc100.dat" in deck and "wrdata igc10.dat" in deck
        loop = Path(folder).name
        for level in biasloop.LEVELS:
            delay = math.radians(90.0 - margins[loop, level]) / (2 * np.pi * 1e8)
            write_loop(Path(folder) / f"{level}.dat", pole_and_delay(1000.0, 1e5, delay))
        return folder
    return simulate


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "biasloop_core.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "biasloop_core.spice"))
    return tmp_path


def test_command_prints_least_margin(signoff_env, monkeypatch, capsys):
    margins = {("igc", "igc100"): 75.0, ("igc", "igc10"): 62.0,
               ("iref", "igc100"): 80.0, ("iref", "igc10"): 81.0}
    monkeypatch.setattr(biasloop, "simulate", fake_run(margins))
    assert biasloop.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["phase_margin_deg"]) == pytest.approx(62.0, abs=0.2)
    assert biasloop.BREAK in (signoff_env / "iref" / "core.spice").read_text()


def test_command_fails_when_ngspice_fails(signoff_env, monkeypatch):
    def simulate(deck, folder, name):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(biasloop, "simulate", simulate)
    assert biasloop.main() == 1


def test_command_fails_without_netlist(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_env / "missing.spice"))
    assert biasloop.main() == 1


def test_command_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert biasloop.main() == 1
