# ----------------------------------------------------------------------------
# test_model_equations.py  settled bias of the loop model
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import equations  # noqa: E402
from model.equations import Comparator, Monitor, Pump  # noqa: E402

# ---- comparator --------------------------------------------------------------
CEILING = Comparator(up=(0.452, 2.5e-7, 3e-6), down=(-0.440, 3.6e-7, 2e-6))
PUMP = Pump(slew_up=200.0, slew_down=50.0, overshoot_top=0.003, overshoot_bottom=0.005)


def test_trip_up_by_hand():
    assert CEILING.trip_up(200.0) == pytest.approx(0.452 + 0.010 + 0.0006, abs=1e-12)


def test_trip_down_by_hand():
    assert CEILING.trip_down(50.0) == pytest.approx(0.440 - 0.006 - 0.0001, abs=1e-12)


def test_static_trips_at_zero_rate():
    assert (CEILING.trip_up(0.0), CEILING.trip_down(0.0)) == pytest.approx((0.452, 0.440), abs=1e-12)


@pytest.mark.parametrize("up, down, offset, hysteresis", [
    (0.005, 0.003, 0.001, 0.008),
    (0.003, 0.005, -0.001, 0.008),
    (0.452, -0.440, 0.446, 0.012),
])
def test_offset_and_hysteresis(up, down, offset, hysteresis):
    comparator = Comparator(up=(up, 0.0, 0.0), down=(down, 0.0, 0.0))
    assert comparator.offset == pytest.approx(offset, abs=1e-12)
    assert comparator.hysteresis == pytest.approx(hysteresis, abs=1e-12)


# ---- limit cycle -------------------------------------------------------------
def test_limit_cycle_by_hand():
    cycle = equations.limit_cycle(0.470, 0.430, PUMP)
    assert cycle == pytest.approx({"peak": 0.473, "trough": 0.425, "bias": 0.449, "ripple": 0.048}, abs=1e-12)


def test_limit_cycle_with_overshoots_swapped():
    pump = Pump(slew_up=200.0, slew_down=50.0, overshoot_top=0.005, overshoot_bottom=0.003)
    cycle = equations.limit_cycle(0.470, 0.430, pump)
    assert cycle == pytest.approx({"peak": 0.475, "trough": 0.427, "bias": 0.451, "ripple": 0.048}, abs=1e-12)


def test_ceiling_cycle_by_hand():
    cycle = equations.ceiling_cycle(CEILING, PUMP)
    assert cycle == pytest.approx({"peak": 0.4656, "trough": 0.4289, "bias": 0.44725, "ripple": 0.0367},
                                  abs=1e-12)


def test_ceiling_cycle_with_slews_swapped():
    pump = Pump(slew_up=50.0, slew_down=200.0, overshoot_top=0.003, overshoot_bottom=0.005)
    cycle = equations.ceiling_cycle(CEILING, pump)
    assert cycle["peak"] == pytest.approx(0.452 + 0.005 + 0.00015 + 0.003, abs=1e-12)
    assert cycle["trough"] == pytest.approx(0.440 - 0.012 - 0.0004 - 0.005, abs=1e-12)


# ---- monitor -----------------------------------------------------------------
GRID = np.linspace(0.0, 0.3, 601)
GAIN = 5.0
NULL = 0.1
TRANSIMPEDANCE = 2e6
OUTPUT_OFFSET = 0.015


def monitor(output, lag=1e-5):
    current = (output - OUTPUT_OFFSET) / TRANSIMPEDANCE
    return Monitor(grid=GRID, arrays=current, current=current, output=output, lag=lag)


def linear_monitor():
    return monitor(-GAIN * (GRID - NULL))


def test_fit_recovers_transimpedance_and_offset():
    resistance, offset = linear_monitor().fit()
    assert resistance == pytest.approx(TRANSIMPEDANCE, rel=1e-9)
    assert offset == pytest.approx(OUTPUT_OFFSET, abs=1e-12)


def test_fit_ignores_a_bend_far_from_the_null():
    output = -GAIN * (GRID - NULL)
    current = (output - OUTPUT_OFFSET) / TRANSIMPEDANCE
    current = current + 1e-6 * np.maximum(np.abs(output) - 0.1, 0.0) ** 2
    fitted = Monitor(grid=GRID, arrays=current, current=current, output=output, lag=0.0).fit()
    assert fitted == pytest.approx((TRANSIMPEDANCE, OUTPUT_OFFSET), rel=1e-9)


def test_nulls_of_arrays_and_current():
    arrays = 1e-9 * (0.1 - GRID)
    current = 1e-9 * (0.2 - GRID)
    found = Monitor(grid=GRID, arrays=arrays, current=current, output=-GRID, lag=0.0).nulls()
    assert found[0] == pytest.approx([0.1], abs=1e-12)
    assert found[1] == pytest.approx([0.2], abs=1e-12)


def test_slope_is_negative_for_a_falling_output():
    assert linear_monitor().slope(0.1234) == pytest.approx(-GAIN, rel=1e-9)


def test_turn_down_on_a_falling_output():
    assert linear_monitor().turn_down(-0.002) == pytest.approx(0.1004, abs=1e-12)
    assert linear_monitor().turn_down(0.007) == pytest.approx(0.0986, abs=1e-12)


def test_turn_down_takes_the_lowest_falling_crossing():
    grid = np.linspace(0.0, 0.5, 5001)
    output = 0.1 * np.cos(2 * np.pi * grid / 0.2)
    wavy = Monitor(grid=grid, arrays=output, current=output, output=output, lag=0.0)
    assert wavy.turn_down(0.0) == pytest.approx(0.05, abs=1e-6)
    assert wavy.turn_down(0.05) == pytest.approx(0.2 / 6, abs=1e-6)


def test_turn_down_on_a_rising_output_is_none():
    assert monitor(GAIN * (GRID - NULL)).turn_down(0.0) is None


# ---- monitor cycle -----------------------------------------------------------
MONITOR_COMPARATOR = Comparator(up=(0.003, 0.0, 1e-5), down=(0.002, 0.0, 2e-5))
MONITOR_PUMP = Pump(slew_up=100.0, slew_down=80.0, overshoot_top=0.002, overshoot_bottom=0.003)


def test_monitor_cycle_by_hand():
    cycle = equations.monitor_cycle(linear_monitor(), MONITOR_COMPARATOR, MONITOR_PUMP)
    assert cycle == pytest.approx({"peak": 0.1054, "trough": 0.0948, "bias": 0.1001, "ripple": 0.0106,
                                   "slope": 5.0}, abs=1e-9)


def test_monitor_cycle_without_lag():
    cycle = equations.monitor_cycle(monitor(-GAIN * (GRID - NULL), lag=0.0), MONITOR_COMPARATOR, MONITOR_PUMP)
    assert (cycle["peak"], cycle["trough"]) == pytest.approx((0.1044, 0.0956), abs=1e-9)


def test_monitor_cycle_when_the_output_never_falls_to_the_trip():
    assert equations.monitor_cycle(monitor(0.5 - GRID), MONITOR_COMPARATOR, MONITOR_PUMP) is None


def test_monitor_cycle_when_the_fast_trip_is_off_the_grid():
    near_end = monitor(-GAIN * (GRID - 0.2985))
    assert near_end.turn_down(MONITOR_COMPARATOR.trip_down(0.0)) == pytest.approx(0.2989, abs=1e-9)
    assert equations.monitor_cycle(near_end, MONITOR_COMPARATOR, MONITOR_PUMP) is None


# ---- settled bias ------------------------------------------------------------
def cycle(peak, trough):
    return {"peak": peak, "trough": trough, "bias": (peak + trough) / 2, "ripple": peak - trough}


def test_monitor_decides_when_its_peak_is_lower():
    found = equations.settled(cycle(0.47, 0.43), cycle(0.46, 0.42))
    assert found["decides"] == "monitor"
    assert found["bias"] == pytest.approx(0.44, abs=1e-12)


def test_ceiling_decides_when_its_peak_is_lower():
    found = equations.settled(cycle(0.46, 0.42), cycle(0.47, 0.43))
    assert found["decides"] == "ceiling"
    assert found["bias"] == pytest.approx(0.44, abs=1e-12)


def test_ceiling_decides_without_a_monitor_cycle():
    found = equations.settled(cycle(0.47, 0.43), None)
    assert found == {**cycle(0.47, 0.43), "decides": "ceiling"}


def test_settled_leaves_its_inputs_alone():
    ceiling, monitored = cycle(0.47, 0.43), cycle(0.46, 0.42)
    equations.settled(ceiling, monitored)
    assert "decides" not in ceiling and "decides" not in monitored
