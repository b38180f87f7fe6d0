"""Statistical eye of the half-rate DFE and the monitor, built from a cursor pulse."""

import numpy as np
from scipy.special import ndtr

from measure.validate import array, number, vector

UI = 62.5e-12
PRE = 3
POST = 24
VALUE_STEP = 0.1e-3
PHASE_STEP = 0.25e-12


class Pulse:
    """Cursor pulse on a uniform grid, zero outside its record."""

    def __init__(self, start, step, values):
        self.start = number("start", start)
        self.step = number("step", step)
        self.values = vector("values", values, minimum=8)
        if self.step <= 0:
            raise ValueError("the pulse step must be positive")

    @classmethod
    def from_dict(cls, record):
        try:
            return cls(record["start"], record["step"], record["values"])
        except (KeyError, TypeError) as failure:
            raise ValueError(f"pulse record lacks {failure}") from failure

    def to_dict(self):
        return {"start": self.start, "step": self.step, "values": [float(v) for v in self.values]}

    @property
    def times(self):
        return self.start + self.step * np.arange(self.values.size)

    def __call__(self, t):
        return np.interp(t, self.times, self.values, left=0.0, right=0.0)

    def peak_time(self):
        k = int(np.argmax(self.values))
        k = min(max(k, 1), self.values.size - 2)
        before, centre, after = self.values[k - 1:k + 2]
        curvature = before - 2 * centre + after
        shift = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
        return self.start + (k + shift) * self.step

    def cursors(self, t, pre=PRE, post=POST):
        """Cursor matrix c[i, k] = p(t_i + k UI) for k from -pre to post."""
        offsets = np.arange(-pre, post + 1) * UI
        return self(np.add.outer(np.atleast_1d(np.asarray(t, dtype=float)), offsets))


# distributions

def shift_rows(pmf, shifts):
    """Each row of pmf moved by its own fractional number of bins, with linear sharing."""
    rows, bins = pmf.shape
    whole = np.floor(shifts).astype(int)
    fraction = shifts - whole
    index = np.arange(bins)[None, :] - whole[:, None]
    result = np.zeros_like(pmf)
    for weight, source in ((1 - fraction, index), (fraction, index - 1)):
        valid = (source >= 0) & (source < bins)
        taken = np.take_along_axis(pmf, np.clip(source, 0, bins - 1), axis=1)
        result += np.where(valid, taken, 0.0) * weight[:, None]
    return result


def isi_distribution(cursors, step=VALUE_STEP):
    """Distribution of sum_k a_k c_k for each row of cursors, on a common grid of values.

    Returns the grid and a matrix of probabilities, one row per row of cursors.
    """
    cursors = np.atleast_2d(array("cursors", cursors, ndim=None))
    span = np.abs(cursors).sum(axis=1).max() + 2 * step
    bins = 2 * int(np.ceil(span / step)) + 1
    grid = (np.arange(bins) - bins // 2) * step
    pmf = np.zeros((cursors.shape[0], bins))
    pmf[:, bins // 2] = 1.0
    for column in cursors.T:
        if np.all(np.abs(column) < 1e-3 * step):
            continue
        shifts = column / step
        pmf = 0.5 * (shift_rows(pmf, shifts) + shift_rows(pmf, -shifts))
    return grid, pmf


def jitter_distribution(rj_rms, sj_pp, step=PHASE_STEP, sigmas=8.0):
    """Time offsets and their probabilities for Gaussian random plus sinusoidal jitter.

    Sinusoidal jitter of amplitude A at a random phase has the arcsine density on [-A, A].
    Both are binned by their exact probabilities per bin and then convolved.
    """
    rj_rms = number("rj_rms", rj_rms)
    sj_pp = number("sj_pp", sj_pp)
    if rj_rms < 0 or sj_pp < 0:
        raise ValueError("jitter must not be negative")

    def binned(cdf, reach):
        count = int(np.ceil(reach / step))
        edges = (np.arange(-count, count + 2) - 0.5) * step
        return np.diff(cdf(edges))

    amplitude = sj_pp / 2
    if amplitude > 0:
        sj = binned(lambda x: np.arcsin(np.clip(x / amplitude, -1, 1)) / np.pi + 0.5, amplitude)
    else:
        sj = np.array([1.0])
    if rj_rms > 0:
        rj = binned(lambda x: ndtr(x / rj_rms), sigmas * rj_rms)
    else:
        rj = np.array([1.0])
    weights = np.convolve(sj, rj)
    half = weights.size // 2
    offsets = (np.arange(weights.size) - half) * step
    keep = weights > 0
    return offsets[keep], weights[keep] / weights.sum()


def above(grid, pmf, threshold, sigma, sign=1):
    """P(v + n > threshold) for each row, with v from the rows and n Gaussian of rms sigma.

    sign=-1 gives P(v + n < threshold). We never form it as 1 - P(above), which would lose
    every tail below about 1e-16.
    """
    threshold = np.asarray(threshold, dtype=float)
    margin = sign * (grid[None, :] - threshold.reshape(-1, 1))
    if sigma > 0:
        chance = ndtr(margin / sigma)
    else:
        chance = (margin > 0).astype(float)
    return np.sum(pmf * chance, axis=1)


def check_share(share):
    # a negative share, where the decision leans away from the bit before, is allowed
    share = number("share", share)
    if not -1 < share < 1:
        raise ValueError(f"comparator share {share} is outside -1 to 1")
    return share


def decided_cursors(pulse, times, share, pre=PRE, post=POST):
    """Cursors as a comparator that keeps share of the bit before decides them.

    The comparator decides v(t) + share (v(t - UI) - threshold) against the threshold, which is
    (v(t) + share v(t - UI)) / (1 + share) against the threshold. So cursor k takes share of
    cursor k - 1, and all of them are referred to the threshold by 1 + share.
    """
    share = check_share(share)
    wide = pulse.cursors(times, pre + 1, post)
    return (wide[:, 1:] + share * wide[:, :-1]) / (1 + share)


def decided_sigma(sigma, share):
    """Noise as the comparator decides it: the sample's and share of the bit before's, which
    lie one UI apart and are taken as independent, referred to the threshold."""
    return sigma * np.hypot(1.0, share) / (1 + share)


class Eye:
    """Conditioned eye of one pulse at the DFE comparator inputs.

    sigma is the input-referred rms noise at the comparator, and offsets shift every threshold.
    The pulse may first pass a single pole at the comparator's bandwidth. share is the fraction
    of the bit before that every decision carries (decided_cursors), 0 for none.
    """

    def __init__(self, pulse, sigma, bandwidth=None, step=VALUE_STEP, share=0.0):
        self.sigma = number("sigma", sigma)
        if self.sigma < 0:
            raise ValueError("sigma must not be negative")
        self.share = check_share(share)
        self.decided_sigma = decided_sigma(self.sigma, self.share)
        self.step = step
        self.pulse = pulse if bandwidth is None else single_pole(pulse, bandwidth)
        self._cache = {}

    def cursors(self, times):
        """Cursor matrix as the comparators decide it, behind the pole."""
        return decided_cursors(self.pulse, times, self.share)

    def residual(self, times):
        """Grid and residual ISI rows at the sample times, with c_0 and c_1 taken out."""
        key = tuple(np.round(np.atleast_1d(times) * 1e15).astype(np.int64))
        if key not in self._cache:
            cursors = self.cursors(times)
            main = cursors[:, PRE].copy()
            h1 = cursors[:, PRE + 1].copy()
            cursors[:, PRE] = 0
            cursors[:, PRE + 1] = 0
            grid, pmf = isi_distribution(cursors, self.step)
            self._cache[key] = (grid, pmf, main, h1)
        return self._cache[key]

    def prob_above(self, times, threshold, current, previous, sign=1):
        """P(sample > threshold) at each time, for current and previous bits given as 0 or 1.

        sign=-1 gives P(sample < threshold).
        """
        grid, pmf, main, h1 = self.residual(times)
        centre = (2 * current - 1) * main + (2 * previous - 1) * h1
        return above(grid, pmf, threshold - centre, self.decided_sigma, sign)

    def bit_error(self, times, h1_level, offsets=(0.0, 0.0)):
        """DFE bit error probability at each time, averaged over the four bit pairs.

        After a 1 the comparator at +h1_level decides, after a 0 the one at -h1_level.
        offsets holds the residual offsets of the two comparators (plus, minus).
        """
        total = 0.0
        for previous, threshold in ((1, h1_level + offsets[0]), (0, -h1_level + offsets[1])):
            total = total + self.prob_above(times, threshold, 1, previous, sign=-1)
            total = total + self.prob_above(times, threshold, 0, previous)
        return total / 4

    def survival(self, times):
        """P(residual + n > x) for each time on a grid of x, as one matrix product.

        The mask search asks for many thresholds at the same times, so we fold the noise in once
        and interpolate. Only the mask error uses this; the bit error keeps the exact sum for
        its deep tails.
        """
        key = ("survival",) + tuple(np.round(np.atleast_1d(times) * 1e15).astype(np.int64))
        if key not in self._cache:
            grid, pmf, main, h1 = self.residual(times)
            sigma = self.decided_sigma
            reach = 8 * sigma + self.step
            x = np.arange(grid[0] - reach, grid[-1] + reach + self.step / 8, self.step / 4)
            if sigma > 0:
                kernel = ndtr((grid[:, None] - x[None, :]) / sigma)
            else:
                kernel = (grid[:, None] > x[None, :]).astype(float)
            self._cache[key] = (x, pmf @ kernel, main, h1)
        return self._cache[key]

    def mask_error(self, times, high, low, previous):
        """Probability that a sample falls between the two thresholds, given the previous bit."""
        x, table, main, h1 = self.survival(times)
        total = 0.0
        for current in (0, 1):
            centre = (2 * current - 1) * main + (2 * previous - 1) * h1
            chance = []
            for threshold in (low, high):
                offset = threshold - centre
                chance.append(np.array([np.interp(value, x, row, left=1.0, right=0.0)
                                        for value, row in zip(offset, table)]))
            total = total + np.abs(chance[0] - chance[1])
        return total / 2


def single_pole(pulse, bandwidth):
    """Pulse through a first-order low-pass at bandwidth, unity at DC."""
    bandwidth = number("bandwidth", bandwidth)
    if bandwidth <= 0:
        raise ValueError("bandwidth must be positive")
    alpha = 1 - np.exp(-2 * np.pi * bandwidth * pulse.step)
    out = np.empty_like(pulse.values)
    state = 0.0
    for k, value in enumerate(pulse.values):
        state += alpha * (value - state)
        out[k] = state
    return Pulse(pulse.start, pulse.step, out)


def jittered(function, times, jitter):
    """Average of function over the jitter offsets, for each time."""
    offsets, weights = jitter
    times = np.atleast_1d(np.asarray(times, dtype=float))
    values = function(np.add.outer(times, offsets).ravel()).reshape(times.size, offsets.size)
    return values @ weights


# bathtub and openings

def bathtub(eye, h1_level, centre, rj_rms, sj_pp, offsets=(0.0, 0.0), reach=UI, refine=10):
    """BER estimate over sampling phases from centre - reach to centre + reach.

    The BER without jitter is computed on the phase grid and interpolated on its logarithm to
    a grid refine times finer, where the jitter is applied as a convolution. On the coarse grid
    alone, a tail that falls by decades within one step would be averaged at the bin centres
    and come out several times too low.
    """
    fine = PHASE_STEP / refine
    offsets_jitter, weights = jitter_distribution(rj_rms, sj_pp, step=fine)
    extra = int(np.ceil(np.max(np.abs(offsets_jitter)) / PHASE_STEP)) + 1
    coarse = centre + np.arange(-reach - extra * PHASE_STEP, reach + (extra + 0.5) * PHASE_STEP,
                                PHASE_STEP)
    plain = eye.bit_error(coarse, h1_level, offsets)
    dense = np.arange(coarse[0], coarse[-1] + fine / 2, fine)
    log_plain = np.interp(dense, coarse, np.log(np.maximum(plain, 1e-300)))
    smeared = np.convolve(np.exp(log_plain), weights[::-1], mode="same")

    phases = centre + np.arange(-reach, reach + PHASE_STEP / 2, PHASE_STEP)
    return phases, np.interp(phases, dense, smeared)


def opening(phases, rate, target):
    """Width of the run of phases around the lowest rate where rate <= target (0 if none).

    The ends are interpolated on log(rate). A run that reaches the end of the scan raises,
    because its width is not measured.
    """
    phases = vector("phases", phases, minimum=2)
    rate = vector("rate", rate, minimum=2)
    if rate.size != phases.size:
        raise ValueError("phases and rate differ in length")
    best = int(np.argmin(rate))
    if rate[best] > target:
        return 0.0
    bad = np.flatnonzero(rate > target)
    before, after = bad[bad < best], bad[bad > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the opening runs off the end of the scan")

    def edge(outside, inside):
        low, high = np.log(max(rate[inside], 1e-300)), np.log(rate[outside])
        fraction = (np.log(target) - low) / (high - low)
        return phases[inside] + fraction * (phases[outside] - phases[inside])

    return float(edge(after[0], after[0] - 1) - edge(before[-1], before[-1] + 1))


def prbs_waveform(pulse, bits, times):
    """Noiseless superposition of the pulse for a bit sequence, at times from the first bit start."""
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    times = np.asarray(times, dtype=float)
    total = np.zeros(times.shape)
    for n, symbol in enumerate(symbols):
        total += symbol * pulse(times - n * UI)
    return total
