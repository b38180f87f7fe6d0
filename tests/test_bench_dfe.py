import numpy as np
import pytest

from benches import dfe
from measure.bits import prbs7

UI = dfe.UI


def square(t, first_rise, period=2 * UI, edge=10e-12):
    """Differential clock of +-0.25 V with linear edges, rising at first_rise + k periods."""
    phase = np.mod(t - first_rise, period)
    up = np.clip(phase / edge, -0.5, 0.5)
    down = np.clip((phase - period / 2) / edge, -0.5, 0.5)
    return 0.5 * (up - down) - 0.25


def held(t, changes, levels, edge=4e-12):
    """Waveform that moves to levels[k] at changes[k] with a short linear edge."""
    v = np.full_like(t, -0.25)
    for at, level in zip(changes, levels):
        target = 0.25 if level else -0.25
        ramp = np.clip((t - at) / edge, 0.0, 1.0)
        v = np.where(t >= at, v * (1 - ramp) + target * ramp, v)
    return v


def dfe_outputs(bits, start, phase, delay=30e-12, step=1e-12):
    """Clock at the comparators and both path latch outputs for a run of sent bits."""
    stop = start + (len(bits) + 4) * UI
    t = np.arange(0.0, stop, step)
    first_rise = start + phase
    clock = square(t, first_rise)
    even = [start + phase + n * UI + delay for n in range(0, len(bits), 2)]
    odd = [start + phase + n * UI + delay for n in range(1, len(bits), 2)]
    lep = held(t, even, bits[0::2])
    lop = held(t, odd, bits[1::2])
    return t, clock, lep, lop


def decided(t, clock, lep, lop, start, phase, even_edge="rise", odd_edge="fall"):
    instants_e, bits_e = dfe.decisions(t, lep, clock, even_edge)
    instants_o, bits_o = dfe.decisions(t, lop, clock, odd_edge)
    instants = np.concatenate([instants_e, instants_o])
    bits = np.concatenate([bits_e, bits_o])
    return dfe.bit_index(instants, start, phase), bits


# bits at the clock edges

def test_decisions_give_back_the_sent_bits():
    sent = prbs7(160)
    t, clock, lep, lop = dfe_outputs(sent, 0.5e-9, 0.55e-9)
    index, bits = decided(t, clock, lep, lop, 0.5e-9, 0.55e-9)
    assert dfe.compare(sent, index, bits, 20, 127) == (0, 127)


def test_one_wrong_decision_is_one_error():
    sent = prbs7(160)
    received = sent.copy()
    received[77] ^= 1
    t, clock, lep, lop = dfe_outputs(received, 0.5e-9, 0.55e-9)
    index, bits = decided(t, clock, lep, lop, 0.5e-9, 0.55e-9)
    assert dfe.compare(sent, index, bits, 20, 127) == (1, 127)
    assert dfe.compare(sent, index, bits, 78, 70) == (0, 70)


def test_swapped_edges_make_errors():
    sent = prbs7(160)
    t, clock, lep, lop = dfe_outputs(sent, 0.5e-9, 0.55e-9)
    index, bits = decided(t, clock, lep, lop, 0.5e-9, 0.55e-9, even_edge="fall", odd_edge="rise")
    assert dfe.compare(sent, index, bits, 20, 127)[0] > 30


def test_a_one_bit_shift_makes_errors():
    sent = prbs7(160)
    t, clock, lep, lop = dfe_outputs(sent, 0.5e-9, 0.55e-9)
    index, bits = decided(t, clock, lep, lop, 0.5e-9, 0.55e-9 + UI)
    assert dfe.compare(sent, index, bits, 20, 127)[0] > 30


def test_errors_are_counted_in_their_own_window():
    wrong_first = dfe.FIRST_BIT + dfe.PATTERN + dfe.SWAP_GAP
    sent = prbs7(wrong_first + dfe.WRONG_BITS + dfe.LATENCY_BITS)
    received = sent.copy()
    # one error at the right sign, one in the gap, three at the wrong sign
    for n in (100, wrong_first - 2, wrong_first, wrong_first + 1, wrong_first + 30):
        received[n] ^= 1
    phase = 0.57e-9
    t, clock, lep, lop = dfe_outputs(received, dfe.DATA_START, phase)
    wave = {"v(ckdp)": clock / 2, "v(ckdn)": -clock / 2, "v(lep)": lep / 2, "v(len)": -lep / 2,
            "v(lop)": lop / 2, "v(lon)": -lop / 2}
    assert dfe.run_errors(t, wave, sent, phase, dfe.FIRST_BIT, dfe.PATTERN) == (1, 127)
    assert dfe.run_errors(t, wave, sent, phase, wrong_first, dfe.WRONG_BITS) == (3, 48)
    with pytest.raises(ValueError, match="outside"):
        dfe.run_errors(t, wave, sent, phase, wrong_first, dfe.WRONG_BITS + dfe.LATENCY_BITS + 1)


def test_unlocked_instants_fail():
    with pytest.raises(ValueError, match="not locked"):
        dfe.bit_index(np.array([1e-9, 1e-9 + 1.4 * UI]), 0.5e-9, 0.0)


def test_missing_decisions_fail():
    sent = prbs7(160)
    t, clock, lep, lop = dfe_outputs(sent, 0.5e-9, 0.55e-9)
    index, bits = dfe.decisions(t, lep, clock, "rise")
    with pytest.raises(ValueError, match="no decision"):
        dfe.compare(sent, dfe.bit_index(index, 0.5e-9, 0.55e-9), bits, 20, 127)
    with pytest.raises(ValueError, match="outside"):
        dfe.compare(sent, np.arange(160), np.zeros(160, dtype=np.uint8), 100, 127)


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        dfe.decisions(t, np.full(100, np.nan), square(t, 0.1e-9), "rise")
    with pytest.raises(ValueError):
        dfe.decisions(t, np.zeros(99), square(t, 0.1e-9), "rise")
    with pytest.raises(ValueError):
        dfe.decisions(t, np.zeros(100), np.full(100, -0.25), "rise")
    with pytest.raises(ValueError):
        dfe.compare(np.array([0, 2, 1]), np.arange(3), np.zeros(3, dtype=np.uint8), 0, 3)


# h1 code and its sign

def test_h1_code_picks_the_nearest_level_with_its_sign():
    assert dfe.h1_code(35e-3) == 11
    assert dfe.h1_code(-35e-3) == 4
    assert dfe.h1_code(30e-3) == 10
    assert dfe.h1_code(0.2) == 15


def test_dac_levels_are_odd_steps_of_5_5_mv():
    levels = dfe.dac_levels()
    assert levels[11] == pytest.approx(38.5e-3)
    assert levels[0] == pytest.approx(-82.5e-3)
    assert levels[4] == pytest.approx(-levels[11])


def test_measured_levels_are_used():
    measured = dfe.dac_levels() * 1.3
    assert dfe.h1_code(38.5e-3) == 11
    assert dfe.h1_code(38.5e-3, measured) == 10


def test_garbled_h1_fails():
    with pytest.raises(ValueError):
        dfe.h1_code(float("nan"))
    with pytest.raises(ValueError):
        dfe.h1_code(0.03, dfe.dac_levels()[::-1])


# cursors from two runs

def pulse_shape(t, peak, h0, h1, hm1):
    """Smooth pulse with samples h-1, h0 and h1 one UI apart around its peak."""
    x = (t - peak) / UI
    pre = hm1 * np.exp(-0.5 * ((x + 1) / 0.25) ** 2)
    main = h0 * np.exp(-0.5 * (x / 0.25) ** 2)
    post = h1 * np.exp(-0.5 * ((x - 1) / 0.25) ** 2)
    return pre + main + post


def two_runs(launch, delay, h0, h1, hm1):
    """Runs without and with a lone 1 on different time grids, with a shared settling drift."""
    t_zero = np.sort(np.concatenate([np.linspace(0, 3e-9, 2500), [1.2345e-9]]))
    t_one = np.linspace(0, 3e-9, 3100)

    def drift(t):
        return -0.1 + 0.05 * np.exp(-t / 1e-9) + 0.002 * np.sin(2 * np.pi * 8e9 * t)

    v_zero = drift(t_zero)
    v_one = drift(t_one) + 2 * pulse_shape(t_one, launch + delay, h0, h1, hm1)
    return t_one, v_one, t_zero, v_zero


def cursors(t1, v1, t0, v0, launch, at_peak=0.0):
    grid, pulse, peak = dfe.pulse_response(t1, v1, t0, v0, launch)
    return peak, dfe.cursors_at(grid, pulse, peak + at_peak)


def test_cursors_of_a_known_pulse():
    t1, v1, t0, v0 = two_runs(1.6e-9, 0.5e-9, 0.06, 0.035, 0.012)
    peak, found = cursors(t1, v1, t0, v0, 1.6e-9)
    assert peak - 1.6e-9 == pytest.approx(0.5e-9, abs=1e-12)
    assert found[0] == pytest.approx(0.06, abs=2e-4)
    assert found[1] == pytest.approx(0.035, abs=2e-4)
    assert found[-1] == pytest.approx(0.012, abs=2e-4)
    assert found[2] == pytest.approx(0.0, abs=2e-4)
    assert found[4] == pytest.approx(0.0, abs=2e-4)


def test_settling_common_to_both_runs_reads_as_no_isi():
    t1, v1, t0, v0 = two_runs(1.6e-9, 0.5e-9, 0.06, 0.0, 0.0)
    found = cursors(t1, v1, t0, v0, 1.6e-9)[1]
    assert all(abs(found[k]) < 2e-4 for k in (-1, 1, 2, 3, 4))


def test_swapped_runs_fail():
    t1, v1, t0, v0 = two_runs(1.6e-9, 0.5e-9, 0.06, 0.035, 0.012)
    with pytest.raises(ValueError, match="swapped"):
        dfe.pulse_response(t0, v0, t1, v1, 1.6e-9)


def test_short_or_garbled_runs_fail():
    t1, v1, t0, v0 = two_runs(1.6e-9, 0.5e-9, 0.06, 0.035, 0.012)
    with pytest.raises(ValueError, match="cover"):
        dfe.pulse_response(t1, v1, t0, v0, 2.7e-9)
    with pytest.raises(ValueError):
        dfe.pulse_response(t1, v1[:-1], t0, v0, 1.6e-9)
    bad = v1.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dfe.pulse_response(t1, bad, t0, v0, 1.6e-9)
    with pytest.raises(ValueError):
        dfe.pulse_response(t1[::-1], v1, t0, v0, 1.6e-9)
    grid, pulse, peak = dfe.pulse_response(t1, v1, t0, v0, 1.6e-9)
    with pytest.raises(ValueError, match="outside"):
        dfe.cursors_at(grid, pulse, grid[-1] - 2 * UI)


def test_a_channel_with_little_h1_fails():
    dfe.check_h1({-1: 0.01, 0: 0.05, 1: 0.031})
    for h1 in (0.029, 0.015, -0.035, float("nan")):
        with pytest.raises(ValueError, match="30 mV"):
            dfe.check_h1({-1: 0.01, 0: 0.05, 1: h1})


def test_dfe_eye_takes_off_the_other_cursors_and_the_h1_error():
    found = {-1: 0.01, 0: 0.05, 1: 0.03, 2: -0.004, 3: 0.001, 4: 0.0}
    assert dfe.dfe_eye(found, 0.0275) == pytest.approx(0.05 - 0.015 - 0.0025)
    assert dfe.dfe_eye(found, -0.0275) == pytest.approx(0.05 - 0.015 - 0.0575)


def test_sampling_phase_moves_off_a_pre_cursor():
    # a copy one UI late at 0.8 of the first: h1 is free, so sampling early trades h-1 for h1
    t = np.arange(0.5e-9, 3e-9, 0.25e-12)
    peak = 1.2e-9

    def copy(at, height):
        return height * np.exp(-0.5 * ((t - at) / 30e-12) ** 2)

    pulse = copy(peak, 0.05) + copy(peak + UI, 0.04)
    top = t[np.argmax(pulse)]
    chosen = dfe.sampling_phase(t, pulse, top)
    found = chosen["cursors"]

    # brute force over the same span, 0.25 ps apart
    eyes = [(dfe.dfe_eye(c, c[1]), at) for at in np.arange(top - UI / 2, top + UI / 4, 0.25e-12)
            for c in [dfe.cursors_at(t, pulse, at)]]
    assert chosen["time"] == pytest.approx(max(eyes)[1], abs=1e-12)
    assert chosen["time"] < top - 3e-12
    assert found[1] > 0.8 * found[0]
    assert chosen["code"] == dfe.h1_code(found[1])
    assert chosen["eye"] == pytest.approx(dfe.dfe_eye(found, dfe.dac_levels()[chosen["code"]]))


# loop timing

def test_clock_to_q_reads_the_worst_delay():
    t = np.arange(0, 2e-9, 0.5e-12)
    clock = square(t, 0.2e-9)
    rises = np.arange(0.2e-9, 1.9e-9, 2 * UI)
    delays = [20e-12 if k % 3 else 27e-12 for k in range(len(rises))]
    output = held(t, rises + np.array(delays), [k % 2 for k in range(len(rises))], edge=1e-12)
    assert dfe.clock_to_q(t, clock, output, "rise") == pytest.approx(27.5e-12, abs=1e-12)
    with pytest.raises(ValueError):
        dfe.clock_to_q(t, clock, output, "fall")


def test_select_to_out_skips_moves_near_data_moves():
    t = np.arange(0, 2e-9, 0.5e-12)
    select = held(t, [0.3e-9, 0.6e-9, 0.9e-9], [1, 0, 1], edge=1e-12)
    data = held(t, [0.605e-9], [1], edge=1e-12)
    output = held(t, [0.316e-9, 0.62e-9, 0.912e-9], [1, 0, 1], edge=1e-12)
    assert dfe.select_to_out(t, select, output, [data]) == pytest.approx(16e-12, abs=1e-12)
    with pytest.raises(ValueError):
        dfe.select_to_out(t, select, np.full_like(t, 0.25), [data])


def test_settle_margin_is_the_least_time_to_the_closing_edge():
    t = np.arange(0, 1.5e-9, 0.5e-12)
    clock = square(t, 0.2e-9)
    output = held(t, [0.24e-9, 0.495e-9, 0.52e-9], [1, 0, 1], edge=1e-12)
    # rises at 0.2, 0.325, 0.45 and 0.575 ns close at 0.2625, 0.3875, 0.5125 and 0.6375 ns,
    # falls close at the next rise
    assert dfe.settle_margin(t, clock, output, "rise") == pytest.approx(16.5e-12, abs=0.5e-12)
    assert dfe.settle_margin(t, clock, output, "fall") == pytest.approx(54.5e-12, abs=0.6e-12)


# override check and stimulus

def test_override_margins_pick_the_worst_signed_output():
    outputs = {"ma": 0.25, "mb": -0.24, "aa": 0.25, "ab": 0.16, "ba": -0.2, "bb": -0.25}
    assert dfe.override_margins(outputs) == pytest.approx((0.24, 0.16))
    outputs.update({"ab": 0.2, "ba": -0.16, "ma": 0.23, "mb": -0.25})
    assert dfe.override_margins(outputs) == pytest.approx((0.23, 0.16))


def test_an_override_that_follows_the_select_fails_its_margin():
    outputs = {"ma": 0.25, "mb": -0.25, "aa": 0.25, "ab": -0.25, "ba": 0.25, "bb": -0.25}
    assert dfe.override_margins(outputs)[1] == pytest.approx(-0.25)


def test_missing_override_outputs_fail():
    with pytest.raises(ValueError):
        dfe.override_margins({"ma": 0.25, "mb": -0.25})


def far_end(expression, t):
    """Value of a B-source expression of time, continuation lines joined."""
    return eval(expression.replace("\n+", ""), {"tanh": np.tanh, "time": t})


def test_far_end_levels_carry_the_second_mode():
    expression = dfe.smooth_nrz([1, 1, 0, 1, 0, 0], 1e-9, 0.2, echo=0.5)
    centres = 1e-9 + (np.arange(6) + 0.5) * UI
    # bit n is 0.5 b(n) + 0.5 b(n-1), with nothing before the first bit
    assert far_end(expression, centres) == pytest.approx([0.1, 0.2, 0, 0, 0, -0.2], abs=0.015)
    assert far_end(expression, np.array([0.0, 0.9e-9])) == pytest.approx([0, 0], abs=1e-6)
    assert far_end(expression, 2e-9) == pytest.approx(-0.2, abs=1e-6)
    plain = dfe.smooth_nrz([1, 0], 1e-9, 0.2)
    assert far_end(plain, 1e-9 + np.array([0.5, 1.5]) * UI) == pytest.approx([0.2, -0.2], abs=0.015)


def test_far_end_edges_keep_the_linear_edge_times():
    expression = dfe.smooth_nrz([0, 1], 1e-9, 0.2)
    t = np.arange(1e-9 + UI - 40e-12, 1e-9 + UI + 70e-12, 0.05e-12)
    v = far_end(expression, t)
    # 20 to 80% of the -0.2 to 0.2 step in 15 ps, like a 25 ps linear edge, centred mid-edge
    rise = np.interp([-0.12, 0.0, 0.12], v, t) - (1e-9 + UI)
    assert rise[2] - rise[0] == pytest.approx(15e-12, abs=0.3e-12)
    assert rise[1] == pytest.approx(dfe.EDGE / 2, abs=0.1e-12)


def swap_gates(at, t):
    """Conductance factor of each reference switch at the times t, by the nodes it joins."""
    gates = {}
    for line in dfe.swap_lines(at):
        words = line.split()
        expression = line.split("I = ", 1)[1].replace(f"v({words[1]}, {words[2]})", "1")
        gates[(words[1], words[2])] = far_end(expression, t)
    return gates


def test_reference_swap_crosses_the_dac_outputs_break_before_make():
    at = 10e-9
    gates = swap_gates(at, np.array([at - 30e-12, at + 30e-12]))
    assert set(gates) == {("dacp", "h1p"), ("dacn", "h1n"), ("dacp", "h1n"), ("dacn", "h1p")}
    for straight in (("dacp", "h1p"), ("dacn", "h1n")):
        assert gates[straight] == pytest.approx([1, 0], abs=1e-4)
    for crossed in (("dacp", "h1n"), ("dacn", "h1p")):
        assert gates[crossed] == pytest.approx([0, 1], abs=1e-4)
    t = np.arange(at - 50e-12, at + 50e-12, 0.1e-12)
    gates = swap_gates(at, t)
    assert np.max(gates[("dacp", "h1p")] * gates[("dacp", "h1n")]) < 1e-3


def test_swap_falls_between_the_right_and_the_wrong_bits():
    phase = 0.58e-9
    at = dfe.swap_time(phase)
    last = dfe.DATA_START + phase + (dfe.FIRST_BIT + dfe.PATTERN - 1) * UI
    first_wrong = dfe.DATA_START + phase + (dfe.FIRST_BIT + dfe.PATTERN + dfe.SWAP_GAP) * UI
    assert at - last >= 2 * UI
    assert first_wrong - at >= 2 * UI


def test_code_rails_follow_the_code_bits():
    codes = {"cal": 0, "ctle0": 1, "ctle1": 0, "ctle2": 0, "ctle3": 1, "h1c0": 1, "h1c1": 1, "h1c2": 0, "h1c3": 1}
    rails = {line.split()[1]: line.split() for line in dfe.rail_lines(codes)}
    assert len(rails) == 18
    # a set bit puts its line at vcc and its complement at 0
    assert rails["b0h"][2:] == ["0", "vcc", "0", "1"]
    assert rails["b0hb"][2:] == ["0", "vcc", "0", "0"]
    assert rails["h1c2h"][-1] == "0" and rails["h1c2hb"][-1] == "1"
    assert rails["calh"][-1] == "0" and rails["calhb"][-1] == "1"
    with pytest.raises(KeyError):
        dfe.rail_lines({"cal": 0})


def test_slice_lines_follow_the_slice():
    lines = dfe.slice_lines(("Xmux_e", "Xmux_o"))
    assert len(lines) == 2
    assert lines[0].split()[5:7] == ["lop", "lon"]
    assert lines[1].split()[5:7] == ["lep", "len"]
    assert all(" vss" not in line for line in lines)
    copies = dfe.slice_lines(dfe.OVERRIDE_PREFIXES, "_m")
    assert any(line.startswith("Xlopen_m dfe_open_m ") for line in copies)
    with pytest.raises(RuntimeError):
        dfe.slice_lines(("Xnothing",))
