# ----------------------------------------------------------------------------
# measure.py  measurements on simulated waveforms and spectra
# ----------------------------------------------------------------------------
"""Crossings, branch averages, fits and noise integrals of the model's runs."""

import numpy as np
from scipy import integrate, linalg


class MeasureError(ValueError):
    pass


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    size = arrays[0].size
    for a in arrays:
        if a.size != size:
            raise MeasureError("vectors of unequal length")
        if a.size < 2:
            raise MeasureError("fewer than two points")
        if not np.all(np.isfinite(a)):
            raise MeasureError("a vector holds NaN or infinity")
    return arrays


# ---- crossings ---------------------------------------------------------------
def crossings(x, y, level, direction=0):
    """x where y crosses level, interpolated: +1 rising, -1 falling, 0 both."""
    x, y = _checked(x, y)
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = above[i + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        share = (level - y[i]) / (y[i + 1] - y[i])
        found.append(x[i] + share * (x[i + 1] - x[i]))
    return np.array(found)


def first_zero(x, y):
    """x of the first sign change of y over increasing x."""
    zeros = crossings(x, y, 0.0)
    if zeros.size == 0:
        raise MeasureError("no zero crossing")
    return float(zeros[0])


def value_at(x, y, points):
    x, y = _checked(x, y)
    points = np.asarray(points, dtype=float)
    if np.any(points < x[0]) or np.any(points > x[-1]):
        raise MeasureError("a point lies outside the vector")
    return np.interp(points, x, y)


def slope_at(x, y, point, half_width):
    """Least-squares slope of y against x within half_width of point."""
    x, y = _checked(x, y)
    near = np.abs(x - point) <= half_width
    if np.count_nonzero(near) < 3:
        raise MeasureError("fewer than three points for a slope")
    return float(np.polyfit(x[near], y[near], 1)[0])


# ---- swept branches ----------------------------------------------------------
def split_branches(time, sweep, values, turn):
    """Rising and falling branches of a triangular sweep, each by sweep value."""
    time, sweep = _checked(time, sweep)
    rising = time <= turn
    falling = time > turn
    branches = []
    for part in (rising, falling):
        order = np.argsort(sweep[part])
        branches.append((sweep[part][order], {k: np.asarray(v)[part][order] for k, v in values.items()}))
    return branches


def branch_mean(rise_x, rise_y, fall_x, fall_y, grid):
    """Average of two branches at equal sweep value, on grid."""
    for x in (rise_x, fall_x):
        if grid[0] < x[0] or grid[-1] > x[-1]:
            raise MeasureError("the grid reaches past a branch")
    return (np.interp(grid, rise_x, rise_y) + np.interp(grid, fall_x, fall_y)) / 2


# ---- limit cycle -------------------------------------------------------------
def whole_period_mean(time, value, level):
    """Mean of value between its first and last upward crossings of level."""
    time, value = _checked(time, value)
    ups = crossings(time, value, level, +1)
    if ups.size < 2:
        raise MeasureError("fewer than two upward crossings, so no whole period")
    start, end = ups[0], ups[-1]
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([level], value[inside], [level]))
    return float(integrate.trapezoid(v, t) / (end - start)), ups.size - 1


def output_edges(time, output, threshold):
    """Times of the output's rising and falling edges."""
    return crossings(time, output, threshold, +1), crossings(time, output, threshold, -1)


# ---- comparator --------------------------------------------------------------
def ramp_law(rates, trips):
    """Fits trip = static + sqrt(2 q rate) + t0 rate to trip points at three or
    more ramp rates (all in the same units) and returns (static, q, t0).

    A comparator that integrates its overdrive needs a charge q of overdrive
    times time before it turns; t0 is its pure delay."""
    rates = np.asarray(rates, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if rates.size < 3 or rates.size != trips.size:
        raise MeasureError("the ramp law needs three or more trip points")
    if not np.all(np.isfinite(rates)) or not np.all(np.isfinite(trips)):
        raise MeasureError("a trip point or rate is NaN or infinite")
    if np.any(rates <= 0):
        raise MeasureError("ramp rates must be positive")
    matrix = np.column_stack([np.ones_like(rates), np.sqrt(2 * rates), rates])
    (static, root_q, t0), *_ = linalg.lstsq(matrix, trips)
    return float(static), float(np.sign(root_q) * root_q ** 2), float(t0)


def ramp_trip(static, q, t0, rate):
    """Trip point on a ramp of the given rate, from the fitted ramp law."""
    return static + np.sign(q) * np.sqrt(2 * abs(q) * rate) + t0 * rate


# ---- noise -------------------------------------------------------------------
def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, log-interpolated."""
    frequency, density = _checked(frequency, density)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise MeasureError("band outside the analysed range")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(integrate.trapezoid(power, grid)))
