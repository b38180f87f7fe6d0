import os

# one BLAS thread for the fit, as in channel/build.py
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

from channel import build, model

ROOT = Path(__file__).resolve().parents[1]
UI = model.UI
AMPLITUDE = model.SWING / 2
LAUNCH = 20e-12
STOP = 1.2e-9


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    macromodel, long_model = build.main(folder)
    return folder, macromodel, long_model


def run_ngspice(folder, netlist, rise, name="channel", stop=STOP):
    """Pulse at the pad from the subcircuit, with the far end's 50 ohm source and an ideal pad load."""
    folder.mkdir(exist_ok=True)
    (folder / "pulse.sp").write_text(f"""channel pulse check
.include {netlist}
V1 src 0 PULSE(0 {2 * AMPLITUDE} {LAUNCH - rise / 2} {rise} {rise} {UI - rise} 10n)
R1 src in 50
X1 in pad {name}
R2 pad 0 50
C2 pad 0 {model.PAD_CAP}
.control
set num_threads=1
tran 0.1p {stop} 0 0.25p
wrdata pulse.txt v(pad)
rusage time
.endc
.end
""")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed:\n{log}")
    data = np.loadtxt(folder / "pulse.txt", ndmin=2)
    if data.shape[1] != 2 or data[-1, 0] < 0.999 * stop or not np.all(np.isfinite(data)):
        raise RuntimeError("ngspice gave a short or garbled waveform")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return data[:, 0] - LAUNCH, data[:, 1], cpu


def bumps(heights, centre, width=4e-12, step=0.25e-12):
    t = np.arange(0, 1e-9, step)
    v = sum(h * np.exp(-0.5 * ((t - centre - k * UI) / width) ** 2) for k, h in heights.items())
    return t, v


# pulse and cursor measurement

def test_pulse_of_delayed_pole():
    delay, tau, rise = 200e-12, 20e-12, 10e-12
    t, v = model.pulse_from_transfer(lambda f: np.exp(-2j * np.pi * f * delay) / (1 + 2j * np.pi * f * tau),
                                     rise=rise, amplitude=AMPLITUDE)

    # trapezoid as four ramps, each through the pole
    def ramp(time):
        return np.where(time > 0, time - tau * (1 - np.exp(-np.maximum(time, 0) / tau)), 0)

    shifted = t - delay
    expected = AMPLITUDE / rise * (ramp(shifted + rise / 2) - ramp(shifted - rise / 2)
                                   - ramp(shifted - UI + rise / 2) + ramp(shifted - UI - rise / 2))
    assert np.max(np.abs(v - expected)) < 0.005 * AMPLITUDE
    time, value = model.peak(t, v)
    assert time == pytest.approx(t[np.argmax(expected)], abs=0.5e-12)
    assert value == pytest.approx(np.max(expected), rel=0.005)
    taps = model.cursors(t, v, pre=1, post=1)
    assert taps[-1] == pytest.approx(0, abs=0.005 * AMPLITUDE)
    assert taps[1] == pytest.approx(np.interp(time + UI, t, expected), abs=0.005 * AMPLITUDE)


def test_pulse_edges_sit_at_launch_and_one_ui():
    delay, rise = 100e-12, 25e-12
    t, v = model.pulse_from_transfer(lambda f: np.exp(-2j * np.pi * f * delay), rise=rise, amplitude=AMPLITUDE)
    at = lambda time: np.interp(time, t, v)
    assert at(delay) == pytest.approx(AMPLITUDE / 2, abs=0.01 * AMPLITUDE)
    assert at(delay + UI) == pytest.approx(AMPLITUDE / 2, abs=0.01 * AMPLITUDE)
    assert at(delay + UI / 2) == pytest.approx(AMPLITUDE, abs=0.01 * AMPLITUDE)
    assert at(delay - rise) == pytest.approx(0, abs=0.01 * AMPLITUDE)
    assert at(delay + 0.25 * rise) == pytest.approx(0.75 * AMPLITUDE, abs=0.01 * AMPLITUDE)


def test_cursors_of_known_taps():
    heights = {-1: 0.3, 0: 1.0, 1: 0.5, 2: -0.2}
    t, v = bumps(heights, centre=300.1e-12)
    time, value = model.peak(t, v)
    assert time == pytest.approx(300.1e-12, abs=0.02e-12)
    assert value == pytest.approx(1.0, abs=1e-3)
    taps = model.cursors(t, v, pre=1, post=2)
    assert list(taps) == [-1, 0, 1, 2]
    for k, h in heights.items():
        assert taps[k] == pytest.approx(h, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.0, 0.8), (0.8, 1.0)])
def test_peak_takes_the_larger_hump(first, second):
    t, v = bumps({0: first, 4: second}, centre=200e-12)
    time, value = model.peak(t, v)
    larger = 200e-12 if first > second else 200e-12 + 4 * UI
    assert time == pytest.approx(larger, abs=0.05e-12)
    assert value == pytest.approx(max(first, second), abs=1e-3)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_peak_rejects_garbage(t, v):
    with pytest.raises(ValueError):
        model.peak(t, v)


def test_cursors_outside_waveform_raise():
    t, v = bumps({0: 1.0}, centre=30e-12)
    with pytest.raises(ValueError):
        model.cursors(t, v, pre=1, post=2)


@pytest.mark.parametrize("transfer", [
    lambda f: np.zeros(0),
    lambda f: np.full(len(f), np.nan),
])
def test_pulse_rejects_garbled_transfer(transfer):
    with pytest.raises(ValueError):
        model.pulse_from_transfer(transfer)


def test_empty_sparameters_raise():
    with pytest.raises(ValueError):
        model.channel_network([])
    with pytest.raises(ValueError):
        build.fit([])


# channel

def test_loss_at_8ghz():
    f = [0.0, model.LOSS_FREQUENCY]
    assert model.loss_db(model.fibre(f))[1] == pytest.approx(9.9, abs=0.2)
    assert model.loss_db(model.trace_network(f).s[:, 1, 0])[1] == pytest.approx(2.5, abs=0.2)
    assert 14.5 <= model.loss_db(model.s21_with_pads(f))[1] <= 15.5


def test_fit_is_stable_and_close(built):
    _, macromodel, _ = built
    assert np.all(macromodel.poles.real < 0)
    f = np.linspace(0, 20e9, 401)
    raw = model.s21_with_pads(f)
    fitted = model.with_pads(macromodel.network(f)).s[:, 1, 0]
    assert np.max(np.abs(fitted - raw)) < 0.005


def test_fitted_pulse_matches_fft_of_s21(built):
    _, macromodel, _ = built
    t, raw = model.pulse_response()
    _, fitted = model.pulse_from_transfer(lambda f: model.with_pads(macromodel.network(f)).s[:, 1, 0],
                                          amplitude=AMPLITUDE)
    time, height = model.peak(t, raw)
    cursors = (t >= time - 2 * UI) & (t <= time + 8 * UI)
    error = np.max(np.abs(fitted - raw)[cursors]) / height
    print(f"fitted pulse error {100 * error:.3f}% of the {1e3 * height:.2f} mV peak")
    assert error < 0.01


@pytest.mark.parametrize("rise", [1e-12, model.EDGE])
def test_netlist_pulse_in_ngspice(rise, tmp_path):
    t, v, cpu = run_ngspice(tmp_path, ROOT / "channel" / "channel.sp", rise)
    expected_t, expected = model.pulse_response(rise=rise)
    time, height = model.peak(t, v)
    expected_time, expected_height = model.peak(expected_t, expected)
    print(f"edges {1e12 * rise:.0f} ps: ngspice {1e3 * height:.2f} mV at {1e12 * time:.2f} ps, "
          f"python {1e3 * expected_height:.2f} mV at {1e12 * expected_time:.2f} ps, cpu {cpu:.2f} s")
    assert height == pytest.approx(expected_height, rel=0.01)
    assert time == pytest.approx(expected_time, abs=1e-12)
    taps = model.cursors(t, v, pre=1, post=2)
    for k, value in model.cursors(expected_t, expected, pre=1, post=2).items():
        assert taps[k] == pytest.approx(value, abs=0.01 * expected_height)


def test_truncated_netlist_fails(tmp_path):
    lines = (ROOT / "channel" / "channel.sp").read_text().splitlines(keepends=True)
    truncated = tmp_path / "channel.sp"
    truncated.write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path / "run", truncated, 1e-12)


def test_committed_files_are_current(built):
    folder = built[0]
    for name in ("channel.sp", "channel_22db.sp"):
        assert (folder / name).read_bytes() == (ROOT / "channel" / name).read_bytes()
    for name in ("loss.png", "loss_22db.png"):
        figure = (ROOT / "channel" / name).read_bytes()
        assert figure.startswith(b"\x89PNG") and len(figure) < 60_000


# 22 dB channel

def test_long_channel_loss_at_8ghz():
    f = [0.0, model.LOSS_FREQUENCY]
    length = model.long_trace_length()
    assert model.loss_db(model.s21_with_pads(f, length))[1] == pytest.approx(22.0, abs=0.05)
    # the added loss is the trace's own, skin and dielectric, at the same loss per metre
    trace = model.loss_db(model.trace_network(f, length).s[:, 1, 0])[1]
    assert trace == pytest.approx(model.TRACE_LOSS_DB * length / model.TRACE_LENGTH, rel=0.05)
    assert length > 3 * model.TRACE_LENGTH


def test_long_fitted_pulse_matches_fft_of_s21(built):
    _, _, long_model = built
    length = model.long_trace_length()
    t, raw = model.pulse_response(length=length)
    _, fitted = model.pulse_from_transfer(lambda f: model.with_pads(long_model.network(f)).s[:, 1, 0],
                                          amplitude=AMPLITUDE)
    time, height = model.peak(t, raw)
    cursors = (t >= time - 2 * UI) & (t <= time + 8 * UI)
    error = np.max(np.abs(fitted - raw)[cursors]) / height
    print(f"22 dB fitted pulse error {100 * error:.3f}% of the {1e3 * height:.2f} mV peak")
    assert error < 0.01
    # the longer trace lowers the main cursor and keeps more post-cursor ISI
    short = model.cursors(*model.pulse_response(), pre=1, post=2)
    long = model.cursors(t, raw, pre=1, post=2)
    assert long[0] < 0.75 * short[0]
    assert long[2] > 2 * short[2]


def test_long_netlist_pulse_in_ngspice(tmp_path):
    length = model.long_trace_length()
    t, v, _ = run_ngspice(tmp_path, ROOT / "channel" / "channel_22db.sp", model.EDGE, "channel_22db", 2.4e-9)
    expected_t, expected = model.pulse_response(rise=model.EDGE, length=length)
    time, height = model.peak(t, v)
    expected_time, expected_height = model.peak(expected_t, expected)
    assert height == pytest.approx(expected_height, rel=0.01)
    assert time == pytest.approx(expected_time, abs=1e-12)
