import numpy as np
import pytest

from benches import dac


def synthetic(levels, gain=0.9, step_ns=0.1):
    """Sweep file columns (time, dp, dn, prep, pren) with known trip points per slot."""
    rows = []
    for slot, (name, _, _) in enumerate(dac.SETTINGS):
        start = slot * dac.SLOT_NS
        times = np.arange(start, start + dac.SLOT_NS, step_ns)
        ramp = np.clip((times - start - dac.SETTLE_NS) / (dac.SLOT_NS - dac.SETTLE_NS), 0, 1)
        diff = (2 * ramp - 1) * dac.SWING_V
        out = gain * (diff - levels[name])
        rows.append(np.column_stack([times * 1e-9, diff / 2, -diff / 2, out / 2, -out / 2]))
    return np.vstack(rows)


def test_thresholds_recovers_each_setting():
    levels = {name: 1e-3 * (2 * code - 15) * 5.6 for name, code, _ in dac.SETTINGS}
    levels["cal"] = 0.7e-3
    found = dac.thresholds(synthetic(levels))
    for name, value in levels.items():
        assert found[name] == pytest.approx(value, abs=0.05e-3)


def test_thresholds_inverted_preamp_gives_the_same_trip():
    levels = {name: 1e-3 * (code - 7) for name, code, _ in dac.SETTINGS}
    found = dac.thresholds(synthetic(levels, gain=-0.9))
    assert found["code3"] == pytest.approx(-4e-3, abs=0.05e-3)


def test_thresholds_rejects_short_or_garbled_sweeps():
    levels = {name: 0.0 for name, _, _ in dac.SETTINGS}
    data = synthetic(levels)
    with pytest.raises(ValueError):
        dac.thresholds(data[: len(data) // 2])
    with pytest.raises(ValueError):
        dac.thresholds(data[:, :4])
    flat = data.copy()
    flat[:, 3:] = 0.01
    with pytest.raises(ValueError):
        dac.thresholds(flat)


def step_record(tau=2e-9, start=-0.07, end=0.07, step_at=20e-9, stop=40e-9, dt=10e-12):
    time = np.arange(0, stop, dt)
    value = np.where(time < step_at, start, end - (end - start) * np.exp(-(time - step_at) / tau))
    return time, value


def test_settling_of_an_exponential_step():
    # 140 mV into 1 mV takes tau * ln(140)
    time, value = step_record()
    found = dac.settling(time, value, 20e-9, 1e-3, 0.07)
    assert found == pytest.approx(2e-9 * np.log(140), rel=0.01)


def test_settling_is_the_same_for_a_falling_step():
    time, value = step_record(start=0.07, end=-0.07)
    found = dac.settling(time, value, 20e-9, 1e-3, 0.07)
    assert found == pytest.approx(2e-9 * np.log(140), rel=0.01)


def test_settling_tracks_the_time_constant():
    slow = dac.settling(*step_record(tau=3e-9), 20e-9, 1e-3, 0.07)
    fast = dac.settling(*step_record(tau=0.75e-9), 20e-9, 1e-3, 0.07)
    assert slow == pytest.approx(4 * fast, rel=0.05)


def test_settling_counts_a_late_excursion():
    time, value = step_record(tau=0.5e-9)
    value = value + np.where((time > 30e-9) & (time < 30.5e-9), 3e-3, 0.0)
    found = dac.settling(time, value, 20e-9, 1e-3, 0.07)
    assert found == pytest.approx(10.5e-9, abs=0.05e-9)


def test_settling_rejects_records_that_cannot_give_a_time():
    time, value = step_record(tau=8e-9)
    with pytest.raises(ValueError, match="not settled at the end"):
        dac.settling(time, value, 20e-9, 1e-3, 0.07)
    time, value = step_record(end=-0.0695)
    with pytest.raises(ValueError, match="too little"):
        dac.settling(time, value, 20e-9, 1e-3, 0.07)
    time, value = step_record()
    with pytest.raises(ValueError, match="span"):
        dac.settling(time[time > 21e-9], value[time > 21e-9], 20e-9, 1e-3, 0.07)
    with pytest.raises(ValueError):
        dac.settling(time, value[:-1], 20e-9, 1e-3, 0.07)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        dac.settling(time, garbled, 20e-9, 1e-3, 0.07)
    moving = np.where(time < 20e-9, -0.07 + 1e-3 * np.sin(time * 1e10), value)
    with pytest.raises(ValueError, match="before the step"):
        dac.settling(time, moving, 20e-9, 1e-3, 0.07)


def test_step_deck_switches_every_changed_bit_once():
    text = dac.step_deck("header.spice", "cells.spice")
    assert "ref_dac" in text and "tran" in text
    for bit in range(4):
        line = next(row for row in text.splitlines() if row.startswith(f"V{bit} "))
        before, after = dac.STEP_FROM >> bit & 1, dac.STEP_TO >> bit & 1
        assert line.count("{vdd}") == before * 2 + after
