# ----------------------------------------------------------------------
# test_pinsweep.py  pin inductance search and its parsing
# ----------------------------------------------------------------------
import pytest

from chuq import pinsweep

GOOD = {"amp_imbalance_db": 0.2, "phase_imbalance_deg": 2.0,
        "input_rl_db": 15.0, "off_input_rl_db": 16.0, "mu_min": 2.0}


def figures(**changes):
    result = dict(GOOD)
    result.update(changes)
    return result


def corners(**by_corner):
    """Figures at every corner of a full step, changed where named."""
    result = {"tt": figures(), "slow_cold": figures(), "fast_cold": {"mu_min": 2.0}}
    for corner, changes in by_corner.items():
        result[corner] = {**result[corner], **changes}
    return result


# ======================================================================
# Margins and the tightest row
# ======================================================================

def test_margins_known_answer():
    margins = pinsweep.margins(figures(amp_imbalance_db=1.5, input_rl_db=12.0, mu_min=0.8))
    assert margins["amp_imbalance_db"] == pytest.approx(-0.5)
    assert margins["phase_imbalance_deg"] == pytest.approx(3.0)
    assert margins["input_rl_db"] == pytest.approx(2.0)
    assert margins["mu_min"] == pytest.approx(-0.2)


def test_tightest_in_both_orders():
    first = pinsweep.tightest(corners(slow_cold={"phase_imbalance_deg": 4.5}))
    second = pinsweep.tightest(corners(tt={"phase_imbalance_deg": 4.5}))
    assert first[0] == pytest.approx(0.5) and first[1:] == ("slow_cold", "phase_imbalance_deg")
    assert second[0] == pytest.approx(0.5) and second[1:] == ("tt", "phase_imbalance_deg")


def test_mu_at_the_stability_corner_is_judged():
    row = pinsweep.tightest(corners(fast_cold={"mu_min": 0.9}))
    assert row[0] == pytest.approx(-0.1) and row[1:] == ("fast_cold", "mu_min")


def test_sweep_without_stability_needs_no_mu():
    steps = {"tt": figures(mu_min=0.1), "slow_cold": figures()}
    row = pinsweep.tightest(steps, stability=False)
    assert row[2] != "mu_min"
    with pytest.raises(ValueError, match="corners"):
        pinsweep.tightest(steps)


def test_missing_corner_fails():
    steps = corners()
    del steps["fast_cold"]
    with pytest.raises(ValueError, match="corners"):
        pinsweep.tightest(steps)


def test_stability_mu_takes_the_least_of_its_cases():
    printed = {"mu_min_own_igc100": 1.4, "mu_min_own_igc10": 1.2,
               "mu_min_shared_igc100": 0.6, "mu_min_shared_igc10": 1.0}
    assert pinsweep.stability_mu(printed, ("own",))["mu_min"] == pytest.approx(1.2)
    assert pinsweep.stability_mu(printed, ("shared",))["mu_min"] == pytest.approx(0.6)
    assert pinsweep.stability_mu(printed, ("own", "shared"))["mu_min"] == pytest.approx(0.6)
    del printed["mu_min_own_igc10"]
    with pytest.raises(ValueError):
        pinsweep.stability_mu(printed, ("own",))


# ======================================================================
# Search
# ======================================================================

def test_search_stops_at_first_miss():
    # the input return loss falls 2 dB a step and misses at the fourth
    def evaluate(step):
        return corners(tt={"input_rl_db": 16.0 - 2.0 * step})
    passed, passed_row, failed, failed_row = pinsweep.search((1, 2, 3, 4, 5), evaluate)
    assert (passed, failed) == (3, 4)
    assert passed_row[2] == "input_rl_db" and failed_row[2] == "input_rl_db"


def test_search_first_step_missing():
    result = pinsweep.search((1, 2), lambda step: corners(tt={"amp_imbalance_db": 2.0}))
    assert result[0] is None and result[2] == 1


# ======================================================================
# Bad input
# ======================================================================

def test_missing_figure_fails():
    broken = dict(GOOD)
    del broken["off_input_rl_db"]
    with pytest.raises(ValueError):
        pinsweep.margins(broken)


def test_nan_fails():
    with pytest.raises(ValueError):
        pinsweep.margins(figures(input_rl_db=float("nan")))


def test_read_figures_known_answer(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_db = 11.26\namp_imbalance_db = 0.17271\n\nmu_min = nan\n")
    read = pinsweep.read_figures(path)
    assert read["amp_imbalance_db"] == pytest.approx(0.17271)
    assert read["mu_min"] != read["mu_min"]


@pytest.mark.parametrize("text", ["gain_db = 11.26\nstability: no such file\n", "", "gain_db 11.26\n"])
def test_read_figures_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        pinsweep.read_figures(path)


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pinsweep.read_figures(tmp_path / "post.log")
