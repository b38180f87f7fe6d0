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
