import numpy as np
import pytest

from benches import lane, netlist, spice
from measure import timing

NETLIST = """
* two levels
.subckt inner a b vss
XQ1 a b e vss npn13G2 Nx=2
XR1 e vss vss rppd w=1u
+ l=0.5u
.ends inner
.subckt outer x y vss
Xi1 x mid vss inner
Xi2 mid y vss inner
XM1 x y mid vss sg13_lv_nmos w=1u l=0.13u
.ends outer
"""


def test_devices_carry_flat_node_names():
    tree = netlist.parse([NETLIST])
    found = list(netlist.devices(tree, "outer", ["top_x", "top_y", "0"],
                                 {"npn13g2", "sg13_lv_nmos"}, "xdut."))
    assert ("xdut.xi1.xq1", "npn13g2", ["top_x", "xdut.mid", "xdut.xi1.e", "0"]) in found
    assert ("xdut.xi2.xq1", "npn13g2", ["xdut.mid", "top_y", "xdut.xi2.e", "0"]) in found
    assert ("xdut.xm1", "sg13_lv_nmos", ["top_x", "top_y", "xdut.mid", "0"]) in found
    assert len(found) == 3


def test_devices_reject_wrong_port_count_and_broken_files():
    tree = netlist.parse([NETLIST])
    with pytest.raises(ValueError):
        list(netlist.devices(tree, "outer", ["a", "b"], {"npn13g2"}))
    with pytest.raises(ValueError):
        list(netlist.devices(tree, "missing", [], {"npn13g2"}))
    with pytest.raises(ValueError):
        netlist.parse([".subckt open a b\nR1 a b 1k\n"])
    with pytest.raises(ValueError):
        netlist.parse(["+ w=1u\n"])


def test_figures_read_names_and_values():
    text = "vce_3 = 1.25e+00\n  power_vcc =  2.7e-01 from= 1e-9 to= 2e-9\nnot a figure\nx = y\n"
    table = spice.figures(text)
    assert table["vce_3"] == 1.25
    assert "x" not in table
    assert spice.measures(text, ["vce_3"]) == {"vce_3": 1.25}
    with pytest.raises(RuntimeError):
        spice.measures(text, ["vce_4"])


def test_wrdata_columns_and_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
    t, columns = spice.read_wrdata(good, ["v(a)", "v(b)"])
    assert list(t) == [0, 1e-12]
    assert list(columns["v(b)"]) == [2, 4]
    with pytest.raises(RuntimeError):
        spice.read_wrdata(good, ["v(c)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("v(a) v(b)\n1 2\n")
    with pytest.raises(RuntimeError):
        spice.read_wrdata(bad, ["v(a)"])
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "missing.txt", ["v(a)"])


def test_clock_crossings_land_where_asked():
    first = lane.CLOCK_START + 0.53e-9
    points = lane.clock_points(first, first + 2e-9, 0.5)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    grid = np.arange(0, first + 2e-9, 0.1e-12)
    wave = np.interp(grid, t, v)
    rises = timing.crossings(grid, wave, edge="rise")
    falls = timing.crossings(grid, wave, edge="fall")
    assert np.min(np.abs(rises - first)) < 0.2e-12
    assert np.allclose(np.diff(rises), lane.CLOCK_PERIOD, atol=0.2e-12)
    assert np.min(np.abs(falls - (first + lane.UI))) < 0.2e-12
    assert falls.min() >= lane.CLOCK_START and np.all(np.abs(v[t < lane.CLOCK_START]) == 0)
    assert v.max() == pytest.approx(0.5) and v.min() == pytest.approx(-0.5)


def test_nrz_levels_follow_the_bits():
    sequence = [1, 0, 0, 1, 1, 0]
    points = lane.nrz_points(sequence, 0.4)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    centres = lane.START + (np.arange(len(sequence)) + 0.6) * lane.UI
    levels = np.interp(centres, t, v)
    assert list(levels > 0) == [bool(b) for b in sequence]
    assert np.allclose(np.abs(levels), 0.4)


def test_pwl_rejects_a_step_in_time():
    assert lane.pwl([(0, 0), (1e-12, 1), (1e-12, 1)]).startswith("PWL(")
    with pytest.raises(ValueError):
        lane.pwl([(0, 0), (1e-12, 1), (1e-12, 0)])


def test_code_bits_and_ports():
    assert lane.code_bits(9, 4) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(16, 4)
    codes = {"ctle": 8, "h1": 9, "vh": 14, "vl": 1, "pi_early": 8, "pi_late": 0,
             "err_late": 0, "cal": 0, "calvh": 0, "calvl": 1, "dfe_open": 0, "dfe_pick": 0,
             "trim": {name: 16 for name in lane.TRIM_NAMES.values()}}
    nodes, sources = lane.slice_ports(codes)
    assert nodes[-3:] == ["vcc", "vdd", "0"]
    assert "Vcode_ctle3 code_ctle3 0 {vdd}" in sources
    assert "Vcode_ctle0 code_ctle0 0 {0}" in sources
    assert "Vcode_dep_t4 code_dep_t4 0 {vdd}" in sources
    assert "Vcode_calvl code_calvl 0 {vdd}" in sources
    assert nodes.index("code_calvh") == 8 and nodes.index("code_dfe_pick") == 11


def test_figures_keep_every_line_of_a_block():
    text = "".join(f"vce_{k} = {k}.5e-01\n" for k in range(20)) + "lane_done = 1\n"
    table = spice.figures(text)
    assert len(table) == 21
    assert table["vce_19"] == 1.95 and table["lane_done"] == 1


def test_simulated_time_reads_the_last_progress_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nReference value :  1.00000e-09\rReference value :  2.50000e-09\r")
    assert spice.simulated_time(log) == pytest.approx(2.5e-9)
    log.write_text("Circuit: x\nno progress yet\n")
    assert spice.simulated_time(log) is None
    assert spice.simulated_time(tmp_path / "missing.log") is None


def test_progress_names_the_run_and_its_simulated_time(tmp_path):
    import io
    import time
    log = tmp_path / "run.log"
    log.write_text("Reference value :  4.00000e-09\r")
    stream = io.StringIO()
    progress = spice.Progress(every=0.1, stream=stream)
    assert progress.line().startswith("ngspice: 0 runs done after")
    progress.begin("prbs", log)
    time.sleep(0.35)
    assert progress.line().endswith("prbs at 4.00 ns")
    progress.end()
    assert "1 runs done" in progress.line() and "prbs" not in progress.line()
    lines = stream.getvalue().splitlines()
    assert len(lines) >= 2 and all(line.startswith("ngspice: ") for line in lines)
