import numpy as np
import pytest

from benches import comp_speed, comp_thermal


def spread(count=400, seed=11):
    return np.random.default_rng(seed).uniform(-0.02, 0.02, count)


# mask edge from the decisions

def test_edge_outside_vh_is_found_with_its_sign():
    values = spread()
    edge, left = comp_thermal.outward_edge(values, values > 0.006, 1.0)
    assert edge == pytest.approx(0.006, abs=0.5e-3)
    assert left == 0
    edge, _ = comp_thermal.outward_edge(values, values > -0.003, 1.0)
    assert edge == pytest.approx(-0.003, abs=0.5e-3)


def test_edge_outside_vl_counts_away_from_zero():
    values = spread()
    edge, left = comp_thermal.outward_edge(values, values > -0.006, -1.0)
    assert edge == pytest.approx(0.006, abs=0.5e-3)
    assert left == 0


def test_clean_decisions_give_no_edge_shift():
    values = spread()
    for side in (1.0, -1.0):
        edge, _ = comp_thermal.outward_edge(values, values > 0, side)
        assert abs(edge) <= 0.25e-3


@pytest.mark.parametrize("values, decided, side", [
    (np.array([]), np.array([], dtype=bool), 1.0),
    (np.array([0.001, np.nan]), np.array([True, False]), 1.0),
    (np.array([0.001, 0.002]), np.array([True]), 1.0),
    (np.array([0.001, 0.002]), np.array([1, 0]), 1.0),
    (np.array([0.001, 0.002]), np.array([True, False]), 0.5),
])
def test_garbled_inputs_fail(values, decided, side):
    with pytest.raises(ValueError):
        comp_thermal.outward_edge(values, decided, side)


# misreads and the widest edge

def test_misreads_split_outside_read_inside():
    values = np.array([0.004, -0.002, 0.007, -0.001])
    decided = np.array([False, True, False, False])
    # VH: 4 and 7 mV read low are outside read inside, -2 mV read high is the other kind
    assert comp_thermal.misreads(values, decided, 1.0) == (3, 2, pytest.approx(0.007))
    assert comp_thermal.misreads(values, values > 0, 1.0) == (0, 0, 0.0)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_widest_picks_the_edge_farthest_outside_in_either_order(order):
    values = {"high": 0.009, "low": 0.004}
    assert comp_thermal.widest({name: values[name] for name in order}) == ("high", 0.009)
    with pytest.raises(ValueError):
        comp_thermal.widest({})


# stimulus and deck

def test_lane_bits_keep_the_data_mean_far_below_the_threshold():
    offsets = comp_thermal.levels(2000, np.random.default_rng(1))
    data = offsets + comp_thermal.NOMINAL
    lane = np.abs(data[0::2])
    assert np.all((lane >= comp_thermal.LANE_LOW - 1e-12) & (lane <= comp_thermal.LANE_HIGH + 1e-12))
    assert abs(np.mean(data)) < comp_thermal.NOMINAL / 2
    near = np.mean(np.abs(offsets[1::2]) <= comp_speed.NEAR)
    # lane bits between 34 and 92 mV can fall near the threshold too
    assert 0.5 <= near < 0.75


def test_deck_mirrors_the_low_comparator_and_leaves_comp_speed_alone():
    kept = dict(comp_speed.CODES)
    text = comp_thermal.deck("header.spice", "cells.spice")
    assert "Edp_low sp_low cm_low wave 0 -0.5" in text
    assert "Edp_high sp_high cm_high wave 0 0.5" in text
    assert "Xdac_zero" not in text
    assert comp_speed.CODES == kept
