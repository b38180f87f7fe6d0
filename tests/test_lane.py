import os
import re
import stat

import numpy as np
import pytest

from benches import lane, spice
from measure import timing
from measure.bits import prbs7

UI = lane.UI
BITS = 200
START = lane.LANE_START
PHASE = 0.5313e-9
INSERTION = 41.7e-12
PRE, MAIN, POST = 0.015, 0.060, 0.040
VDD = 1.2
CODES = {"ctle": 8, "h1": 8, "vh": 14, "vl": 1, "pi_early": 8, "pi_late": 0, "err_late": 0,
         "cal": 0, "calvh": 0, "calvl": 0, "dfe_open": 0, "dfe_pick": 0, "sample_offset_ps": 0.0,
         "trim": {name: 16 for name in lane.TRIM_NAMES.values()}}


def triangle(t, crossings, amplitude, rising_first):
    """Clock through zero at every crossing, linear from peak to peak."""
    peaks = np.concatenate([crossings - UI / 2, [crossings[-1] + UI / 2]])
    sign = np.where(np.arange(peaks.size) % 2 == 0, -1.0, 1.0)
    if not rising_first:
        sign = -sign
    return np.interp(t, peaks, amplitude * sign)


def synthetic_run(path, h1=POST, skew=-1.5e-12, flipped=None, lane_offset=5):
    """wrdata file of a lane run whose answer is known.

    The DFE input holds PRE, MAIN and POST cursors at the DFE instants, which
    sit PHASE after each far-end bit start. The lanes carry the sent bits only
    within 2 UI of each falling ck2o edge and the complement elsewhere.
    """
    stop = START + BITS * UI
    instants = START + PHASE + np.arange(-12, BITS + 4) * UI
    t = np.union1d(np.arange(0.0, instants[-1] + UI, 2e-12), instants)

    sent = prbs7(BITS)
    symbol = np.concatenate([[-1.0], 2.0 * sent - 1.0, [-1.0]])
    index = np.arange(-12, BITS + 4)

    def level(n):
        return np.where((n >= 0) & (n < BITS), symbol[np.clip(n + 1, 0, BITS + 1)], -1.0)

    knots = MAIN * level(index) + POST * level(index - 1) + PRE * level(index + 1)
    din = np.interp(t, instants, knots)

    columns = {
        "v(xdut.dinp)": 1.9 + din / 2, "v(xdut.dinn)": 1.9 - din / 2,
        "v(xdut.h1p)": np.full_like(t, 2.3 + h1 / 2), "v(xdut.h1n)": np.full_like(t, 2.3 - h1 / 2),
    }
    clock = triangle(t, instants, 0.3, rising_first=True)
    columns["v(xdut.ckdp)"], columns["v(xdut.ckdn)"] = 2.0 + clock / 2, 2.0 - clock / 2
    late = triangle(t, instants + skew, 0.3, rising_first=True)
    columns["v(xdut.cklp)"], columns["v(xdut.ckln)"] = 2.0 + late / 2, 2.0 - late / 2
    source = triangle(t, instants - INSERTION, 0.25, rising_first=True)
    columns["v(sck_ip)"], columns["v(sck_in)"] = source / 2, -source / 2

    # ck2o falls every 8 UI, lanes valid around each fall
    falls = START + 20 * UI + 3e-12 + np.arange(-2, BITS // 8 + 2) * 8 * UI
    ck2o = np.ones_like(t) * VDD
    phase_in_word = np.mod(t - falls[0], 8 * UI)
    ck2o[(phase_in_word < 4 * UI)] = 0.0
    columns["v(ck2o)"] = ck2o
    word = np.clip(np.rint((t - falls[0]) / (8 * UI)).astype(int), 0, None)
    valid = np.abs(t - (falls[0] + word * 8 * UI)) < 2 * UI
    long = prbs7(lane_offset + 8 * (falls.size + 2) + 8)
    for j in range(4):
        for path_name, shift in (("de", 0), ("do", 1)):
            bits = long[lane_offset + 8 * word + 2 * j + shift].astype(float)
            if flipped is not None and flipped == (path_name, j):
                target = 12
                bits = np.where(word == target, 1 - bits, bits)
            bits = np.where(valid, bits, 1 - bits)
            columns[f"v({path_name}{j})"] = VDD * bits
    for k in range(4):
        columns[f"v(er{k})"] = np.zeros_like(t)

    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[name] for name in columns])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return synthetic_run(tmp_path_factory.mktemp("lane") / "lane.txt")


def analyse(path, **keywords):
    figures, trace = lane.analyse(path, CODES, PHASE, VDD, bits=BITS, **keywords)
    return figures, trace


def test_analyse_known_run(good_run):
    figures, trace = analyse(good_run)
    assert figures["errors"] == 0
    assert figures["bits"] >= 127 and figures["bits"] % 8 == 0
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - PRE) * 1e3, abs=0.01)
    assert figures["h1_mv"] == pytest.approx(POST * 1e3, abs=1e-6)
    assert figures["sample_phase_ps"] == pytest.approx(PHASE * 1e12, abs=0.01)
    assert figures["clock_insertion_ps"] == pytest.approx(INSERTION * 1e12, abs=0.01)
    assert trace["instants"].size > 100
    assert np.all(trace["instants"] > START + lane.EYE_AFTER_BITS * UI)


def test_analyse_counts_a_flipped_bit(tmp_path):
    figures, _ = analyse(synthetic_run(tmp_path / "lane.txt", flipped=("do", 2)))
    assert figures["errors"] == 1


def test_analyse_eye_falls_with_the_wrong_h1_sign(tmp_path):
    figures, _ = analyse(synthetic_run(tmp_path / "lane.txt", h1=-POST))
    assert figures["h1_mv"] == pytest.approx(-POST * 1e3, abs=1e-6)
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - PRE - 2 * POST) * 1e3, abs=0.01)


def test_analyse_eye_with_a_small_h1(tmp_path):
    # an h1 short of the channel's by 10 mV closes the eye by 20 mV
    figures, _ = analyse(synthetic_run(tmp_path / "lane.txt", h1=POST - 0.01))
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - PRE - 0.01) * 1e3, abs=0.01)


@pytest.mark.parametrize("skew", [-1.5e-12, 2.5e-12])
def test_analyse_skew_either_side(tmp_path, skew):
    figures, _ = analyse(synthetic_run(tmp_path / "lane.txt", skew=skew))
    assert figures["dfe_monitor_skew_ps"] == pytest.approx(skew * 1e12, abs=0.01)


def test_analyse_needs_the_pure_i_late_code(good_run):
    codes = dict(CODES, pi_late=3)
    with pytest.raises(ValueError):
        lane.analyse(good_run, codes, PHASE, VDD, bits=BITS)


def test_analyse_rejects_a_short_or_garbled_run(tmp_path, good_run):
    text = good_run.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(RuntimeError):
        analyse(short)
    missing = tmp_path / "missing.txt"
    header = text[0].replace("v(xdut.h1p)", "v(xdut.h1x)")
    missing.write_text("\n".join([header] + text[1:]) + "\n")
    with pytest.raises(RuntimeError):
        analyse(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:50] + ["1.0e-9 0.5"] + text[51:]) + "\n")
    with pytest.raises((RuntimeError, ValueError)):
        analyse(garbled)
    with pytest.raises(OSError):
        analyse(tmp_path / "absent.txt")


def test_clock_rise_puts_the_edge_on_the_phase():
    for phase, insertion in ((565.7e-12, 42.1e-12), (531.0e-12, 97.3e-12)):
        rise = lane.clock_rise_for(phase, insertion, START)
        arrival = rise + insertion - START - phase
        assert arrival / UI == pytest.approx(round(arrival / UI), abs=1e-6)


def slice_text(devices):
    ports = " ".join(node.lower() for node in lane.slice_ports(CODES)[0][:-1]) + " vss"
    return f".subckt rx_slice {ports}\n{devices}\n.ends rx_slice\n"


def test_stress_lines_measure_vce_and_lv_spread(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text("XQ1 coll base emit vss npn13G2 Nx=1\n"
                              "XM1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u\n"))
    lines, hbt, lv = lane.stress_lines(cells, CODES, 1.25e-9, slice_path=top)
    assert hbt == ["vce_0"]
    assert "let vce_0 = vecmax((v(xdut.coll) - v(xdut.emit)) * window)" in lines
    assert "let window = time ge 1.250e-09" in lines
    # drain, gate, source and bulk, with source and bulk both on ground
    assert sorted(lv) == ["lv_1_01", "lv_1_02", "lv_1_03", "lv_1_12", "lv_1_13"]
    assert "let lv_1_02 = vecmax(abs(v(xdut.drain) - 0) * window)" in lines
    assert "linearize" not in lines


@pytest.mark.parametrize("devices", [
    "XQ1 coll base emit vss npn13G2 Nx=1\n",
    "XM1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u\n",
])
def test_stress_lines_fail_on_a_missing_device_kind(tmp_path, devices):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text(devices))
    with pytest.raises(RuntimeError):
        lane.stress_lines(cells, CODES, 1.25e-9, slice_path=top)


def test_supply_vdd_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError):
        lane.supply_vdd()
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert lane.supply_vdd() == 1.14
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(RuntimeError):
        lane.supply_vdd()


FAKE_NGSPICE = """\
#!/bin/sh
case "$FAKE_MODE" in
  good) echo "power_vcc = 0.25"; echo "x" > out.txt ;;
  exit) echo "power_vcc = 0.25"; echo "x" > out.txt; exit 1 ;;
  timestep) echo "doAnalyses: TRAN:  Timestep too small; time = 1e-9"; echo "x" > out.txt ;;
  aborted) echo "simulation aborted"; echo "x" > out.txt ;;
  signal) echo "x" > out.txt; kill -ABRT $$ ;;
  silent) echo "power_vcc = 0.25" ;;
esac
"""


def install_ngspice(tmp_path, monkeypatch, text):
    """Put a shell script named ngspice first on PATH."""
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(text)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_run_reads_a_good_log(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "good")
    text = spice.run("* deck\n.end\n", fake_ngspice, "lane", outputs=["out.txt"])
    assert spice.measures(text, ["power_vcc"]) == {"power_vcc": 0.25}


@pytest.mark.parametrize("mode", ["exit", "timestep", "aborted", "signal", "silent"])
def test_run_fails_loudly(fake_ngspice, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(RuntimeError):
        spice.run("* deck\n.end\n", fake_ngspice, "lane", outputs=["out.txt"])


def test_run_deletes_old_outputs_first(fake_ngspice, monkeypatch):
    (fake_ngspice / "out.txt").write_text("left from an earlier run\n")
    monkeypatch.setenv("FAKE_MODE", "silent")
    with pytest.raises(RuntimeError):
        spice.run("* deck\n.end\n", fake_ngspice, "lane", outputs=["out.txt"])
    assert not (fake_ngspice / "out.txt").exists()


def test_run_without_an_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        spice.run("* deck\n.end\n", tmp_path, "lane")


def evaluate(expression, time):
    """Value of a B-source expression of `time`, with ngspice's ternary turned into Python."""
    text = expression.replace("\n+ ", " ")
    text = re.sub(r"\(time < (\S+) \? 0 : (.*)\)$", r"np.where(time < \1, 0.0, \2)", text)
    return eval(text, {"np": np, "tanh": np.tanh, "sin": np.sin, "time": time})


def rise_time(t, v, low, high):
    """20 to 80% time of the first rising edge from low to high."""
    span = high - low
    return (timing.crossings(t, v, low + 0.8 * span)[0] - timing.crossings(t, v, low + 0.2 * span)[0])


def test_smooth_clock_crossings_and_edges():
    first, start = 0.5313e-9, 3.5e-9
    t = np.arange(0.0, 6e-9, 0.05e-12)
    v = evaluate(lane.smooth_clock(first, 0.5, start), t)
    rises = timing.crossings(t, v, edge="rise")
    expected = first + np.ceil((start - first) / lane.CLOCK_PERIOD) * lane.CLOCK_PERIOD
    # the clock leaves zero rising at its first crossing, so crossings() sees the next one
    assert np.interp(expected + 5e-12, t, v) > 0.1
    assert rises[0] == pytest.approx(expected + lane.CLOCK_PERIOD, abs=0.1e-12)
    assert np.allclose(np.diff(rises), lane.CLOCK_PERIOD, atol=0.1e-12)
    falls = timing.crossings(t, v, edge="fall")
    assert falls[0] - expected == pytest.approx(lane.UI, abs=0.1e-12)
    assert np.all(v[t < start] == 0.0)
    assert v.max() == pytest.approx(0.5, abs=1e-3) and v.min() == pytest.approx(-0.5, abs=1e-3)
    # same 20 to 80% time as a 20 ps linear edge
    after = t > rises[0] + lane.UI
    assert rise_time(t[after], v[after], -0.5, 0.5) == pytest.approx(12e-12, abs=1e-12)


def test_smooth_nrz_levels_and_edges():
    sequence = [1, 0, 0, 1, 1, 0, 1]
    start = 1.0e-9
    t = np.arange(0.0, start + 9 * UI, 0.05e-12)
    v = evaluate(lane.smooth_nrz(sequence, 0.4, start, idle=-0.4), t)
    # a lone bit comes within 1.2% of its level, a longer run closer
    centres = start + (np.arange(len(sequence)) + 0.7) * UI
    levels = np.interp(centres, t, v)
    assert np.allclose(levels, [0.4 if bit else -0.4 for bit in sequence], atol=5e-3)
    assert np.abs(levels[1]) > 0.397
    assert np.allclose(v[t < start - 3 * UI], -0.4, atol=1e-9)
    edges = timing.crossings(t, v, edge="both")
    assert np.allclose(edges, start + np.array([0, 1, 3, 5, 6]) * UI + lane.EDGE / 2, atol=0.1e-12)
    # same 20 to 80% time as a 25 ps linear edge
    assert rise_time(t, v, -0.4, 0.4) == pytest.approx(15e-12, abs=1e-12)


def test_smooth_sources_in_the_lane_deck():
    lines = lane.source_lines([0, 1, 1], 0.53e-9, 2e-9, 1e-9, 0.75e-9, smooth=True)
    names = [line.split()[0] for line in lines if line[:1] in "BV"]
    assert names == ["Bfar_p", "Bfar_n", "Bck_i_p", "Bck_i_n", "Bck_q_p", "Bck_q_n"]
    assert not any("PWL" in line for line in lines)
    mixed = lane.source_lines([0, 1, 1], 0.53e-9, 2e-9, 1e-9, 0.75e-9, smooth=True, smooth_data=False)
    assert mixed[1].startswith("Vfar_p far_p 0 PWL(")
    assert any(line.startswith("Bck_i_p sck_ip 0 V = ") for line in mixed)


def test_control_keeps_the_waveforms_supplies_and_stress_nodes():
    nodes = [f"xdut.n{k}" for k in range(120)]
    text = lane.control(5e-9, ["v(xdut.dinp)", "v(ck2o)"], "lane.txt", step=3e-12, window=1e-9,
                        saves=nodes)
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    kept = " ".join(line[5:] for line in saves).split()
    assert kept[:4] == ["xdut.dinp", "ck2o", "vcc#branch", "vdd#branch"]
    assert set(nodes) <= set(kept) and len(kept) == len(set(kept))
    assert text.index(saves[-1]) < text.index("tran ")
    assert "tran 4.000e-12 5.000000e-09 0 3.000e-12 uic" in text
    assert "meas tran power_vcc avg pvcc from=1.000000e-09 to=5.000000e-09" in text
    assert "save" not in lane.control(5e-9, ["v(ck2o)"], "lane.txt")


def test_stress_nodes_are_the_device_terminals(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text("XQ1 coll base emit vss npn13G2 Nx=1\n"
                              "XR1 emit vss vss rppd w=1u l=1u\n"
                              "XM1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u\n"))
    assert lane.stress_nodes(cells, CODES, slice_path=top) == [
        "xdut.base", "xdut.coll", "xdut.drain", "xdut.emit", "xdut.gate"]


LANE_NGSPICE = """\
#!/bin/sh
cp "$SYNTHETIC_RUN" lane.txt
echo "power_vcc = 0.25"
echo "power_vdd = 0.05"
grep '^print ' lane.sp | while read -r _ name; do echo "$name = $STRESS"; done
[ -n "$UNFINISHED" ] || echo "lane_done = 1"
"""


@pytest.fixture
def lane_tools(tmp_path, monkeypatch, good_run):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(LANE_NGSPICE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SYNTHETIC_RUN", str(good_run))
    monkeypatch.setenv("STRESS", "1.25")
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text("XQ1 coll base emit vss npn13G2 Nx=1\n"
                              "XM1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u\n"))
    folder = tmp_path / "run"
    folder.mkdir()
    return {"header": tmp_path / "header.spice", "cells": cells, "folder": folder, "slice_path": top}


def lane_run(tools, **keywords):
    return lane.run(tools["header"], tools["cells"], tools["folder"], CODES, PHASE,
                    insertion_s=INSERTION, bits=BITS, slice_path=tools["slice_path"], **keywords)


def test_run_end_to_end_on_a_known_run(lane_tools, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    result = lane_run(lane_tools)
    figures = result.figures
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert figures["power_mw"] == pytest.approx(300.0)
    assert figures["max_vce_v"] == 1.25 and figures["max_lv_v"] == 1.25
    assert figures["eye_height_mv"] == pytest.approx(2 * (MAIN - PRE) * 1e3, abs=0.01)
    assert figures["cpu_s_per_bit"] == pytest.approx(figures["cpu_s"] / figures["bits"])
    assert result.first_bit_s == START and len(result.sent) == BITS
    assert result.t.size == result.v.size and result.instants.size > 100
    deck = (lane_tools["folder"] / "lane.sp").read_text()
    assert "Vfar_p" not in deck and "Bck_i_p sck_ip 0 V = " in deck
    # power and stress over the data window, from the first data bit
    assert f"meas tran power_vcc avg pvcc from={START:.6e}" in deck
    assert f"let window = time ge {START:.3e}" in deck


def test_run_needs_the_supply(lane_tools, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        lane_run(lane_tools)
    assert not (lane_tools["folder"] / "lane.sp").exists()


def test_run_fails_without_its_end_marker(lane_tools, monkeypatch):
    monkeypatch.setenv("UNFINISHED", "1")
    with pytest.raises(RuntimeError, match="lane_done"):
        lane_run(lane_tools, vdd=1.2)


PHASE_NGSPICE = """\
#!/bin/sh
cp "$SYNTHETIC_PHASE" phase.txt
[ -n "$UNFINISHED" ] || echo "phase_done = 1"
"""


def synthetic_phase(path, peak=566.5e-12, insertion=42.3e-12, launch=lane.FRONT_END_LAUNCH):
    t = np.arange(0.0, launch + 37 * UI, 0.5e-12)
    pulse = np.where(np.abs(t - launch - peak) < UI, np.cos(np.pi * (t - launch - peak) / (2 * UI)) ** 2, 0.0)
    din = -0.1 + 0.124 * pulse
    edges = 0.1e-9 + np.arange(0, 120) * UI
    source = triangle(t, edges, 0.25, rising_first=True)
    clock = triangle(t, edges + insertion, 0.3, rising_first=True)
    columns = [t, 1.9 + din / 2, 1.9 - din / 2, 2.0 + clock / 2, 2.0 - clock / 2, source / 2, -source / 2]
    names = "time v(dinp) v(dinn) v(ckdp) v(ckdn) v(sck_ip) v(sck_in)"
    np.savetxt(path, np.column_stack(columns), header=names, comments="", fmt="%.9e")
    return path


def test_front_end_phase_on_a_known_pulse(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(PHASE_NGSPICE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SYNTHETIC_PHASE", str(synthetic_phase(tmp_path / "synthetic.txt")))
    folder = tmp_path / "run"
    folder.mkdir()
    peak, insertion, cursors = lane.front_end_phase(tmp_path / "h", tmp_path / "c", folder, CODES)
    assert peak == pytest.approx(566.5e-12, abs=0.1e-12)
    assert insertion == pytest.approx(42.3e-12, abs=0.1e-12)
    assert cursors[0] == pytest.approx(0.062, abs=1e-6)
    assert cursors[1] == pytest.approx(0.0, abs=1e-6) and cursors[-1] == pytest.approx(0.0, abs=1e-6)
    deck = (folder / "phase.sp").read_text()
    assert " uic" in deck and "Bck_q_n sck_qn 0 V = " in deck
    # the real comparators load the CTLE and the clocks, so their capacitor estimates go
    comparators = [line for line in deck.splitlines() if line.endswith(" cml_comp")]
    assert len(comparators) == 8 and "Cin_dfe_comp" not in deck and "Cin_dfe_div1_p" in deck
    assert any(line.startswith("Xdom dinp dinn h1n h1p ckdn ckdp ") for line in comparators)
    # the far end idles at 0 V and sends one bit at twice the amplitude
    far = next(line for line in deck.splitlines() if line.startswith("Vfar_p "))
    assert far.startswith("Vfar_p far_p 0 PWL(0.000000e+00 0.000000e+00 ")
    assert "4.000000e-01" in far and "-2.000000e-01" not in far

    monkeypatch.setenv("UNFINISHED", "1")
    with pytest.raises(RuntimeError):
        lane.front_end_phase(tmp_path / "h", tmp_path / "c", folder, CODES)


def test_run_repeated_takes_a_smaller_step_once_after_a_stop(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from benches import lane as lane_bench
    calls = []

    def fake_run(header, cells, folder, codes, phase_s, **options):
        calls.append(options.get("step", lane_bench.STEP))
        if len(calls) == 1:
            (tmp_path / "lane.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 8.4e-09\n")
            raise RuntimeError("ngspice failed")
        return SimpleNamespace(figures={"errors": 0})

    monkeypatch.setattr(lane_bench, "run", fake_run)
    result = lane_bench.run_repeated("h", "c", tmp_path, {}, 1e-9, insertion_s=0.0)
    assert calls == [lane_bench.STEP, lane_bench.RETRY_STEP]
    assert result.figures["restarts"] == 1
    assert (tmp_path / "lane.stopped.log").is_file()


def test_run_repeated_passes_other_failures_and_counts_no_restart(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from benches import lane as lane_bench

    def failing_run(header, cells, folder, codes, phase_s, **options):
        (tmp_path / "lane.log").write_text("Error: unknown subckt\n")
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(lane_bench, "run", failing_run)
    with pytest.raises(RuntimeError):
        lane_bench.run_repeated("h", "c", tmp_path, {}, 1e-9, insertion_s=0.0)

    monkeypatch.setattr(lane_bench, "run", lambda *a, **k: SimpleNamespace(figures={}))
    assert lane_bench.run_repeated("h", "c", tmp_path, {}, 1e-9, insertion_s=0.0).figures["restarts"] == 0
