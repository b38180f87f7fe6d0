import json

import numpy as np
import pytest
from scipy.special import ndtr

from model import eye
from model.plant import COMPARATORS, Plant

UI = eye.UI
PEAK = 300e-12
MAIN, H1, SIGMA = 40e-3, 12e-3, 2e-3


def bump_record(main=MAIN, h1=H1, step=0.5e-12):
    t = np.arange(0, 1.5e-9, step)
    v = sum(h * np.exp(-0.5 * ((t - PEAK - k * UI) / 8e-12) ** 2) for k, h in ((0, main), (1, h1)))
    return {"start": 0.0, "step": step, "values": v.tolist()}


def fields(**changes):
    record = {
        "name": "bumps",
        "pulses": [bump_record() for _ in range(16)],
        "sigma": [SIGMA] * 16,
        "bandwidth": 1e15,
        "dac_levels": [(2 * k - 15) * 5.5e-3 for k in range(16)],
        "early_delays": [(k - 15) * 31.25e-12 / 15 for k in range(16)],
        "late_delays": [k * 31.25e-12 / 15 for k in range(16)],
        "offsets": {name: 0.0 for name in COMPARATORS},
        "trim_shift": [(k - 16) * 2.5e-3 for k in range(32)],
        "rj_rms": 0.0,
        "sj_pp": 0.0,
        "share": 0.0,
    }
    record.update(changes)
    return record


def test_ones_probability_follows_offset_and_trim():
    offsets = {name: 0.0 for name in COMPARATORS}
    offsets["dem"] = 5e-3
    plant = Plant(**fields(offsets=offsets))
    assert plant.ones_probability("dem", 16) == pytest.approx(ndtr(-5e-3 / SIGMA), rel=1e-6)
    assert plant.ones_probability("dem", 14) == pytest.approx(0.5)
    assert plant.ones_probability("dem", 13) > 0.5 > plant.ones_probability("dem", 15)
    assert plant.ones_probability("dep", 16) == pytest.approx(0.5)


def test_offset_beyond_trim_never_reaches_half():
    offsets = {name: 0.0 for name in COMPARATORS}
    offsets["mll"] = -50e-3
    plant = Plant(**fields(offsets=offsets))
    assert all(plant.ones_probability("mll", trim) > 0.99 for trim in range(32))


@pytest.mark.parametrize("previous", [0, 1])
def test_mask_error_at_the_dfe_phase(previous):
    plant = Plant(**fields())
    high, low = plant.dac_levels[12], plant.dac_levels[9]
    centre = H1 if previous else -H1
    expected = 0.5 * sum(ndtr((high - level) / SIGMA) - ndtr((low - level) / SIGMA)
                         for level in (centre + MAIN, centre - MAIN))
    # late code 0 is the DFE clock itself
    assert plant.mask_error_probability(8, 10, 12, 9, 0, True, previous) == pytest.approx(expected, rel=1e-3)


def test_mask_error_conditions_on_the_previous_bit():
    plant = Plant(**fields())
    # a mask at +51.5 mV (code 14) to +40.5 mV (code 12) lies in the upper rail of the eye after a 1
    after_one = plant.mask_error_probability(8, 10, 14, 12, 0, True, 1)
    after_zero = plant.mask_error_probability(8, 10, 14, 12, 0, True, 0)
    assert after_one > 0.1
    assert after_zero < 1e-6


def test_mask_error_is_the_eye_as_sent_whatever_the_bit_errors():
    # main 14 mV: h1 code 7 (-5.5 mV) against a 6 mV h1 gives a bit error rate near 1e-3,
    # and that must not leak into either conditioned eye
    plant = Plant(**fields(pulses=[bump_record(main=14e-3, h1=6e-3)] * 16))
    assert plant.bit_error_probability(8, 7) > 1e-4
    high, low = plant.dac_levels[10], plant.dac_levels[9]
    for previous in (0, 1):
        centre = 6e-3 if previous else -6e-3
        expected = 0.5 * sum(ndtr((high - level) / SIGMA) - ndtr((low - level) / SIGMA)
                             for level in (centre + 14e-3, centre - 14e-3))
        assert plant.mask_error_probability(8, 7, 10, 9, 0, True, previous) == pytest.approx(expected, rel=1e-3)
        assert plant.mask_error_probability(8, 7, 10, 9, 0, True, previous) == \
            plant.mask_error_probability(8, 8, 10, 9, 0, True, previous)
    # the slot from 16.5 to 27.5 mV holds the upper rail of the previous-one eye (20 mV) alone
    assert plant.mask_error_probability(8, 7, 10, 9, 0, True, 1) > 0.4
    assert plant.mask_error_probability(8, 7, 10, 9, 0, True, 0) < 1e-4


def test_mask_error_grows_away_from_the_centre():
    plant = Plant(**fields())
    centre = plant.mask_error_probability(8, 10, 10, 7, 15, False, 1)
    early = plant.mask_error_probability(8, 10, 10, 7, 0, False, 1)
    late = plant.mask_error_probability(8, 10, 10, 7, 15, True, 1)
    assert centre < 1e-6
    assert early > 1e-3 and late > 1e-3


@pytest.mark.parametrize("previous, vh, vl", [(0, 13, 10), (1, 14, 12)])
def test_mask_error_carries_the_share_of_the_bit_before(previous, vh, vl):
    # the bit before at the DFE clock is +-main plus h1 times the one before it; a decision
    # reads (v + share v') / (1 + share) against its threshold. Each mask has an edge near the
    # upper rail of its eye (28 or 52 mV without the share).
    share = 0.09
    plant = Plant(**fields(share=share))
    high, low = plant.dac_levels[vh], plant.dac_levels[vl]
    sign = 2 * previous - 1
    spread = SIGMA * np.hypot(1, share) / (1 + share)
    expected = 0.0
    for current in (-1, 1):
        for before in (-1, 1):
            level = (current * MAIN + sign * H1 + share * (sign * MAIN + before * H1)) / (1 + share)
            expected += 0.25 * (ndtr((high - level) / spread) - ndtr((low - level) / spread))
    # the decided cursors fall between the plant's 0.2 mV bins, which costs a few 1e-3
    found = plant.mask_error_probability(8, 10, vh, vl, 0, True, previous)
    assert found == pytest.approx(expected, rel=1e-2)
    assert found != pytest.approx(Plant(**fields()).mask_error_probability(8, 10, vh, vl, 0, True, previous),
                                  rel=0.1)


@pytest.mark.parametrize("share", [0.1, -0.05])
def test_bit_error_carries_the_share(share):
    # main alone: after the same bit the decided sample is main, after the other main (1 - s) / (1 + s)
    plant = Plant(**fields(pulses=[bump_record(main=14e-3, h1=0.0)] * 16, share=share))
    level = plant.dac_levels[8]
    spread = SIGMA * np.hypot(1, share) / (1 + share)
    low = 14e-3 * (1 - share) / (1 + share)
    expected = 0.5 * (ndtr(-(14e-3 - level) / spread) + ndtr(-(low + level) / spread))
    assert plant.bit_error_probability(8, 8) == pytest.approx(expected, rel=1e-3)


def test_bit_error_prefers_the_right_h1_sign():
    plant = Plant(**fields(pulses=[bump_record(main=14e-3, h1=6e-3)] * 16))
    right = plant.bit_error_probability(8, 8)
    wrong = plant.bit_error_probability(8, 7)
    assert right == pytest.approx(0.5 * (ndtr(-(14e-3 - 0.5e-3) / SIGMA) + ndtr(-(14e-3 + 0.5e-3) / SIGMA)),
                                  rel=1e-3)
    assert wrong > 100 * right


def test_json_round_trip(tmp_path):
    plant = Plant(**fields())
    plant.to_json(tmp_path / "plant.json")
    again = Plant.from_json(tmp_path / "plant.json")
    assert again.name == "bumps"
    assert again.mask_error_probability(5, 8, 9, 6, 3, True, 0) == plant.mask_error_probability(5, 8, 9, 6, 3, True, 0)
    assert again.ones_probability("mhe", 20) == plant.ones_probability("mhe", 20)
    with_share = Plant(**fields(share=0.09))
    with_share.to_json(tmp_path / "shared.json")
    assert Plant.from_json(tmp_path / "shared.json").share == 0.09


@pytest.mark.parametrize("changes", [
    {"sigma": [SIGMA] * 15},
    {"sigma": [0.0] * 16},
    {"pulses": [bump_record()] * 15},
    {"dac_levels": [np.nan] * 16},
    {"offsets": {"dep": 0.0}},
    {"share": -1.2},
    {"share": 1.2},
    {"share": "nine percent"},
    {"share": None},
])
def test_garbled_fields_fail(changes):
    with pytest.raises((ValueError, KeyError)):
        Plant(**fields(**changes))


def test_missing_and_unknown_fields_fail(tmp_path):
    record = fields()
    del record["trim_shift"]
    with pytest.raises(ValueError):
        Plant(**record)
    with pytest.raises(ValueError):
        Plant(**fields(colour="blue"))
    del record["share"]
    with pytest.raises(ValueError):
        Plant(**dict(record, trim_shift=fields()["trim_shift"]))
    (tmp_path / "broken.json").write_text("{\"name\": ")
    with pytest.raises(json.JSONDecodeError):
        Plant.from_json(tmp_path / "broken.json")


@pytest.mark.parametrize("call", [
    lambda p: p.ones_probability("xyz", 16),
    lambda p: p.ones_probability("dep", 32),
    lambda p: p.mask_error_probability(16, 8, 9, 6, 3, True, 0),
    lambda p: p.mask_error_probability(5, 8, 9, 6, 3, True, 2),
    lambda p: p.bit_error_probability(5, -1),
    lambda p: p.mask_error_probability(5, 16, 9, 6, 3, True, 0),
])
def test_codes_out_of_range_fail(call):
    with pytest.raises(ValueError):
        call(Plant(**fields()))
