import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from model import eye

UI = eye.UI
PEAK = 200e-12
WIDTH = 5e-12


def bumps(heights, width=WIDTH, step=0.25e-12):
    """Gaussian bumps one UI apart, so that at PEAK + k UI the cursors are exactly the heights."""
    t = np.arange(0, 1.2e-9, step)
    v = sum(h * np.exp(-0.5 * ((t - PEAK - k * UI) / width) ** 2) for k, h in heights.items())
    return eye.Pulse(t[0], step, v)


def q(x):
    return ndtr(-x)


# distributions

def test_isi_of_two_cursors():
    grid, pmf = eye.isi_distribution([[1e-3, 2e-3]], step=0.1e-3)
    for value in (-3e-3, -1e-3, 1e-3, 3e-3):
        assert pmf[0, np.argmin(np.abs(grid - value))] == pytest.approx(0.25)
    assert pmf.sum() == pytest.approx(1.0)


def test_isi_between_bins_keeps_the_mean_and_spread():
    grid, pmf = eye.isi_distribution([[0.25e-3, 0.0]], step=0.1e-3)
    row = pmf[0]
    assert np.sum(row * grid) == pytest.approx(0.0, abs=1e-12)
    assert np.sum(row * grid ** 2) == pytest.approx(0.25e-3 ** 2, rel=0.05)
    assert row[np.argmin(np.abs(grid - 0.2e-3))] == pytest.approx(0.25)
    assert row[np.argmin(np.abs(grid - 0.3e-3))] == pytest.approx(0.25)


def test_jitter_distributions():
    offsets, weights = eye.jitter_distribution(2e-12, 0.0)
    assert np.sqrt(np.sum(weights * offsets ** 2)) == pytest.approx(2e-12, rel=0.02)
    offsets, weights = eye.jitter_distribution(0.0, 10e-12)
    assert np.max(np.abs(offsets)) <= 5e-12 + eye.PHASE_STEP
    # a sine of amplitude A has a mean square of A^2 / 2
    assert np.sum(weights * offsets ** 2) == pytest.approx((5e-12) ** 2 / 2, rel=0.03)
    assert np.sum(weights) == pytest.approx(1.0)


@pytest.mark.parametrize("rj, sj", [(-1e-12, 0.0), (0.0, -1e-12), (np.nan, 0.0)])
def test_jitter_rejects_bad_values(rj, sj):
    with pytest.raises(ValueError):
        eye.jitter_distribution(rj, sj)


# conditioned eye

def test_bit_error_of_a_known_gaussian():
    main, h1, sigma = 10e-3, 4e-3, 1.5e-3
    the_eye = eye.Eye(bumps({0: main, 1: h1}), sigma)
    # h1 at its own value leaves main / sigma in every case
    assert the_eye.bit_error(PEAK, h1)[0] == pytest.approx(q(main / sigma), rel=1e-3)
    # the wrong sign moves each threshold by 2 h1
    wrong = 0.5 * (q((main - 2 * h1) / sigma) + q((main + 2 * h1) / sigma))
    assert the_eye.bit_error(PEAK, -h1)[0] == pytest.approx(wrong, rel=1e-3)
    assert wrong > 1e3 * q(main / sigma)


def test_bit_error_follows_sigma():
    pulse = bumps({0: 8e-3})
    narrow = eye.Eye(pulse, 1e-3).bit_error(PEAK, 0.0)[0]
    wide = eye.Eye(pulse, 2e-3).bit_error(PEAK, 0.0)[0]
    assert narrow == pytest.approx(q(8.0), rel=1e-3)
    assert wide == pytest.approx(q(4.0), rel=1e-3)


@pytest.mark.parametrize("previous", [0, 1])
def test_mask_error_of_a_known_gaussian(previous):
    main, h1, sigma = 20e-3, 6e-3, 2e-3
    high, low = 10e-3, 1e-3
    the_eye = eye.Eye(bumps({0: main, 1: h1}), sigma)
    centre = h1 if previous else -h1
    expected = 0.5 * sum(ndtr((high - level) / sigma) - ndtr((low - level) / sigma)
                         for level in (centre + main, centre - main))
    assert the_eye.mask_error(PEAK, high, low, previous)[0] == pytest.approx(expected, rel=1e-3)
    # swapping the thresholds gives the same XOR
    assert the_eye.mask_error(PEAK, low, high, previous)[0] == pytest.approx(expected, rel=1e-3)


def test_mask_error_tells_the_two_eyes_apart():
    the_eye = eye.Eye(bumps({0: 20e-3, 1: 6e-3}), 2e-3)
    after_one = the_eye.mask_error(PEAK, 30e-3, 20e-3, 1)[0]
    after_zero = the_eye.mask_error(PEAK, 30e-3, 20e-3, 0)[0]
    assert after_one > 0.1
    assert after_zero < 1e-3


def test_residual_isi_widens_the_eye_distribution():
    clean = eye.Eye(bumps({0: 10e-3}), 1e-3).bit_error(PEAK, 0.0)[0]
    dirty = eye.Eye(bumps({0: 10e-3, -1: 3e-3, 2: 2e-3}), 1e-3).bit_error(PEAK, 0.0)[0]
    # worst case 10 - 3 - 2 mV sets the tail, weight 1/4
    assert dirty == pytest.approx(0.25 * q(5.0), rel=0.05)
    assert dirty > 1e6 * clean


# comparator memory

def test_memory_moves_the_edge_by_its_share_of_the_bit_before():
    # after a 0 the bit before sits at -main, so the sample of a 1 is decided high only above
    # threshold + share (threshold + main): the edge lies at main (1 - share) / (1 + share)
    main, sigma, share = 50e-3, 0.2e-3, 0.1
    the_eye = eye.Eye(bumps({0: main}), sigma, share=share)
    edge = main * (1 - share) / (1 + share)
    assert the_eye.prob_above(PEAK, edge, 1, 0)[0] == pytest.approx(0.5, abs=1e-9)
    spread = sigma * np.hypot(1, share) / (1 + share)
    assert the_eye.prob_above(PEAK, edge - 3 * spread, 1, 0)[0] == pytest.approx(1 - q(3.0), rel=1e-6)
    assert the_eye.prob_above(PEAK, edge + 3 * spread, 1, 0)[0] == pytest.approx(q(3.0), rel=1e-3)
    # after a 1 the bit before equals the sample, and the edge stays at main
    assert the_eye.prob_above(PEAK, main, 1, 1)[0] == pytest.approx(0.5, abs=1e-9)
    # the opposite sign would put the edge near 61 mV and read a 41 mV threshold as passed
    assert the_eye.prob_above(PEAK, 45e-3, 1, 0)[0] < 1e-9


def test_a_negative_share_moves_the_edge_the_other_way():
    # leaning away from a 0 before, a 1 is decided high up to main (1 + 0.05) / (1 - 0.05)
    main, sigma, share = 50e-3, 0.2e-3, -0.05
    the_eye = eye.Eye(bumps({0: main}), sigma, share=share)
    edge = main * (1 - share) / (1 + share)
    assert edge == pytest.approx(55.263e-3, abs=1e-6)
    assert the_eye.prob_above(PEAK, edge, 1, 0)[0] == pytest.approx(0.5, abs=1e-9)
    assert the_eye.prob_above(PEAK, 53e-3, 1, 0)[0] > 1 - 1e-9


@pytest.mark.parametrize("previous", [0, 1])
@pytest.mark.parametrize("threshold", [20e-3, -7e-3])
def test_memory_decides_as_its_equation(previous, threshold):
    # v + share (v' - threshold) against threshold, v' one UI earlier, averaged over the bit
    # before the previous one
    # a quarter puts every decided cursor on the 0.1 mV bins: 32, 10, 5 and 2.5 mV
    main, h1, pre, sigma, share = 40e-3, 12.5e-3, 6.25e-3, 2e-3, 0.25
    the_eye = eye.Eye(bumps({-1: pre, 0: main, 1: h1}), sigma, share=share)
    sign = 2 * previous - 1
    for current in (0, 1):
        level = 2 * current - 1
        expected = 0.0
        for before in (-1, 1):
            for after in (-1, 1):
                sample = level * main + sign * h1 + after * pre
                earlier = sign * main + before * h1 + level * pre
                decided = sample + share * (earlier - threshold) - threshold
                expected += 0.25 * ndtr(decided / (sigma * np.hypot(1, share)))
        found = the_eye.prob_above(PEAK, threshold, current, previous)[0]
        assert found == pytest.approx(expected, rel=1e-6)


def test_memory_of_the_dfe_tells_the_sign():
    # main alone, so the bit before is +-main: the decided input v + share v' is main (1 + share)
    # after the same bit and main (1 - share) after the other, against level (1 + share)
    main, sigma, share, level = 14e-3, 1.5e-3, 0.1, 4e-3

    def expected(share):
        spread = sigma * np.hypot(1, share)
        high, low, threshold = main * (1 + share), main * (1 - share), level * (1 + share)
        return 0.5 * (q((high - threshold) / spread) + q((low + threshold) / spread))

    found = eye.Eye(bumps({0: main}), sigma, share=share).bit_error(PEAK, level)[0]
    assert found == pytest.approx(expected(share), rel=1e-6)
    assert expected(-share) > 2 * expected(share)


def test_no_share_is_the_eye_without_memory():
    pulse = bumps({-1: 6e-3, 0: 40e-3, 1: 12e-3, 2: -3e-3})
    times = PEAK + np.array([-20e-12, 0.0, 15e-12])
    assert np.array_equal(eye.decided_cursors(pulse, times, 0.0), pulse.cursors(times))
    assert eye.decided_sigma(1.5e-3, 0.0) == 1.5e-3
    the_eye = eye.Eye(pulse, 1.5e-3, share=0.0)
    assert np.array_equal(the_eye.cursors(times), pulse.cursors(times))


def test_share_takes_the_cursor_before():
    pulse = bumps({-1: 6e-3, 0: 40e-3, 1: 12e-3})
    decided = eye.decided_cursors(pulse, PEAK, 0.1)[0]
    assert decided[eye.PRE - 1:eye.PRE + 3] == pytest.approx(
        [6e-3 / 1.1, (40e-3 + 0.6e-3) / 1.1, (12e-3 + 4e-3) / 1.1, 1.2e-3 / 1.1], abs=1e-9)


@pytest.mark.parametrize("share", [-1.0, 1.0, np.nan, "a tenth"])
def test_bad_share_fails(share):
    with pytest.raises(ValueError):
        eye.Eye(bumps({0: 1e-3}), 1e-3, share=share)


# bathtub and opening

def bump_width(main, sigma, target):
    """Width of a lone Gaussian bump's eye where Q(v / sigma) equals target."""
    level = sigma * -ndtri(target)
    return 2 * WIDTH * np.sqrt(2 * np.log(main / level))


def test_bathtub_without_jitter_matches_the_bump():
    main, sigma = 30e-3, 1e-3
    the_eye = eye.Eye(bumps({0: main}), sigma)
    phases, ber = eye.bathtub(the_eye, 0.0, PEAK, 0.0, 0.0, reach=UI / 2)
    assert eye.opening(phases, ber, 1e-12) == pytest.approx(bump_width(main, sigma, 1e-12), abs=0.1e-12)


def test_bathtub_loses_the_sinusoidal_jitter():
    main, sigma = 30e-3, 1e-3
    the_eye = eye.Eye(bumps({0: main}), sigma)
    clean = eye.opening(*eye.bathtub(the_eye, 0.0, PEAK, 0.0, 0.0, reach=UI / 2), 1e-12)
    shaken = eye.opening(*eye.bathtub(the_eye, 0.0, PEAK, 0.0, 4e-12, reach=UI / 2), 1e-12)
    assert clean - shaken == pytest.approx(4e-12, abs=0.5e-12)


def test_bathtub_with_random_jitter_matches_direct_integration():
    main, sigma, rj = 30e-3, 1e-3, 0.5e-12
    the_eye = eye.Eye(bumps({0: main}), sigma)
    width = eye.opening(*eye.bathtub(the_eye, 0.0, PEAK, rj, 0.0, reach=UI / 2), 1e-12)

    # BER at offset x from the peak, averaged over Gaussian jitter by dense quadrature
    def ber(x):
        delta = np.linspace(-10 * rj, 10 * rj, 4001)
        weight = np.exp(-0.5 * (delta / rj) ** 2)
        plain = q(main * np.exp(-0.5 * ((x + delta) / WIDTH) ** 2) / sigma)
        return np.sum(weight * plain) / np.sum(weight)

    edge = brentq(lambda x: np.log(ber(x)) - np.log(1e-12), 0.0, 15e-12, xtol=1e-16)
    assert width == pytest.approx(2 * edge, abs=0.1e-12)
    assert width < bump_width(main, sigma, 1e-12) - 1e-12


@pytest.mark.parametrize("left, right", [(3.0, 5.0), (5.0, 3.0)])
def test_opening_of_a_known_tub(left, right):
    phases = np.linspace(-10, 10, 201)
    rate = np.where(phases < 0, 10.0 ** (-12 * (1 + phases / left)), 10.0 ** (-12 * (1 - phases / right)))
    width = eye.opening(phases, rate, 1e-6)
    assert width == pytest.approx(0.5 * (left + right), abs=0.02)


def test_opening_that_never_opens_is_zero():
    assert eye.opening([0.0, 1.0, 2.0], [0.1, 0.01, 0.1], 1e-3) == 0.0


def test_opening_off_the_scan_raises():
    with pytest.raises(ValueError):
        eye.opening([0.0, 1.0, 2.0], [1e-9, 1e-9, 0.1], 1e-3)


# waveform and inputs

def test_prbs_waveform_is_the_superposition():
    pulse = bumps({0: 10e-3, 1: 3e-3})
    bits = [1, 0, 1, 1]
    times = PEAK + np.arange(4) * UI
    # a_n c0 + a_(n-1) c1, with a_-1 sent as nothing
    expected = [10e-3, -10e-3 + 3e-3, 10e-3 - 3e-3, 10e-3 + 3e-3]
    assert eye.prbs_waveform(pulse, bits, times) == pytest.approx(expected, abs=1e-9)


def test_pulse_peak_and_cursors():
    pulse = bumps({0: 10e-3, 1: 3e-3, -1: 1e-3})
    assert pulse.peak_time() == pytest.approx(PEAK, abs=0.05e-12)
    cursors = pulse.cursors(PEAK)[0]
    assert cursors[eye.PRE - 1:eye.PRE + 2] == pytest.approx([1e-3, 10e-3, 3e-3], abs=1e-9)


@pytest.mark.parametrize("record", [
    {"start": 0.0, "step": 1e-12},
    {"start": 0.0, "step": 1e-12, "values": [0.0, np.nan] * 8},
    {"start": 0.0, "step": -1e-12, "values": [0.0] * 16},
    {"start": 0.0, "step": 1e-12, "values": [0.0] * 3},
    {"start": "soon", "step": 1e-12, "values": [0.0] * 16},
])
def test_garbled_pulse_fails(record):
    with pytest.raises(ValueError):
        eye.Pulse.from_dict(record)


def test_negative_sigma_fails():
    with pytest.raises(ValueError):
        eye.Eye(bumps({0: 1e-3}), -1e-3)
