from __future__ import annotations

import math

# sky130_fd_sc_hd__inv_1's index at tt_025C_1v80: input slew (ns) and load (pF)
KIT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
KIT_LOADS = (0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843)
MAX_TRANSITION = 1.5
# a kit load joins the table only if the largest load is at least this much larger
GAP = 1.2
POINTS = 7


class GridError(ValueError):
    pass


def round_down(value: float, digits: int = 3) -> float:
    scale = 10 ** (digits - 1 - math.floor(math.log10(value)))
    return math.floor(value * scale * (1 + 1e-12)) / scale


def largest_load(loads: list[float], slews: list[float], limit: float = MAX_TRANSITION) -> float:
    """The load (pF) at which the output slew (ns) reaches limit, linear between probe loads, rounded down."""
    if len(loads) != len(slews) or len(loads) < 2:
        raise GridError("the probe needs two or more loads, each with its slew")
    if any(b <= a for a, b in zip(loads, loads[1:])) or any(b <= a for a, b in zip(slews, slews[1:])):
        raise GridError("probe loads and slews must both rise from point to point")
    if slews[0] >= limit:
        raise GridError(f"the output slew is {slews[0]:.4g} ns at the smallest load, past the {limit} ns limit")
    index = next((i for i, s in enumerate(slews) if s >= limit), len(slews) - 1)
    # beyond the last probe point the line through the last two is carried on
    c0, c1, s0, s1 = loads[index - 1], loads[index], slews[index - 1], slews[index]
    return round_down(c0 + (c1 - c0) * (limit - s0) / (s1 - s0))


def table_loads(largest: float) -> list[float]:
    """The kit's loads that lie a GAP below the largest, then the largest; a geometric series where that is not seven."""
    if largest <= KIT_LOADS[0] * GAP:
        raise GridError(f"a largest load of {largest:.4g} pF leaves no room for a table")
    fits = [load for load in KIT_LOADS if load * GAP <= largest]
    if len(fits) == POINTS - 1:
        return fits + [largest]
    ratio = (largest / KIT_LOADS[0]) ** (1 / (POINTS - 1))
    series = [float(f"{KIT_LOADS[0] * ratio ** k:.4g}") for k in range(POINTS - 1)]
    return series + [largest]
