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


def dfe_outputs(bits, start, phase, delay=30e-12, step=1e-12, tail=4):
    """Clock at the comparators and both path latch outputs for a run of sent bits.

    The record ends tail UI after the last bit sent, as a run does with tail=0.
    """
    stop = start + (len(bits) + tail) * UI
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
    first, wrong_first = 72, 72 + dfe.PATTERN + 4
    phase = 0.57e-9
    sent = prbs7(wrong_first + dfe.WRONG_BITS + dfe.tail_bits(phase))
    received = sent.copy()
    # one error at the right sign, one in the gap, three at the wrong sign
    for n in (100, wrong_first - 2, wrong_first, wrong_first + 1, wrong_first + 30):
        received[n] ^= 1
    t, clock, lep, lop = dfe_outputs(received, dfe.DATA_START, phase, tail=0)
    wave = {"v(ckdp)": clock / 2, "v(ckdn)": -clock / 2, "v(lep)": lep / 2, "v(len)": -lep / 2,
            "v(lop)": lop / 2, "v(lon)": -lop / 2}
    assert dfe.run_errors(t, wave, sent, phase, first, dfe.PATTERN) == (1, 127)
    assert dfe.run_errors(t, wave, sent, phase, wrong_first, dfe.WRONG_BITS) == (3, 48)
    with pytest.raises(ValueError, match="outside"):
        dfe.run_errors(t, wave, sent, phase, wrong_first, dfe.WRONG_BITS + dfe.tail_bits(phase) + 1)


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


# code bits, level shifters and the DAC's settling

def code_level(line, t, vdd=1.2):
    """Value of a code bit B source at the times t."""
    expression = line.split("V = ", 1)[1].replace("v(vdd)", str(vdd))
    return far_end(expression, t) * np.ones_like(t)


def test_code_bits_step_at_the_change_through_200_ohm():
    at = 15e-9
    lines = dfe.code_lines({"cal": 0, "h1c0": (1, 0), "h1c2": (0, 1), "ctle3": 1}, at)
    sources = {line.split()[0]: line for line in lines}
    assert sources["Rcode_h1c0"].split()[1:] == ["s_h1c0", "h1c0", "200"]
    t = np.array([at - 100e-12, at + 100e-12])
    assert code_level(sources["Bcode_h1c0"], t) == pytest.approx([1.2, 0], abs=1e-3)
    assert code_level(sources["Bcode_h1c2"], t) == pytest.approx([0, 1.2], abs=1e-3)
    assert code_level(sources["Bcode_ctle3"], t) == pytest.approx([1.2, 1.2])
    assert code_level(sources["Bcode_cal"], t) == pytest.approx([0, 0])
    with pytest.raises(ValueError, match="no time"):
        dfe.code_lines({"h1c0": (1, 0)})


def case_deck(settings, change=15e-9):
    return dfe.deck("header.spice", "cells.spice", settings, [0, 1, 1, 0], 1.5e-9, ".control\n.endc", change)


def nodes_of(text):
    """Nodes of each element line, by element name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XRCBEV":
            found[words[0]] = [w for w in words[1:] if "=" not in w and not w.startswith("{")]
    return found


def test_case_deck_takes_the_h1_code_through_the_slice_level_shifters():
    text = case_deck({"ctle": 8, "echo": 0.5, "h1": 11, "h1_after": 4})
    elements = nodes_of(text)
    for name in ("Xlcal", "Xlb0", "Xlb3", "Xlh10", "Xlh13", "Xdac_h1", "Xterm", "Xctle2"):
        assert name in elements
    assert not any(name.startswith(("E", "Bswap")) for name in elements)
    # the DAC outputs reach the comparators and nothing else
    for node in ("h1p", "h1n"):
        touching = sorted(name for name, nodes in elements.items() if node in nodes)
        assert touching == ["Xdac_h1", "Xdem", "Xdep", "Xdom", "Xdop"]
    change = dfe.code_lines({"h1c0": (1, 0)}, 15e-9)[0].split("V = ", 1)[1]
    assert change in text


def test_pulse_deck_keeps_ideal_rails_at_the_settled_code():
    elements = nodes_of(case_deck({"ctle": 8, "echo": 0.5, "h1": 11}, None))
    assert "Xlh10" not in elements and "Xlb3" not in elements
    assert "Eh1c0h" in elements and "Eb3h" in elements
    assert "Xdac_h1" in elements


def test_dac_deck_holds_the_h1_shifters_the_dac_and_the_change():
    text = dfe.dac_deck("header.spice", "cells.spice", {"h1": 11, "h1_after": 4}, "dac.txt")
    elements = nodes_of(text)
    for name in ("Xlcal", "Xlh10", "Xlh13", "Xterm", "Xdac_h1"):
        assert name in elements
    assert "Xlb0" not in elements and "Xdep" not in elements
    assert f"{dfe.DAC_CHANGE:.6e}" in text


def settling(tau, start=1e-9, error=0.04, level=0.038, stop=12e-9):
    instants = np.arange(0.0, stop, UI)
    values = level + error * np.exp(-np.clip(instants - start, 0, None) / tau)
    return instants, values


def test_settling_is_the_last_sample_outside_a_millivolt():
    instants, values = settling(1.2e-9)
    at, level = dfe.settled_since(instants, values, 0.0, instants[-1])
    # 40 mV falls to 1 mV in 1.2 ns times ln 40
    assert at == pytest.approx(1e-9 + 1.2e-9 * np.log(40), abs=UI)
    assert level == pytest.approx(0.038, abs=1e-4)
    slower = dfe.settled_since(*settling(2.4e-9, stop=20e-9), 0.0, 20e-9)[0]
    assert slower == pytest.approx(1e-9 + 2.4e-9 * np.log(40), abs=UI)
    # a negative step settles from below the same way
    assert dfe.settled_since(instants, -values, 0.0, instants[-1])[0] == pytest.approx(at)


def test_a_late_excursion_moves_the_settling_past_it():
    instants, values = settling(1.2e-9)
    values[120] += 1.5e-3
    assert dfe.settled_since(instants, values, 0.0, instants[-1])[0] == pytest.approx(instants[121])


def test_settling_counts_only_from_its_start():
    instants, values = settling(1.2e-9)
    first = instants[instants >= 8e-9][0]
    assert dfe.settled_since(instants, values, 8e-9, instants[-1])[0] == pytest.approx(first)


def test_a_dac_still_moving_or_garbled_fails():
    instants, values = settling(3e-9, stop=6e-9)
    with pytest.raises(ValueError, match="still moving"):
        dfe.settled_since(instants, values, 0.0, instants[-1])
    with pytest.raises(ValueError, match="too few"):
        dfe.settled_since(instants, values, 5.5e-9, instants[-1])
    instants, values = settling(1.2e-9)
    values[10] = np.nan
    with pytest.raises(ValueError):
        dfe.settled_since(instants, values, 0.0, instants[-1])
    with pytest.raises(ValueError):
        dfe.settled_since(instants, values[:-1], 0.0, instants[-1])


def test_schedule_leaves_each_sign_its_settling_and_margin():
    phase = 0.57e-9
    first, change, wrong_first = dfe.schedule(phase, 8.1e-9, 7.6e-9)

    def instant(n):
        return dfe.DATA_START + phase + n * UI

    assert instant(first) >= 8.1e-9 + dfe.SETTLE_MARGIN > instant(first - 1)
    assert change - instant(first + dfe.PATTERN - 1) == pytest.approx(2.5 * UI)
    assert instant(wrong_first) >= change + 7.6e-9 + dfe.SETTLE_MARGIN > instant(wrong_first - 1)
    # each settling time moves only what follows it
    later = dfe.schedule(phase, 8.1e-9, 9.6e-9)
    assert later[:2] == (first, change) and later[2] == wrong_first + 32
    earlier = dfe.schedule(phase, 6.1e-9, 7.6e-9)
    assert earlier[0] == first - 32 and earlier[2] == wrong_first - 32


def test_rail_error_takes_the_worst_line_from_its_own_level():
    t = np.array([0.0, 10e-9])
    wave = {"v(vcc)": np.array([2.5, 2.5]), "v(b3h)": np.array([2.45, 2.45]),
            "v(calh)": np.array([0.02, 0.02])}
    assert dfe.rail_error(t, wave, [5e-9], {"b3h": 1, "calh": 0}) == pytest.approx(0.05)
    wave["v(calh)"] = np.array([0.07, 0.07])
    assert dfe.rail_error(t, wave, [5e-9], {"b3h": 1, "calh": 0}) == pytest.approx(0.07)
    # a line at the other rail is the whole supply away
    assert dfe.rail_error(t, wave, [5e-9], {"b3h": 0}) == pytest.approx(2.45)
    with pytest.raises(KeyError):
        dfe.rail_error(t, wave, [5e-9], {"h1c0h": 1})


def test_rail_levels_follow_the_codes():
    levels = dfe.rail_levels({"ctle": 8}, 11)
    assert levels["b3h"] == 1 and levels["b0h"] == 0
    assert levels["h1c0h"] == 1 and levels["h1c2h"] == 0 and levels["h1c2hb"] == 1
    assert levels["calh"] == 0 and levels["calhb"] == 1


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
