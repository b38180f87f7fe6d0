import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import bits as bitcheck
from model import bench, eye

UI = eye.UI
PEAK = 300e-12


def bumps(heights, width=12e-12, step=0.5e-12):
    t = np.arange(0, 2e-9, step)
    v = sum(h * np.exp(-0.5 * ((t - PEAK - k * UI) / width) ** 2) for k, h in heights.items())
    return eye.Pulse(0.0, step, v)


def phases():
    delays = [(k - 15) * 2.0e-12 for k in range(16)] + [k * 2.0e-12 for k in range(16)]
    return sorted((delay, k >= 16, k % 16) for k, delay in enumerate(delays))


@pytest.mark.parametrize("left, right", [(3, 5), (5, 3)])
def test_horizontal_codes_counts_the_clean_run(left, right):
    order = phases()
    centre = int(np.argmin([abs(delay) for delay, _, _ in order]))
    rates = np.full(len(order), 0.5)
    rates[centre - left:centre + right + 1] = 1e-6
    assert bench.horizontal_codes(rates, order) == left + right


def test_horizontal_codes_of_a_closed_centre_is_zero():
    order = phases()
    rates = np.full(len(order), 1e-6)
    rates[int(np.argmin([abs(delay) for delay, _, _ in order]))] = 0.1
    assert bench.horizontal_codes(rates, order) == 0


def test_statistical_height_after_h1():
    plant = SimpleNamespace(pulses=[bumps({0: 60e-3, 1: 20e-3, -1: 5e-3, 2: -3e-3})],
                            dfe_time=lambda ctle: PEAK)
    # 2 (main - |pre| - |h2| - |h1 - level|)
    assert bench.statistical_height(plant, 0, 16e-3) == pytest.approx(2 * (60 - 5 - 3 - 4) * 1e-3, abs=1e-6)
    assert bench.statistical_height(plant, 0, -16e-3) == pytest.approx(2 * (60 - 5 - 3 - 36) * 1e-3,
                                                                      abs=1e-6)


def lane_run(pulse, scale, bits=160, start=1e-9):
    """A synthetic lane run whose DFE input is the model waveform times scale."""
    sent = bitcheck.prbs7(bits)
    t = np.arange(start - 0.5e-9, start + (bits + 1) * UI, 0.5e-12)
    v = scale * eye.prbs_waveform(pulse, sent, t - start)
    instants = start + PEAK + np.arange(40, bits - 4) * UI
    figures = {"h1_mv": 10.0, "sample_phase_ps": PEAK * 1e12}
    return SimpleNamespace(figures=figures, t=t, v=v, instants=instants, sent=sent, first_bit_s=start)


def test_agreement_of_identical_waveforms_is_exact():
    pulse = bumps({0: 60e-3, 1: 10e-3, -1: 8e-3})
    result = bench.agreement(lane_run(pulse, 1.0), pulse, 1e-9)
    assert result["eye_height_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["eye_width_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["model_eye_height_mv"] == pytest.approx(2 * (60 - 8), abs=0.1)


def test_agreement_sees_a_smaller_transistor_eye():
    pulse = bumps({0: 60e-3, 1: 10e-3, -1: 8e-3})
    result = bench.agreement(lane_run(pulse, 0.8), pulse, 1e-9)
    # h1 is subtracted at its own value, so the scaled eye is 2 (0.8 (60 - 8) - 0.2 10) mV
    lane = 2 * (0.8 * 52 - 2.0)
    assert result["eye_height_error_pct"] == pytest.approx(100 * (104 - lane) / lane, rel=1e-3)
    assert result["eye_width_error_pct"] > 1


def test_agreement_fails_on_a_closed_eye():
    pulse = bumps({0: 10e-3, -1: 8e-3, 2: 8e-3})
    with pytest.raises(ValueError):
        bench.agreement(lane_run(pulse, 1.0), pulse, 1e-9)


def test_lane_codes_keep_trims_and_late_code():
    codes = bench.lane_codes({"ctle": 9, "h1": 10, "vh": 13, "vl": 2, "pi_early": 4, "pi_late": 11})
    assert codes["ctle"] == 9 and codes["h1"] == 10 and codes["pi_early"] == 4
    assert codes["pi_late"] == 0
    assert set(codes["trim"].values()) == {16}


def test_a_mask_must_lie_between_the_rails():
    plant = SimpleNamespace(pulses=[bumps({0: 60e-3, 1: 20e-3})], dfe_time=lambda ctle: PEAK, share=0.0)
    # after a 1 the rails sit at 80 and -40 mV, after a 0 at 40 and -80 mV
    assert bench.inside_rails(plant, 0, 30e-3, 10e-3, 1)
    assert bench.inside_rails(plant, 0, 30e-3, 10e-3, 0)
    assert not bench.inside_rails(plant, 0, 60e-3, 45e-3, 0)
    assert bench.inside_rails(plant, 0, 60e-3, 45e-3, 1)
    assert not bench.inside_rails(plant, 0, 90e-3, 85e-3, 1)
    assert not bench.inside_rails(plant, 0, -50e-3, -60e-3, 1)


def test_the_rails_are_those_that_the_comparators_decide():
    # a quarter of the bit before decides main as 60 / 1.25 = 48 mV and h1 as (20 + 15) / 1.25
    # = 28 mV: rails at 76 and -20 mV after a 1, at 20 and -76 mV after a 0
    plant = SimpleNamespace(pulses=[bumps({0: 60e-3, 1: 20e-3})], dfe_time=lambda ctle: PEAK, share=0.25)
    assert bench.inside_rails(plant, 0, -10e-3, -18e-3, 1)
    assert not bench.inside_rails(plant, 0, -10e-3, -22e-3, 1)
    assert bench.inside_rails(plant, 0, 18e-3, -70e-3, 0)
    assert not bench.inside_rails(plant, 0, 22e-3, 10e-3, 0)


def test_statistical_height_as_decided():
    plant = SimpleNamespace(pulses=[bumps({0: 60e-3, 1: 20e-3, -1: 5e-3})], dfe_time=lambda ctle: PEAK)
    # cursors (5, 60, 20, 0) mV become (5, 61, 32, 4) / 1.2 with a fifth of the bit before
    level = 32e-3 / 1.2
    height = 2 * (61 - 5 - 4) / 1.2 * 1e-3
    assert bench.statistical_height(plant, 0, level, 0.2) == pytest.approx(height, abs=1e-6)
    assert bench.statistical_height(plant, 0, 20e-3, 0.0) == bench.statistical_height(plant, 0, 20e-3)


# comparator memory table

TABLE = Path(__file__).resolve().parent / "cases" / "comp_memory_two_corners.toml"


def test_share_is_read_for_its_own_corner(tmp_path):
    assert bench.comp_share("typical", TABLE) == 0.0312
    assert bench.comp_share("slow", TABLE) == 0.0471
    # a decision may lean away from the bit before
    table = tmp_path / "comp_memory.toml"
    table.write_text(TABLE.read_text().replace("share = 0.0471", "share = -0.055"))
    assert bench.comp_share("slow", table) == -0.055


@pytest.mark.parametrize("change", [
    lambda text: text.replace("[slow]", "[cold]"),
    lambda text: text.replace("share = 0.0471", "shares = 0.0471"),
    lambda text: text.replace("share = 0.0471", 'share = "0.0471"'),
    lambda text: text.replace("share = 0.0471", "share = true"),
    lambda text: text.replace("share = 0.0471", "share = -1.5"),
    lambda text: text.replace("share = 0.0471", "share = nan"),
    lambda text: text.replace("[slow]", "[slow"),
])
def test_a_table_without_a_share_for_the_corner_fails(tmp_path, change):
    table = tmp_path / "comp_memory.toml"
    table.write_text(change(TABLE.read_text()))
    with pytest.raises((RuntimeError, ValueError)):
        bench.comp_share("slow", table)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.comp_share("typical", tmp_path / "comp_memory.toml")


class LaneStub:
    """Stands in for benches.lane: records the codes it was given, or fails."""

    def __init__(self, failure=None):
        self.calls = []
        self.failure = failure

    def run(self, header, cells, folder, codes, phase, insertion_s, bits):
        self.calls.append(codes)
        self.bits = bits
        if self.failure:
            raise self.failure
        pulse = bumps({0: 60e-3, 1: 10e-3, -1: 8e-3})
        result = lane_run(pulse, 1.0)
        result.figures.update({"errors": 0, "bits": 120, "cpu_s": 321.0, "power_mw": 300.0})
        return result


def lane_inputs(tmp_path, trained):
    figures = {"ctle": 0, "h1": 9, "vh": 11, "vl": 7, "pi_early": 7, "pi_late": 6, "trained": trained}
    pulse = bumps({0: 60e-3, 1: 10e-3, -1: 8e-3})
    plant = SimpleNamespace(pulses=[pulse], dfe_time=lambda ctle: PEAK)
    run = {"clocks": [{"insertion": 40e-12}, {"insertion": 44e-12}]}
    return tmp_path, figures, plant, run


@pytest.fixture
def lane_stub(monkeypatch):
    from benches import lane
    stub = LaneStub()
    monkeypatch.setattr(lane, "run", stub.run)
    return stub


def test_lane_runs_the_trained_codes(tmp_path, lane_stub):
    folder, figures, plant, run = lane_inputs(tmp_path, 1)
    found = bench.lane_figures("header", "cells", folder, figures, plant, run)
    assert lane_stub.calls[0]["h1"] == 9 and lane_stub.calls[0]["vh"] == 11
    assert lane_stub.bits == bench.LANE_BITS
    # the lane's own CPU time is kept apart from the whole bench's
    assert found["lane_cpu_s"] == 321.0 and "cpu_s" not in found
    assert found["eye_height_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_lane_refuses_codes_that_were_not_trained(tmp_path, lane_stub):
    folder, figures, plant, run = lane_inputs(tmp_path, 0)
    with pytest.raises(RuntimeError, match="training"):
        bench.lane_figures("header", "cells", folder, figures, plant, run)
    assert lane_stub.calls == []


def test_a_failed_lane_run_fails_the_lane_figures(tmp_path, monkeypatch):
    from benches import lane
    monkeypatch.setattr(lane, "run", LaneStub(RuntimeError("ngspice failed")).run)
    folder, figures, plant, run = lane_inputs(tmp_path, 1)
    with pytest.raises(RuntimeError, match="ngspice"):
        bench.lane_figures("header", "cells", folder, figures, plant, run)


def test_the_lane_mode_exits_non_zero_without_its_environment(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    script = Path(bench.__file__)
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(script), "lane"], capture_output=True, text=True,
                            env=env, cwd=tmp_path)
    assert result.returncode == 1
    assert "model bench failed" in result.stderr


def test_lane_bits_cover_a_prbs7_period_after_the_pipeline():
    from benches import lane
    compared = bench.LANE_BITS - lane.LATENCY_BITS
    assert compared >= 127 and compared % 8 == 0
    # DFE instants run from EYE_AFTER_BITS to 4 UI before the end
    assert bench.LANE_BITS - 4 - lane.EYE_AFTER_BITS >= 127


def plant_folder(tmp_path, monkeypatch, corner="typical", losses=("15db", "22db")):
    """Source plant files in a run folder, and committed reduced copies of those named."""
    from test_reduce_plant import fields
    from model import reduce_plant
    run, cases = tmp_path / "run", tmp_path / "cases"
    run.mkdir()
    cases.mkdir()
    for loss in ("15db", "22db"):
        (run / f"plant_{loss}.json").write_text(json.dumps(fields(name=f"{corner} {loss}")))
        if loss in losses:
            reduce_plant.reduce(run / f"plant_{loss}.json", cases / f"model_plant_{corner}_{loss}.json")
    monkeypatch.setattr(bench, "CASES", cases)
    return run, cases


def test_plants_agree_with_their_committed_copies(tmp_path, monkeypatch, capsys):
    run, _ = plant_folder(tmp_path, monkeypatch)
    assert bench.plants_agree(run, "typical") == 1
    assert capsys.readouterr().err == ""


def test_a_missing_committed_plant_fails(tmp_path, monkeypatch, capsys):
    run, _ = plant_folder(tmp_path, monkeypatch, losses=("15db",))
    assert bench.plants_agree(run, "typical") == 0
    assert "model_plant_typical_22db.json: no committed file" in capsys.readouterr().err
    # a corner with no committed plants at all
    assert bench.plants_agree(run, "bench") == 0


def test_a_changed_committed_plant_fails(tmp_path, monkeypatch, capsys):
    run, cases = plant_folder(tmp_path, monkeypatch)
    path = cases / "model_plant_typical_22db.json"
    record = json.loads(path.read_text())
    record["dac_levels"][3] += 1e-6
    path.write_text(json.dumps(record))
    assert bench.plants_agree(run, "typical") == 0
    assert "model_plant_typical_22db.json: dac_levels" in capsys.readouterr().err


def test_a_missing_source_plant_fails(tmp_path, monkeypatch):
    run, _ = plant_folder(tmp_path, monkeypatch)
    (run / "plant_15db.json").unlink()
    assert bench.plants_agree(run, "typical") == 0


@pytest.mark.parametrize("result, flagged", [
    ({"state": "timeout", "timeout": 1, "timeout_state": "search"}, 1),
    ({"state": "timeout", "timeout": 1, "timeout_state": "scan"}, 0),
    ({"state": "mission", "timeout": 0, "timeout_state": None}, 0),
    ({"state": "cal_fail", "timeout": 0, "timeout_state": None}, 0),
])
def test_the_22db_time_out_counts_only_in_the_search(tmp_path, monkeypatch, result, flagged):
    from benches import train
    result = dict(result, cycles=1_264_135, plant="typical 22 dB")

    def fake(path, folder, seed):
        if result["state"] != "mission":
            raise train.TrainingFailed(result)
        return result

    monkeypatch.setattr(train, "train", fake)
    figures = bench.long_training(tmp_path / "plant_22db.json", tmp_path)
    assert figures["timeout_22db"] == flagged
    assert figures["train_22db_cycles"] == 1_264_135
    assert figures["train_22db_state"] == {"timeout": 7, "mission": 4, "cal_fail": 6}[result["state"]]


def test_a_training_result_without_the_flags_gives_no_time_out_figure(tmp_path, monkeypatch, capsys):
    from benches import train

    def fake(path, folder, seed):
        raise train.TrainingFailed({"state": "timeout", "cycles": 1_264_135, "plant": "typical 22 dB"})

    monkeypatch.setattr(train, "train", fake)
    figures = bench.long_training(tmp_path / "plant_22db.json", tmp_path)
    assert "timeout_22db" not in figures
    assert "no timeout, timeout_state" in capsys.readouterr().err


def test_every_pulse_takes_the_slow_tail_at_its_own_level():
    pulse = bumps({0: 60e-3, 1: 10e-3})
    record = {"start": pulse.start, "step": pulse.step, "values": pulse.values, "level": 0.05}
    half = dict(record, level=0.025)
    run = {"pulses": {0.06: {code: (record if code % 2 else half) for code in range(16)}},
           "tail": {"ratio": 0.13, "tau": 12e-9}, "sigma": np.full(16, 1.5e-3),
           "comparator": {"bandwidth": 25e9, "trim_shift": np.linspace(-64e-3, 60e-3, 32)},
           "levels": np.linspace(-84e-3, 84e-3, 16),
           "clocks": [{"early": -1e-12 * k, "late": 1e-12 * k} for k in range(16)], "share": 0.09}
    plant = bench.build_plant(run, 0.06, "test")
    assert plant.share == 0.09
    added = [plant.pulses[code].values - pulse.values for code in (1, 2)]
    assert added[0].max() == pytest.approx(0.13 * 0.05 * (1 - np.exp(-UI / 12e-9)), rel=1e-3)
    assert np.allclose(added[1], added[0] / 2)
    # nothing ahead of the bit's rising edge, half a UI before the peak
    early = plant.pulses[1].times < PEAK - UI / 2
    assert np.all(added[0][early] == 0)


def test_counts_print_whole_and_measures_to_six_digits():
    assert bench.figure_line("train_22db_cycles", 1_264_135) == "train_22db_cycles = 1264135"
    assert bench.figure_line("margin_ui", 0.5376064) == "margin_ui = 0.537606"
    assert bench.figure_line("cpu_s", 149.675) == "cpu_s = 149.675"
