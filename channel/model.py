"""Line-side channel of cleom, one side of the pair, from the far-end source to the pad."""

from functools import lru_cache

import numpy as np
import skrf
from scipy.optimize import brentq

UI = 62.5e-12
Z0 = 50.0
LIGHT = 299792458.0

# far end and pads
SWING = 0.4
EDGE = 25e-12
SOURCE_POLE = 10e9
PAD_CAP = 200e-15

# fibre
FIBRE_SIGMA = 30e-12
FIBRE_DELAY_SIGMAS = 4

# module trace
TRACE_LENGTH = 0.06
TRACE_LOSS_DB = 2.5
LOSS_FREQUENCY = 8e9
EPSILON_8G = 3.7
LOSS_TANGENT_8G = 0.012
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12
R_DC = 10.0

# the 22 dB channel for the training time-out: the same stripline, made longer
LONG_LOSS_DB = 22.0


def debye_shape(f):
    """Wideband Debye (Djordjevic-Sarkar) permittivity shape, 1 below DEBYE_LOW and 0 above DEBYE_HIGH."""
    f = np.asarray(f, dtype=float)
    return np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / np.log(DEBYE_HIGH / DEBYE_LOW)


def permittivity(f):
    shape_8g = debye_shape(LOSS_FREQUENCY)
    delta = -LOSS_TANGENT_8G * EPSILON_8G / shape_8g.imag
    infinite = EPSILON_8G - delta * shape_8g.real
    return infinite + delta * debye_shape(f), infinite


def trace_rlgc(f, skin_8g):
    """Series impedance and shunt admittance per metre of a 50 ohm stripline."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    epsilon, _ = permittivity(f)
    vacuum_cap = 1 / (Z0 * LIGHT * np.sqrt(EPSILON_8G))
    inductance = 1 / (LIGHT**2 * vacuum_cap)
    series = R_DC + skin_8g * (1 + 1j) * np.sqrt(f / LOSS_FREQUENCY) + 1j * omega * inductance
    shunt = 1j * omega * vacuum_cap * epsilon
    return series, shunt


def front_delay(length=TRACE_LENGTH):
    """Delay of the trace's wavefront, set by the permittivity at infinite frequency."""
    _, infinite = permittivity(0.0)
    return length * np.sqrt(infinite) / LIGHT


def abcd_network(freq, abcd):
    return skrf.Network(frequency=freq, s=skrf.network.a2s(abcd, Z0), z0=Z0)


def frequency(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be a non-empty, finite, rising list from 0 Hz up")
    return skrf.Frequency.from_f(f, unit="Hz")


def unilateral(freq, transfer):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = transfer
    return skrf.Network(frequency=freq, s=s, z0=Z0)


def source_pole(f):
    return 1 / (1 + 1j * np.asarray(f) / SOURCE_POLE)


def fibre(f, sigma=FIBRE_SIGMA):
    """Gaussian impulse, delayed by a few sigma so that a causal fit can follow it."""
    omega = 2 * np.pi * np.asarray(f)
    return np.exp(-0.5 * (omega * sigma) ** 2 - 1j * omega * FIBRE_DELAY_SIGMAS * sigma)


def trace_network(f, length=TRACE_LENGTH, skin_8g=None):
    freq = frequency(f)
    if skin_8g is None:
        skin_8g = skin_for_loss()
    series, shunt = trace_rlgc(freq.f, skin_8g)

    # sinh(x)/x form keeps DC finite and needs no branch of the square root
    x = np.sqrt(series * shunt) * length
    shc = np.ones_like(x)
    nonzero = x != 0
    shc[nonzero] = np.sinh(x[nonzero]) / x[nonzero]
    abcd = np.empty((len(x), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cosh(x)
    abcd[:, 0, 1] = series * length * shc
    abcd[:, 1, 0] = shunt * length * shc
    return abcd_network(freq, abcd)


@lru_cache
def skin_for_loss(loss_db=TRACE_LOSS_DB, length=TRACE_LENGTH):
    """Skin resistance per metre at 8 GHz that gives the trace its loss at 8 GHz."""
    def excess(skin):
        s21 = trace_network([0.0, LOSS_FREQUENCY], length, skin).s[1, 1, 0]
        return -20 * np.log10(abs(s21)) - loss_db

    return brentq(excess, 0.0, 5000.0, xtol=1e-9)


def pad_network(f):
    freq = frequency(f)
    abcd = np.zeros((len(freq), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = 2j * np.pi * freq.f * PAD_CAP
    return abcd_network(freq, abcd)


def channel_network(f, length=TRACE_LENGTH, sigma=FIBRE_SIGMA):
    """Far-end pole and fibre (unilateral, matched) followed by the trace, without pads."""
    freq = frequency(f)
    front = unilateral(freq, source_pole(freq.f) * fibre(freq.f, sigma))
    return front ** trace_network(freq.f, length)


def with_pads(network):
    """Pads as an ideal 200 fF shunt in front of the 50 ohm termination."""
    return network ** pad_network(network.f)


def s21_with_pads(f, length=TRACE_LENGTH, sigma=FIBRE_SIGMA):
    """Pad voltage over the incident wave of the 50 ohm far end (half its open-circuit voltage)."""
    return with_pads(channel_network(f, length, sigma)).s[:, 1, 0]


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


@lru_cache
def long_trace_length(loss_db_8g=LONG_LOSS_DB):
    """Trace length that brings the whole channel with pads to the given loss at 8 GHz.

    The trace keeps its skin and dielectric loss per metre, so both grow with the length.
    """
    def excess(length):
        return loss_db(s21_with_pads([0.0, LOSS_FREQUENCY], length=length))[1] - loss_db_8g

    return brentq(excess, TRACE_LENGTH, 1.0, xtol=1e-7)


# pulse response
TIME_STEP = 0.25e-12
POINTS = 1 << 16
BAND_LIMIT = 100e9


def pulse_from_transfer(transfer, ui=UI, rise=0.0, amplitude=1.0, step=TIME_STEP, points=POINTS):
    """Response to a trapezoid whose 50% points sit at 0 and ui, with linear edges of length rise.

    transfer maps frequencies from 0 Hz to the incident-wave transfer function. It is set to zero
    above BAND_LIMIT, where every channel here is far below the numerical floor.
    """
    if not ui > 0 or rise < 0 or rise > ui:
        raise ValueError("need ui > 0 and 0 <= rise <= ui")
    f = np.fft.rfftfreq(points, step)
    band = f <= BAND_LIMIT
    h = np.asarray(transfer(f[band]), dtype=complex)
    if h.shape != (np.count_nonzero(band),) or not np.all(np.isfinite(h)):
        raise ValueError("transfer function gave a missing or non-finite response")
    spectrum = np.zeros(len(f), dtype=complex)
    shape = ui * np.sinc(f[band] * ui) * np.sinc(f[band] * rise) * np.exp(-1j * np.pi * f[band] * ui)
    spectrum[band] = amplitude * h * shape / step
    return np.arange(points) * step, np.fft.irfft(spectrum, points)


def pulse_response(ui=UI, rise=0.0, amplitude=SWING / 2, pads=True, length=TRACE_LENGTH, sigma=FIBRE_SIGMA):
    """Pulse at one pad for a far-end pulse of the given height into a matched load, launched at t = 0.

    With amplitude = SWING / 2 the result is also the differential pulse of a 400 mVppd far end.
    """
    def transfer(f):
        network = channel_network(f, length, sigma)
        return (with_pads(network) if pads else network).s[:, 1, 0]

    return pulse_from_transfer(transfer, ui, rise, amplitude)


def peak(t, v):
    """Time and value of the largest sample, refined by a parabola through its neighbours."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("need matching waveforms of at least three samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ValueError("need finite samples at rising times")
    index = int(np.argmax(v))
    if index in (0, len(v) - 1):
        return t[index], v[index]
    before, centre, after = v[index - 1:index + 2]
    curvature = before - 2 * centre + after
    shift = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    time = t[index] + shift * (t[index + 1] - t[index - 1]) / 2
    return time, centre - 0.25 * (before - after) * shift


def cursors(t, v, ui=UI, pre=1, post=2):
    """Samples one UI apart at the peak phase, from h[-pre] to h[post]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    time, _ = peak(t, v)
    offsets = np.arange(-pre, post + 1)
    times = time + offsets * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursors fall outside the waveform")
    return dict(zip(offsets.tolist(), np.interp(times, t, v).tolist()))
