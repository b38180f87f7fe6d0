import numpy as np
import pytest

from benches import monitor


# mask hits and the guard

def test_mask_hits_inside_only():
    values = np.array([-0.09, -0.05, 0.0, 0.05, 0.08])
    hits, kept = monitor.mask_samples(values, 0.07, -0.06, 0.0)
    assert hits.tolist() == [False, True, True, True, False]
    assert kept.all()


def test_mask_follows_per_sample_thresholds():
    values = np.array([0.05, 0.05])
    hits, _ = monitor.mask_samples(values, np.array([0.06, 0.04]), -0.06, 0.0)
    assert hits.tolist() == [True, False]


def test_guard_leaves_out_both_sides_of_both_thresholds():
    values = np.array([0.065, 0.075, 0.0699, -0.055, -0.066, 0.085, -0.08, 0.0])
    hits, kept = monitor.mask_samples(values, 0.07, -0.06, 0.006)
    assert kept.tolist() == [False, False, False, False, True, True, True, True]
    assert hits[kept].tolist() == [False, False, False, True]


def test_guard_of_zero_keeps_everything_and_a_wider_guard_drops_more():
    values = np.linspace(-0.1, 0.1, 201)
    narrow = monitor.mask_samples(values, 0.07, -0.06, 0.003)[1].sum()
    wide = monitor.mask_samples(values, 0.07, -0.06, 0.006)[1].sum()
    assert monitor.mask_samples(values, 0.07, -0.06, 0.0)[1].all()
    assert narrow - wide == pytest.approx(12, abs=1)


def test_mask_rejects_swapped_thresholds_and_bad_input():
    with pytest.raises(ValueError):
        monitor.mask_samples([0.0], -0.06, 0.07, 0.0)
    with pytest.raises(ValueError):
        monitor.mask_samples([np.nan], 0.07, -0.06, 0.0)
    with pytest.raises(ValueError):
        monitor.mask_samples([], 0.07, -0.06, 0.0)
    with pytest.raises(ValueError):
        monitor.mask_samples([0.0], 0.07, -0.06, -1e-3)


# alignment of the error stream

def stream(count=400, seed=3):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, count).astype(np.uint8)


def test_align_finds_a_known_latency():
    expected = stream()
    kept = np.ones(expected.size, dtype=bool)
    for latency in (-3, 0, 5):
        received = np.roll(expected, -latency)
        result = monitor.align(expected, kept, received, 8)
        assert result["latency"] == latency
        assert result["mismatches"] == 0


def test_align_counts_mismatches_at_the_right_latency_only():
    expected = stream()
    kept = np.ones(expected.size, dtype=bool)
    received = np.roll(expected, -2).copy()
    received[[50, 120, 300]] ^= 1
    result = monitor.align(expected, kept, received, 8)
    assert (result["latency"], result["mismatches"]) == (2, 3)
    assert result["bits"] == expected.size - 16


def test_align_skips_guarded_samples():
    expected = stream()
    kept = np.ones(expected.size, dtype=bool)
    received = np.roll(expected, -1).copy()
    received[100] ^= 1
    kept[101] = False
    result = monitor.align(expected, kept, received, 4)
    assert result["mismatches"] == 0
    assert result["bits"] == expected.size - 8 - 1


def test_align_catches_a_stream_that_slips_by_one():
    expected = stream()
    kept = np.ones(expected.size, dtype=bool)
    late = np.concatenate([expected[:340], expected[341:], [0]])
    assert monitor.align(expected, kept, late, 4)["mismatches"] > 15
    early = np.concatenate([expected[:340], [0], expected[340:-1]])
    assert monitor.align(expected, kept, early, 4)["mismatches"] > 15
    halfway = np.concatenate([expected[:200], expected[201:], [0]])
    assert monitor.align(expected, kept, halfway, 4)["mismatches"] > 50


def test_align_refuses_an_ambiguous_or_empty_comparison():
    expected = np.zeros(100, dtype=np.uint8)
    with pytest.raises(ValueError, match="ambiguous"):
        monitor.align(expected, np.ones(100, dtype=bool), expected, 4)
    with pytest.raises(ValueError):
        monitor.align(stream(), np.zeros(400, dtype=bool), stream(), 4)
    with pytest.raises(ValueError):
        monitor.align(stream(), np.ones(400, dtype=bool), stream()[:8], 4)
    with pytest.raises(ValueError):
        monitor.align(stream() * 2, np.ones(400, dtype=bool), stream(), 4)
    with pytest.raises(ValueError):
        monitor.align(stream(), np.ones(399, dtype=bool), stream(), 4)


# CMOS lanes read on the falling clock edge

def lanes_record(bits, period=500e-12, dt=5e-12, vdd=1.2):
    """Four lanes that change around each rising clock edge, skewed by lane, and the clock."""
    words = np.asarray(bits).reshape(-1, 4).T
    time = np.arange(0, words.shape[1] * period, dt)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    knots = np.arange(words.shape[1]) * period
    wave = {}
    for k in range(4):
        points_t = [0.0]
        points_v = [words[k][0] * vdd]
        for n in range(1, words.shape[1]):
            change = knots[n] + (k - 1.5) * 60e-12
            points_t += [change - 10e-12, change + 10e-12]
            points_v += [words[k][n - 1] * vdd, words[k][n] * vdd]
        wave[f"v(er{k})"] = np.interp(time, points_t, points_v)
    return time, wave, clock


def test_serial_reads_each_word_in_lane_order():
    bits = stream(64)
    time, wave, clock = lanes_record(bits)
    found, read = monitor.serial(time, wave, [f"er{k}" for k in range(4)], clock, 1.2, 0.0)
    assert found.tolist() == bits.tolist()
    assert np.all(np.diff(read[::4]) == pytest.approx(500e-12))


def test_serial_on_the_wrong_edge_reads_the_wrong_words():
    bits = stream(64)
    time, wave, clock = lanes_record(bits)
    found, _ = monitor.serial(time, wave, [f"er{k}" for k in range(4)], 1.2 - clock, 1.2, 0.0)
    shifted = [bits[4:4 + found.size].tolist(), bits[:found.size].tolist()]
    assert found.tolist() not in shifted


# stimulus of the CI deck

def test_clear_levels_keep_off_both_thresholds_and_fill_the_mask():
    high, low = 0.0715, -0.0605
    values = monitor.levels(4000, high, low, np.random.default_rng(2), clear=True)
    distance = np.minimum(np.abs(values - high), np.abs(values - low))
    assert distance.min() >= monitor.NEAR_V[0] - 1e-12
    assert values.max() <= high + monitor.NEAR_V[1] and values.min() >= -monitor.WIDE_V
    inside = (values > low) & (values < high)
    assert 0.3 < inside.mean() < 0.7
    # only the wide ones reach the middle of the mask and the far side of the low threshold
    assert np.any((values > -0.005) & (values < 0.02))
    assert np.any(values < low - monitor.NEAR_V[1])
    plain = monitor.levels(4000, high, low, np.random.default_rng(2))
    assert np.min(np.minimum(np.abs(plain - high), np.abs(plain - low))) < 0.005


def evaluate_expression(expression, times):
    text = expression.replace("\n+", " ")
    return np.array([eval(text, {"tanh": np.tanh, "time": t}) for t in times])


def test_smooth_edges_reach_each_level_at_its_own_time():
    steps = [(1e-9, 0.05), (1.125e-9, -0.08)]
    wave = evaluate_expression(monitor.smooth_edges(steps), [0.9e-9, 1e-9, 1.0625e-9, 1.2e-9])
    assert wave[0] == pytest.approx(0, abs=1e-6)
    assert wave[1] == pytest.approx(0.025, abs=1e-6)
    assert wave[2] == pytest.approx(0.05, abs=1e-3)
    assert wave[3] == pytest.approx(-0.08, abs=1e-3)


def test_symbols_centre_each_sample_in_its_symbol():
    rng = np.random.default_rng(1)
    schedule = monitor.SHORT
    steps = monitor.symbols(schedule.stop(), rng, monitor.SEGMENTS, schedule, schedule.first,
                            monitor.SOURCE_DELAY, True)
    edges = np.array([edge for edge, _ in steps])
    for index, segment in enumerate(monitor.SEGMENTS):
        _, side, early, late = segment
        mine = edges[(edges >= schedule.start(index)) & (edges < schedule.start(index + 1))]
        assert np.allclose(np.diff(mine), monitor.PERIOD)
        shift = late * monitor.UI / 30 if side else (early - 15) * monitor.UI / 30
        sample = (monitor.FIRST_RISE + monitor.CLOCK_INSERTION + shift - monitor.SOURCE_DELAY)
        middle = (sample - mine[0]) % monitor.PERIOD
        assert middle == pytest.approx(monitor.UI, abs=1e-15)


def test_schedules_leave_room_for_every_code():
    for schedule in (monitor.SHORT, monitor.FULL):
        room = (schedule.length - schedule.settle) / monitor.PERIOD
        assert room >= monitor.MIN_BITS_PER_CODE
    # the first segment of the CI deck also waits for the DACs
    first = monitor.SHORT.start(1) - monitor.DAC_READY_BY
    assert first >= monitor.SHORT.length - monitor.SHORT.settle - 1e-15
    assert monitor.SHORT.start(2) - monitor.SHORT.start(1) == pytest.approx(monitor.SHORT.length)


def test_short_deck_holds_the_monitor_path_alone():
    deck = monitor.short_deck("header.spice", "cells.spice", "* control", monitor.SEGMENTS)
    for instance in ("Xmhe", "Xmle", "Xmhl", "Xmll", "Xxor_e", "Xxor_l", "Xmux_err", "Xdac_vh",
                     "Xdac_vl", "Xpi_dfe", "Xpi_early", "Xpi_late", "Xdiv4", "Xdiv2", "Xdmx_r",
                     "Xcv_er3", "Xcv_ck2"):
        assert f"\n{instance} " in deck
    for instance in ("Xdep", "Xctle1", "Xdmx_e", "Xcv_de0", "Xlvh0"):
        assert f"\n{instance} " not in deck
    # VH at code 14 and VL at code 2 on both the 1.2 V and the 2.5 V lines
    assert "Vs_vhc0 s_vhc0 0 PWL(0 0" in deck
    assert "Vs_vhc0h s_vhc0h 0 PWL(0 0 1.0000e-09 0 " in deck
    assert "Vs_vhc1h s_vhc1h 0 PWL(0 0 1.0000e-09 {vcc} " in deck
    assert "Vs_vlc1hb s_vlc1hb 0 PWL(0 0 1.0000e-09 0 " in deck
    assert "Vs_vlc0hb s_vlc0hb 0 PWL(0 0 1.0000e-09 {vcc} " in deck
    # the error select goes high with the first late code and stays there
    late = monitor.SHORT.start(3)
    select = next(line for line in deck.splitlines() if line.startswith("Vs_selh "))
    assert f"{late:.4e} 0 {late + 100e-12:.4e} {{vcc}}" in select
    assert select.rstrip(")").endswith("{vcc}")


def test_full_deck_keeps_the_data_path():
    deck = monitor.full_deck("header.spice", "cells.spice", "* control", monitor.SEGMENTS[:3])
    for instance in ("Xdep", "Xdop", "Xlat_r", "Xctle2", "Xdmx_e", "Xdmx_o", "Xcv_de3", "Xlsel"):
        assert f"\n{instance} " in deck


def test_main_refuses_an_unknown_variant():
    with pytest.raises(ValueError):
        monitor.main(["fast"])


def test_short_run_retries_a_stopped_run_once_at_a_smaller_step(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, folder, name, outputs=()):
        decks.append(text)
        if len(decks) == 1:
            raise RuntimeError("ngspice failed: doAnalyses: TRAN:  Timestep too small")
        return ""

    monkeypatch.setattr(monitor.spice, "run", fake_run)
    monkeypatch.setattr(monitor, "analyse", lambda *args: {"mismatches": 0})
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = monitor.run_short("header.spice", "cells.spice", tmp_path)
    assert figures["restarts"] == 1
    assert "tran 4.000e-12 " in decks[0] and "tran 3.000e-12 " in decks[1]
    assert "option reltol=2e-3" in decks[1]


def test_short_run_fails_on_any_other_or_a_second_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(monitor, "analyse", lambda *args: {"mismatches": 0})
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def always(text, folder, name, outputs=()):
        raise RuntimeError("ngspice failed: Timestep too small")

    monkeypatch.setattr(monitor.spice, "run", always)
    with pytest.raises(RuntimeError):
        monitor.run_short("header.spice", "cells.spice", tmp_path)

    def other(text, folder, name, outputs=()):
        other.calls += 1
        raise RuntimeError("ngspice wrote no monitor.txt")

    other.calls = 0
    monkeypatch.setattr(monitor.spice, "run", other)
    with pytest.raises(RuntimeError):
        monitor.run_short("header.spice", "cells.spice", tmp_path)
    assert other.calls == 1


# whole analysis on a synthetic run

def synthetic_run(latency=3, data_latency=5, slip_from=None, swap=False, seed=11,
                  schedule=monitor.SHORT, demux_delay=84e-12):
    """Waveforms of a monitor run whose error lanes carry the mask hits latency bits late."""
    rng = np.random.default_rng(seed)
    stop = schedule.stop()
    dt = 2e-12
    t = np.arange(0, stop + 1e-12, dt)
    first = 2.2e-9
    count = int((stop - first) / monitor.PERIOD) + 1
    centres = first + np.arange(count) * monitor.PERIOD
    shift = np.zeros(count)
    late = np.zeros(count, dtype=bool)
    for index, (_, side, early_code, late_code) in enumerate(monitor.SEGMENTS):
        inside = centres >= schedule.start(index) - monitor.PERIOD / 2
        shift[inside] = (late_code * monitor.UI / 30) if side else (early_code - 15) * monitor.UI / 30
        late[inside] = bool(side)
    high, low = 0.0715, -0.0605
    levels = monitor.levels(count, high, low, rng, clear=schedule is monitor.SHORT)

    # input levels held around each monitor sample, moving near the DFE edges in between
    knots_t, knots_v = [0.0], [0.0]
    for m in range(count):
        knots_t += [centres[m] + shift[m] - 55e-12, centres[m] + shift[m] + 55e-12]
        knots_v += [levels[m], levels[m]]
    v = np.interp(t, knots_t, knots_v)
    dfe_values = np.interp(centres, knots_t, knots_v)

    def clock(times):
        rising = np.interp(t, times, times, left=times[0], right=times[-1])
        return np.sin(2 * np.pi * (t - rising) / monitor.PERIOD) * (t > first - monitor.PERIOD / 2)

    ckd = np.sin(2 * np.pi * (t - first) / monitor.PERIOD)
    early_edges = centres + np.where(late, -monitor.UI / 2, shift)
    late_edges = centres + np.where(late, shift, 0.0)
    wave = {"v(dinp)": v / 2, "v(dinn)": -v / 2, "v(ckdp)": ckd / 2, "v(ckdn)": -ckd / 2,
            "v(vhp)": np.full(t.size, high / 2), "v(vhn)": np.full(t.size, -high / 2),
            "v(vlp)": np.full(t.size, low / 2), "v(vln)": np.full(t.size, -low / 2)}
    for name, edges in (("cke", early_edges), ("ckl", late_edges)):
        phase = np.interp(t, edges, np.arange(edges.size))
        wave[f"v({name}p)"] = np.sin(2 * np.pi * phase) / 2
        wave[f"v({name}n)"] = -np.sin(2 * np.pi * phase) / 2

    # 2 GHz clock and the lanes, which change on its rising edge
    vdd = 1.2
    word_start = first + 2e-9 + 20e-12
    words = int((stop - word_start) / 500e-12) - 1
    running = (t > word_start) & (t < word_start + words * 500e-12)
    ck2o = np.where(((t - word_start) % 500e-12) < 250e-12, vdd, 0.0) * running
    hits = ((levels > low) & (levels < high)).astype(np.uint8)
    decisions = (dfe_values > 0).astype(np.uint8)
    first_slot = int(round((word_start + 250e-12 - first) / monitor.PERIOD))
    for prefix, bits, lag in (("er", hits, latency), ("de", decisions, data_latency)):
        serial = np.zeros(4 * words, dtype=np.uint8)
        for j in range(serial.size):
            slot = first_slot + j - 8 + lag
            if slip_from is not None and prefix == "er" and centres[min(slot, count - 1)] > slip_from:
                slot += 1
            serial[j] = bits[slot] if 0 <= slot < count else 0
        lanes = serial.reshape(-1, 4).T
        order = [1, 0, 2, 3] if swap and prefix == "er" else [0, 1, 2, 3]
        index = np.clip(((t - word_start) // 500e-12).astype(int), 0, words - 1)
        for k in range(4):
            wave[f"v({prefix}{k})"] = lanes[order[k]][index] * vdd
    wave["v(ck2o)"] = ck2o
    # 4 GHz demux clock, crossing demux_delay after every DFE edge
    ck4 = 0.25 * np.sin(np.pi * (t - first - demux_delay) / monitor.PERIOD)
    wave["v(ck4p)"], wave["v(ck4n)"] = ck4 / 2, -ck4 / 2
    # CML streams that change 30 ps (data) and 40 ps plus the monitor shift (errors) after each
    # DFE edge, with a new random bit each period
    for name, delay in (("le", np.full(count, 30e-12)), ("em", 40e-12 + shift)):
        change = centres + delay
        bits = rng.integers(0, 2, count) * 2 - 1.0
        level = np.interp(t, np.repeat(change, 2)[1:], np.repeat(bits, 2)[:-1])
        wave[f"v({name}p)"] = 0.125 * level
        wave[f"v({name}n)"] = -0.125 * level
    return t, wave, vdd, stop


@pytest.fixture(scope="module")
def clean():
    return monitor.evaluate(*synthetic_run(), data=True)


def test_evaluate_finds_no_mismatch_on_a_clean_run(clean):
    assert clean["mismatches"] == 0
    assert clean["data_mismatches"] == 0
    for name, *_ in monitor.SEGMENTS:
        assert clean[f"bits_{name}"] >= monitor.MIN_BITS_PER_CODE
    assert clean["bits"] == sum(clean[f"bits_{name}"] for name, *_ in monitor.SEGMENTS)


def test_evaluate_reports_the_error_stream_two_even_bits_behind_the_data(clean):
    # a sample's error bit sits two slots after its data bit in the serial order
    assert clean["error_behind_data_ui"] == 4


def test_evaluate_gives_the_opposite_sign_when_the_errors_come_first():
    figures = monitor.evaluate(*synthetic_run(latency=6, data_latency=5), data=True)
    assert figures["error_behind_data_ui"] == -2
    assert figures["mismatches"] == 0


def test_evaluate_catches_a_slip_in_the_last_segments():
    figures = monitor.evaluate(*synthetic_run(slip_from=monitor.SHORT.start(4)))
    assert figures["mismatches_late8"] > 20
    assert figures["mismatches_late15"] > 20
    assert figures["mismatches_early8"] == 0


def test_evaluate_never_passes_a_run_that_slips_halfway():
    # either latency explains half the run, so the alignment is refused or many bits mismatch
    try:
        figures = monitor.evaluate(*synthetic_run(slip_from=monitor.SHORT.start(3)))
    except ValueError as failure:
        assert "ambiguous" in str(failure)
    else:
        assert figures["mismatches"] > 100


def test_evaluate_catches_swapped_error_lanes():
    figures = monitor.evaluate(*synthetic_run(swap=True))
    assert figures["mismatches"] > 100


def test_evaluate_reports_where_each_stream_changes(clean):
    assert clean["data_change_ps"] == pytest.approx(30, abs=1)
    assert clean["demux_sample_ps"] == pytest.approx(84, abs=1)
    assert clean["error_change_ps_early0"] == pytest.approx(40 - 31.25, abs=1)
    assert clean["error_change_ps_late15"] == pytest.approx(40 + 31.25, abs=1)
    assert clean["error_change_ps_late8"] == pytest.approx(40 + 8 * 62.5 / 30, abs=1)


def test_evaluate_reads_the_demux_clock_where_it_is():
    early = monitor.evaluate(*synthetic_run(demux_delay=40e-12))
    late = monitor.evaluate(*synthetic_run(demux_delay=100e-12))
    assert early["demux_sample_ps"] == pytest.approx(40, abs=1)
    assert late["demux_sample_ps"] == pytest.approx(100, abs=1)


def test_evaluate_without_data_lanes_needs_none():
    t, wave, vdd, stop = synthetic_run()
    for name in monitor.DATA_VECTORS:
        del wave[name]
    figures = monitor.evaluate(t, wave, vdd, stop)
    assert figures["mismatches"] == 0
    assert "error_behind_data_ui" not in figures
    with pytest.raises(KeyError):
        monitor.evaluate(t, wave, vdd, stop, data=True)


def test_evaluate_runs_on_the_full_schedule():
    figures = monitor.evaluate(*synthetic_run(schedule=monitor.FULL), schedule=monitor.FULL,
                               data=True)
    assert figures["mismatches"] == 0
    assert figures["error_behind_data_ui"] == 4
    assert min(figures[f"bits_{name}"] for name, *_ in monitor.SEGMENTS) > 150


def test_evaluate_fails_on_a_short_or_incomplete_run():
    t, wave, vdd, stop = synthetic_run()
    with pytest.raises(RuntimeError):
        monitor.evaluate(t[: t.size // 2], {k: v[: t.size // 2] for k, v in wave.items()}, vdd, stop)
    for lost in ("v(er2)", "v(ck4n)"):
        damaged = dict(wave)
        del damaged[lost]
        with pytest.raises(KeyError):
            monitor.evaluate(t, damaged, vdd, stop)


def test_evaluate_fails_when_a_code_is_short_of_bits():
    t, wave, vdd, stop = synthetic_run()
    # a DAC still moving until late in the first segment leaves it short
    settle = monitor.SHORT.start(1) - 5e-9
    moving = np.where(t < settle, 0.02 * (settle - t) / settle, 0.0)
    wave["v(vhp)"] = wave["v(vhp)"] + moving
    with pytest.raises(RuntimeError, match="early0"):
        monitor.evaluate(t, wave, vdd, stop)
