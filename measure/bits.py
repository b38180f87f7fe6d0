"""PRBS patterns, bit error counts and lane capture."""

import numpy as np

from measure.eye import sample
from measure.timing import crossings
from measure.validate import array, axis, binary, edge_kind, integer, number, vector

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """First `count` bits of the x^7 + x^6 + 1 PRBS7.

    Bit n is bit n-7 XOR bit n-6. The seed gives the first seven bits, most
    significant bit first, which is what a Fibonacci register shifting
    towards its MSB sends when its output is taken from the last stage.
    """
    count = integer("count", count, minimum=0)
    seed = integer("seed", seed, minimum=1)
    if seed > 0x7F:
        raise ValueError(f"seed must fit in 7 bits, got {seed:#x}")

    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    period[:7] = [(seed >> shift) & 1 for shift in range(6, -1, -1)]
    for n in range(7, PRBS7_PERIOD):
        period[n] = period[n - 7] ^ period[n - 6]
    return np.resize(period, count)


def compare(sent, received, max_slip, min_bits=127):
    """Bit errors of a received stream against the sent one, at the best slip.

    received[k] is compared with sent[k + slip] for every slip from 0 to
    max_slip, over the same number of bits at each slip, which is
    min(len(received), len(sent) - max_slip). The slip with the fewest
    errors wins and ties go to the smaller slip. Polarity is not searched.
    """
    sent = binary("sent", sent)
    received = binary("received", received)
    max_slip = integer("max_slip", max_slip, minimum=0)
    min_bits = integer("min_bits", min_bits, minimum=1)

    bits = min(received.size, sent.size - max_slip)
    if bits < min_bits:
        raise ValueError(
            f"only {bits} bits can be compared at every slip up to {max_slip}, "
            f"need {min_bits}")

    windows = np.lib.stride_tricks.sliding_window_view(sent, bits)[: max_slip + 1]
    errors = np.count_nonzero(windows != received[:bits], axis=1)
    slip = int(np.argmin(errors))
    return {"errors": int(errors[slip]), "bits": int(bits), "slip": slip}


def interleave(lanes):
    """Serial stream from a (lane, word) array of a 1:N demux, lane 0 earliest."""
    lanes = np.asarray(lanes)
    if lanes.dtype.kind not in "biuf":
        raise ValueError(f"lanes must be numeric, got dtype {lanes.dtype}")
    array("lanes", lanes, ndim=2)
    if lanes.size == 0:
        raise ValueError("lanes is empty")
    return np.ascontiguousarray(lanes.T).reshape(-1)


def sample_lanes(t, waveforms, clock, threshold, edge="rise", delay=0.0, after=None):
    """Capture CMOS lane waveforms on the clock edges through threshold.

    Each lane is read at every clock crossing of the given direction plus
    delay, and reads 1 above threshold. Edges before `after` are ignored,
    which skips start-up. Edges whose sampling time falls outside the record
    are dropped. A gap or a glitch in the clock, meaning an edge spacing
    beyond 1.5 or below 0.5 of the median spacing, raises.
    """
    t = axis("t", t)
    waveforms = array("waveforms", waveforms, ndim=None)
    if waveforms.ndim == 1:
        waveforms = waveforms[np.newaxis]
    if waveforms.ndim != 2 or waveforms.shape[0] == 0 or waveforms.shape[1] != t.size:
        raise ValueError(f"waveforms must be (lane, {t.size}), got {waveforms.shape}")
    clock = vector("clock", clock)
    if clock.size != t.size:
        raise ValueError(f"clock has {clock.size} samples, t has {t.size}")
    threshold = number("threshold", threshold)
    delay = number("delay", delay)
    edge = edge_kind(edge)

    edges = crossings(t, clock, threshold, edge)
    if after is not None:
        edges = edges[edges >= number("after", after)]
    if edges.size == 0:
        raise ValueError("clock has no edges")
    if edges.size >= 3:
        spacing = np.diff(edges)
        typical = np.median(spacing)
        if np.any(spacing > 1.5 * typical) or np.any(spacing < 0.5 * typical):
            raise ValueError("clock edges are missing or extra")

    instants = edges + delay
    instants = instants[(instants >= t[0]) & (instants <= t[-1])]
    if instants.size == 0:
        raise ValueError("no sampling instant lies within the record")
    values = np.array([sample(t, wave, instants) for wave in waveforms])
    return (values > threshold).astype(np.uint8)


def compare_halves(sent, even, odd, max_slip, min_bits=127):
    """Bit errors of a half-rate pair of demuxed paths against the sent stream.

    even and odd are (lane, word) arrays of the two DFE paths. Within each
    pair of bits either path can hold the earlier one, depending on where the
    word boundary fell, so both orders are searched along with the slip. The
    result carries the order that won: 'even' when the even path's bit leads.
    """
    even = binary("even", interleave(even))
    odd = binary("odd", interleave(odd))
    if even.size != odd.size:
        raise ValueError(f"even has {even.size} bits, odd has {odd.size}")
    results = []
    for order, first, second in (("even", even, odd), ("odd", odd, even)):
        serial = np.column_stack([first, second]).reshape(-1)
        result = compare(sent, serial, max_slip, min_bits)
        result["order"] = order
        results.append(result)
    return min(results, key=lambda r: (r["errors"], r["order"] != "even"))
