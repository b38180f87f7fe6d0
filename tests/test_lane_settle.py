import re

import numpy as np
import pytest

from benches import lane
from test_lane import BITS, CODES, INSERTION, PHASE, install_ngspice, slice_text, synthetic_run

VCC = 2.5


def lines_of(codes, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    return dict(lane.code_lines(cells, codes))


def test_code_lines_of_the_slice(tmp_path):
    found = lines_of(CODES, tmp_path)
    # 22 level shifters, two outputs each
    assert len(found) == 44
    assert found["xdut.b3h"] and not found["xdut.b3hb"]
    assert not found["xdut.b0h"] and found["xdut.b0hb"]
    assert found["xdut.h1c3h"] and not found["xdut.h1c0h"]
    assert not found["xdut.calh"] and found["xdut.calhb"]
    assert not found["xdut.selh"] and not found["xdut.openh"]

    flipped = lines_of({**CODES, "ctle": 1, "cal": 1}, tmp_path)
    assert flipped["xdut.b0h"] and not flipped["xdut.b3h"]
    assert flipped["xdut.calh"] and not flipped["xdut.calhb"]


def test_code_lines_need_a_static_code(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text("Xl1 padp y yb vdd vcc vss lshift\n"))
    with pytest.raises(ValueError, match="no static code"):
        lane.code_lines(cells, CODES, slice_path=top)


def hold_current(line, volts, vcc, time):
    """Current of one hold B source for the given line and supply voltages."""
    expression = line.split(" I = ", 1)[1]
    expression = re.sub(r"v\(vcc\)", repr(vcc), expression)
    expression = re.sub(r"v\([\w.]+\)", repr(volts), expression)
    return eval(expression, {"tanh": np.tanh, "time": time})


def test_hold_pulls_each_line_to_its_level_until_release():
    high, low = lane.hold_lines([("xdut.b3h", True), ("xdut.calh", False)], release=3e-9)
    assert high.startswith("Bhold_0 xdut.b3h 0 I = ") and low.startswith("Bhold_1 xdut.calh 0 I = ")
    conductance = 1 / lane.CODE_HOLD_OHMS
    # a high line follows vcc through the ramp, so it is pulled up (current into the node)
    assert hold_current(high, 1.0, 1.5, 0.0) == pytest.approx(-0.5 * conductance, rel=1e-6)
    assert hold_current(high, 1.5, 1.5, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert hold_current(low, 0.3, 2.5, 1e-9) == pytest.approx(0.3 * conductance, rel=1e-6)
    # half at the release, nothing soon after, and no breakpoints on the way
    assert hold_current(low, 0.3, 2.5, 3e-9) == pytest.approx(0.15 * conductance, rel=1e-6)
    assert abs(hold_current(low, 0.3, 2.5, 4e-9)) < 1e-15
    assert "PWL" not in high + low


def settling_file(path, columns, stop=10e-9):
    t = np.arange(0.0, stop + 1e-12, 10e-12)
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [np.broadcast_to(f(t), t.shape) for f in columns.values()])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


def rising(t):
    return np.where(t < 0.5e-9, 0.0, VCC - 0.5 * np.exp(-(t - 0.5e-9) / 0.5e-9))


def falling(t):
    # shaped like calh from zero supplies at typical, 164 mV at 4 ns
    return np.where(t < 0.5e-9, 2.0, 2.0 * np.exp(-(t - 0.5e-9) / 0.85e-9))


def test_settling_finds_the_latest_line_in_either_order(tmp_path):
    path = settling_file(tmp_path / "codes.txt", {"v(xdut.b2h)": rising, "v(xdut.calh)": falling,
                                                  "v(vcc)": lambda t: VCC})
    expected = 2.0 * np.exp(-4.5 / 0.85)
    for lines in ([("xdut.b2h", True), ("xdut.calh", False)], [("xdut.calh", False), ("xdut.b2h", True)]):
        worst, name = lane.code_settling(path, lines, 5e-9)
        assert name == "v(xdut.calh)"
        assert worst == pytest.approx(expected, rel=0.01)
    # at 4 ns calh is still 32.5 mV away, over the limit
    with pytest.raises(RuntimeError, match=r"calh\) moves by 32\.5 mV"):
        lane.code_settling(path, [("xdut.b2h", True), ("xdut.calh", False)], 4e-9)


@pytest.mark.parametrize("step, passes", [(0.8 * lane.CODE_SETTLE, True), (1.2 * lane.CODE_SETTLE, False)])
def test_settling_limit(tmp_path, step, passes):
    path = settling_file(tmp_path / "codes.txt", {
        "v(xdut.b3h)": lambda t: np.where(t < 6e-9, VCC - step, VCC), "v(vcc)": lambda t: VCC})
    if passes:
        assert lane.code_settling(path, [("xdut.b3h", True)], 4e-9)[0] == pytest.approx(step, rel=1e-6)
    else:
        with pytest.raises(RuntimeError, match="b3h"):
            lane.code_settling(path, [("xdut.b3h", True)], 4e-9)


def test_settling_refuses_a_line_at_the_wrong_level(tmp_path):
    path = settling_file(tmp_path / "codes.txt", {"v(xdut.b2h)": rising, "v(vcc)": lambda t: VCC})
    with pytest.raises(RuntimeError, match="wrong side"):
        lane.code_settling(path, [("xdut.b2h", False)], 4e-9)
    stuck = settling_file(tmp_path / "stuck.txt", {"v(xdut.b2h)": lambda t: 1.1, "v(vcc)": lambda t: VCC})
    with pytest.raises(RuntimeError, match="wrong side"):
        lane.code_settling(stuck, [("xdut.b2h", True)], 4e-9)


def test_settling_refuses_missing_or_short_records(tmp_path):
    path = settling_file(tmp_path / "codes.txt", {"v(xdut.b2h)": rising, "v(vcc)": lambda t: VCC})
    with pytest.raises(RuntimeError, match="missing"):
        lane.code_settling(path, [("xdut.b2h", True), ("xdut.calh", False)], 4e-9)
    with pytest.raises(RuntimeError, match="no code line samples"):
        lane.code_settling(path, [("xdut.b2h", True)], 12e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(xdut.b2h) v(vcc)\n0 2.5 2.5\n1e-9 2.5\n")
    with pytest.raises((RuntimeError, ValueError)):
        lane.code_settling(garbled, [("xdut.b2h", True)], 0.0)


FAKE_NGSPICE = """\
#!/bin/sh
cp "$SYNTHETIC_RUN" lane.txt
echo "power_vcc = 0.25"
echo "power_vdd = 0.05"
grep '^print ' lane.sp | while read -r _ name; do echo "$name = 1.25"; done
echo "lane_done = 1"
"""


@pytest.fixture
def lane_with_shifters(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    cells = tmp_path / "cells.spice"
    cells.write_text("* empty\n")
    top = tmp_path / "rx_slice.sp"
    top.write_text(slice_text("XQ1 coll base emit vss npn13G2 Nx=1\n"
                              "XM1 drain gate vss vss sg13_lv_nmos w=1u l=0.13u\n"
                              "Xlb3 code_ctle3 b3h b3hb vdd vcc vss lshift\n"))
    folder = tmp_path / "run"
    folder.mkdir()

    def run(b3h):
        base = synthetic_run(tmp_path / "base.txt")
        with open(base) as handle:
            header = handle.readline().split()
        data = np.loadtxt(base, skiprows=1)
        t = data[:, 0]
        extra = np.column_stack([b3h(t), VCC - b3h(t), np.full_like(t, VCC)])
        full = tmp_path / "full.txt"
        np.savetxt(full, np.column_stack([data, extra]), comments="", fmt="%.9e",
                   header=" ".join(header + ["v(xdut.b3h)", "v(xdut.b3hb)", "v(vcc)"]))
        monkeypatch.setenv("SYNTHETIC_RUN", str(full))
        return lane.run(tmp_path / "header.spice", cells, folder, CODES, PHASE, insertion_s=INSERTION,
                        bits=BITS, slice_path=top, vdd=1.2)

    return run, folder


def test_lane_run_holds_and_checks_its_code_lines(lane_with_shifters):
    run, folder = lane_with_shifters
    result = run(lambda t: np.where(t < lane.LANE_START - 1e-9, 2.0, VCC - 4e-3))
    assert result.figures["code_settle_mv"] == pytest.approx(0.0, abs=1e-6)
    deck = (folder / "lane.sp").read_text()
    holds = [line for line in deck.splitlines() if line.startswith("Bhold_")]
    assert holds[0].startswith("Bhold_0 xdut.b3h 0 I = (v(xdut.b3h) - v(vcc))")
    assert holds[1].startswith("Bhold_1 xdut.b3hb 0 I = (v(xdut.b3hb))")
    assert deck.index("Bhold_1") < deck.index("Bfar_p") < deck.index("Xdut ")
    assert "v(xdut.b3h) v(xdut.b3hb) v(vcc)" in deck


def test_lane_run_fails_on_a_late_code_line(lane_with_shifters):
    run, _ = lane_with_shifters
    with pytest.raises(RuntimeError, match="b3h"):
        run(lambda t: VCC - 0.5 * np.exp(-t / 1.5e-9))
