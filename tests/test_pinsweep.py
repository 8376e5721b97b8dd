# ----------------------------------------------------------------------
# test_pinsweep.py  pin inductance search and its parsing
# ----------------------------------------------------------------------
import pytest

from chuq import pinsweep

GOOD = {"amp_imbalance_db": 0.2, "phase_imbalance_deg": 2.0,
        "input_rl_db": 15.0, "off_input_rl_db": 16.0}


def figures(**changes):
    result = dict(GOOD)
    result.update(changes)
    return result


def test_margins_known_answer():
    margins = pinsweep.margins(figures(amp_imbalance_db=1.5, input_rl_db=12.0))
    assert margins["amp_imbalance_db"] == pytest.approx(-0.5)
    assert margins["phase_imbalance_deg"] == pytest.approx(3.0)
    assert margins["input_rl_db"] == pytest.approx(2.0)


def test_tightest_in_both_orders():
    worse = figures(phase_imbalance_deg=4.5)
    first = pinsweep.tightest({"tt": figures(), "slow_cold": worse})
    second = pinsweep.tightest({"tt": worse, "slow_cold": figures()})
    assert first[0] == pytest.approx(0.5) and first[1:] == ("slow_cold", "phase_imbalance_deg")
    assert second[0] == pytest.approx(0.5) and second[1:] == ("tt", "phase_imbalance_deg")


def test_search_stops_at_first_miss():
    # the input return loss falls 2 dB a step and misses at the fourth
    def evaluate(step):
        return {"tt": figures(input_rl_db=16.0 - 2.0 * step), "slow_cold": figures()}
    passed, passed_row, failed, failed_row = pinsweep.search((1, 2, 3, 4, 5), evaluate)
    assert (passed, failed) == (3, 4)
    assert passed_row[2] == "input_rl_db" and failed_row[2] == "input_rl_db"


def test_search_first_step_missing():
    result = pinsweep.search((1, 2), lambda step: {"tt": figures(amp_imbalance_db=2.0)})
    assert result[0] is None and result[2] == 1


def test_missing_figure_fails():
    broken = dict(GOOD)
    del broken["off_input_rl_db"]
    with pytest.raises(ValueError):
        pinsweep.margins(broken)


def test_nan_fails():
    with pytest.raises(ValueError):
        pinsweep.margins(figures(input_rl_db=float("nan")))


def test_parse_reads_one_corner():
    text = ("sparam_pins tt: gain_db=11.26, amp_imbalance_db=0.17271, phase_imbalance_deg=2.1938, "
            "input_rl_db=16.012, ground_current_ma=56.806, off_input_rl_db=17.626\n"
            "row sparam_pins_amplitude, met: 0.17 dB\n")
    parsed = pinsweep.parse(text, "tt")
    assert parsed["input_rl_db"] == pytest.approx(16.012)
    with pytest.raises(ValueError):
        pinsweep.parse(text, "slow_cold")
