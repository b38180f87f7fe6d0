import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "pi_sweep.py"
spec = importlib.util.spec_from_file_location("pi_sweep", BENCH)
pi_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pi_sweep)

PERIOD = 125e-12
T = np.arange(0.0, 1e-9, 0.5e-12)


def clock(shift):
    return np.sin(2 * np.pi * (T - shift) / PERIOD)


@pytest.mark.parametrize("shift", [-31.25e-12, -1e-12, 0.0, 0.3e-12, 31.25e-12])
def test_delay_near_zero_does_not_wrap(shift):
    measured = pi_sweep.code_delay(T, clock(20e-12), clock(20e-12 + shift), expected=0.0, after=0.2e-9)
    assert measured == pytest.approx(shift, abs=0.02e-12)


def test_delay_follows_the_expected_window():
    shift = -30e-12
    measured = pi_sweep.code_delay(T, clock(0.0), clock(shift), expected=-31.25e-12)
    assert measured == pytest.approx(shift, abs=0.02e-12)


def test_delay_needs_edges():
    flat = np.zeros_like(T)
    with pytest.raises(ValueError):
        pi_sweep.code_delay(T, clock(0.0), flat, expected=0.0)


def test_expected_delays_span_half_a_ui():
    early = [pi_sweep.expected_delay("early", code) for code in range(16)]
    late = [pi_sweep.expected_delay("late", code) for code in range(16)]
    assert early[0] == pytest.approx(-31.25e-12) and early[-1] == 0.0
    assert late[0] == 0.0 and late[-1] == pytest.approx(31.25e-12)
    assert np.all(np.diff(early) > 0) and np.all(np.diff(late) > 0)


def test_every_clock_carries_the_dfe_load():
    def total(which):
        lines = pi_sweep.load_lines(which, which)
        return sum(float(line.split()[-1].rstrip("f")) for line in lines if line.split()[1] == f"{which}p")

    assert total("early") == total("late") == total("dfe") == pi_sweep.load_ff("dfe")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pi_sweep.main(["pi_sweep.py", "early"]) != 0


def test_unknown_interpolator_fails():
    assert pi_sweep.main(["pi_sweep.py", "dfe"]) != 0
