# ----------------------------------------------------------------------
# test_pins.py  front-end figures behind pin impedances
# ----------------------------------------------------------------------
import cmath
import math

import pytest

from chuq import pins

FREQ = (4e9, 6e9, 8e9)

# Pin currents in A out of the core, and pin voltages in V, of a core
# at maximum gain with 0.2 ohm on each pin: vss 0.6 mV over the I return,
# which carries 0.3 mA of bias more than the Q return.
DC_CURRENTS = (7.0e-3, 4.3e-3, 4.0e-3)
DC_VOLTS = (1.46e-3, 0.86e-3, 0.8e-3)


# ======================================================================
# Case writers
# ======================================================================

def triple(freq, value):
    return f"{freq:.10e} {complex(value).real:.10e} {complex(value).imag:.10e}"


def write_sweep(path, columns):
    """wrdata rows of complex vectors, one list of values a vector."""
    rows = [" ".join(triple(freq, column[index]) for column in columns)
            for index, freq in enumerate(FREQ)]
    path.write_text("\n".join(rows) + "\n")


def write_dc(path, volts=DC_VOLTS, currents=DC_CURRENTS):
    values = [*volts, *currents]
    path.write_text(" ".join(f"0.0 {value:.10e}" for value in values) + "\n")


def write_on(path, s11=0.1, s21=1.0, s31=-1j, ground=(0.01, 0.02, 0.02)):
    """One sweep with the front-end S-parameters constant over FREQ."""
    volts = [(s11 + 1.0) / 2.0, s21 / 2.0, s31 / 2.0]
    write_sweep(path, [[value] * len(FREQ) for value in volts])
    write_sweep(path.with_name(path.name.replace("_on", "_ground")),
                [[value] * len(FREQ) for value in ground])


def write_case(folder, worse=None, s31=None, dc=None):
    """Every file of the bench. worse names a case with a poorer S31."""
    folder.mkdir(parents=True, exist_ok=True)
    for case in pins.CASES:
        write_on(folder / f"{case}_on.dat", s31=s31 if case == worse else -1j)
        for level in pins.LEVELS:
            write_dc(folder / f"{case}_{level}_dc.dat", *(dc or {}).get((case, level), ()))
    write_sweep(folder / "pins_off.dat", [[0.6] * 3, [0.0] * 3, [0.0] * 3])
    (folder / "pins_vcc.dat").write_text(
        "1.0e9 1.0e+01 0.0\n4.0e9 3.0e-01 4.0e-01\n8.0e9 8.0e-01 0.0\n")


# ======================================================================
# Known answers
# ======================================================================

def test_known_answer(tmp_path):
    s31 = 0.5 * cmath.exp(-1j * math.radians(100.0))
    write_case(tmp_path, worse="skew_q", s31=s31)
    result = pins.figures(tmp_path)
    assert result["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["amp_imbalance_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["phase_imbalance_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result["amp_imbalance_even_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["input_rl_db"] == pytest.approx(20.0, abs=1e-6)
    assert result["off_input_rl_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-6)
    assert result["vcc_band_ohm"] == pytest.approx(0.8)
    assert result["vcc_peak_ohm"] == pytest.approx(10.0)
    assert result["vcc_peak_mhz"] == pytest.approx(1000.0)


def test_pin_figures_known_answer(tmp_path):
    write_case(tmp_path)
    result = pins.figures(tmp_path)
    assert result["vss_current_even_igc100_ma"] == pytest.approx(7.0)
    assert result["rfi_current_skew_q_igc10_ma"] == pytest.approx(4.3)
    assert result["rfq_current_skew_q_igc10_ma"] == pytest.approx(4.0)
    assert result["vss_offset_even_igc100_mv"] == pytest.approx(0.6)
    assert result["return_offset_even_igc100_mv"] == pytest.approx(0.06)
    assert result["ac_current_vss_ma"] == pytest.approx(10.0)
    assert result["ac_current_rfq_ma"] == pytest.approx(20.0)
    assert result["ground_offset_mv"] == pytest.approx(0.06)


@pytest.mark.parametrize("worse", ["skew_i", "skew_q"])
def test_worst_case_in_both_orders(tmp_path, worse):
    s31 = 0.5 * cmath.exp(-1j * math.radians(100.0))
    write_case(tmp_path, worse=worse, s31=s31)
    result = pins.figures(tmp_path)
    assert result["phase_imbalance_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result[f"phase_imbalance_{worse}_deg"] == pytest.approx(10.0, abs=1e-6)
    assert result["amp_imbalance_db"] == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_return_offset_of_either_sign(tmp_path, sign):
    # one skewed case moves the Q return 0.3 mV off the I return, and the
    # larger vss offset is not part of the figure
    volts = (2.0e-3, 0.8e-3, 0.8e-3 - sign * 0.3e-3)
    write_case(tmp_path, dc={("skew_q", "igc10"): (volts, DC_CURRENTS)})
    result = pins.figures(tmp_path)
    assert result["return_offset_skew_q_igc10_mv"] == pytest.approx(sign * 0.3)
    assert result["vss_offset_skew_q_igc10_mv"] == pytest.approx(1.2)
    assert result["ground_offset_mv"] == pytest.approx(0.3)


# ======================================================================
# Shorted and dead pins
# ======================================================================
# A pin shorted to node 0 on the core side carries the others' current
# back into the core, so its sense source reads a negative current.

@pytest.mark.parametrize("pin", range(3))
def test_each_shorted_pin_refused(tmp_path, pin):
    currents = list(DC_CURRENTS)
    currents[pin] = -0.4e-3
    write_case(tmp_path, dc={("even", "igc100"): (DC_VOLTS, currents)})
    with pytest.raises(ValueError, match=pins.PINS[pin]):
        pins.figures(tmp_path)


@pytest.mark.parametrize("pin", range(3))
def test_each_dead_ac_sense_refused(tmp_path, pin):
    write_case(tmp_path)
    ground = [0.01, 0.02, 0.02]
    ground[pin] = 0.0
    write_on(tmp_path / "skew_q_on.dat", ground=ground)
    with pytest.raises(ValueError, match="shorted"):
        pins.figures(tmp_path)


def test_open_pin_refused(tmp_path):
    write_case(tmp_path, dc={("skew_q", "igc10"): (DC_VOLTS, (7.0e-3, 4.0e-3, 0.0))})
    with pytest.raises(ValueError, match="rfq"):
        pins.figures(tmp_path)


# ======================================================================
# Bad input
# ======================================================================

def test_garbled_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "skew_i_on.dat"
    path.write_text(path.read_text().replace("e", "x", 2))
    with pytest.raises(ValueError):
        pins.figures(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "even_igc10_dc.dat").write_text("0.0 7.0e-3 0.0\n")
    with pytest.raises(ValueError, match="columns"):
        pins.figures(tmp_path)


@pytest.mark.parametrize("name", ["skew_q_on.dat", "skew_i_ground.dat", "even_igc10_dc.dat", "pins_off.dat", "pins_vcc.dat"])
def test_missing_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        pins.figures(tmp_path)


def test_unequal_scales_fail(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "skew_i_on.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(ValueError, match="frequencies"):
        pins.figures(tmp_path)


def test_garbled_supply_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "pins_vcc.dat").write_text("1.0e9 1.0e+01\n")
    with pytest.raises(ValueError):
        pins.figures(tmp_path)


def test_supply_out_of_band_fails(tmp_path):
    (tmp_path / "pins_vcc.dat").write_text("1.0e9 10.0 0.0\n2.0e9 5.0 0.0\n")
    with pytest.raises(ValueError, match="4 to 8 GHz"):
        pins.read_supply(tmp_path / "pins_vcc.dat")

