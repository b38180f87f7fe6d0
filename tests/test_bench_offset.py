import re
from pathlib import Path

import numpy as np
import pytest

from benches import offset

LSB = 4e-3


class Comparators:
    """Bench stand-in: comparators with known offsets and their trims, behind a far end that
    leaves `residual` (a list of input levels, one a decision) at their inputs."""

    def __init__(self, offsets, zero=5e-3, master=2.7, residual=(0.0,)):
        self.offsets = offsets
        self.zero, self.master = zero, master
        self.residual = np.asarray(residual)
        self.codes = {name: offset.NO_TRIM for name in offsets}

    def trim(self, name, code):
        assert 0 <= code < offset.TRIM_CODES
        self.codes[name] = code

    def threshold(self, name):
        """Data-input threshold: the CTLE zero plus offset, raised by each code above 16."""
        return self.zero + self.offsets[name] + (self.codes[name] - offset.NO_TRIM) * LSB

    def sample(self, length, count):
        assert length in (offset.SLOT_NS, offset.QUIET_SLOT_NS)
        residual = self.residual if self.residual.size > 1 else np.zeros(count)
        return {name: self.master * (self.zero + residual - self.threshold(name)) for name in self.offsets}


# residual data that holds the count near half over a range of codes: levels spread evenly
# from -30 to +30 mV, as many above zero as below
RESIDUAL = np.linspace(-30e-3, 30e-3, offset.COUNT)


def search_with(counts_of, total):
    """Run the search rule against a count function of the code; returns (trim, codes tried)."""
    counts = {}
    while (code := offset.next_code(counts, total)) is not None:
        counts[code] = counts_of(code)
    return offset.midpoint_trim(counts, total), sorted(counts)


def test_ones_count_counts_ones():
    assert offset.ones_count([1, 0, 1, 1, 0]) == 3
    assert offset.ones_count([0] * 32) == 0


@pytest.mark.parametrize("garbled", [[1, 2, 0], [0.5], [], [float("nan")], "ones"])
def test_ones_count_rejects_garbled_decisions(garbled):
    with pytest.raises(ValueError):
        offset.ones_count(garbled)


def test_midpoint_between_the_codes_that_leave_half_on_both_sides():
    # all ones up to code 9, exactly half from 10 to 20, no ones from 21
    def count(code):
        return 32 if code <= 9 else 16 if code <= 20 else 0

    trim, tried = search_with(count, 32)
    assert trim == 15
    assert len(tried) < offset.TRIM_CODES // 2


def test_midpoint_moves_with_an_asymmetric_flat_region():
    def count(code):
        return 30 if code <= 3 else 16 if code <= 9 else 2

    assert search_with(count, 32)[0] == 7


def test_single_decision_rounds_up_to_the_first_code_below_half():
    # one decision a code: 1 up to code 12, 0 from 13
    assert search_with(lambda code: int(code <= 12), 1)[0] == 13
    assert search_with(lambda code: int(code <= 0), 1)[0] == 1


def test_count_above_half_everywhere_is_a_trim_error():
    with pytest.raises(offset.TrimError):
        search_with(lambda code: 20, 32)


def test_count_below_half_everywhere_is_a_trim_error():
    with pytest.raises(offset.TrimError):
        search_with(lambda code: 3, 32)


def test_count_that_never_leaves_half_is_a_trim_error():
    with pytest.raises(offset.TrimError):
        search_with(lambda code: 16, 32)


def test_count_rising_with_the_code_is_a_trim_error():
    with pytest.raises(offset.TrimError):
        offset.trim_state({4: 0, 20: 1}, 1)


def test_midpoint_refuses_an_open_bracket():
    with pytest.raises(offset.TrimError):
        offset.midpoint_trim({16: 1}, 1)


@pytest.mark.parametrize("counts", [{40: 1}, {3: 5}, {-1: 0}, {2.5: 1}])
def test_trim_state_rejects_garbled_counts(counts):
    with pytest.raises(ValueError):
        offset.trim_state(counts, 1)


def test_search_trims_each_comparator_to_its_own_code():
    bench = Comparators({"dep": 14.1e-3, "dem": -18.1e-3, "mhe": 0.3e-3})
    trims, flagged, counts, used = offset.search(bench, ["dep", "dem", "mhe"], {}, slots=6, total=1,
                                                 length=offset.QUIET_SLOT_NS)
    # the code that takes the threshold nearest zero from below, rounded up by the rule
    assert trims == {"dep": 13, "dem": 21, "mhe": 16}
    assert flagged == []
    assert bench.codes == trims
    assert max(len(tried) for tried in counts.values()) == used <= 6


@pytest.mark.parametrize("true_offset", [14.1e-3, -18.1e-3, 0.3e-3, 41.7e-3])
def test_search_with_residual_data_lands_within_a_code(true_offset):
    # the count stays inside 3/8 to 5/8 over about six codes around the right one
    bench = Comparators({"dep": true_offset}, residual=RESIDUAL)
    guess = offset.guess_code(true_offset, LSB)
    trims, flagged, counts, used = offset.search(bench, ["dep"], {"dep": guess})
    ideal = offset.NO_TRIM - true_offset / LSB
    assert flagged == [] and abs(trims["dep"] - ideal) <= 1
    inside = [code for code, count in counts["dep"].items() if 3 * 128 <= 8 * count <= 5 * 128]
    assert len(inside) >= 3
    assert used <= offset.SLOTS


def test_search_with_residual_data_moves_with_a_doubled_step():
    # the same offset with twice the step needs half the codes
    offsets = {"dep": 20.3e-3}
    narrow = offset.search(Comparators(offsets, residual=RESIDUAL), ["dep"], {"dep": 11})[0]["dep"]
    global LSB
    saved, LSB = LSB, 2 * LSB
    try:
        wide = offset.search(Comparators(offsets, residual=RESIDUAL), ["dep"], {"dep": 13})[0]["dep"]
    finally:
        LSB = saved
    assert abs((offset.NO_TRIM - narrow) - 2 * (offset.NO_TRIM - wide)) <= 2
    assert narrow < wide


def test_a_band_that_runs_past_code_zero_is_flagged_at_code_zero():
    # 58 mV above zero: the count is still inside the band at code 0
    bench = Comparators({"dep": 58e-3, "dem": -58e-3}, residual=RESIDUAL)
    trims, flagged, _, _ = offset.search(bench, ["dep", "dem"], {"dep": 2, "dem": 30})
    assert sorted(flagged) == ["dem", "dep"]
    assert trims == {"dep": 0, "dem": offset.TRIM_CODES - 1}


def test_search_refuses_a_reading_of_the_wrong_size():
    bench = Comparators({"dep": 1e-3}, residual=RESIDUAL[:100])
    with pytest.raises(ValueError):
        offset.search(bench, ["dep"], {"dep": 16})


def test_search_stops_at_its_slot_budget():
    with pytest.raises(RuntimeError):
        offset.search(Comparators({"dep": 14.1e-3}), ["dep"], {}, slots=3, total=1, length=offset.QUIET_SLOT_NS)


def test_search_from_the_end_codes_flags_at_once():
    bench = Comparators({"dep": 70e-3, "dem": -70e-3})
    trims, flagged, counts, used = offset.search(bench, ["dep", "dem"], {"dep": 0, "dem": 31}, slots=2, total=1,
                                                 length=offset.QUIET_SLOT_NS)
    assert trims == {"dep": 0, "dem": 31} and sorted(flagged) == ["dem", "dep"]
    assert counts == {"dep": {0: 0}, "dem": {31: 1}}
    assert used == 1


def test_search_flags_a_comparator_beyond_the_trim_range():
    bench = Comparators({"dep": 70e-3, "dem": -70e-3, "dop": 1e-3})
    trims, flagged, _, _ = offset.search(bench, ["dep", "dem", "dop"], {}, slots=7, total=1,
                                         length=offset.QUIET_SLOT_NS)
    assert sorted(flagged) == ["dem", "dep"]
    assert trims["dep"] == 0
    assert trims["dem"] == offset.TRIM_CODES - 1
    assert trims["dop"] == 16


def test_end_code_follows_the_end_where_the_count_ran_out():
    total = 128
    assert offset.end_code({0: 70, 2: 64}, total) == 0
    assert offset.end_code({31: 60, 29: 64}, total) == 31
    # a count rising with the code keeps no trim
    assert offset.end_code({10: 20, 20: 100}, total) == offset.NO_TRIM


def test_widest_band_counts_the_codes_inside_in_both_orders():
    total = 128
    one = {10: 90, 11: 70, 12: 64, 13: 50, 14: 20}
    two = {20: 100, 21: 60, 22: 10}
    assert offset.widest_band({"dep": one, "dem": two}, total) == 3
    assert offset.widest_band({"dem": two, "dep": one}, total) == 3
    # a count that rises with the code has no band
    assert offset.widest_band({"dep": one, "dom": {4: 10, 9: 120}}, total) == 3
    with pytest.raises(ValueError):
        offset.widest_band({}, total)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert offset.worst({"dep": 1e-3, "dem": -6e-3, "mhe": 4e-3}) == ("dem", -6e-3)
    assert offset.worst({"mhe": 4e-3, "dem": -6e-3, "dep": 1e-3}) == ("dem", -6e-3)
    assert offset.worst({"dep": 6e-3, "dem": -4e-3}) == ("dep", 6e-3)
    assert offset.worst({"dem": -4e-3, "dep": 6e-3}) == ("dep", 6e-3)


def test_worst_rejects_empty_or_garbled_offsets():
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"dep": float("nan")})




def test_probe_without_a_guess_bisects():
    assert offset.probe({}) == 16
    assert offset.probe({16: 1}) == 24


def test_probe_strides_from_the_guess_and_fills_the_skipped_code():
    assert offset.probe({}, 11) == 11
    assert offset.probe({11: 1}, 11) == 13
    assert offset.probe({11: 1, 13: 1}, 11) == 15
    # a decision of 0 two codes up leaves the code between to count
    assert offset.probe({11: 1, 13: 0}, 11) == 12
    assert offset.probe({11: 1, 12: 1, 13: 0}, 11) is None
    assert offset.probe({11: 0}, 11) == 9
    assert offset.probe({11: 0, 9: 1}, 11) == 10
    # the stride stops at the end codes
    assert offset.probe({30: 1}, 30) == 31 and offset.probe({1: 0}, 1) == 0
    # a guess beyond the range starts at the end code
    assert offset.probe({}, 40) == 31 and offset.probe({}, -3) == 0


def test_probe_strides_through_the_band_on_both_sides():
    total = 128
    counts = {16: 64}
    assert offset.probe(counts, 16, total) == 18
    counts.update({18: 60, 20: 30})
    assert offset.probe(counts, 16, total) == 19
    counts[19] = 50
    assert offset.probe(counts, 16, total) == 14
    counts.update({14: 70, 12: 100})
    assert offset.probe(counts, 16, total) == 13
    counts[13] = 84
    assert offset.probe(counts, 16, total) is None
    # last above at 13, first below at 20
    assert offset.midpoint_trim(counts, total) == 17


def test_probe_flags_a_walk_that_runs_off_the_range():
    with pytest.raises(offset.TrimError):
        offset.probe({31: 1}, 31)
    with pytest.raises(offset.TrimError):
        offset.probe({0: 0}, 0)


def test_guess_code_is_the_first_code_that_lifts_the_threshold_above_zero():
    # 10 mV above zero at no trim, 4.1 mV a code: code 14 leaves it 1.8 mV above, code 13 below
    assert offset.guess_code(10e-3, 4.1e-3) == 14
    assert offset.guess_code(-10e-3, 4.1e-3) == 19
    assert offset.guess_code(0.0, 4.1e-3) == 16
    # a smaller step needs more codes for the same threshold
    assert offset.guess_code(20e-3, 4.1e-3) == 12
    assert offset.guess_code(20e-3, 3.4e-3) == 11
    for threshold, step in ((float("nan"), 4e-3), (1e-3, 0.0), (1e-3, -4e-3)):
        with pytest.raises(ValueError):
            offset.guess_code(threshold, step)


def test_a_count_covers_exactly_one_period_of_the_pattern_inside_its_slot():
    assert offset.COUNT * offset.COUNT_SPACING_NS == pytest.approx(len(offset.PATTERN) * offset.UI_NS)
    assert offset.COUNT_SPACING_NS * (offset.COUNT - 1) < offset.SLOT_NS
    assert offset.COUNT_SPACING_NS == pytest.approx(offset.UI_NS / 8)


def test_every_corner_has_a_trim_step():
    assert sorted(offset.TRIM_LSB) == ["cold", "fast", "slow", "typical"]
    # 31 steps must span at least +-80 mV, and no step may exceed the 8 mV limit
    assert all(160e-3 / 31 < step < 8e-3 for step in offset.TRIM_LSB.values())


def test_an_unknown_corner_fails(monkeypatch, tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.setattr(offset, "run", lambda *args: pytest.fail("ran without a trim step"))
    with pytest.raises(RuntimeError):
        offset.main()


@pytest.mark.parametrize("error", [-2, -1, 0, 1, 2])
def test_search_from_a_guess_finds_the_same_trims_as_bisection(error):
    values = {"dep": 14.1e-3, "dem": -18.1e-3, "mhe": 0.3e-3, "mll": -39.9e-3}
    bisected = offset.search(Comparators(dict(values)), list(values), {}, slots=7, total=1,
                             length=offset.QUIET_SLOT_NS)[0]
    bench = Comparators(dict(values))
    guesses = {name: code + error for name, code in bisected.items()}
    trims, flagged, counts, _ = offset.search(bench, list(values), guesses, total=1, length=offset.QUIET_SLOT_NS)
    assert trims == bisected and flagged == []
    # the guess, the strides until the decision changes and the code skipped before it
    assert max(len(tried) for tried in counts.values()) <= 4


SLICE = """* test slice
.subckt rx_slice padp padn cal calvh dfe_open dfe_pick dep_t0 de0 vcc vdd vss
Xbias vbt vcc vss bias_gen
Xlcal cal calh calhb vdd vcc vss lshift
Xlopen dfe_open openh openhb vdd vcc vss lshift
Xlpick dfe_pick pickh pickhb vdd vcc vss lshift
Xterm padp padn calh vcc vss rx_term
Xctle1 padp padn midp midn b0 b1 b2 b3 vbt vcc vss ctle_stage
Xctle2 midp midn dinp dinn b0 b1 b2 b3 vbt vcc vss ctle_stage
Cwire_dinp dinp vss 40f
{comparators}
XMforce_ao forceat openhb vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1
XMforce_ap forcea pickh forceat vcc sg13_hv_pmos w=8u l=0.45u ng=1
Cwire_forcea forcea vss 10f
Xmux_e lep len lep len lop lon yep yen forcea vss vbt vcc vss cml_mux
Xdiv4 ckdn ckdp ck4p ck4n m4p m4n vbt vcc vss cml_div2
Xdmx_e lep len ck4p ck4n
+ ck2p ck2n q0p q0n vbt vcc vss demux_1to4
Xpi_dfe ip in qp qn vss vss vss vss ckdp ckdn vbt vdd vcc vss pi_dfe
.ends rx_slice
"""


def comparator_lines(names):
    return "\n".join(f"X{name} dinp dinn rp rn ckdp ckdn lep len t0 t1 t2 t3 t4 vbt vdd vcc vss cml_comp"
                     for name in names)


ODD_LINES = "\n".join(
    f"X{name} dinp dinn rp rn {'ckdn ckdp' if name in offset.ODD else 'ckdp ckdn'} lep len t0 t1 t2 t3 t4 "
    "vbt vdd vcc vss cml_comp" for name in offset.COMPARATORS)


def test_reduced_slice_drops_the_demux_side_and_loads_the_cut_nets():
    ports, lines, cut, shifters = offset.reduced_slice(SLICE.format(comparators=ODD_LINES))
    assert ports[:3] == ["padp", "padn", "cal"]
    names = [line.split()[0].lower() for line in lines]
    assert "xdiv4" not in names and "xdmx_e" not in names and "xpi_dfe" not in names
    assert "xdep" in names and "cwire_dinp" in names and "xbias" in names
    # the clock nets are the bench's own, the demux input gets a load
    assert cut == ["len", "lep"]
    assert "Ccut_lep lep vss 15f" in lines


def test_reduced_slice_drives_the_shifted_lines_that_a_kept_block_reads():
    _, lines, _, shifters = offset.reduced_slice(SLICE.format(comparators=ODD_LINES))
    names = [line.split()[0].lower() for line in lines]
    assert not any(name.startswith("xl") for name in names)
    # calh reaches rx_term, calhb nothing that is kept
    assert shifters == [("cal", "calh", None)]


def test_reduced_slice_drops_the_select_override_that_only_the_muxes_read():
    _, lines, cut, _ = offset.reduced_slice(SLICE.format(comparators=ODD_LINES))
    names = [line.split()[0].lower() for line in lines]
    assert "xmforce_ao" not in names and "xmforce_ap" not in names and "cwire_forcea" not in names
    assert "forcea" not in cut


def test_connected_keeps_whatever_reaches_a_comparator_through_a_chain():
    lines = ["Xdep dinp dinn rp rn ckdp ckdn qp qn t0 t1 t2 t3 t4 vbt vdd vcc vss cml_comp",
             "R1 rp mid 1k", "R2 mid far 1k", "R3 lone vss 1k", "Xbias vbt vcc vss bias_gen"]
    kept, idle = offset.connected(lines)
    assert [line.split()[0] for line in kept] == ["Xdep", "R1", "R2", "Xbias"]
    assert idle == ["R3 lone vss 1k"]
    # the order of the lines does not matter
    kept, idle = offset.connected(lines[::-1])
    assert sorted(line.split()[0] for line in kept) == ["R1", "R2", "Xbias", "Xdep"]


def test_reduced_slice_refuses_a_slice_without_every_comparator():
    with pytest.raises(ValueError):
        offset.reduced_slice(SLICE.format(comparators=ODD_LINES.rsplit("\n", 1)[0]))
    with pytest.raises(ValueError):
        offset.reduced_slice(SLICE.replace(".ends rx_slice", ""))


def test_reduced_slice_refuses_a_garbled_level_shifter():
    garbled = SLICE.replace("Xlcal cal calh calhb vdd vcc vss lshift", "Xlcal cal calh vdd vcc vss lshift")
    with pytest.raises(ValueError):
        offset.reduced_slice(garbled.format(comparators=ODD_LINES))


def test_code_ports_need_every_trim_port():
    ports = ["padp", "padn", "cal", "de0", "vcc"]
    with pytest.raises(ValueError):
        offset.code_ports(ports)


def test_odd_comparators_get_clock_nets_of_their_own():
    _, lines, _, _ = offset.reduced_slice(SLICE.format(comparators=ODD_LINES))
    dop = next(line for line in lines if line.lower().startswith("xdop "))
    dep = next(line for line in lines if line.lower().startswith("xdep "))
    assert dop.split()[5:7] == list(offset.ODD_CLOCKS)
    assert dep.split()[5:7] == ["ckdp", "ckdn"]


def test_an_odd_comparator_without_crossed_ckd_is_refused():
    with pytest.raises(ValueError):
        offset.reduced_slice(SLICE.format(comparators=comparator_lines(offset.COMPARATORS)))


def test_clock_levels_put_every_master_in_track():
    for net in offset.CLOCK_NETS:
        assert offset.clock_level(net) == (offset.CLOCK_LOW if net.endswith("p") else offset.CLOCK_HIGH)
    assert offset.clock_level("ckop") == offset.CLOCK_LOW and offset.clock_level("ckon") == offset.CLOCK_HIGH


def test_sending_schedule_guesses_then_searches_with_the_far_end_sending():
    schedule = offset.Schedule()
    assert schedule.mode == "sending"
    times = [time for time, _ in schedule.far]
    assert times == sorted(times)
    assert schedule.guess["zero"] == offset.RAMP_NS[0] + offset.GUESS_AFTER_RAMP_NS
    assert schedule.start == schedule.guess["end"] + offset.SETTLE_NS
    # the data start after the guess ramp has passed the channel and reach the comparators first
    assert schedule.guess["end"] - offset.CHANNEL_DELAY_NS < schedule.data[0]
    assert schedule.data[0] + offset.CHANNEL_DELAY_NS < schedule.sending
    assert schedule.sending + offset.SLOTS * offset.SLOT_NS == schedule.stop == schedule.data[1]
    assert schedule.stop + offset.DATA_TAIL_NS == schedule.read["zero"]
    assert schedule.read["end"] < schedule.end
    # calibration holds throughout, and there are no far reads
    assert schedule.settings == []
    for port in ("cal", "calvh", "calvl"):
        assert schedule.bits[port] == [(0.0, 1)]


def test_quiet_schedule_reads_every_comparator_then_both_far_settings():
    schedule = offset.Schedule(mode="quiet")
    times = [time for time, _ in schedule.far]
    assert times == sorted(times)
    assert schedule.data is None and schedule.stop is None and schedule.levels() == []
    assert schedule.sending == schedule.start == schedule.guess["end"] + offset.SETTLE_NS
    assert schedule.start + offset.QUIET_SLOTS * offset.QUIET_SLOT_NS < schedule.read["zero"]
    assert [codes for codes, _ in schedule.settings] == [{"vh": 15, "vl": 0}, {"vh": 0, "vl": 15}]
    first, second = (read for _, read in schedule.settings)
    assert schedule.read["end"] + offset.DAC_RELEASE_NS <= first["zero"] < first["end"]
    assert first["end"] + offset.DAC_SETTLE_NS <= second["zero"] < second["end"] < schedule.end
    # the input switch stays closed; VH and VL leave calibration after the read
    assert schedule.bits["cal"] == [(0.0, 1)]
    times, values = zip(*schedule.bits["calvh"])
    assert np.interp(schedule.read["end"], times, values) == 1
    assert np.interp(first["zero"], times, values) == 0
    # VH and VL hold the logic's codes in calibration, so the first setting only leaves it
    times, values = zip(*schedule.bits["vhc3"])
    assert np.interp(0.0, times, values) == 1
    assert np.interp(first["end"], times, values) == 1
    assert np.interp(second["zero"], times, values) == 0
    times, values = zip(*schedule.bits["vlc0"])
    assert np.interp(first["end"], times, values) == 0
    assert np.interp(second["zero"], times, values) == 1


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError):
        offset.Schedule(mode="both")


def test_schedule_sources_drive_the_far_codes_through_vdd():
    cards = "\n".join(offset.Schedule(mode="quiet").sources())
    assert "B_vhc3 vhc3 0 V = {vdd} * pwl((time * 1e9 + v(far_shift)), -1000.0000, 1, 0.0000, 1, " in cards
    assert "B_vlc3 vlc3 0 V = {vdd} * pwl((time * 1e9 + v(far_shift)), -1000.0000, 0, " in cards
    assert cards.count("Bfar_p farp 0") == 1 and cards.count("Bfar_n farn 0") == 1
    assert "Vfar_shift far_shift 0 DC 0" in cards
    assert "Bfar_data far_data 0 V = 0" in cards


def test_shifted_lines_follow_their_input_at_vcc_and_the_complement_inverts():
    schedule = offset.Schedule(mode="quiet")
    cards = {card.split()[0]: card for card in schedule.sources([(schedule.bits["calvh"], "cvhh", "cvhhb"),
                                                                  ([(0.0, 1)], "calh", None)])}
    assert cards["B_cvhh"].startswith("B_cvhh s_cvhh 0 V = v(vcc) * pwl(")
    assert cards["R_cvhh"] == f"R_cvhh s_cvhh cvhh {offset.LINE_OHM}"
    first = schedule.settings[0][1]["zero"]
    assert pwl_value(cards["B_cvhh"], 0.0) == 1 and pwl_value(cards["B_cvhh"], first) == 0
    assert pwl_value(cards["B_cvhhb"], 0.0) == 0 and pwl_value(cards["B_cvhhb"], first) == 1
    assert "B_calh" in cards and "B_calhb" not in cards


def pwl_value(card, at):
    """Value of a pwl() card of the schedule at a timeline instant (ns)."""
    inner = card[card.index("pwl(") + 4:card.rindex(")")]
    numbers = [float(word) for word in inner.split(",")[1:]]
    return float(np.interp(at, numbers[0::2], numbers[1::2]))


def data_value(card, at):
    """Far-end data level of the tanh card at an instant (ns)."""
    terms = re.findall(r"([-\d.e]+) \* \(1 \+ tanh\(\(time \* 1e9 - ([\d.]+)\) / ([\d.]+)\)\)", card)
    assert terms
    return sum(float(step) * (1 + np.tanh((at - float(centre)) / float(tau))) for step, centre, tau in terms)


def test_far_end_sends_the_balanced_pattern_between_the_guess_and_the_read():
    schedule = offset.Schedule()
    cards = {card.split()[0]: card for card in schedule.sources()}
    first, last = schedule.data
    assert schedule.guess["end"] - offset.CHANNEL_DELAY_NS < first and last == schedule.stop
    # one level a bit, mid-bit, in the pattern's order, and nothing before or after
    middles = first + offset.UI_NS * (np.arange(48) + 0.5)
    levels = [data_value(cards["Bfar_data"], at) for at in middles]
    # mid-bit, the tanh edge of 25 ps has covered 96% of a change of level
    assert np.allclose(levels, [0.4 if bit == "1" else -0.4 for bit in offset.PATTERN * 3], atol=0.04)
    assert abs(data_value(cards["Bfar_data"], first - 0.1)) < 1e-3
    assert abs(data_value(cards["Bfar_data"], last + 0.1)) < 1e-3
    assert sum(levels) == pytest.approx(0, abs=0.05)
    # the second half of the pattern is the first inverted
    half = len(offset.PATTERN) // 2
    assert all(a != b for a, b in zip(offset.PATTERN[:half], offset.PATTERN[half:]))
    # the ramps stay quiet while the data run
    assert pwl_value(cards["Bfar_ramp"], (first + last) / 2) == 0


def card_at(card, instant, shift):
    """A pwl() card of the deck evaluated at a run instant (ns) with far_shift at `shift`."""
    inner = card[card.index("pwl(") + 4:card.rindex(")")]
    argument, *numbers = inner.split(", ")
    moment = eval(argument.replace("v(far_shift)", repr(shift)), {"time": instant * 1e-9})
    numbers = [float(number) for number in numbers]
    return float(np.interp(moment, numbers[0::2], numbers[1::2]))


def test_shifted_deck_ramps_where_analyse_reads():
    schedule = offset.Schedule()
    cards = {card.split()[0]: card for card in schedule.sources()}
    shift = 4.5
    # analyse takes the read's rising window as schedule time less the shift
    rising = schedule.read["up"][0] - offset.CHANNEL_DELAY_NS - shift
    assert card_at(cards["Bfar_ramp"], rising, shift) == pytest.approx(-offset.READ_VOLTS)
    assert card_at(cards["Bfar_ramp"], rising + offset.READ_RAMP_NS, shift) == pytest.approx(offset.READ_VOLTS)
    # and nothing moves at the instant of the shift
    for name in ("Bfar_ramp", "B_calvh", "B_vlc0"):
        before = card_at(cards[name], schedule.stop - shift, 0.0)
        assert card_at(cards[name], schedule.stop - shift, shift) == before


def test_far_end_ramps_keep_flat_ends():
    cards = {card.split()[0]: card for card in offset.Schedule(mode="quiet").sources()}
    assert pwl_value(cards["Bfar_ramp"], -50) == 0 and pwl_value(cards["Bfar_ramp"], 5e3) == 0
    assert pwl_value(cards["B_calvh"], 5e3) == 0 and pwl_value(cards["B_calvh"], -50) == 1


def test_deck_holds_every_master_in_track_and_starts_at_no_trim():
    slice_text = (Path(offset.ROOT) / "circuits" / "rx_slice.sp").read_text()
    text, controls = offset.deck("header.spice", "cells.spice", slice_text, offset.Schedule())
    assert "V_dep_t4 s_dep_t4 0 DC {vdd}" in text and "V_dep_t3 s_dep_t3 0 DC 0" in text
    assert "V_h1c3 h1c3 0 DC {vdd}" in text and "V_h1c2 h1c2 0 DC 0" in text
    assert "Rs_dep_t0 s_dep_t0 dep_t0 2k" in text
    assert f"Vck_ckop sck_ckop 0 PWL(0 0 {offset.RAMP_NS[0]}n {{vcc-{offset.CLOCK_LOW}}})" in text
    assert f"Vck_ckdn sck_ckdn 0 PWL(0 0 {offset.RAMP_NS[0]}n {{vcc-{offset.CLOCK_HIGH}}})" in text
    dop = next(line for line in text.splitlines() if line.lower().startswith("xdop "))
    assert dop.split()[5:7] == list(offset.ODD_CLOCKS)
    for port in controls:
        assert f"V_{port} " in text or f"B_{port} " in text
    assert "Xch_p chp linep channel" in text and "Cac_n linen padn 10n" in text
    # the level shifters go, and their 2.5 V lines come through 200 ohm at vcc
    assert " lshift" not in text
    assert f"R_calh s_calh calh {offset.LINE_OHM}" in text and "B_calh s_calh 0 V = v(vcc) * pwl(" in text
    assert "B_b3h s_b3h 0 V = v(vcc) * pwl(" in text
    assert "xmforce" not in text.lower() and "xrsel" not in text.lower()


def test_ramp_threshold_interpolates_in_time():
    time = np.linspace(0, 1e-9, 101)
    din = -0.02 + 0.04 * time / 1e-9
    master = 2.7 * (din - 3e-3)
    moment, level = offset.ramp_threshold(time, din, master, (0, 1e-9))
    assert level == pytest.approx(3e-3, abs=1e-8)
    assert moment == pytest.approx(0.575e-9, abs=1e-15)
    # a falling ramp crosses at the same input
    assert offset.ramp_threshold(time, din[::-1], master[::-1], (0, 1e-9))[1] == pytest.approx(3e-3, abs=1e-8)


@pytest.mark.parametrize("shape", ["flat", "twice", "outside"])
def test_ramp_threshold_rejects_no_or_several_crossings(shape):
    time = np.linspace(0, 1e-9, 101)
    din = np.linspace(-0.02, 0.02, 101)
    master = {"flat": 0.1 + 0 * din, "twice": np.abs(din) - 0.01, "outside": din}[shape]
    window = (2e-9, 3e-9) if shape == "outside" else (0, 1e-9)
    with pytest.raises(ValueError):
        offset.ramp_threshold(time, din, master, window)


def synthetic(schedule, offsets, bends=None, lag=20e-12, zero=5e-3, dac_step=5.6e-3, drift=0.0, shift=0.0,
              residual=20e-3):
    """Waveforms of a run that follows the schedule, with known thresholds and a lagging master.

    The far end reaches the comparators after the channel's delay, sends a 4 GHz sine of
    `residual` amplitude there while it sends data, and the timeline after a sending search
    runs `shift` ns early.
    """
    bends = bends or {}
    time = np.arange(0, (schedule.end - shift) * 1e-9, 5e-12)
    stop = (schedule.stop - shift) * 1e-9 if schedule.stop is not None else np.inf
    timeline = np.where(time < stop, time, time + shift * 1e-9)
    delay = offset.CHANNEL_DELAY_NS * 1e-9

    def level(points, moment=timeline):
        return np.interp(moment, *np.array(points).T * [[1e-9], [1]])

    arrival = np.interp(time - delay, time, timeline)
    din = zero + 0.07 * level(schedule.far, arrival)
    if schedule.data is not None:
        sending = (time - delay >= schedule.data[0] * 1e-9) & (time - delay <= stop)
        din = din + np.where(sending, residual * np.sin(2 * np.pi * 4e9 * time), 0.0)
    codes = {dac: sum(level(schedule.bits[f"{dac}c{bit}"]) * 2 ** bit for bit in range(4)) for dac in ("vh", "vl")}
    dacs = {dac: np.where(level(schedule.bits[f"cal{dac}"]) > 0.5, 0.0, (2 * codes[dac] - 15) * dac_step)
            for dac in codes}
    dacs["vh"] = dacs["vh"] + drift * time / time[-1]
    waves = {"v(dinp)": din / 2, "v(dinn)": -din / 2}
    for dac, value in dacs.items():
        waves[f"v({dac}p)"] = 1.2 + value / 2
        waves[f"v({dac}n)"] = 1.2 - value / 2
    late = np.interp(time - lag, time, din)
    for name in offset.COMPARATORS:
        reference = dacs[offset.MONITOR_DAC[name]] if name in offset.MONITOR_DAC else 0.0
        threshold = zero + offsets[name] + reference * (1 + bends.get(name, 0.0))
        master = np.clip(2.7 * (late - threshold), -0.3, 0.3)
        waves[f"v(x{name}.mp)"] = 2.0 + master / 2
        waves[f"v(x{name}.mn)"] = 2.0 - master / 2
    return time, waves


OFFSETS = dict(zip(offset.COMPARATORS, [1.1e-3, -0.9e-3, 1.7e-3, 0.2e-3, -1.3e-3, 2.0e-3, 0.4e-3, -1.9e-3]))
BENDS = {"mhe": 0.05, "mle": -0.03, "mhl": 0.0, "mll": 0.1}


@pytest.mark.parametrize("mode", offset.MODES)
def test_analyse_recovers_every_offset_against_the_ctle_zero(mode):
    schedule = offset.Schedule(mode=mode)
    found = offset.analyse(*synthetic(schedule, OFFSETS, BENDS), schedule)
    assert found["offsets"] == pytest.approx(OFFSETS, abs=2e-5)
    assert found["zero"] == pytest.approx(5e-3)


def test_analyse_reads_far_errors_against_the_measured_dac():
    schedule = offset.Schedule(mode="quiet")
    found = offset.analyse(*synthetic(schedule, OFFSETS, BENDS), schedule)
    assert found["last_zero"] == pytest.approx(5e-3)
    assert found["levels"] == pytest.approx({"vh_code15": 84e-3, "vh_code0": -84e-3,
                                            "vl_code0": -84e-3, "vl_code15": 84e-3}, abs=1e-9)
    for name, bend in BENDS.items():
        for code in (0, 15):
            expected = OFFSETS[name] + bend * (2 * code - 15) * 5.6e-3
            assert found["errors"][f"{name}_code{code}"] == pytest.approx(expected, abs=2e-5)
    assert "residual" not in found


def test_far_errors_follow_a_dac_that_still_drifts():
    schedule = offset.Schedule(mode="quiet")
    found = offset.analyse(*synthetic(schedule, OFFSETS, drift=0.8e-3), schedule)
    assert found["errors"]["mhl_code15"] == pytest.approx(OFFSETS["mhl"], abs=2e-5)
    assert found["errors"]["mhe_code0"] == pytest.approx(OFFSETS["mhe"], abs=2e-5)


def test_analyse_fails_on_a_missing_crossing_or_a_moving_dac():
    schedule = offset.Schedule(mode="quiet")
    time, waves = synthetic(schedule, {**OFFSETS, "dop": 0.2}, BENDS)
    with pytest.raises(ValueError):
        offset.analyse(time, waves, schedule)
    time, waves = synthetic(schedule, OFFSETS, BENDS)
    waves["v(vhp)"] = waves["v(vhp)"] + 12e-3 * np.sin(time / 1e-9)
    with pytest.raises(RuntimeError):
        offset.analyse(time, waves, schedule)
    time, waves = synthetic(schedule, OFFSETS, BENDS)
    half = len(time) // 2
    with pytest.raises(ValueError):
        offset.analyse(time[:half], {key: value[:half] for key, value in waves.items()}, schedule)


def test_sending_analyse_fails_on_a_comparator_beyond_the_read_ramp():
    schedule = offset.Schedule()
    time, waves = synthetic(schedule, {**OFFSETS, "mll": -0.2})
    with pytest.raises(ValueError):
        offset.analyse(time, waves, schedule)


def test_analyse_follows_a_search_that_ended_early():
    schedule = offset.Schedule()
    shift = 4.5
    time, waves = synthetic(schedule, OFFSETS, shift=shift)
    found = offset.analyse(time, waves, schedule, shift)
    assert found["offsets"] == pytest.approx(OFFSETS, abs=2e-5)
    # a sine of 20 mV while the far end sends
    assert found["residual"] == pytest.approx(40e-3, abs=0.5e-3)
    # read as if the search had used every slot, the ramp is not where the windows are
    with pytest.raises((ValueError, RuntimeError)):
        offset.analyse(time, waves, schedule, 0.0)


def test_analyse_refuses_a_shift_outside_the_search():
    schedule = offset.Schedule()
    time, waves = synthetic(schedule, OFFSETS)
    for shift in (-0.5, schedule.stop - schedule.sending + 0.5, float("nan")):
        with pytest.raises(ValueError):
            offset.analyse(time, waves, schedule, shift)
    quiet = offset.Schedule(mode="quiet")
    with pytest.raises(ValueError):
        offset.analyse(*synthetic(quiet, OFFSETS), quiet, 1.0)


def test_analyse_needs_the_channel_delay():
    schedule = offset.Schedule()
    time, waves = synthetic(schedule, OFFSETS)
    # the same waves half a nanosecond early cross outside the read windows
    early = {key: np.interp(time + offset.CHANNEL_DELAY_NS * 1e-9, time, value) for key, value in waves.items()}
    with pytest.raises(ValueError):
        offset.analyse(time, early, schedule)


def test_guesses_come_from_the_ramp_at_no_trim():
    schedule = offset.Schedule()
    untrimmed = {**OFFSETS, "dep": 14.1e-3, "dem": -18.1e-3, "mll": 0.3}
    guesses = offset.guesses(*synthetic(schedule, untrimmed), schedule.guess, 4e-3)
    assert guesses["dep"] == 13 and guesses["dem"] == 21
    # a comparator that never crosses on the ramp is guessed at the end code on its side
    assert guesses["mll"] == 0
    assert offset.guesses(*synthetic(schedule, {**untrimmed, "mll": -0.3}), schedule.guess, 4e-3)["mll"] == 31


def test_guesses_fail_on_a_ramp_with_several_crossings():
    schedule = offset.Schedule()
    time, waves = synthetic(schedule, OFFSETS)
    inside = (time > schedule.guess["up"][0] * 1e-9) & (time < schedule.guess["down"][1] * 1e-9)
    waves["v(xdep.mp)"] = np.where(inside, 2.0 + 0.1 * np.sin(time / 20e-12), waves["v(xdep.mp)"])
    with pytest.raises(ValueError):
        offset.guesses(time, waves, schedule.guess, 4e-3)


def test_sending_report_prints_the_worst_as_a_magnitude_in_mv():
    values = dict(zip(offset.COMPARATORS, [1e-3, -7.5e-3, 2e-3, 0, 0, 0, 0, 3e-3]))
    done = {"trims": dict.fromkeys(values, 16), "flagged": ["dep"], "offsets": values, "zero": 5e-3,
            "slots": 7, "band": 5, "residual": 0.0612}
    lines = offset.report(done)
    assert "worst_mv = 7.500" in lines and "worst_comparator = 1" in lines
    assert "offset_mv_dem = -7.500" in lines and "trim_dop = 16" in lines
    assert "trim_flagged = 1" in lines
    assert "search_slots = 7" in lines and "widest_band_codes = 5" in lines
    assert "residual_mvpp = 61.2" in lines
    assert not any(line.startswith(("threshold_error", "dac_", "ctle_offset_drift")) for line in lines)


def test_quiet_report_prints_the_far_reads():
    values = dict(zip(offset.COMPARATORS, [1e-3, 0, 2e-3, 0, 0, 0, 0, -3e-3]))
    done = {"trims": dict.fromkeys(values, 16), "flagged": [], "offsets": values, "zero": 5e-3, "slots": 3,
            "band": None, "last_zero": 5.01e-3, "errors": {"mhe_code15": -2e-3, "mle_code0": 4e-3},
            "levels": {"vh_code15": 0.0823}, "moves": {"vh_code15": 1.5e-3, "vl_code0": 0.5e-3}}
    lines = offset.report(done)
    assert "worst_mv = 3.000" in lines and "worst_comparator = 7" in lines
    assert "trim_flagged = 0" in lines and "search_slots = 3" in lines
    assert "ctle_offset_drift_mv = 0.0100" in lines
    assert "worst_threshold_error_mv = 4.000" in lines
    assert "dac_mv_vh_code15 = 82.300" in lines
    assert "dac_move_mv = 1.500" in lines
    assert not any(line.startswith(("residual", "widest_band")) for line in lines)


def test_a_slower_ramp_moves_the_whole_schedule():
    for mode in offset.MODES:
        quick, slow = offset.Schedule(mode=mode), offset.Schedule(ramp=offset.RAMP_NS[-1], mode=mode)
        shift = offset.RAMP_NS[-1] - offset.RAMP_NS[0]
        assert slow.start == pytest.approx(quick.start + shift)
        assert slow.guess["zero"] == pytest.approx(quick.guess["zero"] + shift)
        assert slow.end == pytest.approx(quick.end + shift)
        assert slow.read["zero"] == pytest.approx(quick.read["zero"] + shift)


class RecordingSession:
    """Session stand-in that records what measure() asks of it."""

    def __init__(self):
        self.now, self.calls = 0.0, []

    def advance_to(self, nanoseconds):
        assert nanoseconds >= self.now
        self.now = nanoseconds
        self.calls.append(("advance", round(nanoseconds, 4)))

    def read(self, expressions):
        return {"vdd": 1.2}

    def set(self, source, value):
        self.calls.append((source, round(value, 4)))

    def write(self, name, vectors):
        return name


def recorded_measure(monkeypatch, mode):
    schedule = offset.Schedule(mode=mode)
    session = RecordingSession()
    searches = []

    def search(bench, group, guesses, slots=offset.SLOTS, total=offset.COUNT, length=offset.SLOT_NS):
        searches.append((dict(guesses), slots, total, length, session.now))
        session.now += 5 * length
        return dict.fromkeys(group, 19), ["dom"], {"dep": {13: 100, 14: 64, 15: 20}}, 5

    monkeypatch.setattr(offset, "search", search)
    monkeypatch.setattr(offset, "guesses", lambda *args: dict.fromkeys(offset.COMPARATORS, 11))
    monkeypatch.setattr(offset.spice, "read_wrdata", lambda path, vectors: (path, {}))
    monkeypatch.setattr(offset, "analyse", lambda time, waves, schedule, shift: {"shift_seen": shift})
    result = offset.measure(session, [f"{name}_t{bit}" for name in offset.COMPARATORS for bit in range(5)],
                            schedule, "offset.txt", 4e-3)
    return schedule, session, searches, result


def test_measure_searches_once_with_the_far_end_sending(monkeypatch):
    schedule, session, searches, result = recorded_measure(monkeypatch, "sending")
    [(first, slots, total, length, begun)] = searches
    assert first == dict.fromkeys(offset.COMPARATORS, 11)
    assert (slots, total, length) == (offset.SLOTS, offset.COUNT, offset.SLOT_NS) and begun == schedule.sending
    shift = round(schedule.stop - (schedule.sending + 5 * offset.SLOT_NS), 4)
    assert result["shift"] == result["shift_seen"] == shift
    assert result["trims"]["dep"] == 19 and result["flagged"] == ["dom"] and result["band"] == 1
    assert result["slots"] == 5
    stop = session.calls.index(("Vfar_stop", round(schedule.sending + 5 * offset.SLOT_NS, 4)))
    assert session.calls[stop + 1] == ("Vfar_shift", shift)
    assert session.calls[-1] == ("advance", round(schedule.end - shift, 4))


def test_measure_searches_once_with_the_far_end_quiet(monkeypatch):
    schedule, session, searches, result = recorded_measure(monkeypatch, "quiet")
    [(first, slots, total, length, begun)] = searches
    assert (slots, total, length) == (offset.QUIET_SLOTS, 1, offset.QUIET_SLOT_NS) and begun == schedule.start
    assert result["shift"] == result["shift_seen"] == 0.0 and result["band"] is None
    assert not any(call[0].startswith("Vfar") for call in session.calls)
    assert session.calls[-1] == ("advance", round(schedule.end, 4))


def test_main_refuses_an_unknown_mode(monkeypatch):
    monkeypatch.setattr(offset, "run", lambda *args: pytest.fail("ran in an unknown mode"))
    with pytest.raises(ValueError):
        offset.main(["both"])
    with pytest.raises(ValueError):
        offset.main(["quiet", "sending"])


class FakeSession:
    def __init__(self, text, folder, name):
        self.now = 42.0
        self.closed = False

    def close(self):
        self.closed = True


def fake_run(monkeypatch, failures):
    """offset.run with the simulation replaced by a list of outcomes, one a start."""
    monkeypatch.setattr(offset, "Session", FakeSession)
    monkeypatch.setattr(offset, "deck", lambda *args: ("", []))
    ramps = []

    def measure(session, controls, schedule, output, step):
        assert step == 4e-3
        ramps.append(schedule.ramp_ns)
        failure = failures.pop(0)
        if failure:
            raise failure
        return {"zero": 0.0}

    monkeypatch.setattr(offset, "measure", measure)
    return ramps


def test_run_starts_again_with_a_slower_ramp(monkeypatch):
    ramps = fake_run(monkeypatch, [offset.StartError("timestep too small"), None])
    result = offset.run("header", "cells", "folder", 4e-3)
    assert ramps == list(offset.RAMP_NS)
    assert result["restarts"] == 1


def test_run_gives_up_after_the_last_ramp(monkeypatch):
    fake_run(monkeypatch, [offset.StartError("timestep too small")] * len(offset.RAMP_NS))
    with pytest.raises(offset.StartError):
        offset.run("header", "cells", "folder", 4e-3)


def test_run_does_not_retry_a_failure_after_the_start(monkeypatch):
    ramps = fake_run(monkeypatch, [RuntimeError("timestep too small"), None])
    with pytest.raises(RuntimeError):
        offset.run("header", "cells", "folder", 4e-3)
    assert len(ramps) == 1
