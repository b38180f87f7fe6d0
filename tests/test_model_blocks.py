import numpy as np
import pytest

from channel import model as channel
from model import blocks


def raw_text(names, values):
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t" + f"{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_read_raw_takes_the_node_voltages(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(raw_text(["v(dinp)", "v(xcomp0.prep)", "i(vcc)"], [2.29, 2.15, -0.1]))
    point = blocks.read_raw(path)
    assert point == {"v(dinp)": 2.29, "v(xcomp0.prep)": 2.15}


@pytest.mark.parametrize("text", ["", "No. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n",
                                  raw_text(["v(a)", "v(b)"], [1.0, 2.0]).replace("Values:", "Nothing:")])
def test_read_raw_rejects_garbage(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        blocks.read_raw(path)


def test_nodesets_copy_the_first_comparator():
    lines = blocks.nodesets({"v(dinp)": 2.29, "v(xcomp0.prep)": 2.15, "v(n.xq#int)": 1.0}, comparators=3)
    assert ".nodeset v(dinp)=2.29" in lines
    assert [line for line in lines if "prep" in line] == [
        f".nodeset v(xcomp{k}.prep)=2.15" for k in range(3)]
    assert not any("#" in line for line in lines)


def test_matched_pads_leave_the_channel_alone():
    f = np.linspace(1e6, 50e9, 2001)
    pad = np.full(f.size, 0.5 + 0j)
    transfer = blocks.slice_transfer(f, pad, pad)
    grid = np.linspace(0, 40e9, 101)
    assert np.allclose(transfer(grid), channel.channel_network(grid).s[:, 1, 0], atol=1e-12)


def test_slice_transfer_matches_the_pad_capacitance():
    # a 200 fF shunt at a 50 ohm termination, seen from a 50 ohm source, as the AC run would give it
    f = np.geomspace(1e6, 50e9, 801)
    load = 1 / (1 / 50 + 2j * np.pi * f * channel.PAD_CAP)
    pad = load / (load + 50)
    transfer = blocks.slice_transfer(f, pad, pad)
    grid = np.linspace(0, 20e9, 81)
    assert np.allclose(transfer(grid), channel.s21_with_pads(grid), atol=2e-3)


def test_pulse_record_of_a_delayed_gaussian():
    delay, spread = 300e-12, 10e-12
    record = blocks.pulse_record(
        lambda f: np.exp(-2j * np.pi * f * delay - 0.5 * (2 * np.pi * f * spread) ** 2))
    # the trapezoid's centre lies half an edge plus half a UI after the bit start
    assert record["peak_time"] == pytest.approx(delay + blocks.EDGE / 2 + blocks.UI / 2, abs=0.1e-12)
    assert 0.9 * blocks.CURSOR_SCALE < np.max(record["values"]) < blocks.CURSOR_SCALE
    assert record["start"] == pytest.approx(record["peak_time"] - blocks.PULSE_BEFORE, abs=1e-15)


def test_filtered_rms_of_white_noise():
    f = np.linspace(0, 2e12, 2_000_001)
    density = np.full(f.size, 1e-9)
    # white noise behind one pole has a noise bandwidth of pi / 2 times the pole
    expected = 1e-9 * np.sqrt(np.pi / 2 * 20e9)
    assert blocks.filtered_rms(f, density, 20e9) == pytest.approx(expected, rel=0.01)


def test_interpolation_holds_magnitude_and_phase():
    f = np.geomspace(1e6, 50e9, 400)
    h = 0.7 * np.exp(-2j * np.pi * f * 20e-12) / (1 + 1j * f / 10e9)
    grid = np.linspace(1e6, 50e9, 777)
    exact = 0.7 * np.exp(-2j * np.pi * grid * 20e-12) / (1 + 1j * grid / 10e9)
    assert np.allclose(blocks.interpolate(grid, f, h), exact, rtol=1e-3, atol=1e-5)
    assert blocks.interpolate([60e9], f, h)[0] == 0


def test_one_comparator_carries_the_chain_load():
    lines = blocks.chain_lines("", "padp", "padn", comparators=8)
    comparators = [line for line in lines if line.endswith("cml_comp")]
    assert len(comparators) == 1
    copies = {line.split()[1]: line.split()[3:] for line in lines if line.startswith("Fcopy_")}
    assert set(copies) == {"dinp", "dinn", "refp", "refn", "ckhp", "ckhn", "vbt"}
    assert all(source == [f"Vsense_{net}", "7"] for net, source in copies.items())
    # the comparator hangs on the sensed side of every pin
    pins = comparators[0].split()[1:7] + [comparators[0].split()[14]]
    assert pins == [f"{net}_c" for net in ("dinp", "dinn", "refp", "refn", "ckhp", "ckhn", "vbt")]


def test_bare_chain_has_no_comparator():
    lines = blocks.chain_lines("a", "pp", "pn", comparators=0)
    assert not any("cml_comp" in line or line.startswith(("Fcopy", "Vsense")) for line in lines)
