"""Comparator trip points and threshold DAC figures."""

import numpy as np

from measure.validate import same_length, vector


def trip_point(x, y):
    """The x where y crosses zero, by linear interpolation.

    x must be strictly monotonic in either direction. A transfer that crosses
    zero more than once is rejected rather than averaged.
    """
    x = vector("x", x, minimum=2)
    y = vector("y", y, minimum=2)
    same_length(x=x, y=y)
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("x must be strictly monotonic")

    high = y >= 0
    change = np.flatnonzero(high[1:] != high[:-1])
    if change.size == 0:
        raise ValueError("y never crosses zero")
    if change.size > 1:
        raise ValueError(f"y crosses zero {change.size} times")

    i = change[0]
    fraction = -y[i] / (y[i + 1] - y[i])
    return float(x[i] + fraction * (x[i + 1] - x[i]))


def dac(thresholds):
    """Extremes and adjacent steps in mV of per-code thresholds in volts, code 0 first."""
    levels = vector("thresholds", thresholds, minimum=2) * 1e3
    steps = np.diff(levels)
    return {
        "lowest_mv": float(levels.min()),
        "highest_mv": float(levels.max()),
        "min_step_mv": float(steps.min()),
        "max_step_mv": float(steps.max()),
    }
