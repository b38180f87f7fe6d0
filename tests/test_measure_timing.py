import numpy as np
import pytest

from measure.timing import crossings, delay, sweep

PERIOD = 125e-12
STEP = 0.25e-12


def sine(t, shift=0.0):
    return np.sin(2 * np.pi * (t - shift) / PERIOD)


def square(t, shift=0.0, edge=20e-12):
    # trapezoid of +-1 with linear edges centred on the zero crossings
    phase = np.mod(t - shift, PERIOD)
    knots = [0.0, edge / 2, PERIOD / 2 - edge / 2, PERIOD / 2 + edge / 2, PERIOD - edge / 2, PERIOD]
    return np.interp(phase, knots, [0.0, 1.0, 1.0, -1.0, -1.0, 0.0])


T = np.arange(0.0, 10 * PERIOD, STEP)


def test_crossings_of_a_sine():
    shift = 7.3e-12
    v = sine(T, shift)
    rises = crossings(T, v, edge="rise")
    falls = crossings(T, v, edge="fall")
    assert rises.size == 10 and falls.size == 10
    assert np.allclose(rises, shift + PERIOD * np.arange(10), rtol=0, atol=0.05e-12)
    assert np.allclose(falls, shift + PERIOD * (np.arange(10) + 0.5), rtol=0, atol=0.05e-12)
    both = crossings(T, v, edge="both")
    assert np.array_equal(both, np.sort(np.r_[rises, falls]))


def test_crossings_at_a_level():
    v = np.array([0.0, 1.0, 2.0, 3.0, 2.0, 1.0, 0.0])
    t = np.arange(7.0)
    assert crossings(t, v, level=1.5, edge="rise").tolist() == [1.5]
    assert crossings(t, v, level=1.5, edge="fall").tolist() == [4.5]
    assert crossings(t, v, level=5.0).size == 0


@pytest.mark.parametrize("shift", [13.7e-12, 41.1e-12])
def test_delay_of_a_sine(shift):
    measured = delay(T, sine(T), sine(T, shift))
    assert abs(measured - shift) < 0.1e-12


def test_delay_of_a_square_is_exact():
    shift = 21.3e-12
    ref, sig = square(T), square(T, shift)
    assert delay(T, ref, sig, edge="rise") == pytest.approx(shift, abs=1e-16)
    assert delay(T, ref, sig, edge="fall") == pytest.approx(shift, abs=1e-16)
    assert delay(T, ref, sig, edge="both") == pytest.approx(shift, abs=1e-16)


def test_swapped_edges_show_half_a_period():
    shift = 21.3e-12
    ref = square(T, 3e-12)
    assert crossings(T, ref, edge="fall")[0] - crossings(T, ref, edge="rise")[0] == pytest.approx(
        PERIOD / 2, abs=1e-16)
    inverted = -square(T, 3e-12 + shift)
    assert delay(T, ref, inverted) == pytest.approx(shift + PERIOD / 2, abs=1e-16)


def test_delay_pairs_with_the_next_edge_only():
    assert delay(T, square(T), square(T)) == 0.0
    # a signal leading by 10 ps reads as one period minus 10 ps
    assert delay(T, square(T), square(T, -10e-12)) == pytest.approx(PERIOD - 10e-12, abs=1e-16)


def test_delay_after_skips_early_edges():
    sig = np.where(T < 5 * PERIOD, square(T, 5e-12), square(T, 30e-12))
    assert delay(T, square(T), sig, after=5 * PERIOD) == pytest.approx(30e-12, abs=1e-16)
    assert delay(T, square(T), sig, after=0.0) < 25e-12


def test_delay_needs_two_pairs():
    with pytest.raises(ValueError):
        delay(T, square(T), square(T, 5e-12), after=9 * PERIOD)
    with pytest.raises(ValueError):
        delay(T, square(T), np.zeros_like(T))


@pytest.mark.parametrize("t, v", [
    (T, sine(T)[:-1]),
    (T[::-1], sine(T)),
    (np.r_[T[:5], T[4:]], np.r_[sine(T)[:5], sine(T)[4:]]),
    (T, np.r_[np.nan, sine(T)[1:]]),
    (T, None),
    ([], []),
])
def test_crossings_reject_garbage(t, v):
    with pytest.raises(ValueError):
        crossings(t, v)


def test_edge_name_is_checked():
    with pytest.raises(ValueError):
        crossings(T, sine(T), edge="up")
    with pytest.raises(ValueError):
        delay(T, sine(T), sine(T, 1e-12), edge="Rise")
    with pytest.raises(ValueError):
        delay(T, sine(T), sine(T, 1e-12)[:-1])


def test_sweep_of_an_even_interpolator():
    delays = 100e-12 + 2.08e-12 * np.arange(16)
    result = sweep(delays)
    assert result["monotonic"] == 1
    assert result["range_ps"] == pytest.approx(31.2, abs=1e-9)
    assert result["max_step_ps"] == pytest.approx(2.08, abs=1e-9)


def test_sweep_backward_or_flat_step_is_not_monotonic():
    delays = 100e-12 + 2e-12 * np.arange(16)
    backward = delays.copy()
    backward[7] = backward[8] + 0.5e-12
    assert sweep(backward)["monotonic"] == 0
    flat = delays.copy()
    flat[7] = flat[8]
    assert sweep(flat)["monotonic"] == 0


def test_sweep_going_earlier_has_negative_range():
    delays = 100e-12 - 2e-12 * np.arange(16)
    result = sweep(delays)
    assert result["range_ps"] == pytest.approx(-30.0, abs=1e-9)
    assert result["monotonic"] == 0
    assert result["max_step_ps"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("position", [0, 14])
def test_sweep_finds_the_largest_step_anywhere(position):
    steps = np.full(15, 2e-12)
    steps[position] = 5e-12
    steps[14 - position] = 1e-12
    result = sweep(np.r_[0.0, np.cumsum(steps)])
    assert result["max_step_ps"] == pytest.approx(5.0, abs=1e-9)
    assert result["range_ps"] == pytest.approx(32.0, abs=1e-9)


def test_sweep_largest_step_counts_backward_steps():
    result = sweep([0.0, 2e-12, -4e-12, -2e-12])
    assert result["max_step_ps"] == pytest.approx(6.0, abs=1e-9)
    assert result["monotonic"] == 0


@pytest.mark.parametrize("delays", [
    [], [1e-12], [0.0, np.nan, 2e-12], None, [[0.0, 1e-12]], ["a", "b"],
])
def test_sweep_rejects_garbage(delays):
    with pytest.raises(ValueError):
        sweep(delays)
