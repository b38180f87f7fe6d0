import numpy as np
import pytest

from measure.threshold import dac, trip_point

X = np.linspace(-0.1, 0.1, 41)


@pytest.mark.parametrize("slope", [3.0, -0.5])
def test_trip_point_of_a_line(slope):
    assert trip_point(X, slope * (X - 0.0123)) == pytest.approx(0.0123, abs=1e-12)


def test_trip_point_with_falling_x():
    assert trip_point(X[::-1], 2.0 * (X[::-1] + 0.0417)) == pytest.approx(-0.0417, abs=1e-12)


def test_trip_point_on_a_sample():
    assert trip_point([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == 1.0
    assert trip_point([0.0, 1.0, 2.0], [1.0, 0.0, -1.0]) == 1.0


def test_trip_point_of_a_limiting_comparator():
    # odd about a point midway between samples, so interpolation is exact
    y = 0.6 * np.tanh((X + 0.0075) / 0.002)
    assert trip_point(X, y) == pytest.approx(-0.0075, abs=1e-12)


def test_trip_point_rejects_noisy_or_flat_transfer():
    noisy = X - 0.01
    noisy[5] = 0.001
    with pytest.raises(ValueError):
        trip_point(X, noisy)
    with pytest.raises(ValueError):
        trip_point(X, X + 0.2)
    with pytest.raises(ValueError):
        trip_point(X, np.zeros_like(X) - 1.0)


@pytest.mark.parametrize("x, y", [
    (X, X[:-1]),
    (np.r_[X[:10], X[8:]], np.r_[X[:10], X[8:]]),
    (X, np.r_[np.nan, X[1:]]),
    (None, X),
    ([0.0], [0.0]),
    (X.reshape(1, -1), X.reshape(1, -1)),
])
def test_trip_point_rejects_garbage(x, y):
    with pytest.raises(ValueError):
        trip_point(x, y)


def test_dac_of_an_even_ladder():
    result = dac(-0.075 + 0.010 * np.arange(16))
    assert result["lowest_mv"] == pytest.approx(-75.0, abs=1e-9)
    assert result["highest_mv"] == pytest.approx(75.0, abs=1e-9)
    assert result["min_step_mv"] == pytest.approx(10.0, abs=1e-9)
    assert result["max_step_mv"] == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("short, long", [(2, 11), (11, 2)])
def test_dac_short_and_long_steps_in_either_order(short, long):
    steps = np.full(15, 10.0)
    steps[short] = 6.5
    steps[long] = 13.0
    levels = (-75.0 + np.r_[0.0, np.cumsum(steps)]) * 1e-3
    result = dac(levels)
    assert result["min_step_mv"] == pytest.approx(6.5, abs=1e-9)
    assert result["max_step_mv"] == pytest.approx(13.0, abs=1e-9)
    assert result["lowest_mv"] == pytest.approx(-75.0, abs=1e-9)
    assert result["highest_mv"] == pytest.approx(74.5, abs=1e-9)


def test_dac_non_monotonic_code():
    levels = -0.075 + 0.010 * np.arange(16)
    levels[6] = levels[7] + 0.003
    result = dac(levels)
    assert result["min_step_mv"] == pytest.approx(-3.0, abs=1e-9)
    assert result["max_step_mv"] == pytest.approx(23.0, abs=1e-9)


def test_dac_extremes_away_from_the_ends():
    result = dac([0.01, 0.08, -0.09, 0.02])
    assert result["lowest_mv"] == pytest.approx(-90.0, abs=1e-9)
    assert result["highest_mv"] == pytest.approx(80.0, abs=1e-9)
    assert result["min_step_mv"] == pytest.approx(-170.0, abs=1e-9)
    assert result["max_step_mv"] == pytest.approx(110.0, abs=1e-9)


@pytest.mark.parametrize("thresholds", [
    [], [0.01], [0.0, np.nan, 0.02], None, ["a", "b"], [[0.0, 0.01]],
])
def test_dac_rejects_garbage(thresholds):
    with pytest.raises(ValueError):
        dac(thresholds)
