"""Vertical and horizontal eye opening."""

import numpy as np

from measure.validate import array, axis, binary, number, same_length, vector


def sample(t, v, times):
    """Values of v at the given times by linear interpolation."""
    t = axis("t", t)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    times = array("times", times, ndim=None)
    if np.any((times < t[0]) | (times > t[-1])):
        raise ValueError(f"sampling times must lie within [{t[0]}, {t[-1]}]")
    return np.interp(times, t, v)


def dfe_eye(values, bits, previous, h1):
    """Vertical eye after a one-tap loop-unrolled DFE at one sampling phase.

    Each value is compared with +h1 after a 1 and -h1 after a 0, so the
    adjusted value is v - h1 * (2 * previous - 1). The upper edge is the
    lowest adjusted 1 and the lower edge the highest adjusted 0. h1 keeps its
    sign: a negative h1 is a DFE that feeds back the wrong way.
    """
    values = vector("values", values)
    bits = binary("bits", bits)
    previous = binary("previous", previous)
    same_length(values=values, bits=bits, previous=previous)
    h1 = number("h1", h1)

    adjusted = values - h1 * (2.0 * previous - 1.0)
    ones = adjusted[bits == 1]
    zeros = adjusted[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("need samples of both 1 and 0")

    upper = float(ones.min())
    lower = float(zeros.max())
    return {"height": upper - lower, "upper": upper, "lower": lower}


def eye_width(phases, heights):
    """Width of the open interval around the best phase of an eye height scan.

    Both ends are linear interpolations of the zero crossings. The scan must
    close on both sides of the best phase, because an opening that runs off
    the end of the scan has no measurable width.
    """
    phases = axis("phases", phases)
    heights = vector("heights", heights, minimum=2)
    same_length(phases=phases, heights=heights)

    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise ValueError("eye is closed at every phase")
    closed = np.flatnonzero(heights <= 0)
    before = closed[closed < best]
    beyond = closed[closed > best]
    if before.size == 0 or beyond.size == 0:
        raise ValueError("eye is still open at the end of the scan")

    def zero(i, j):
        return phases[i] - heights[i] * (phases[j] - phases[i]) / (heights[j] - heights[i])

    left = zero(before[-1], before[-1] + 1)
    right = zero(beyond[0] - 1, beyond[0])
    return float(right - left)


def pulse_cursors(t, v, launch, ui, before=2, after=4):
    """Peak time and cursors of a lone-1 pulse in a run of 0s.

    The record holds a differential waveform whose bits before `launch` are
    all 0. The response above that baseline is twice the cursor of ±A
    signalling, so each cursor is half of it, read at the peak plus whole UIs.
    The peak is searched over the 30 UI after launch and refined between
    samples by a parabola, so a coarse time step still gives its time.
    """
    t = axis("t", t)
    v = vector("v", v)
    same_length(t=t, v=v)
    launch = number("launch", launch)
    ui = number("ui", ui)
    if ui <= 0:
        raise ValueError("ui must be positive")

    quiet = (t >= launch - 6 * ui) & (t < launch)
    if t[0] > launch - 6 * ui or np.count_nonzero(quiet) < 2:
        raise ValueError("the record needs 6 UI of baseline before launch")
    if t[-1] < launch + (30 + after) * ui:
        raise ValueError("the record ends before the pulse has died out")
    response = v - np.median(v[quiet])

    search = (t >= launch) & (t <= launch + 30 * ui)
    peak = int(np.argmax(np.where(search, response, -np.inf)))
    if not search[peak] or peak in (np.flatnonzero(search)[0], np.flatnonzero(search)[-1]):
        raise ValueError("the pulse peak lies at the edge of the search window")
    if response[peak] <= 0:
        raise ValueError("no positive pulse after launch")

    # vertex of the parabola through the highest sample and its neighbours
    span = t[peak + 1] - t[peak - 1]
    a, b, _ = np.polyfit((t[peak - 1:peak + 2] - t[peak]) / span, response[peak - 1:peak + 2], 2)
    peak_time = t[peak] + (-b / (2 * a) * span if a < 0 else 0.0)
    peak_time = float(np.clip(peak_time, t[peak - 1], t[peak + 1]))
    if peak_time - before * ui < t[0]:
        raise ValueError("the record starts too late for the pre-cursors")

    offsets = np.arange(-before, after + 1)
    cursors = sample(t, response, peak_time + offsets * ui) / 2
    return {"peak_time": float(peak_time - launch),
            "cursors": {int(k): float(c) for k, c in zip(offsets, cursors)}}
