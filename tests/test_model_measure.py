# ----------------------------------------------------------------------------
# test_model_measure.py  waveform measurements of the loop model
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, measure  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def line(start, stop, count):
    return np.linspace(start, stop, count)


def triangle(time, offset, amplitude, period, phase):
    fraction = np.mod(time / period + phase, 1.0)
    return offset + amplitude * (4 * np.abs(fraction - 0.5) - 1)


# ---- input checks ------------------------------------------------------------
GARBLED = [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0], "NaN or infinity"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "unequal length"),
    ([0.0], [1.0], "fewer than two points"),
]


@pytest.mark.parametrize("x, y, message", GARBLED)
def test_crossings_rejects_garbled_vectors(x, y, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.crossings(x, y, 0.5)


@pytest.mark.parametrize("x, y, message", GARBLED)
def test_value_at_rejects_garbled_vectors(x, y, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.value_at(x, y, 0.0)


@pytest.mark.parametrize("x, y, message", GARBLED)
def test_integrated_noise_rejects_garbled_vectors(x, y, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.integrated_noise(x, y, 1.0, 2.0)


def test_measure_error_is_a_value_error():
    assert issubclass(measure.MeasureError, ValueError)


# ---- crossings ---------------------------------------------------------------
FREQUENCY = 1e3


def sine():
    time = line(0.0, 2.3e-3, 10001)
    return time, np.sin(2 * np.pi * FREQUENCY * time)


def test_sine_rising_crossings():
    time, value = sine()
    found = measure.crossings(time, value, 0.5, +1)
    assert found == pytest.approx(np.array([1 / 12, 13 / 12, 25 / 12]) / FREQUENCY, abs=1e-9)


def test_sine_falling_crossings():
    time, value = sine()
    found = measure.crossings(time, value, 0.5, -1)
    assert found == pytest.approx(np.array([5 / 12, 17 / 12]) / FREQUENCY, abs=1e-9)


def test_sine_both_directions_in_time_order():
    time, value = sine()
    found = measure.crossings(time, value, 0.5)
    expected = np.array([1, 5, 13, 17, 25]) / 12 / FREQUENCY
    assert found == pytest.approx(expected, abs=1e-9)


def test_negative_level():
    time, value = sine()
    found = measure.crossings(time, value, -0.5, -1)
    assert found == pytest.approx(np.array([7 / 12, 19 / 12]) / FREQUENCY, abs=1e-9)


def test_no_crossing_is_empty():
    assert measure.crossings([0.0, 1.0, 2.0], [0.1, 0.2, 0.3], 0.5).size == 0


def test_first_zero_falling_before_rising():
    x = line(0.0, 1.0, 1001)
    assert measure.first_zero(x, (x - 0.3) * (x - 0.7)) == pytest.approx(0.3, abs=1e-5)


def test_first_zero_rising_before_falling():
    x = line(0.0, 1.0, 1001)
    assert measure.first_zero(x, -(x - 0.2) * (x - 0.65)) == pytest.approx(0.2, abs=1e-5)


def test_first_zero_without_a_zero_fails():
    x = line(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError, match="no zero crossing"):
        measure.first_zero(x, x + 0.1)


# ---- values and slopes -------------------------------------------------------
def test_value_at_on_a_line():
    x = line(0.0, 1.0, 11)
    assert measure.value_at(x, 3 * x - 1, [0.25, 0.55]) == pytest.approx([-0.25, 0.65], abs=1e-12)


@pytest.mark.parametrize("point", [-0.01, 1.01])
def test_value_at_outside_fails(point):
    x = line(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(x, x, [0.5, point])


def test_negative_slope_beside_a_kink():
    x = line(0.0, 1.0, 1001)
    y = np.where(x < 0.6, -2.5 * x + 0.7, 10 * x - 7.7)
    assert measure.slope_at(x, y, 0.3, 0.05) == pytest.approx(-2.5, rel=1e-9)


def test_slope_with_too_few_points_fails():
    x = line(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError, match="fewer than three points"):
        measure.slope_at(x, x, 0.5, 0.06)


# ---- swept branches ----------------------------------------------------------
def hysteretic_sweep():
    time = line(0.0, 2.0, 401)
    sweep = np.where(time <= 1.0, time, 2.0 - time)
    output = np.where(time <= 1.0, sweep + 0.1, sweep - 0.1)
    return time, sweep, output


def test_branches_are_split_at_the_turn_and_sorted():
    time, sweep, output = hysteretic_sweep()
    (rise_x, rise), (fall_x, fall) = measure.split_branches(time, sweep, {"output": output}, 1.0)
    assert np.all(np.diff(rise_x) > 0) and np.all(np.diff(fall_x) > 0)
    assert rise["output"] == pytest.approx(rise_x + 0.1, abs=1e-12)
    assert fall["output"] == pytest.approx(fall_x - 0.1, abs=1e-12)


def test_branch_mean_cancels_the_hysteresis():
    time, sweep, output = hysteretic_sweep()
    (rise_x, rise), (fall_x, fall) = measure.split_branches(time, sweep, {"output": output}, 1.0)
    grid = line(0.1, 0.9, 81)
    mean = measure.branch_mean(rise_x, rise["output"], fall_x, fall["output"], grid)
    assert mean == pytest.approx(grid, abs=1e-12)


def test_branch_mean_past_a_branch_fails():
    x = line(0.0, 1.0, 11)
    with pytest.raises(measure.MeasureError, match="past a branch"):
        measure.branch_mean(x, x, x[2:], x[2:], line(0.1, 0.9, 9))


# ---- limit cycle -------------------------------------------------------------
def test_whole_period_mean_of_an_offset_triangle():
    time = line(0.0, 3.37e-3, 33701)
    value = triangle(time, 0.4, 0.05, 1e-3, 0.13)
    mean, cycles = measure.whole_period_mean(time, value, 0.42)
    assert mean == pytest.approx(0.4, abs=2e-6)
    assert cycles == 2


def test_whole_period_mean_needs_two_upward_crossings():
    time = line(0.0, 1.5e-3, 1501)
    value = triangle(time, 0.4, 0.05, 1e-3, 0.0)
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.whole_period_mean(time, value, 0.4)


def test_output_edges_keep_their_direction():
    time = np.array([0.0, 1.0, 1.2, 3.0, 3.4, 5.0, 5.1, 6.0])
    output = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    rising, falling = measure.output_edges(time, output, 0.6)
    assert rising == pytest.approx([1.1, 5.05], abs=1e-12)
    assert falling == pytest.approx([3.2], abs=1e-12)


# ---- ramp law ----------------------------------------------------------------
RATES = np.array([10.0, 50.0, 250.0, 1000.0])


def law(static, q, t0, rate):
    return static + math.copysign(math.sqrt(2 * abs(q) * rate), q) + t0 * rate


@pytest.mark.parametrize("static, q, t0", [(-0.012, 2e-7, 20e-6), (0.004, -5e-8, 3e-6), (0.0, 0.0, 1e-5)])
def test_ramp_law_recovers_its_terms(static, q, t0):
    trips = [law(static, q, t0, rate) for rate in RATES]
    found = measure.ramp_law(RATES, trips)
    assert found == pytest.approx((static, q, t0), rel=1e-6, abs=1e-12)


def test_ramp_trip_by_hand():
    assert measure.ramp_trip(0.004, 2.5e-7, 3e-6, 200.0) == pytest.approx(0.0146, abs=1e-12)
    assert measure.ramp_trip(0.004, -2.5e-7, 3e-6, 200.0) == pytest.approx(-0.0054, abs=1e-12)


def test_ramp_trip_inverts_the_fit():
    trips = [law(-0.012, 2e-7, 20e-6, rate) for rate in RATES]
    fitted = measure.ramp_law(RATES, trips)
    assert measure.ramp_trip(*fitted, 120.0) == pytest.approx(law(-0.012, 2e-7, 20e-6, 120.0), abs=1e-9)


@pytest.mark.parametrize("rates, trips, message", [
    ([10.0, 50.0], [0.01, 0.02], "three or more"),
    ([10.0, 50.0, 250.0], [0.01, 0.02], "three or more"),
    ([10.0, 0.0, 250.0], [0.01, 0.02, 0.03], "positive"),
    ([10.0, -50.0, 250.0], [0.01, 0.02, 0.03], "positive"),
])
def test_ramp_law_rejects_bad_points(rates, trips, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ramp_law(rates, trips)


def test_ramp_law_rejects_a_nan_trip():
    with pytest.raises(measure.MeasureError):
        measure.ramp_law([10.0, 50.0, 250.0], [0.01, np.nan, 0.03])


# ---- noise -------------------------------------------------------------------
def test_flat_density():
    frequency = np.logspace(0, 7, 71)
    density = np.full_like(frequency, 10e-9)
    found = measure.integrated_noise(frequency, density, 10.0, 1e5)
    assert found == pytest.approx(10e-9 * math.sqrt(1e5 - 10.0), rel=1e-6)


def test_flicker_density():
    frequency = np.logspace(0, 7, 8)
    knee = 1e-6
    density = knee / np.sqrt(frequency)
    found = measure.integrated_noise(frequency, density, 10.0, 1e5)
    assert found == pytest.approx(math.sqrt(knee ** 2 * math.log(1e4)), rel=1e-4)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (10.0, 2e7), (1e3, 1e3), (1e4, 1e3)])
def test_band_outside_the_analysis_fails(low, high):
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(measure.MeasureError, match="band outside"):
        measure.integrated_noise(frequency, np.ones_like(frequency), low, high)


def test_falling_frequencies_fail():
    frequency = np.array([1.0, 10.0, 5.0, 100.0])
    with pytest.raises(measure.MeasureError, match="must rise"):
        measure.integrated_noise(frequency, np.ones(4), 2.0, 50.0)


# ---- triangles and trip points -----------------------------------------------
CENTRE = 0.45
SPANS = (0.004, 0.006, 0.010)
HOLD = 300e-6
SUPPLY = 1.2
EDGE = 1e-9


def test_triangles_follow_their_rates():
    points, turns = blocks._triangles(HOLD, CENTRE, SPANS, TRIANGLE_RATES, HOLD)
    times, values = np.array(points).T
    assert np.all(np.diff(times) > 0)
    assert points[:2] == [(0, CENTRE - SPANS[0]), (HOLD, CENTRE - SPANS[0])]
    assert len(turns) == 3
    for (start, top, end, rate), span, expected in zip(turns, SPANS, TRIANGLE_RATES):
        assert rate == expected
        assert np.interp([start, top, end], times, values) == pytest.approx(
            [CENTRE - span, CENTRE + span, CENTRE - span], abs=1e-12)
        assert (top - start, end - top) == pytest.approx((2 * span / rate, 2 * span / rate), rel=1e-12)
    for (_, _, end, _), (start, _, _, _) in zip(turns, turns[1:]):
        assert start - end == pytest.approx(20e-6, rel=1e-9)


def trip_law(static, q, t0, rate):
    return static + math.sqrt(2 * q * rate) + t0 * rate


TRIANGLE_RATES = (10.0, 50.0, 250.0)
UP_LAW = (0.0030, 4e-8, 2e-6)
DOWN_LAW = (0.0018, 1e-8, 5e-6)


def comparator_run(skip=(), chatter=False, inverted=False):
    """A comparator with known ramp laws, driven by the model's triangles."""
    points, turns = blocks._triangles(HOLD, 0.0, SPANS, TRIANGLE_RATES, HOLD)
    edges = []
    for index, (start, top, end, rate) in enumerate(turns):
        if index in skip:
            continue
        span = SPANS[index]
        up = trip_law(*UP_LAW, rate)
        down = -trip_law(*DOWN_LAW, rate)
        edges.append((start + (up + span) / rate, 0.0, SUPPLY))
        if chatter:
            glitch = start + (up + span) / rate + 1e-6
            edges += [(glitch, SUPPLY, 0.0), (glitch + 1e-6, 0.0, SUPPLY)]
        edges.append((top + (span - down) / rate, SUPPLY, 0.0))
    stop = points[-1][0]
    output = [(0.0, 0.0)]
    for time, before, after in edges:
        output += [(time - EDGE, before), (time + EDGE, after)]
    output.append((stop, 0.0))
    output_times, output_values = np.array(output).T
    point_times, point_values = np.array(points).T
    time = np.unique(np.concatenate([point_times, output_times, line(0.0, stop, 2001)]))
    signal = np.interp(time, point_times, point_values)
    out = np.interp(time, output_times, output_values)
    if inverted:
        out = SUPPLY - out
    return time, signal, out, np.full_like(time, SUPPLY), turns


def test_trips_at_each_rate():
    time, signal, output, supply, turns = comparator_run()
    found = blocks._trips(time, signal, output, supply, turns, +1)
    assert found["rates"] == pytest.approx(TRIANGLE_RATES)
    assert found["trip_up"] == pytest.approx([trip_law(*UP_LAW, r) for r in TRIANGLE_RATES], abs=1e-9)
    assert found["trip_down"] == pytest.approx([-trip_law(*DOWN_LAW, r) for r in TRIANGLE_RATES], abs=1e-9)


def test_trips_give_both_ramp_laws():
    time, signal, output, supply, turns = comparator_run()
    found = blocks._trips(time, signal, output, supply, turns, +1)
    assert found["law_up"] == pytest.approx(UP_LAW, rel=1e-4, abs=1e-12)
    assert found["law_down"] == pytest.approx(DOWN_LAW, rel=1e-4, abs=1e-12)


def test_inverted_output_with_negative_polarity():
    time, signal, output, supply, turns = comparator_run(inverted=True)
    found = blocks._trips(time, signal, output, supply, turns, -1)
    assert found["trip_up"] == pytest.approx([trip_law(*UP_LAW, r) for r in TRIANGLE_RATES], abs=1e-9)
    assert found["trip_down"] == pytest.approx([-trip_law(*DOWN_LAW, r) for r in TRIANGLE_RATES], abs=1e-9)


def test_inverted_output_with_positive_polarity_fails():
    time, signal, output, supply, turns = comparator_run(inverted=True)
    with pytest.raises(SimulationError, match="against the ramp"):
        blocks._trips(time, signal, output, supply, turns, +1)


def test_chatter_on_a_ramp_fails():
    time, signal, output, supply, turns = comparator_run(chatter=True)
    with pytest.raises(SimulationError, match=r"0\.01 mV/us: 2 rising and 1 falling edges, 1 against"):
        blocks._trips(time, signal, output, supply, turns, +1)


def test_missing_edges_fail():
    time, signal, output, supply, turns = comparator_run(skip=(1,))
    with pytest.raises(SimulationError, match=r"0\.05 mV/us: 0 rising and 0 falling edges"):
        blocks._trips(time, signal, output, supply, turns, +1)


# ---- level shift zero --------------------------------------------------------
def test_shift_zero_averages_the_branches():
    start, turn, vdd = 300e-6, 620e-6, 1.2
    time = line(0.0, 940e-6, 9401)
    bias = np.interp(time, [0.0, start, turn, 940e-6], [0.3, 0.3, 0.62, 0.3])
    lag = np.where(time <= turn, 0.004, -0.004)
    difference = 2.5 * (bias - 0.45 - lag)
    raw = {"time": time, "v(vnw)": bias + vdd, "v(vdd)": np.full_like(time, vdd),
           "v(ceil_p)": 0.6 + difference / 2, "v(ceil_n)": 0.6 - difference / 2}
    threshold, gain = blocks._shift_zero(raw, start, turn, 940e-6)
    assert threshold == pytest.approx(0.45, abs=1e-9)
    assert gain == pytest.approx(2.5, rel=1e-9)


def test_shift_zero_reads_only_its_own_window():
    # a second ramp after the window crosses 50 mV higher and must be ignored
    start, turn, end, vdd = 300e-6, 620e-6, 940e-6, 1.2
    time = line(0.0, 1580e-6, 15801)
    bias = np.interp(time, [0.0, start, turn, end, 1260e-6, 1580e-6], [0.3, 0.3, 0.62, 0.3, 0.62, 0.3])
    zero = np.where(time <= end, 0.45, 0.50)
    difference = 2.5 * (bias - zero)
    raw = {"time": time, "v(vnw)": bias + vdd, "v(vdd)": np.full_like(time, vdd),
           "v(ceil_p)": 0.6 + difference / 2, "v(ceil_n)": 0.6 - difference / 2}
    assert blocks._shift_zero(raw, start, turn, end)[0] == pytest.approx(0.45, abs=1e-9)
    assert blocks._shift_zero(raw, end, 1260e-6, 1580e-6)[0] == pytest.approx(0.50, abs=1e-9)
