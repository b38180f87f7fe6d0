import numpy as np
import pytest

from benches import offset

LSB = 2e-3


class Comparators:
    """Bench stand-in: comparators with known offsets behind a quiet far end, and their trims."""

    def __init__(self, offsets, zero=5e-3, master=2.7):
        self.offsets = offsets
        self.zero, self.master = zero, master
        self.codes = {name: offset.NO_TRIM for name in offsets}

    def trim(self, name, code):
        assert 0 <= code < offset.TRIM_CODES
        self.codes[name] = code

    def threshold(self, name):
        """Data-input threshold: the CTLE zero plus offset, raised by each code above 16."""
        return self.zero + self.offsets[name] + (self.codes[name] - offset.NO_TRIM) * LSB

    def sample(self):
        return {name: self.master * (self.zero - self.threshold(name)) for name in self.offsets}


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
    bench = Comparators({"dep": 7.1e-3, "dem": -9.1e-3, "mhe": 0.3e-3})
    trims, flagged, counts = offset.search(bench, ["dep", "dem", "mhe"])
    # the code that takes the threshold nearest zero from below, rounded up by the rule
    assert trims == {"dep": 13, "dem": 21, "mhe": 16}
    assert flagged == []
    assert bench.codes == trims
    assert max(len(tried) for tried in counts.values()) <= 6


def test_search_flags_a_comparator_beyond_the_trim_range():
    bench = Comparators({"dep": 40e-3, "dem": -40e-3, "dop": 1e-3})
    trims, flagged, _ = offset.search(bench, ["dep", "dem", "dop"])
    assert sorted(flagged) == ["dem", "dep"]
    assert trims["dep"] == 0
    assert trims["dem"] == offset.TRIM_CODES - 1
    assert trims["dop"] == 16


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


SLICE = """* test slice
.subckt rx_slice padp padn cal calvh dep_t0 de0 vcc vdd vss
Xterm padp padn calh vcc vss rx_term
Xctle1 padp padn midp midn b0 b1 b2 b3 vbt vcc vss ctle_stage
Xctle2 midp midn dinp dinn b0 b1 b2 b3 vbt vcc vss ctle_stage
Cwire_dinp dinp vss 40f
{comparators}
Xdiv4 ckdn ckdp ck4p ck4n m4p m4n vbt vcc vss cml_div2
Xdmx_e lep len ck4p ck4n
+ ck2p ck2n q0p q0n vbt vcc vss demux_1to4
Xpi_dfe ip in qp qn vss vss vss vss ckdp ckdn vbt vdd vcc vss pi_dfe
.ends rx_slice
"""


def comparator_lines(names):
    return "\n".join(f"X{name} dinp dinn rp rn ckdp ckdn lep len t0 t1 t2 t3 t4 vbt vdd vcc vss cml_comp"
                     for name in names)


def test_reduced_slice_drops_the_demux_side_and_loads_the_cut_nets():
    ports, lines, cut = offset.reduced_slice(SLICE.format(comparators=comparator_lines(offset.COMPARATORS)))
    assert ports[:3] == ["padp", "padn", "cal"]
    names = [line.split()[0].lower() for line in lines]
    assert "xdiv4" not in names and "xdmx_e" not in names and "xpi_dfe" not in names
    assert "xdep" in names and "cwire_dinp" in names
    # the clock nets are the bench's own, the demux input gets a load
    assert cut == ["len", "lep"]
    assert "Ccut_lep lep vss 15f" in lines


def test_reduced_slice_refuses_a_slice_without_every_comparator():
    with pytest.raises(ValueError):
        offset.reduced_slice(SLICE.format(comparators=comparator_lines(offset.COMPARATORS[:-1])))
    with pytest.raises(ValueError):
        offset.reduced_slice(SLICE.replace(".ends rx_slice", ""))


def test_code_ports_need_every_trim_port():
    ports = ["padp", "padn", "cal", "de0", "vcc"]
    with pytest.raises(ValueError):
        offset.code_ports(ports)


def test_clock_levels_put_only_the_chosen_masters_in_track():
    assert offset.clock_level("ckdp", False) == offset.CLOCK_LOW
    assert offset.clock_level("ckdn", False) == offset.CLOCK_HIGH
    assert offset.clock_level("ckdp", True) == offset.CLOCK_HIGH
    assert offset.clock_level("ckdn", True) == offset.CLOCK_LOW
    for high in (False, True):
        assert offset.clock_level("ckep", high) == offset.CLOCK_LOW
        assert offset.clock_level("ckln", high) == offset.CLOCK_HIGH


def test_even_schedule_holds_calibration_through_its_read():
    schedule = offset.Schedule(odd=False)
    times = [time for time, _ in schedule.far]
    assert times == sorted(times)
    assert schedule.group == offset.EVEN
    assert schedule.slots == schedule.start == offset.RAMP_NS[0] + offset.START_AFTER_RAMP_NS
    assert schedule.slots + offset.SLOTS * offset.SLOT_NS < schedule.read["zero"]
    assert schedule.settings == []
    assert schedule.end == pytest.approx(schedule.read["end"] + offset.SETTLE_NS)
    assert all(points == [(0.0, 1)] for port, points in schedule.bits.items() if port.startswith("cal"))


def test_odd_schedule_reads_both_far_settings_after_its_own_read():
    schedule = offset.Schedule(odd=True)
    assert schedule.group == offset.ODD
    assert [codes for codes, _ in schedule.settings] == [{"vh": 15, "vl": 0}, {"vh": 0, "vl": 15}]
    first, second = (read for _, read in schedule.settings)
    assert schedule.read["end"] <= first["zero"] < first["end"] < second["zero"] < second["end"] < schedule.end
    # the input switch stays closed; VH and VL leave calibration from the start
    assert schedule.bits["cal"] == [(0.0, 1)]
    assert schedule.bits["calvh"] == [(0.0, 0)]
    assert schedule.bits["vhc3"][0] == (0.0, 1) and schedule.bits["vlc3"][0] == (0.0, 0)
    times, values = zip(*schedule.bits["vhc3"])
    assert np.interp(first["end"], times, values) == 1
    assert np.interp(second["zero"] - offset.DAC_SETTLE_NS, times, values) == 1
    assert np.interp(second["zero"] - offset.DAC_SETTLE_NS + 0.2, times, values) == 0


def test_schedule_sources_drive_the_far_codes_through_vdd():
    cards = "\n".join(offset.Schedule(odd=True).sources())
    assert "V_vhc3 vhc3 0 PWL(0.0000n {vdd} " in cards
    assert "{vdd}" in cards
    assert cards.count("Vfar farp farn") == 1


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


def synthetic(schedule, offsets, bends, lag=20e-12, zero=5e-3, dac_step=5.6e-3):
    """Waveforms of a run that follows the schedule, with known thresholds and a lagging master."""
    time = np.arange(0, schedule.end * 1e-9, 5e-12)

    def level(points):
        return np.interp(time, *np.array(points).T * [[1e-9], [1]])

    din = zero + 0.07 * level(schedule.far)
    codes = {dac: sum(level(schedule.bits[f"{dac}c{bit}"]) * 2 ** bit for bit in range(4)) for dac in ("vh", "vl")}
    dacs = {dac: np.where(level(schedule.bits[f"cal{dac}"]) > 0.5, 0.0, (2 * codes[dac] - 15) * dac_step)
            for dac in codes}
    waves = {"v(dinp)": din / 2, "v(dinn)": -din / 2}
    for dac, value in dacs.items():
        waves[f"v({dac}p)"] = 1.2 + value / 2
        waves[f"v({dac}n)"] = 1.2 - value / 2
    late = np.interp(time - lag, time, din)
    for name in offset.COMPARATORS:
        reference = dacs[offset.MONITOR_DAC[name]] if name in offset.MONITOR_DAC else 0.0
        threshold = zero + offsets[name] + reference * (1 + bends.get(name, 0.0))
        tracking = name in offset.MONITOR_DAC or schedule.odd == (name in offset.ODD)
        master = np.clip(2.7 * (late - threshold), -0.3, 0.3) if tracking else 0.27 + 0 * time
        waves[f"v(x{name}.mp)"] = 2.0 + master / 2
        waves[f"v(x{name}.mn)"] = 2.0 - master / 2
    return time, waves


OFFSETS = dict(zip(offset.COMPARATORS, [1.1e-3, -0.9e-3, 1.7e-3, 0.2e-3, -1.3e-3, 2.0e-3, 0.4e-3, -1.9e-3]))
BENDS = {"mhe": 0.05, "mle": -0.03, "mhl": 0.0, "mll": 0.1}


@pytest.mark.parametrize("odd", [False, True])
def test_analyse_recovers_offsets_against_the_ctle_zero(odd):
    schedule = offset.Schedule(odd)
    found = offset.analyse(*synthetic(schedule, OFFSETS, BENDS), schedule)
    assert found["offsets"] == pytest.approx({name: OFFSETS[name] for name in schedule.group}, abs=2e-5)
    assert found["zero"] == pytest.approx(5e-3)


def test_analyse_reads_far_errors_against_the_measured_dac():
    schedule = offset.Schedule(odd=True)
    found = offset.analyse(*synthetic(schedule, OFFSETS, BENDS), schedule)
    assert found["levels"] == pytest.approx({"vh_code15": 84e-3, "vh_code0": -84e-3,
                                            "vl_code0": -84e-3, "vl_code15": 84e-3}, abs=1e-9)
    for name, bend in BENDS.items():
        for code in (0, 15):
            expected = OFFSETS[name] + bend * (2 * code - 15) * 5.6e-3
            assert found["errors"][f"{name}_code{code}"] == pytest.approx(expected, abs=2e-5)


def test_analyse_fails_on_a_missing_crossing_or_a_moving_dac():
    schedule = offset.Schedule(odd=True)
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


def run_result(group, zero):
    return {"trims": dict.fromkeys(group, 16), "flagged": [], "offsets": dict.fromkeys(group, 1e-3),
            "errors": {}, "levels": {}, "moves": {}, "zero": zero, "simulated_ns": 30.0, "restarts": 1}


def test_merge_takes_each_group_from_its_own_run():
    merged = offset.merge(run_result(offset.EVEN, 5e-3), run_result(offset.ODD, 5.00002e-3))
    assert sorted(merged["offsets"]) == sorted(offset.COMPARATORS)
    assert merged["simulated_ns"] == 60.0
    assert merged["restarts"] == 2


def test_merge_refuses_runs_with_another_mismatch_draw():
    with pytest.raises(RuntimeError):
        offset.merge(run_result(offset.EVEN, 5e-3), run_result(offset.ODD, 5.5e-3))


def test_report_prints_the_worst_as_a_magnitude_in_mv():
    values = dict(zip(offset.COMPARATORS, [1e-3, -7.5e-3, 2e-3, 0, 0, 0, 0, 3e-3]))
    done = {"trims": dict.fromkeys(values, 16), "flagged": ["dep"], "offsets": values,
            "zeros": {offset.EVEN: 5e-3, offset.ODD: 5.01e-3},
            "errors": {"mhe_code15": -2e-3, "mle_code0": 4e-3}, "levels": {"vh_code15": 0.0823},
            "moves": {"vh_code15": 1.5e-3, "vl_code0": 0.5e-3}}
    lines = offset.report(done)
    assert "worst_mv = 7.500" in lines
    assert "worst_comparator = 1" in lines
    assert "offset_mv_dem = -7.500" in lines
    assert "trim_flagged = 1" in lines
    assert "ctle_offset_drift_mv = 0.0100" in lines
    assert "worst_threshold_error_mv = 4.000" in lines
    assert "dac_mv_vh_code15 = 82.300" in lines
    assert "dac_move_mv = 1.500" in lines


def test_far_errors_follow_a_dac_that_still_drifts():
    schedule = offset.Schedule(odd=True)
    time, waves = synthetic(schedule, OFFSETS, BENDS)
    # vh creeps by 0.8 mV over the run and the threshold of mhl (no bend) creeps with it
    creep = 0.8e-3 * time / time[-1]
    waves["v(vhp)"] = waves["v(vhp)"] + creep / 2
    waves["v(vhn)"] = waves["v(vhn)"] - creep / 2
    din = waves["v(dinp)"] - waves["v(dinn)"]
    late = np.interp(time - 20e-12, time, din)
    vh = waves["v(vhp)"] - waves["v(vhn)"]
    master = np.clip(2.7 * (late - 5e-3 - OFFSETS["mhl"] - vh), -0.3, 0.3)
    waves["v(xmhl.mp)"] = 2.0 + master / 2
    waves["v(xmhl.mn)"] = 2.0 - master / 2
    found = offset.analyse(time, waves, schedule)
    assert found["errors"]["mhl_code15"] == pytest.approx(OFFSETS["mhl"], abs=2e-5)
    assert found["errors"]["mhl_code0"] == pytest.approx(OFFSETS["mhl"], abs=2e-5)


def test_a_slower_ramp_moves_the_whole_schedule():
    quick, slow = offset.Schedule(odd=True), offset.Schedule(odd=True, ramp=offset.RAMP_NS[-1])
    shift = offset.RAMP_NS[-1] - offset.RAMP_NS[0]
    assert slow.start == pytest.approx(quick.start + shift)
    assert slow.end == pytest.approx(quick.end + shift)
    assert slow.settings[1][1]["zero"] == pytest.approx(quick.settings[1][1]["zero"] + shift)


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

    def measure(session, controls, schedule, output):
        ramps.append(schedule.ramp_ns)
        failure = failures.pop(0)
        if failure:
            raise failure
        return {"zero": 0.0}

    monkeypatch.setattr(offset, "measure", measure)
    return ramps


def test_run_starts_again_with_a_slower_ramp(monkeypatch):
    ramps = fake_run(monkeypatch, [offset.StartError("timestep too small"), None])
    result = offset.run("header", "cells", "folder", True, {})
    assert ramps == list(offset.RAMP_NS)
    assert result["restarts"] == 1


def test_run_gives_up_after_the_last_ramp(monkeypatch):
    fake_run(monkeypatch, [offset.StartError("timestep too small")] * len(offset.RAMP_NS))
    with pytest.raises(offset.StartError):
        offset.run("header", "cells", "folder", False, {})


def test_run_does_not_retry_a_failure_after_the_start(monkeypatch):
    ramps = fake_run(monkeypatch, [RuntimeError("timestep too small"), None])
    with pytest.raises(RuntimeError):
        offset.run("header", "cells", "folder", False, {})
    assert len(ramps) == 1
