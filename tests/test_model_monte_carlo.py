# ----------------------------------------------------------------------------
# test_model_monte_carlo.py  error budget of the model
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import monte_carlo  # noqa: E402
from model.monte_carlo import BudgetError  # noqa: E402


def run(**values):
    base = {"model_bias_mv": 456.0, "ceiling_threshold_mv": 455.0, "ceiling_offset_mv": 0.2,
            "model_ceiling_bias_mv": 456.0, "model_null_bias_mv": 500.0}
    base.update(values)
    return base


def junction_run(**values):
    base = run(model_bias_mv=300.0, model_null_bias_mv=300.0, array_null_mv=298.0, copy_null_mv=299.0,
               stage_offset_mv=1.0, comparator_offset_mv=0.5, monitor_slope_v_per_v=5.0)
    base.update(values)
    return base


# ---- held bias ---------------------------------------------------------------
def test_lower_peak_holds_in_both_orders():
    held, by_ceiling = monte_carlo.held_bias(np.array([450.0, 450.0]), 4.0, np.array([300.0, 470.0]), 2.0)
    assert held == pytest.approx([300.0, 450.0])
    assert list(by_ceiling) == [False, True]


def test_ripple_decides_between_close_cycles():
    # ceiling peak 452, null peak 451: the null turns the loop first
    held, by_ceiling = monte_carlo.held_bias(np.array([450.0]), 4.0, np.array([450.5]), 1.0)
    assert held[0] == pytest.approx(450.5)
    assert not by_ceiling[0]


def test_missing_null_never_holds():
    held, by_ceiling = monte_carlo.held_bias(np.array([456.0]), 4.0, np.array([np.inf]), 0.0)
    assert held[0] == 456.0 and by_ceiling[0]


# ---- contributions and spreads -----------------------------------------------
def test_contributions_refer_offsets_to_the_well():
    ceiling, monitor = monte_carlo.contributions(junction_run())
    assert ceiling["ceiling hysteresis, delay and pump"] == pytest.approx(456.0 - 455.0 - 0.2)
    assert monitor["current mirrors"] == pytest.approx(1.0)
    # stage offset 1 mV over |slope| 5 raises the turn, comparator offset lowers it
    assert monitor["stage offset"] == pytest.approx(0.2)
    assert monitor["monitor comparator offset"] == pytest.approx(-0.1)
    assert sum(monitor.values()) == pytest.approx(300.0)


def test_spreads_are_sample_sigmas_about_nominal():
    nominal = junction_run()
    samples = [junction_run(ceiling_threshold_mv=455.0 + d, model_ceiling_bias_mv=456.0 + d)
               for d in (-2.0, 0.0, 2.0)]
    sigma = monte_carlo.spreads(nominal, samples)
    assert sigma["ceiling level shift"] == pytest.approx(2.0)
    assert sigma["ceiling hysteresis, delay and pump"] == pytest.approx(0.0)
    assert sigma["sense arrays"] == pytest.approx(0.0)


def test_sample_without_null_fails():
    nominal = junction_run()
    with pytest.raises(BudgetError, match="no null"):
        monte_carlo.spreads(nominal, [junction_run(), run()])


# ---- draws -------------------------------------------------------------------
def case(null=np.inf):
    return {"temps": np.array([0.0, 27.0, 70.0]), "temp": 27.0,
            "ceiling": np.array([450.0, 456.0, 463.0]), "null": np.array([null, null, null]),
            "ceiling_ripple": 4.0, "null_ripple": 2.0}


def test_one_source_alone_has_its_sigma():
    sigma = {"ceiling level shift": 3.0, "noise": 0.5, "IBIAS tolerance": 4.0}
    held, temp, _ = monte_carlo.draw(case(), sigma, np.random.default_rng(1), 200000, only="ceiling level shift")
    assert np.std(held) == pytest.approx(3.0, rel=0.01)
    assert np.mean(held) == pytest.approx(456.0, abs=0.05)
    assert np.all(temp == 27.0)


def test_temperature_alone_spans_the_nominal_runs():
    held, temp, _ = monte_carlo.draw(case(), {"noise": 0.0}, np.random.default_rng(2), 100000, only="temperature")
    assert temp.min() >= 0.0 and temp.max() <= 70.0
    assert held.min() >= 450.0 - 1e-9 and held.max() <= 463.0 + 1e-9
    assert np.std(held) > 3.0


def test_fixed_seed_repeats():
    sigma = {"ceiling level shift": 3.0, "noise": 0.5, "IBIAS tolerance": 4.0}
    first, _, _ = monte_carlo.draw(case(), sigma, np.random.default_rng(7), 1000)
    second, _, _ = monte_carlo.draw(case(), sigma, np.random.default_rng(7), 1000)
    assert np.array_equal(first, second)


# ---- leakage over its minimum --------------------------------------------------
def test_flat_leakage_ratio_is_one():
    bias = np.linspace(0, 500, 201)
    curves = {t: (bias, np.full_like(bias, 1e-12)) for t in (0.0, 27.0, 70.0)}
    ratio = monte_carlo.leakage_ratios(np.array([100.0, 400.0]), 4.0, np.array([10.0, 60.0]), curves)
    assert ratio == pytest.approx([1.0, 1.0])


def test_exponential_leakage_ratio():
    # leakage doubles every 100 mV from its minimum at 0 mV
    bias = np.linspace(0, 500, 501)
    curves = {t: (bias, 1e-12 * 2 ** (bias / 100)) for t in (0.0, 27.0, 70.0)}
    ratio = monte_carlo.leakage_ratios(np.array([100.0, 300.0]), 0.0, np.array([27.0, 27.0]), curves)
    assert ratio == pytest.approx([2.0, 8.0], rel=1e-3)


# ---- reading runs --------------------------------------------------------------
def test_missing_log_fails(tmp_path):
    with pytest.raises(BudgetError, match="no log"):
        monte_carlo.read_figures(tmp_path / "command.log")


def test_log_without_bias_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ceiling_threshold_mv = 455\nmodel_ceiling_bias_mv = 456\n")
    with pytest.raises(BudgetError, match="no model_bias_mv"):
        monte_carlo.read_figures(log)


def test_pick_needs_exactly_one_run(tmp_path):
    names = ["typ_junction_1.0_loop_0.0_temp_70.0", "typ_junction_1.0_loop_0.0_temp_70.0_sample_1",
             "typ_junction_1.0_loop_0.0_temp_70.0_sample_10"]
    folders = {n: tmp_path / n for n in names}
    assert monte_carlo.pick(folders, "typ", 70.0, 1).name == names[0]
    assert monte_carlo.pick(folders, "typ", 70.0, 1, 1).name == names[1]
    with pytest.raises(BudgetError, match="0 runs match"):
        monte_carlo.pick(folders, "typ", 27.0, 0)


def test_empty_output_fails(tmp_path):
    with pytest.raises(BudgetError, match="no model runs"):
        monte_carlo.run_folders([tmp_path])
