import re
from pathlib import Path

import numpy as np
import pytest

from benches import offset, offset_clocked, trip_agree

PERIOD = offset_clocked.PERIOD_NS * 1e-9


def far_data(at):
    """The far end's pattern card evaluated at instants (ns), floor() as ngspice has it."""
    card = next(line for line in offset_clocked.far_lines() if line.startswith("Bfar_data"))
    period = float(re.search(r"floor\(time \* 1e9 / ([\d.]+)\)", card).group(1))
    inner = card[card.index("), ") + 3:card.rindex(")")]
    numbers = [float(word) for word in inner.split(",")]
    return np.interp(np.asarray(at) % period, numbers[0::2], numbers[1::2]), period


def test_far_end_repeats_the_pattern_a_sixteenth_of_a_ui_slow_per_decision():
    ui = offset_clocked.FAR_UI_NS
    assert 2 * ui * (1 + 1 / (2 * offset_clocked.COUNT)) == pytest.approx(offset_clocked.PERIOD_NS)
    levels, period = far_data(ui * (np.arange(48) + 0.6))
    assert period == pytest.approx(len(offset.PATTERN) * ui, abs=1e-5)
    assert np.allclose(levels, [offset.DATA_VOLTS if bit == "1" else -offset.DATA_VOLTS
                                for bit in offset.PATTERN * 3])


def test_a_count_takes_each_even_bit_at_two_phases():
    ui = offset_clocked.FAR_UI_NS
    positions = (np.arange(offset_clocked.COUNT) * offset_clocked.PERIOD_NS / ui) % len(offset.PATTERN)
    bits = np.floor(positions).astype(int)
    assert sorted(np.bincount(bits, minlength=16)[::2]) == [2] * 8
    # the pattern's inverted half leaves the sampled bits balanced
    values = [1 if offset.PATTERN[bit] == "1" else -1 for bit in bits]
    assert sum(values) == 0


def test_read_window_matches_the_offset_bench_ramp():
    schedule = offset.Schedule()
    start = schedule.read["zero"]
    window = offset_clocked.read_window(start)
    for key in ("zero", "end"):
        assert window[key] == pytest.approx(schedule.read[key])
    for key in ("up", "down"):
        assert window[key] == pytest.approx(schedule.read[key])


def test_setting_at_follows_the_history():
    history = [(0.0, {"dfe_pick": 0}), (50.0, {"dfe_pick": 1}), (80.0, {"dfe_pick": 0})]
    picks = [setting["dfe_pick"] for setting in offset_clocked.setting_at(history, np.array([10, 50, 79.9, 81]) * 1e-9)]
    assert picks == [0, 1, 1, 0]


def path_waves(decisions, first=1e-9):
    """Waves of a run whose every demux input holds `decisions`, one a rising edge of its clock,
    from 30 ps after the edge."""
    time = np.arange(0, first + (len(decisions) - 0.2) * PERIOD, 1e-12)
    ckd = np.where(time < first - PERIOD / 4, -1.0, np.sin(2 * np.pi * (time - first) / PERIOD))
    waves = {}
    for prefix, wave in (("ckd", ckd), ("cke", ckd), ("ckl", ckd), ("cko", -ckd)):
        waves[f"v({prefix}p)"], waves[f"v({prefix}n)"] = 1 + wave / 2, 1 - wave / 2
    for path, pair in offset_clocked.INPUTS.items():
        plus, minus = pair.split()
        shift = PERIOD / 2 if path == "odd" else 0.0
        edges = first + shift + PERIOD * np.arange(len(decisions))
        index = np.searchsorted(edges + 30e-12, time) - 1
        value = np.where(index >= 0, np.where(np.asarray(decisions)[np.clip(index, 0, None)], 0.2, -0.2), -0.2)
        waves[f"v({plus})"], waves[f"v({minus})"] = 2 + value / 2, 2 - value / 2
    return time, waves


def test_path_decisions_take_the_last_count_at_each_demux_input():
    wanted = [1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, waves = path_waves(wanted)
    found = offset_clocked.path_decisions(time, waves, 16, time[-1])
    # the input of the last edge is read 0.75 of a period after it, just before the end
    assert list(found["dep"].astype(int)) == wanted[-16:] == list(found["dem"].astype(int))
    # the odd path decides half a period later, so its last decision is not read yet
    assert list(found["dop"].astype(int)) == wanted[-17:-1]
    # the error bit is L under calvl and the inverse of H under calvh
    assert list(found["mle"].astype(int)) == wanted[-16:] == list(found["mll"].astype(int))
    assert list(found["mhe"].astype(int)) == [1 - bit for bit in wanted[-16:]]


def test_path_decisions_refuse_a_short_slot():
    time, waves = path_waves([1, 0, 1])
    with pytest.raises(RuntimeError):
        offset_clocked.path_decisions(time, waves, 16, time[-1])


def test_align_lanes_reads_every_usable_decision_once():
    time = np.arange(0, 12e-9, 2e-12)
    edges = 0.2e-9 + PERIOD * np.arange(80)
    held = np.random.default_rng(5).integers(0, 2, edges.size)
    lanes = []
    for lane, latency in enumerate((5, 6, 7, 8)):
        taken = np.arange(lane, edges.size, 4)
        changes = edges[taken] + (latency + 0.3) * PERIOD
        index = np.searchsorted(changes, time, side="right") - 1
        lanes.append((time, np.where(index >= 0, np.where(held[taken][np.clip(index, 0, None)], 0.25, -0.25), -0.25)))
    usable = np.arange(8, 70)
    read = offset_clocked.align_lanes(lanes, edges, held, usable, (0.1e-9, 11.5e-9))
    assert np.array_equal(read[usable], held[usable])
    # a lane that reads nothing but ones matches at no single latency
    stuck = [(time, np.full_like(time, 0.25))] + lanes[1:]
    with pytest.raises(ValueError):
        offset_clocked.align_lanes(stuck, edges, held, usable, (0.1e-9, 11.5e-9))


def test_deck_keeps_the_read_paths_and_drives_the_settings_by_level():
    slice_text = (Path(offset.ROOT) / "circuits" / "rx_slice.sp").read_text()
    text, controls = offset_clocked.deck("header.spice", "cells.spice", slice_text)
    names = {line.split()[0].lower() for line in text.splitlines() if line}
    for block in ("xmux_e", "xmux_o", "xlat_e", "xlat_o", "xlat_r", "xxor_e", "xxor_l", "xmux_err", "xdiv4",
                  "xdmx_e", "xdmx_o", "xdmx_r", "xmforce_ao"):
        assert block in names
    assert not any(name.startswith(("xcv", "xclk", "xpi")) for name in names)
    assert " lshift" not in text
    # the odd comparators' clock nets carry ckd crossed while the clocks run
    dop = next(line for line in text.splitlines() if line.lower().startswith("xdop "))
    assert dop.split()[5:7] == list(offset.ODD_CLOCKS)
    assert "Bck_odd cko 0 V = 0.3 * (v(run) > 0.5 ? -tanh(" in text
    assert "Bck_ckop s_ckop sck_cm V = 0.5 * v(cko)" in text
    for port in offset_clocked.SWITCHED:
        assert f"Vlevel_{port} level_{port} 0 DC" in text
    assert "B_pickhb s_pickhb 0 V = v(vcc) * (1 - v(level_dfe_pick))" in text
    assert "Vlevel_dfe_open level_dfe_open 0 DC 1" in text
    assert "Vrun run 0 DC 0" in text and "Vsend send 0 DC 0" in text


def test_groups_follow_the_logic_order_and_cover_every_comparator_once():
    names = [name for group in offset_clocked.GROUPS for name in group["names"]]
    assert sorted(names) == sorted(offset.COMPARATORS)
    monitor = [name for name in names if name.startswith("m")]
    assert monitor == ["mhe", "mhl", "mle", "mll"]
    for group in offset_clocked.GROUPS:
        assert group["calvh"] != group["calvl"]
        assert all(group["calvh"] == (name in ("mhe", "mhl")) for name in group["names"] if name.startswith("m"))
        assert all(group["err_late"] == (name in ("mhl", "mll")) for name in group["names"] if name.startswith("m"))
        assert all(group["dfe_pick"] == (name in ("dem", "dom")) for name in group["names"] if name.startswith("d"))


def test_report_gives_both_searches_and_the_largest_trim_move():
    offsets = dict(zip(offset.COMPARATORS, [1e-3, -2e-3, 0, 0, 0, 0, 0, 4e-3]))
    result = {"offsets": offsets, "static_offsets": {**offsets, "dem": -6e-3},
              "trims": dict.fromkeys(offset.COMPARATORS, 16), "static_trims": {**dict.fromkeys(offset.COMPARATORS, 16),
                                                                             "mhl": 13},
              "flagged": [], "static_flagged": ["dep"], "slots": 24, "static_slots": 7, "misses": 0,
              "compared": 1500, "late": 12}
    lines = offset_clocked.report(result)
    assert "worst_mv = 4.000" in lines and "worst_comparator = 7" in lines
    assert "static_worst_mv = 6.000" in lines and "static_worst_comparator = 1" in lines
    assert "trim_moved_codes = 3" in lines and "static_trim_flagged = 1" in lines
    assert "read_misses = 0" in lines and "decisions_compared = 1500" in lines and "late_decisions = 12" in lines
