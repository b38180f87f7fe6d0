from pathlib import Path

import numpy as np
import pytest

from benches import comp_speed

CASES = Path(__file__).parent / "cases"


def lane_like(count, seed):
    rng = np.random.default_rng(seed)
    before = rng.uniform(-0.0626, 0.0626, count)
    away = rng.random(count) < 0.75
    values = np.where(away, -np.sign(before), np.sign(before)) * 0.02 * rng.random(count) ** 2
    previous = rng.random(count) < 0.5
    return values, before, previous


def decide(values, before, previous, share, memory=0.0, offset=0.0):
    return values + share * before + memory * (2.0 * previous - 1.0) - offset > 0


# share of the bit before

def test_fit_recovers_a_known_share_memory_and_offset():
    values, before, previous = lane_like(400, 3)
    decided = decide(values, before, previous, 0.08, 1.5e-3, -1e-3)
    share, memory, offset, left = comp_speed.fit_share(values, before, decided, previous)
    assert share == pytest.approx(0.08, abs=0.01)
    assert memory == pytest.approx(1.5e-3, abs=0.5e-3)
    assert offset == pytest.approx(-1e-3, abs=0.5e-3)
    assert left == 0


def test_fit_keeps_the_sign_of_the_share():
    values, before, previous = lane_like(400, 4)
    share, _, _, left = comp_speed.fit_share(values, before, decide(values, before, previous, -0.08), previous)
    assert share == pytest.approx(-0.08, abs=0.01)
    assert left == 0


def test_fit_of_a_clean_comparator_is_near_zero():
    values, before, previous = lane_like(400, 5)
    share, memory, offset, _ = comp_speed.fit_share(values, before, values > 0, previous)
    assert abs(share) <= 0.01
    assert abs(memory) <= 0.5e-3
    assert abs(offset) <= 0.5e-3


# farthest wrong decision

def test_farthest_wrong_counts_only_decisions_on_the_side_of_the_bit_before():
    values = np.array([0.004, -0.003, 0.006, -0.001, 0.009])
    before = np.array([-0.05, 0.04, 0.03, -0.02, 0.05])
    decided = np.array([False, True, False, False, True])
    # 4 mV below the bit before and read low, 3 mV read high after a high bit; 6 mV read low
    # after a high bit is a wrong decision against the bit before and does not count
    assert comp_speed.farthest_wrong(values, before, decided) == pytest.approx(0.004)
    assert comp_speed.farthest_wrong(values, before, values > 0) == 0.0
    assert comp_speed.farthest_wrong(values, before, decided, toward_before=False) == pytest.approx(0.006)


def test_farthest_wrong_of_a_comparator_with_memory():
    values, before, previous = lane_like(400, 6)
    decided = decide(values, before, previous, 0.1)
    expected = np.max(np.abs(values[decided != (values > 0)]))
    assert comp_speed.farthest_wrong(values, before, decided) == pytest.approx(expected)
    assert 0.002 < expected < 0.0063


# worst comparator

@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_worst_picks_the_largest_share_and_the_farthest_wrong_in_either_order(order):
    results = {order[0]: {"share": 0.02, "farthest_wrong": 0.005},
               order[1]: {"share": -0.06, "farthest_wrong": 0.001}}
    share_name, wrong_name = comp_speed.worst(results)
    assert share_name == order[1]
    assert wrong_name == order[0]


def test_measure_takes_each_comparator_on_its_own():
    values, before, previous = lane_like(300, 7)
    pairs = np.column_stack([before, values]).ravel()
    times = np.arange(pairs.size) * comp_speed.UI
    edges = times[1::2]

    def inputs(at):
        return np.interp(at, times, pairs)

    clean = values > 0
    leaky = decide(values, before, np.concatenate([[False], clean[:-1]]), 0.1)
    results = comp_speed.measure(edges, {"clean": clean, "leaky": leaky}, {"clean": inputs, "leaky": inputs})
    assert results["clean"]["share"] == pytest.approx(0.0, abs=0.01)
    assert results["leaky"]["share"] == pytest.approx(0.1, abs=0.01)
    assert results["clean"]["farthest_wrong"] == 0.0
    assert results["leaky"]["samples"] == 299


# bad input

def test_unequal_or_empty_or_unfinished_input_fails():
    values, before, previous = lane_like(50, 8)
    decided = values > 0
    with pytest.raises(ValueError):
        comp_speed.fit_share(values, before[:-1], decided, previous)
    with pytest.raises(ValueError):
        comp_speed.fit_share([], [], np.array([], dtype=bool), np.array([], dtype=bool))
    with pytest.raises(ValueError):
        comp_speed.farthest_wrong(np.where(values > 0, np.nan, values), before, decided)
    with pytest.raises(ValueError):
        comp_speed.farthest_wrong(values, before, decided.astype(float))
    with pytest.raises(ValueError):
        comp_speed.fit_share(values, before, decided, previous[:-1])
    with pytest.raises(ValueError):
        comp_speed.worst({})


def test_evaluate_fails_without_a_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        comp_speed.evaluate(tmp_path)
    (tmp_path / "comp.txt").write_text("time v(ckep)\n0 1 2\n")
    with pytest.raises((RuntimeError, ValueError)):
        comp_speed.evaluate(tmp_path)


# memory table

def test_table_reader_gives_a_corner():
    entry = comp_speed.read_table(CASES / "comp_memory_example.toml", "slow")
    assert entry == {"share": 0.04, "farthest_wrong_mv": 5.25, "samples": 600.0}


@pytest.mark.parametrize("path, corner", [
    (CASES / "comp_memory_missing.toml", "typical"),
    (CASES / "comp_memory_garbled.toml", "slow"),
    (CASES / "comp_memory_garbled.toml", "cold"),
    (CASES / "comp_memory_garbled.toml", "fast"),
])
def test_table_reader_fails_on_a_missing_file_corner_key_or_number(path, corner):
    with pytest.raises(RuntimeError):
        comp_speed.read_table(path, corner)


def test_table_reader_fails_on_garbled_toml(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text("[typical\nshare = 0.1\n")
    with pytest.raises(RuntimeError):
        comp_speed.read_table(path, "typical")


def test_written_table_reads_back_and_agrees(tmp_path):
    runs = {corner: {"share": 0.03125 + k * 0.01, "farthest_wrong_mv": 4.0 + k, "samples": 600}
            for k, corner in enumerate(comp_speed.CORNERS)}
    path = tmp_path / "comp_memory.toml"
    comp_speed.write_table(path, runs, "a test")
    assert path.read_text().startswith("# generated by a test")
    for corner, figures in runs.items():
        entry = comp_speed.read_table(path, corner)
        assert comp_speed.agrees(entry, figures) == 1
        assert comp_speed.agrees(entry, {**figures, "farthest_wrong_mv": figures["farthest_wrong_mv"] + 0.02}) == 0
        assert comp_speed.agrees(entry, {**figures, "share": -figures["share"]}) == 0
        assert comp_speed.agrees(entry, {**figures, "samples": 599}) == 0


def test_table_writer_needs_every_corner_and_key(tmp_path):
    runs = {corner: {"share": 0.03, "farthest_wrong_mv": 4.0, "samples": 600} for corner in comp_speed.CORNERS}
    with pytest.raises(RuntimeError):
        comp_speed.write_table(tmp_path / "a.toml", {k: v for k, v in runs.items() if k != "cold"}, "a test")
    with pytest.raises(RuntimeError):
        comp_speed.write_table(tmp_path / "b.toml", {**runs, "fast": {"share": 0.03, "samples": 600}}, "a test")
