"""Edge times, delays and delay sweeps."""

import numpy as np

from measure.validate import axis, edge_kind, number, same_length, vector


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated.

    A sample at exactly the level counts as above it, so a waveform that
    touches the level from below gives a rise and a fall at the same time.
    """
    t = axis("t", t)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    level = number("level", level)
    edge = edge_kind(edge)

    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]

    fraction = (level - v[change]) / (v[change + 1] - v[change])
    return t[change] + fraction * (t[change + 1] - t[change])


def delay(t, ref, sig, edge="rise", after=0.0, level=0.0):
    """Mean time from each edge of ref at or after `after` to the next edge of sig.

    Edges pair only with edges of the same direction. The pairing takes the
    next sig edge, so a delay longer than the sig period, or a negative one,
    comes out modulo that period.
    """
    edge = edge_kind(edge)
    after = number("after", after)
    same_length(t=t, ref=ref, sig=sig)

    delays = []
    for direction in ("rise", "fall") if edge == "both" else (edge,):
        starts = crossings(t, ref, level, direction)
        starts = starts[starts >= after]
        stops = crossings(t, sig, level, direction)
        index = np.searchsorted(stops, starts, side="left")
        paired = index < stops.size
        delays.append(stops[index[paired]] - starts[paired])

    delays = np.concatenate(delays)
    if delays.size < 2:
        raise ValueError(f"need at least 2 edge pairs, found {delays.size}")
    return float(delays.mean())


def sweep(delays):
    """Monotonicity, range and largest step of per-code delays in seconds, code 0 first."""
    delays = vector("delays", delays, minimum=2)
    steps = np.diff(delays)
    return {
        "monotonic": int(np.all(steps > 0)),
        "range_ps": float((delays[-1] - delays[0]) * 1e12),
        "max_step_ps": float(np.max(np.abs(steps)) * 1e12),
    }
