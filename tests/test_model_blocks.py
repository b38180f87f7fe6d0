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


# slow tail from the step run

def settling_difference(amplitude, tau, stop=blocks.TAIL_STOP, step=10e-12):
    x = np.arange(-0.3e-9, stop, step)
    # a fast ring in the first few UI that the fit must leave alone
    ring = 0.4e-3 * np.exp(-np.clip(x, 0, None) / 40e-12) * np.cos(x / 20e-12) * (x > 0)
    return x, blocks.settling(x, amplitude, tau) + ring


@pytest.mark.parametrize("amplitude, tau", [(5.4e-3, 12e-9), (-3e-3, 6e-9), (0.5e-3, 40e-9)])
def test_fit_tail_recovers_a_known_exponential(amplitude, tau):
    x, difference = settling_difference(amplitude, tau)
    noise = np.random.default_rng(1).normal(0, 5e-6, x.size)
    found = blocks.fit_tail(x, difference + noise)
    # a time constant beyond the run, under noise of 1% of the tail, comes out about 4% off
    assert found["amplitude"] == pytest.approx(amplitude, rel=0.05)
    assert found["tau"] == pytest.approx(tau, rel=0.05)
    assert found["residual"] < 10e-6


@pytest.mark.parametrize("garble", ["nan", "short", "shape", "noise"])
def test_fit_tail_fails_on_garbled_input(garble):
    x, difference = settling_difference(5e-3, 12e-9)
    if garble == "nan":
        difference[len(x) // 2] = np.nan
    elif garble == "short":
        x, difference = x[:100], difference[:100]
    elif garble == "shape":
        difference = difference[:-1]
    else:
        difference = np.random.default_rng(2).normal(0, 1e-4, x.size)
    with pytest.raises(RuntimeError):
        blocks.fit_tail(x, difference)


def flat_step_run(amplitude, tau, gain=0.2, stop=blocks.TAIL_STOP, start=blocks.TAIL_START):
    """A chain with a flat response of gain, plus a slow settling that the AC run lacks."""
    f = np.geomspace(1e6, 50e9, 1001)
    dfe = np.full(f.size, gain + 0j)
    t = np.arange(0, stop + 5e-12, 5e-12)
    ramp = np.clip((t - start) / blocks.EDGE, 0, 1) * blocks.TAIL_EMF * gain
    middle = start + blocks.EDGE / 2
    return t, 0.7 + ramp + blocks.settling(t - middle, amplitude, tau), f, dfe


def test_step_difference_of_a_flat_chain_leaves_the_slow_part():
    t, v, f, dfe = flat_step_run(4e-3, 12e-9)
    x, difference, level = blocks.step_difference(t, v, f, dfe)
    assert level == pytest.approx(blocks.TAIL_EMF * 0.2)
    # the step crosses half its level at the ramp's middle
    assert (t - x)[0] == pytest.approx(blocks.TAIL_START + blocks.EDGE / 2, abs=0.5e-12)
    late = x > 2e-9
    assert np.allclose(difference[late], blocks.settling(x[late], 4e-3, 12e-9), atol=20e-6)
    found = blocks.fit_tail(x, difference)
    assert found["amplitude"] / level == pytest.approx(0.1, rel=0.03)
    assert found["tau"] == pytest.approx(12e-9, rel=0.03)


@pytest.mark.parametrize("garble", ["short", "nothing_before", "no_step", "nan"])
def test_step_difference_fails_on_a_broken_run(garble):
    t, v, f, dfe = flat_step_run(4e-3, 12e-9)
    if garble == "short":
        t, v = t[:len(t) // 2], v[:len(v) // 2]
    elif garble == "nothing_before":
        t, v = t[t > blocks.TAIL_START], v[t > blocks.TAIL_START]
    elif garble == "no_step":
        v = np.full(v.size, 0.7)
    else:
        v[100] = np.nan
    with pytest.raises(RuntimeError):
        blocks.step_difference(t, v, f, dfe)


def test_tail_of_a_run_of_bits_adds_up_to_the_step():
    ratio, tau, level = 0.13, 12e-9, 0.04
    times = np.arange(0, 6e-9, 0.5e-12)
    bits = 31
    run = sum(blocks.tail_values(times, k * blocks.UI, ratio, tau, level) for k in range(bits))
    expected = ratio * level * (blocks.settling(times, 1.0, tau) - blocks.settling(times - bits * blocks.UI, 1.0, tau))
    assert np.allclose(run, expected, atol=1e-12)
    # one bit: nothing before its edge, rising over its UI, then a decay with tau
    single = blocks.tail_values(times, 1e-9, ratio, tau, level)
    assert np.all(single[times < 1e-9] == 0)
    peak = ratio * level * (1 - np.exp(-blocks.UI / tau))
    assert single.max() == pytest.approx(peak, rel=1e-3)
    later = np.interp([2e-9, 4e-9], times, single)
    assert later[1] / later[0] == pytest.approx(np.exp(-2e-9 / tau), rel=1e-3)
