import json
from pathlib import Path

import numpy as np
import pytest

from model import eye
from model import reduce_plant as reducer
from model.plant import COMPARATORS, Plant

CASES = Path(__file__).resolve().parent / "cases"
UI = eye.UI
PEAK = 300e-12


def sharp_record(step=0.5e-12, length=8001, spike_at=None):
    """Narrow main cursor, h1 and a slow tail, on the source grid of the model's plant files."""
    t = np.arange(length) * step
    values = sum(h * np.exp(-0.5 * ((t - PEAK - k * UI) / 14e-12) ** 2) for k, h in ((0, 60e-3), (1, 20e-3)))
    values += 0.3e-3 * np.exp(-np.clip(t - PEAK - 2 * UI, 0, None) / 1e-9) * (t > PEAK + 2 * UI)
    if spike_at is not None:
        values[int(round(spike_at / step))] += 50e-3
    return {"start": 0.0, "step": step, "values": values.tolist()}


def fields(**changes):
    record = {
        "name": "sharp",
        "pulses": [sharp_record() for _ in range(16)],
        "sigma": [1.5e-3] * 16,
        "bandwidth": 25e9,
        "dac_levels": [(2 * k - 15) * 5.5e-3 for k in range(16)],
        "early_delays": [(k - 15) * 31.25e-12 / 15 for k in range(16)],
        "late_delays": [k * 31.25e-12 / 15 for k in range(16)],
        "offsets": {name: 0.0 for name in COMPARATORS},
        "trim_shift": [(k - 16) * 4e-3 for k in range(32)],
        "rj_rms": 1e-12,
        "sj_pp": 0.0,
        "share": 0.0,
    }
    record.update(changes)
    return record


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reduce")
    (folder / "full.json").write_text(json.dumps(fields()))
    size = reducer.reduce(folder / "full.json", folder / "small.json")
    return Plant.from_json(folder / "full.json"), Plant.from_json(folder / "small.json"), size


def test_reduced_pulse_matches_behind_the_pole(pair):
    full, small, size = pair
    assert size < 0.1 * len(json.dumps(fields()))
    for ctle in (0, 15):
        assert abs(small.dfe_time(ctle) - full.dfe_time(ctle)) < 0.05e-12
        times = full.dfe_time(ctle) + np.array([-35e-12, -10e-12, 0.0, 10e-12, 35e-12])
        source = full.eye(ctle).pulse.cursors(times)
        reduced = small.eye(ctle).pulse.cursors(times)
        assert np.max(np.abs(source - reduced)) < 0.1e-3
        # h1 at the DFE clock, a little under its 20 mV ahead of the pole
        assert reduced[2, eye.PRE + 1] == pytest.approx(source[2, eye.PRE + 1], abs=0.1e-3)
        assert 10e-3 < reduced[2, eye.PRE + 1] < 25e-3


def test_reduced_plant_answers_like_its_source(pair):
    full, small, _ = pair
    for args in ((4, 9, 12, 11, 15, False, 1), (4, 9, 9, 8, 3, True, 0), (4, 9, 13, 2, 0, False, 1)):
        source = full.mask_error_probability(*args)
        assert small.mask_error_probability(*args) == pytest.approx(source, rel=reducer.MER_RELATIVE,
                                                                   abs=reducer.MER_FLOOR)
    assert small.bit_error_probability(4, 9) == pytest.approx(full.bit_error_probability(4, 9), rel=0.1, abs=1e-12)


def test_reduced_plant_keeps_the_share(tmp_path):
    (tmp_path / "full.json").write_text(json.dumps(fields(share=0.09)))
    reducer.reduce(tmp_path / "full.json", tmp_path / "small.json")
    full, small = Plant.from_json(tmp_path / "full.json"), Plant.from_json(tmp_path / "small.json")
    assert small.share == 0.09
    for args in ((4, 9, 12, 11, 15, False, 0), (4, 9, 9, 8, 3, True, 1)):
        assert small.mask_error_probability(*args) == pytest.approx(full.mask_error_probability(*args),
                                                                   rel=reducer.MER_RELATIVE, abs=reducer.MER_FLOOR)


def test_window_keeps_what_the_eye_reads_and_drops_the_rest():
    plant = Plant(**fields())
    first, last = reducer.window(plant)
    peak = plant.dfe_time(0)
    # three pre-cursors ahead of the earliest early code, 24 post-cursors after the latest late code
    # four pre-cursors, because the comparators remember the bit before the third
    assert first < peak - 4 * UI - 31.25e-12 - 4e-12
    assert last > peak + 24 * UI + 31.25e-12 + 4e-12
    assert last < peak + 25 * UI and first > peak - 5 * UI


def test_spike_outside_the_window_is_dropped(tmp_path):
    outside = PEAK + 26 * UI
    inside = PEAK + 24 * UI
    for where, kept in ((outside, False), (inside, True)):
        record = fields(pulses=[sharp_record(spike_at=where) for _ in range(16)])
        (tmp_path / "full.json").write_text(json.dumps(record))
        reducer.reduce(tmp_path / "full.json", tmp_path / "small.json")
        small = Plant.from_json(tmp_path / "small.json")
        filtered = small.eye(0).pulse
        assert (filtered(where + 5e-12) > 1e-3) == kept


def test_numbers_are_whole_microvolts():
    assert reducer.number_text(0.062575) == "62575e-6"
    assert reducer.number_text(-1.2e-5) == "-12e-6"
    assert reducer.number_text(3e-7) == "0"
    assert json.loads("[" + reducer.number_text(0.0021) + "]")[0] == pytest.approx(0.0021)


def test_bad_sources_fail(tmp_path):
    (tmp_path / "short.json").write_text(json.dumps({"name": "x"}))
    with pytest.raises(ValueError):
        reducer.reduce(tmp_path / "short.json", tmp_path / "out.json")
    mixed = fields(pulses=[sharp_record()] * 15 + [sharp_record(step=1e-12, length=4001)])
    (tmp_path / "mixed.json").write_text(json.dumps(mixed))
    with pytest.raises(ValueError):
        reducer.reduce(tmp_path / "mixed.json", tmp_path / "out.json")
    (tmp_path / "garbled.json").write_text('{"pulses": [')
    with pytest.raises(json.JSONDecodeError):
        reducer.reduce(tmp_path / "garbled.json", tmp_path / "out.json")
    with pytest.raises(FileNotFoundError):
        reducer.reduce(tmp_path / "none.json", tmp_path / "out.json")
    with pytest.raises(ValueError):
        reducer.answers_from_json({"areas": [1] * 16})


class Table:
    def __init__(self, values):
        self.values = values

    def mask_error_probability(self, *codes):
        return self.values.get(codes, 0.0)


def answer(areas, probability, ctle=4, h1=9):
    asked = [{(code, 8, 5, 4, 15, False, 1): probability} for code in range(16)]
    return {"areas": areas, "asked": asked, "ctle": ctle, "h1": h1, "maps": {}}


def test_disagreements_allow_area_changes_only_at_the_limit():
    areas = [30] * 16
    other = list(areas)
    other[7] = 33
    plant = Table({})
    assert reducer.disagreements(answer(areas, 2e-4), answer(areas, 2e-4), plant) == []
    # far from 1e-3 the area change is a fault, in both orders
    for first, second in ((areas, other), (other, areas)):
        found = reducer.disagreements(answer(first, 2e-4), answer(second, 2e-4), plant)
        assert len(found) == 1 and "CTLE 7" in found[0]
    # within the tolerance of 1e-3 the logic cannot tell, so it is allowed
    assert reducer.disagreements(answer(areas, 1.05e-3), answer(other, 1.06e-3), plant) == []
    # a probability twice its source is out of tolerance
    assert reducer.disagreements(answer(areas, 2e-4), answer(areas, 4e-4), plant)
    for key, value in (("ctle", 5), ("h1", 8)):
        changed = answer(areas, 2e-4, **{key: value})
        assert reducer.disagreements(answer(areas, 2e-4), changed, plant)
        assert reducer.disagreements(changed, answer(areas, 2e-4), plant)


@pytest.mark.parametrize("loss", ["15db", "22db"])
def test_stored_typical_plant_agrees_with_its_source(loss):
    source = reducer.source_answers(CASES / f"model_plant_typical_{loss}_answers.json")
    reduced = Plant.from_json(CASES / f"model_plant_typical_{loss}.json")
    found = reducer.answers(reduced, list(source["maps"]))
    assert reducer.disagreements(source, found, reduced) == []
    assert found["ctle"] == source["ctle"] and found["h1"] == source["h1"]


# committed plants against the generator

@pytest.fixture
def committed(tmp_path):
    (tmp_path / "full.json").write_text(json.dumps(fields()))
    reducer.reduce(tmp_path / "full.json", tmp_path / "model_plant_typical_15db.json")
    return tmp_path / "full.json", tmp_path / "model_plant_typical_15db.json"


def test_a_plant_equal_to_its_committed_copy_agrees(committed, tmp_path):
    source, target = committed
    assert reducer.check_committed(source, target, tmp_path / "made") == []


def test_a_changed_value_fails(committed, tmp_path):
    source, target = committed
    record = json.loads(target.read_text())
    record["pulses"][5]["values"][40] += 1e-6
    target.write_text(json.dumps(record))
    found = reducer.check_committed(source, target, tmp_path / "made")
    assert len(found) == 1 and found[0].startswith("CTLE 5: 1 values differ from sample 40, at most by 1 uV")


def test_a_changed_field_fails_in_both_orders(committed):
    _, target = committed
    record = json.loads(target.read_text())
    other = dict(record, sigma=record["sigma"][:15] + [record["sigma"][15] * 2])
    for first, second in ((record, other), (other, record)):
        found = reducer.record_differences(first, second)
        assert len(found) == 1 and found[0].startswith("sigma:")
    shorter = dict(record, pulses=record["pulses"][:15])
    assert reducer.record_differences(record, shorter) == ["16 pulses made, 15 committed"]
    assert reducer.record_differences(record, {k: v for k, v in record.items() if k != "name"}) == ["name only made"]


def test_a_missing_committed_file_fails(committed, tmp_path):
    source, target = committed
    target.unlink()
    found = reducer.check_committed(source, target, tmp_path / "made")
    assert len(found) == 1 and "no committed file" in found[0]


# two starts of one typical 15 dB source pulse, 4 ULP apart, from the model on two CPUs
STARTS_ON_TWO_CPUS = (3.2086931297085125e-10, 3.2086931297085104e-10)


def reduced_with_start(folder, start):
    record = fields()
    record["pulses"] = [dict(pulse, start=start) for pulse in record["pulses"]]
    (folder / "full.json").write_text(json.dumps(record))
    reducer.reduce(folder / "full.json", folder / "small.json")
    return folder / "full.json", folder / "small.json"


def test_a_start_that_differs_in_its_last_bits_reduces_to_the_same_file(tmp_path):
    files = []
    for index, start in enumerate(STARTS_ON_TWO_CPUS):
        (tmp_path / str(index)).mkdir()
        files.append(reduced_with_start(tmp_path / str(index), start)[1].read_text())
    assert files[0] == files[1]
    # whole attoseconds: the stored start is the source start plus whole source steps, rounded
    start = json.loads(files[0])["pulses"][0]["start"]
    offset = (start - STARTS_ON_TWO_CPUS[0]) / 0.5e-12
    assert abs(offset - round(offset)) < 1e-6
    assert round(start / 1e-18) * 1e-18 == start


def test_a_start_moved_by_a_femtosecond_fails(tmp_path):
    source, target = reduced_with_start(tmp_path, STARTS_ON_TWO_CPUS[0])
    record = json.loads(source.read_text())
    record["pulses"] = [dict(pulse, start=pulse["start"] + 1e-15) for pulse in record["pulses"]]
    source.write_text(json.dumps(record))
    found = reducer.check_committed(source, target, tmp_path / "made")
    starts = [line for line in found if ": start " in line]
    assert len(starts) == 16 and starts[0].startswith("CTLE 0: start")
