import numpy as np
import pytest

from measure import bits
from measure.bits import compare, interleave, prbs7, sample_lanes


def test_prbs7_first_bits_from_all_ones():
    # bit n = bit n-7 ^ bit n-6 after the seven seed bits
    expected = [1, 1, 1, 1, 1, 1, 1,
                0, 0, 0, 0, 0, 0, 1,
                0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1]
    bits = prbs7(len(expected))
    assert bits.dtype == np.uint8
    assert bits.tolist() == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert all(not np.array_equal(np.roll(bits[:127], shift), bits[:127])
               for shift in range(1, 127))
    assert int(bits[:127].sum()) == 64


def test_prbs7_seed_is_a_phase_of_the_same_sequence():
    bits = prbs7(127, seed=0x01)
    assert bits[:7].tolist() == [0, 0, 0, 0, 0, 0, 1]
    assert np.array_equal(bits, np.roll(prbs7(127), -7))


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F), (10, None)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


def test_compare_finds_known_slip():
    sent = prbs7(300)
    result = compare(sent, sent[5:155], max_slip=10)
    assert result == {"errors": 0, "bits": 150, "slip": 5}


@pytest.mark.parametrize("position", [0, 37, 149])
def test_compare_counts_a_planted_error_once(position):
    sent = prbs7(300)
    received = sent[5:155].copy()
    received[position] ^= 1
    assert compare(sent, received, max_slip=10) == {"errors": 1, "bits": 150, "slip": 5}


def test_compare_does_not_search_polarity():
    sent = prbs7(127 + 20)
    assert compare(sent, 1 - sent[:127], max_slip=0) == {"errors": 127, "bits": 127, "slip": 0}
    inverted = 1 - sent[3:130]
    # an m-sequence agrees with its own shift in 63 of 127 bits
    result = compare(sent, inverted, max_slip=20)
    assert result["errors"] == 63
    assert result["slip"] != 3


def test_compare_tie_takes_smaller_slip():
    sent = np.tile([0, 1], 100)
    assert compare(sent, sent[:140], max_slip=6, min_bits=10)["slip"] == 0
    assert compare(sent, sent[1:141], max_slip=6, min_bits=10)["slip"] == 1


def test_compare_uses_one_window_for_every_slip():
    sent = prbs7(140)
    assert compare(sent, sent[4:140], max_slip=4)["bits"] == 136
    with pytest.raises(ValueError):
        compare(sent, sent[4:140], max_slip=14)


@pytest.mark.parametrize("sent, received", [
    ([], [0, 1]),
    (prbs7(200), []),
    (prbs7(200), np.where(prbs7(150) == 1, 2, 0)),
    (prbs7(200), np.full(150, 0.5)),
    (np.r_[prbs7(199), np.nan], prbs7(150)),
    (prbs7(200), ["a"] * 150),
    (None, prbs7(150)),
    (prbs7(200).reshape(2, 100), prbs7(150)),
])
def test_compare_rejects_garbage(sent, received):
    with pytest.raises(ValueError):
        compare(sent, received, max_slip=5)


def test_compare_rejects_short_streams_and_bad_slip():
    sent = prbs7(200)
    with pytest.raises(ValueError):
        compare(sent, sent[:126], max_slip=0)
    with pytest.raises(ValueError):
        compare(sent, sent[:150], max_slip=-1)
    with pytest.raises(ValueError):
        compare(sent, sent[:150], max_slip=1.5)


def test_interleave_ramp():
    lanes = np.arange(20).reshape(5, 4).T
    assert lanes[1, 0] == 1 and lanes[0, 1] == 4
    assert interleave(lanes).tolist() == list(range(20))


def test_interleave_unequal_lane_and_word_counts():
    lanes = np.array([[0, 2, 4], [1, 3, 5]])
    assert interleave(lanes).tolist() == [0, 1, 2, 3, 4, 5]


@pytest.mark.parametrize("lanes", [
    [0, 1, 0, 1],
    np.zeros((2, 2, 2)),
    np.zeros((4, 0)),
    [[0.0, np.nan], [1.0, 0.0]],
    [["a", "b"], ["c", "d"]],
    None,
])
def test_interleave_rejects_garbage(lanes):
    with pytest.raises(ValueError):
        interleave(lanes)


BIT = 500e-12
EDGE = 40e-12
VDD = 1.2


def nrz(t, bits, offset=0.0):
    knots = offset + np.arange(len(bits))[:, None] * BIT + np.array([EDGE / 2, BIT - EDGE / 2])
    levels = np.repeat(np.asarray(bits, dtype=float), 2) * VDD
    return np.interp(t, knots.ravel(), levels)


def lane_bench(count=24, clock_pattern=None):
    t = np.arange(0.0, count * BIT, 1e-12)
    rng = np.random.default_rng(3)
    data = rng.integers(0, 2, size=(2, count))
    waveforms = np.array([nrz(t, lane) for lane in data])
    # clock rises mid-way through even bits and falls mid-way through odd bits
    if clock_pattern is None:
        clock_pattern = np.arange(count + 1) % 2
    clock = nrz(t, clock_pattern, offset=-BIT / 2)
    return t, waveforms, clock, data


def test_sample_lanes_on_each_edge():
    t, waveforms, clock, data = lane_bench()
    assert np.array_equal(sample_lanes(t, waveforms, clock, VDD / 2, "rise"), data[:, 0::2])
    assert np.array_equal(sample_lanes(t, waveforms, clock, VDD / 2, "fall"), data[:, 1::2])
    both = sample_lanes(t, waveforms, clock, VDD / 2, "both")
    assert np.array_equal(both, data)


def test_sample_lanes_delay_and_start():
    t, waveforms, clock, data = lane_bench()
    late = sample_lanes(t, waveforms, clock, VDD / 2, "rise", delay=BIT)
    assert np.array_equal(late, data[:, 1::2])
    early = sample_lanes(t, waveforms, clock, VDD / 2, "rise", delay=-BIT)
    assert np.array_equal(early, data[:, 1::2][:, :-1])
    skipped = sample_lanes(t, waveforms, clock, VDD / 2, "rise", after=4 * BIT)
    assert np.array_equal(skipped, data[:, 4::2])


def test_sample_lanes_single_lane():
    t, waveforms, clock, data = lane_bench()
    assert np.array_equal(sample_lanes(t, waveforms[1], clock, VDD / 2), data[1:, 0::2])


def test_sample_lanes_rejects_missing_or_extra_edges():
    t, waveforms, clock, _ = lane_bench()
    pattern = np.arange(25) % 2
    gap = pattern.copy()
    gap[9] = 0
    _, _, clock_gap, _ = lane_bench(clock_pattern=gap)
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms, clock_gap, VDD / 2)
    glitch = clock.copy()
    glitch[(t > 1.9 * BIT) & (t < 2.1 * BIT)] = VDD
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms, glitch, VDD / 2)
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms, np.zeros_like(clock), VDD / 2)


def test_sample_lanes_rejects_garbage():
    t, waveforms, clock, _ = lane_bench()
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms[:, :-1], clock, VDD / 2)
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms, clock[:-1], VDD / 2)
    broken = waveforms.copy()
    broken[0, 100] = np.nan
    with pytest.raises(ValueError):
        sample_lanes(t, broken, clock, VDD / 2)
    with pytest.raises(ValueError):
        sample_lanes(t[::-1], waveforms, clock, VDD / 2)
    with pytest.raises(ValueError):
        sample_lanes(t, waveforms, clock, VDD / 2, edge="up")
    with pytest.raises(ValueError):
        sample_lanes(t, None, clock, VDD / 2)


def halves(stream, first_is_even=True):
    """Split a serial stream into (4, word) even and odd path lanes."""
    pairs = stream[: len(stream) // 8 * 8].reshape(-1, 2)
    first, second = pairs[:, 0], pairs[:, 1]
    even, odd = (first, second) if first_is_even else (second, first)
    return even.reshape(-1, 4).T.copy(), odd.reshape(-1, 4).T.copy()


def test_compare_halves_even_leads():
    sent = bits.prbs7(600)
    even, odd = halves(sent[37:37 + 320])
    result = bits.compare_halves(sent, even, odd, max_slip=200)
    assert result == {"errors": 0, "bits": 320, "slip": 37, "order": "even"}


def test_compare_halves_odd_leads():
    sent = bits.prbs7(600)
    even, odd = halves(sent[20:20 + 320], first_is_even=False)
    result = bits.compare_halves(sent, even, odd, max_slip=200)
    assert (result["errors"], result["slip"], result["order"]) == (0, 20, "odd")


def test_compare_halves_counts_one_error_in_either_path():
    sent = bits.prbs7(600)
    for path in (0, 1):
        even, odd = halves(sent[11:11 + 320])
        (even, odd)[path][2, 5] ^= 1
        assert bits.compare_halves(sent, even, odd, max_slip=200)["errors"] == 1


def test_compare_halves_inverted_path_is_not_forgiven():
    sent = bits.prbs7(600)
    even, odd = halves(sent[11:11 + 320])
    result = bits.compare_halves(sent, even, 1 - odd, max_slip=200)
    assert result["errors"] >= 60


def test_compare_halves_rejects_garbage():
    sent = bits.prbs7(600)
    even, odd = halves(sent[:320])
    with pytest.raises(ValueError):
        bits.compare_halves(sent, even, odd[:, :-1], max_slip=10)
    with pytest.raises(ValueError):
        bits.compare_halves(sent, even * 2, odd, max_slip=10)
    with pytest.raises(ValueError):
        bits.compare_halves(sent, even[:, :2], odd[:, :2], max_slip=10)
