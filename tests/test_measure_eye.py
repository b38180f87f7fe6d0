import numpy as np
import pytest

from measure.bits import prbs7
from measure.eye import dfe_eye, eye_width, pulse_cursors, sample

PRE, MAIN, POST = 0.015, 0.060, 0.040
SIGMA = 0.002
COUNT = 8 * 127


def isi_samples(post=POST, sigma=SIGMA):
    stream = prbs7(COUNT + 2)
    symbols = 2.0 * stream - 1.0
    noise = np.random.default_rng(11).normal(0.0, sigma, COUNT)
    values = PRE * symbols[2:] + MAIN * symbols[1:-1] + post * symbols[:-2] + noise
    return values, stream[1:-1], stream[:-2], symbols[2:], noise


def test_sample_a_line():
    t = np.array([0.0, 1e-12, 3e-12, 4e-12])
    v = 3e9 * t + 0.1
    times = np.array([0.5e-12, 2.2e-12, 4e-12, 0.0])
    assert np.allclose(sample(t, v, times), 3e9 * times + 0.1, rtol=0, atol=1e-15)
    assert sample(t, v, 2e-12) == pytest.approx(0.106, abs=1e-15)


@pytest.mark.parametrize("t, v, times", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [-0.1]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [np.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], None),
    (None, [0.0, 1.0, 2.0], [0.5]),
])
def test_sample_rejects_garbage(t, v, times):
    with pytest.raises(ValueError):
        sample(t, v, times)


def test_dfe_eye_without_noise():
    values, bits, previous, _, _ = isi_samples(sigma=0.0)
    eye = dfe_eye(values, bits, previous, POST)
    assert eye["upper"] == pytest.approx(MAIN - PRE, abs=1e-12)
    assert eye["lower"] == pytest.approx(PRE - MAIN, abs=1e-12)
    assert eye["height"] == pytest.approx(2 * (MAIN - PRE), abs=1e-12)


def test_dfe_eye_with_known_noise():
    values, bits, previous, following, noise = isi_samples()
    eye = dfe_eye(values, bits, previous, POST)
    residual = MAIN * (2.0 * bits - 1.0) + PRE * following + noise
    upper = residual[bits == 1].min()
    lower = residual[bits == 0].max()
    assert eye["upper"] == pytest.approx(upper, abs=1e-12)
    assert eye["lower"] == pytest.approx(lower, abs=1e-12)
    assert eye["height"] == pytest.approx(upper - lower, abs=1e-12)
    # about 500 draws a side, so each edge lies 2 to 5 sigma inside the noiseless one
    closing = 2 * (MAIN - PRE) - eye["height"]
    assert 4 * SIGMA < closing < 10 * SIGMA


@pytest.mark.parametrize("h1", [POST / 2, 2 * POST, 0.0])
def test_dfe_eye_wrong_h1_closes_by_twice_the_error(h1):
    values, bits, previous, _, _ = isi_samples(sigma=0.0)
    height = dfe_eye(values, bits, previous, h1)["height"]
    assert height == pytest.approx(2 * (MAIN - PRE) - 2 * abs(h1 - POST), abs=1e-12)


def test_dfe_eye_swapped_sign_of_h1():
    values, bits, previous, _, _ = isi_samples()
    right = dfe_eye(values, bits, previous, POST)["height"]
    swapped = dfe_eye(values, bits, 1 - previous, POST)["height"]
    assert swapped < right - 3 * POST
    negative, _, _, _, _ = isi_samples(post=-POST)
    assert dfe_eye(negative, bits, previous, POST)["height"] < right - 3 * POST


def test_dfe_eye_negative_h1_feeds_back_the_wrong_way():
    values, bits, previous, _, _ = isi_samples(sigma=0.0)
    right = dfe_eye(values, bits, previous, POST)["height"]
    wrong = dfe_eye(values, bits, previous, -POST)["height"]
    assert right == pytest.approx(2 * (MAIN - PRE), abs=1e-12)
    assert wrong == pytest.approx(2 * (MAIN - PRE) - 4 * POST, abs=1e-12)


@pytest.mark.parametrize("offset", [0.007, -0.007])
def test_dfe_eye_offset_moves_both_edges(offset):
    values, bits, previous, _, _ = isi_samples(sigma=0.0)
    eye = dfe_eye(values + offset, bits, previous, POST)
    assert eye["upper"] == pytest.approx(MAIN - PRE + offset, abs=1e-12)
    assert eye["lower"] == pytest.approx(PRE - MAIN + offset, abs=1e-12)
    assert eye["height"] == pytest.approx(2 * (MAIN - PRE), abs=1e-12)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_dfe_eye_worst_samples_in_either_order(order):
    values = np.array([0.30, 0.12, -0.05, -0.20, 0.25, -0.11])[order]
    bits = np.array([1, 1, 0, 0, 1, 0])[order]
    previous = np.zeros(6, dtype=int)
    eye = dfe_eye(values, bits, previous, 0.0)
    assert eye == pytest.approx({"height": 0.17, "upper": 0.12, "lower": -0.05}, abs=1e-12)
    eye = dfe_eye(values, bits, 1 - previous, 0.01)
    assert eye == pytest.approx({"height": 0.17, "upper": 0.11, "lower": -0.06}, abs=1e-12)


def test_dfe_eye_closed_is_negative():
    eye = dfe_eye([0.01, 0.03], [1, 0], [0, 0], 0.0)
    assert eye["height"] == pytest.approx(-0.02, abs=1e-12)


@pytest.mark.parametrize("values, bits, previous, h1", [
    ([0.1, 0.2], [1, 1], [0, 1], 0.0),
    ([-0.1, -0.2], [0, 0], [0, 1], 0.0),
    ([0.1, -0.2], [1, 0, 1], [0, 1], 0.0),
    ([0.1, -0.2], [1, 0], [0], 0.0),
    ([0.1, np.nan], [1, 0], [0, 1], 0.0),
    ([0.1, -0.2], [1, 2], [0, 1], 0.0),
    ([0.1, -0.2], [1, 0], [0, -1], 0.0),
    ([0.1, -0.2], [1, 0], [0, 1], np.nan),
    ([0.1, -0.2], [1, 0], [0, 1], None),
    ([], [], [], 0.0),
    (None, [1, 0], [0, 1], 0.0),
])
def test_dfe_eye_rejects_garbage(values, bits, previous, h1):
    with pytest.raises(ValueError):
        dfe_eye(values, bits, previous, h1)


def triangle(phases, centre, left, right, peak=0.08):
    return np.where(phases < centre,
                    peak * (1 - (centre - phases) / left),
                    peak * (1 - (phases - centre) / right))


def test_eye_width_of_a_triangle_on_a_uniform_scan():
    phases = np.linspace(0.0, 62.5e-12, 33)
    heights = triangle(phases, 30.1e-12, 17.3e-12, 17.3e-12)
    assert eye_width(phases, heights) == pytest.approx(34.6e-12, abs=1e-24)


def test_eye_width_of_an_uneven_triangle_on_an_uneven_scan():
    phases = np.sort(np.random.default_rng(5).uniform(0.0, 62.5e-12, 40))
    heights = triangle(phases, 33.0e-12, 21.0e-12, 12.5e-12)
    assert eye_width(phases, heights) == pytest.approx(33.5e-12, abs=1e-24)


def test_eye_width_zero_on_a_sample():
    phases = np.arange(7.0)
    heights = np.array([-1.0, 0.0, 1.0, 2.0, 1.0, 0.0, -1.0])
    assert eye_width(phases, heights) == 4.0


def test_eye_width_keeps_to_the_best_lobe():
    phases = np.arange(9.0)
    heights = np.array([-1.0, 1.0, -1.0, 1.0, 3.0, 1.0, -1.0, 0.5, -1.0])
    assert eye_width(phases, heights) == pytest.approx(3.0, abs=1e-12)
    assert eye_width(phases[::-1] * -1.0, heights[::-1]) == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("phases, heights", [
    (np.arange(5.0), [-1.0, -0.5, 0.0, -0.5, -1.0]),
    (np.arange(5.0), [1.0, 2.0, 1.0, 0.0, -1.0]),
    (np.arange(5.0), [-1.0, 0.5, 1.0, 2.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0, 4.0], [-1.0, 1.0, 2.0, 1.0, -1.0]),
    (np.arange(5.0), [-1.0, 1.0, 2.0, 1.0]),
    (np.arange(5.0), [-1.0, 1.0, np.nan, 1.0, -1.0]),
    (None, [-1.0, 1.0, -1.0]),
    ([0.0], [1.0]),
])
def test_eye_width_rejects_garbage(phases, heights):
    with pytest.raises(ValueError):
        eye_width(phases, heights)


def lone_pulse(cursors, launch, ui, baseline=-0.08, step=1e-12, stop=None):
    """Triangle pulses placed a UI apart around a peak at launch + 2.5 UI."""
    stop = stop if stop is not None else launch + 40 * ui
    t = np.arange(0.0, stop, step)
    v = np.full_like(t, baseline)
    peak = launch + 2.5 * ui
    for k, cursor in cursors.items():
        centre = peak + k * ui
        v += 2 * cursor * np.clip(1 - np.abs(t - centre) / ui, 0, None)
    return t, v


def test_pulse_cursors_known_answer():
    ui = 62.5e-12
    known = {-1: 0.013, 0: 0.046, 1: 0.016, 2: 0.001}
    t, v = lone_pulse(known, 1e-9, ui)
    result = pulse_cursors(t, v, 1e-9, ui, before=2, after=3)
    assert result["peak_time"] == pytest.approx(2.5 * ui, abs=1.5e-12)
    for k in (-1, 0, 1, 2):
        assert result["cursors"][k] == pytest.approx(known[k], abs=2e-4)
    assert result["cursors"][-2] == pytest.approx(0.0, abs=2e-4)


@pytest.mark.parametrize("step", [4e-12, 3.3e-12])
def test_pulse_cursors_peak_between_samples(step):
    # a smooth pulse peaking 161.3 ps after launch, off every sample grid
    ui, launch, peak = 62.5e-12, 1e-9, 161.3e-12
    t = np.arange(0.0, launch + 40 * ui, step)
    v = -0.08 + 0.1 * np.exp(-(((t - launch - peak) / 30e-12) ** 2))
    result = pulse_cursors(t, v, launch, ui)
    assert result["peak_time"] == pytest.approx(peak, abs=0.3e-12)
    assert result["cursors"][0] == pytest.approx(0.05, abs=2e-4)


def test_pulse_cursors_pre_and_post_not_swapped():
    ui = 62.5e-12
    t, v = lone_pulse({-1: 0.005, 0: 0.05, 1: 0.02}, 1e-9, ui)
    cursors = pulse_cursors(t, v, 1e-9, ui)["cursors"]
    assert cursors[1] > 3 * cursors[-1]
    t, v = lone_pulse({-1: 0.02, 0: 0.05, 1: 0.005}, 1e-9, ui)
    cursors = pulse_cursors(t, v, 1e-9, ui)["cursors"]
    assert cursors[-1] > 3 * cursors[1]


def test_pulse_cursors_rejects_short_or_garbled_records():
    ui = 62.5e-12
    t, v = lone_pulse({0: 0.05}, 1e-9, ui)
    with pytest.raises(ValueError):
        pulse_cursors(t, v, 0.2e-9, ui)
    with pytest.raises(ValueError):
        pulse_cursors(t[: len(t) // 2], v[: len(t) // 2], 1e-9, ui)
    with pytest.raises(ValueError):
        pulse_cursors(t, -v - 0.2, 1e-9, ui)
    with pytest.raises(ValueError):
        pulse_cursors(t, v[:-1], 1e-9, ui)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pulse_cursors(t, bad, 1e-9, ui)
