# ----------------------------------------------------------------------------
# equations.py  settled bias of the loop, from its blocks' parameters
# ----------------------------------------------------------------------------
"""The held bias of a bang-bang loop with one integrator.

Bias V is VNW - VDD. In the slow gear the hold moves at s_up and s_down and
the well follows it, overshooting by d_top and d_bottom past each reversal.
A comparator turns the direction at a trip point that moves with the ramp
rate r of its input:

    trip(r) = static + sqrt(2 q r) + t0 r

which is the static trip point, the overdrive charge q that it integrates
before it turns, and its pure delay t0. The loop then cycles between

    peak   = V_up(s_up)     + d_top
    trough = V_down(s_down) - d_bottom

and the held bias, the mean of that triangle, is (peak + trough) / 2.

The ceiling turns the loop where its level shift crosses zero, at V_c, with
the comparator's trip points referred to the well by the shift's gain g.
The monitor turns it where the stage output A(V) = R_t (I_arr(V) + dI_m(V))
+ A_os meets the monitor comparator's trip points. I_arr is the arrays'
difference with unity copies, dI_m the copies' error, A_os the stage's
output offset. Because A falls as V rises, the monitor turns the loop down
where A(V) falls to its down trip, with the stage's lag tau adding s tau.
The loop holds at whichever of the two turns it down first."""

from dataclasses import dataclass

import numpy as np

from . import measure


@dataclass
class Comparator:
    """Trip points as ramp laws: (static, q, t0) rising and falling."""
    up: tuple
    down: tuple

    def trip_up(self, rate):
        return measure.ramp_trip(*self.up, rate)

    def trip_down(self, rate):
        static, q, t0 = self.down
        return -measure.ramp_trip(static, q, t0, rate)

    @property
    def offset(self):
        return (self.up[0] - self.down[0]) / 2

    @property
    def hysteresis(self):
        return self.up[0] + self.down[0]


@dataclass
class Pump:
    slew_up: float
    slew_down: float
    overshoot_top: float
    overshoot_bottom: float


@dataclass
class Monitor:
    """Static monitor transfer on a grid of bias."""
    grid: np.ndarray
    arrays: np.ndarray          # A against B with unity copies (A)
    current: np.ndarray         # into the stage (A)
    output: np.ndarray          # stage output (V)
    lag: float                  # stage lag on a ramp (s)

    def fit(self):
        """Transimpedance and output offset, A = R_t I_d + A_os, near A = 0."""
        near = np.argsort(np.abs(self.output))[:40]
        return tuple(np.polyfit(self.current[near], self.output[near], 1))

    def nulls(self):
        """Zeros of the arrays' difference and of the stage's input current."""
        return (measure.crossings(self.grid, self.arrays, 0.0, -1),
                measure.crossings(self.grid, self.current, 0.0, -1))

    def slope(self, bias):
        return float(np.interp(bias, self.grid, np.gradient(self.output, self.grid)))

    def turn_down(self, level):
        """Lowest bias where A(V) falls through level, or None."""
        zeros = measure.crossings(self.grid, self.output - level, 0.0, -1)
        return float(zeros[0]) if zeros.size else None


def limit_cycle(trip_up, trip_down, pump):
    """Peak, trough, held bias and ripple of the triangle."""
    peak = trip_up + pump.overshoot_top
    trough = trip_down - pump.overshoot_bottom
    return {"peak": peak, "trough": trough, "bias": (peak + trough) / 2, "ripple": peak - trough}


def ceiling_cycle(comparator, pump):
    """Limit cycle at the ceiling, whose comparator's trip points are
    measured in well volts through the level shift."""
    return limit_cycle(comparator.trip_up(pump.slew_up), comparator.trip_down(pump.slew_down), pump)


def monitor_cycle(monitor, comparator, pump):
    """Limit cycle about the monitor's null, or None where there is no
    monitor null or A(V) never falls to the comparator's down trip inside
    the grid."""
    if monitor is None:
        return None
    guess = monitor.turn_down(comparator.trip_down(0.0))
    if guess is None:
        return None
    slope = abs(monitor.slope(guess))
    high = monitor.turn_down(comparator.trip_down(slope * pump.slew_up))
    low = monitor.turn_down(comparator.trip_up(slope * pump.slew_down))
    if high is None or low is None:
        return None
    cycle = limit_cycle(high + pump.slew_up * monitor.lag, low - pump.slew_down * monitor.lag, pump)
    cycle["slope"] = slope
    return cycle


def settled(ceiling, monitor):
    """The loop holds at whichever turns it down first."""
    if monitor is None or monitor["peak"] > ceiling["peak"]:
        return dict(ceiling, decides="ceiling")
    return dict(monitor, decides="monitor")
