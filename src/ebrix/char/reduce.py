from __future__ import annotations

from dataclasses import dataclass

import numpy as np

DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)
# an output must end its window this close to its rail, as a share of the supply
SETTLED = 0.01


class ReductionError(ValueError):
    pass


class NotSettled(ReductionError):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, start: float, stop: float) -> float:
    """The last time in [start, stop] at which wave passes level in the given direction."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise ReductionError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    t = time[inside[0]:inside[-1] + 1]
    w = wave[inside[0]:inside[-1] + 1] - level
    if rising:
        steps = np.nonzero((w[:-1] < 0) & (w[1:] >= 0))[0]
    else:
        steps = np.nonzero((w[:-1] > 0) & (w[1:] <= 0))[0]
    if steps.size == 0:
        direction = "rising" if rising else "falling"
        raise ReductionError(f"no {direction} crossing of {level:.4g} V between {start:.4g} and {stop:.4g} s")
    i = steps[-1]
    return float(t[i] + (t[i + 1] - t[i]) * (-w[i]) / (w[i + 1] - w[i]))


def value_at(time: np.ndarray, wave: np.ndarray, at: float) -> float:
    if at < time[0] or at > time[-1]:
        raise ReductionError(f"{at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, wave))


def edge(time: np.ndarray, source: np.ndarray, output: np.ndarray, supply: float,
         start: float, stop: float, source_rising: bool, output_rising: bool) -> Edge:
    """Delay at 50% of the supply and 20-80% slew of one output edge inside one window."""
    target = supply if output_rising else 0.0
    final = value_at(time, output, stop)
    if abs(final - target) > SETTLED * supply:
        raise NotSettled(f"the output ends its window at {final:.4g} V, not within {SETTLED:.0%} of {target:.4g} V")
    t_in = crossing(time, source, DELAY_LEVEL * supply, source_rising, start, stop)
    t_out = crossing(time, output, DELAY_LEVEL * supply, output_rising, start, stop)
    low = crossing(time, output, SLEW_LEVELS[0] * supply, output_rising, start, stop)
    high = crossing(time, output, SLEW_LEVELS[1] * supply, output_rising, start, stop)
    slew = high - low if output_rising else low - high
    if slew <= 0:
        raise ReductionError(f"the output passes its slew levels out of order ({low:.4g} s and {high:.4g} s)")
    return Edge(t_out - t_in, slew)


def integral(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Trapezoid integral over [start, stop], with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ReductionError(f"cannot integrate from {start:.4g} to {stop:.4g} s over a waveform of {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))
