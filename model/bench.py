#!/usr/bin/env python3
"""Model bench: block runs at the corner, the statistical eye, and the logic trained on it."""

import os
import sys
import time
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import dac as dac_bench  # noqa: E402
from benches import spice  # noqa: E402
from channel import model as channel  # noqa: E402
from model import blocks, eye, plant as plant_model, reduce_plant  # noqa: E402

CODES = range(16)
TARGET_BER = 1e-12
TARGET_MER = 1e-3
RJ_RMS = 1e-12
SJ_MARGIN = 10e-12
SJ_STEPS = (0.0, 10e-12, 20e-12)
LONGEST_DWELL_LOG2 = 30
TRAIN_SEED = 1
OFFSET_SEED = 1

CASES = ROOT / "tests" / "cases"
LOSSES = ("15db", "22db")
MEMORY_TABLE = ROOT / "benches" / "comp_memory.toml"

# Untrimmed offsets are a fixed-seed draw: two CTLE pairs give 3.9 mV rms at the CTLE output and a
# comparator pair 3.7 mV (npn13G2 mismatch at 27 C), so 5.4 mV rms referred to the comparator input.
OFFSET_SIGMA = 5.4e-3


def cpu_seconds():
    own = time.process_time()
    children = os.times()
    return own + children.children_user + children.children_system


def comp_share(corner, table=MEMORY_TABLE):
    """Share of the bit before in every decision at the corner, from the comparator's memory table."""
    path = Path(table)
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise RuntimeError(f"no readable memory table {path}: {failure}") from failure
    if corner not in record:
        raise RuntimeError(f"memory table {path.name} has no corner {corner}")
    share = record[corner].get("share") if isinstance(record[corner], dict) else None
    if isinstance(share, bool) or not isinstance(share, (int, float)):
        raise RuntimeError(f"memory table {path.name} gives no number for share at {corner}: {share!r}")
    return eye.check_share(share)


def dac_levels(header, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    spice.run(dac_bench.deck(header, cells), folder, "dac")
    levels = dac_bench.thresholds(np.loadtxt(folder / "sweep.txt", skiprows=1))
    return np.array([levels[f"code{k}"] for k in CODES])


def measure(header, cells, folder):
    """Every block run the model takes, at the corner of the header, and the comparator's share."""
    share = comp_share(corner())
    lengths = (channel.TRACE_LENGTH, channel.long_trace_length())
    pulses, noise, tail = blocks.ctle_responses(header, cells, folder / "ctle", CODES, lengths,
                                                blocks.TAIL_CODE)
    comparator = blocks.comparator(header, cells, folder / "comparator")
    levels = dac_levels(header, cells, folder / "dac")
    clocks = [blocks.clock_run(header, cells, folder / "clock", code) for code in CODES]

    # CTLE noise behind the comparator's bandwidth, then the comparator's own
    ctle_noise = {code: blocks.filtered_rms(*noise[code], comparator["bandwidth"]) for code in noise}
    known = sorted(ctle_noise)
    ctle_rms = np.interp(list(CODES), known, [ctle_noise[code] for code in known])
    sigma = np.hypot(ctle_rms, comparator["noise"])

    return {"pulses": pulses, "lengths": lengths, "comparator": comparator, "levels": levels,
            "clocks": clocks, "sigma": sigma, "ctle_noise": ctle_rms, "tail": tail, "share": share}


def build_plant(blocks_run, length, name, seed=OFFSET_SEED):
    rng = np.random.default_rng(seed)
    offsets = {name: float(value) for name, value in
               zip(plant_model.COMPARATORS, rng.normal(0.0, OFFSET_SIGMA, len(plant_model.COMPARATORS)))}
    # The AC run gets the npn13G2 self-heating wrong below about 100 MHz, so every pulse takes
    # the slow tail of the step run, scaled by its own level and timed from its rising edge.
    tail = blocks_run["tail"]
    records = []
    for code in CODES:
        record = blocks_run["pulses"][length][code]
        pulse = eye.Pulse(record["start"], record["step"], record["values"])
        slow = blocks.tail_values(pulse.times, pulse.peak_time() - eye.UI / 2, tail["ratio"], tail["tau"],
                                  record["level"])
        records.append({"start": record["start"], "step": record["step"],
                        "values": [float(v) for v in pulse.values + slow]})
    return plant_model.Plant(
        name=name, pulses=records, sigma=blocks_run["sigma"].tolist(),
        bandwidth=blocks_run["comparator"]["bandwidth"], dac_levels=blocks_run["levels"].tolist(),
        early_delays=[clock["early"] for clock in blocks_run["clocks"]],
        late_delays=[clock["late"] for clock in blocks_run["clocks"]],
        offsets=offsets, trim_shift=blocks_run["comparator"]["trim_shift"].tolist(),
        rj_rms=RJ_RMS, sj_pp=0.0, share=blocks_run["share"])


def monitor_phases(plant):
    """Interpolator phases from the DFE clock, early codes then late codes, in time order."""
    phases = [(delay, False, code) for code, delay in enumerate(plant.early_delays)]
    phases += [(delay, True, code) for code, delay in enumerate(plant.late_delays)]
    return sorted(phases)


def mask_errors(plant, ctle, high, low, previous, sj_pp):
    """MER of one conditioned eye at every interpolator phase, under the given jitter."""
    the_eye = plant.eye(ctle)
    jitter = eye.jitter_distribution(RJ_RMS, sj_pp, step=plant_model.PLANT_JITTER_STEP,
                                     sigmas=plant_model.PLANT_JITTER_SIGMAS)
    times = [plant.dfe_time(ctle) + delay for delay, _, _ in monitor_phases(plant)]
    return eye.jittered(lambda t: the_eye.mask_error(t, high, low, previous), times, jitter)


def horizontal_codes(rates, phases, target=TARGET_MER):
    """Steps spanned by the clean run of phases around the DFE clock (the phase nearest 0)."""
    centre = int(np.argmin([abs(delay) for delay, _, _ in phases]))
    if rates[centre] > target:
        return 0
    low = centre
    while low > 0 and rates[low - 1] <= target:
        low -= 1
    high = centre
    while high < len(rates) - 1 and rates[high + 1] <= target:
        high += 1
    return high - low


def inside_rails(plant, ctle, high, low, previous):
    """True when the mask lies between the two rails of one conditioned eye at the DFE clock.

    A mask above or below every sample also reads no errors, so it must not count as open.
    """
    cursors = eye.decided_cursors(plant.pulses[ctle], plant.dfe_time(ctle), plant.share)[0]
    centre = (2 * previous - 1) * cursors[eye.PRE + 1]
    main = cursors[eye.PRE]
    return centre - main < min(low, high) and max(low, high) < centre + main


def mask_area(plant, ctle, previous):
    """Largest mask (mV ps) clean at MER 1e-3 in one conditioned eye, over DAC pairs and phases."""
    phases = monitor_phases(plant)
    delays = np.array([delay for delay, _, _ in phases])
    best = 0.0
    for low in range(15):
        for high in range(low + 1, 16):
            if not inside_rails(plant, ctle, plant.dac_levels[high], plant.dac_levels[low], previous):
                continue
            rates = mask_errors(plant, ctle, plant.dac_levels[high], plant.dac_levels[low], previous, 0.0)
            steps = horizontal_codes(rates, phases)
            if steps == 0:
                break
            centre = int(np.argmin(np.abs(delays)))
            first = centre
            while first > 0 and rates[first - 1] <= TARGET_MER:
                first -= 1
            width = delays[first + steps] - delays[first]
            height = plant.dac_levels[high] - plant.dac_levels[low]
            best = max(best, height * width * 1e15)
    return best


def best_area(plant):
    return max(min(mask_area(plant, ctle, previous) for previous in (0, 1)) for ctle in CODES)


def corner():
    return os.environ.get("SIGNOFF_CORNER", "bench")


def write_plants(run, folder):
    """Both plants of the corner, written beside the block runs."""
    plants = []
    for loss, length in zip(LOSSES, run["lengths"]):
        plant = build_plant(run, length, f"{corner()} {loss[:2]} dB")
        plant.to_json(folder / f"plant_{loss}.json")
        plants.append(plant)
    return plants


def tail_figures(run):
    tail = run["tail"]
    return {"slow_tail_pct": 100 * tail["ratio"], "slow_tail_tau_ns": tail["tau"] * 1e9,
            "slow_tail_fit_uv": tail["residual"] * 1e6}


def long_training(plant_path, folder):
    """Training on the 22 dB plant, which must end in a flagged time-out of the search."""
    from benches import train as training
    from loop import STATES
    try:
        result = training.train(plant_path, folder, TRAIN_SEED)
    except training.TrainingFailed as failure:
        result = failure.result
    codes = {name: code for code, name in STATES.items()}
    figures = {"train_22db_state": codes[result["state"]], "train_22db_cycles": int(result["cycles"])}
    # without the flag fields the time-out cannot be judged, so its figure is left out and fails
    missing = [key for key in ("timeout", "timeout_state") if key not in result]
    if missing:
        print(f"model bench: the 22 dB training result has no {', '.join(missing)}, so no timeout_22db",
              file=sys.stderr)
    else:
        figures["timeout_22db"] = int(result["timeout"] == 1 and result["timeout_state"] == "search")
    return figures


def plants_agree(folder, name):
    """1 when both reduced plants of the corner equal the committed files, else 0."""
    problems = []
    for loss in LOSSES:
        committed = CASES / f"model_plant_{name}_{loss}.json"
        try:
            found = reduce_plant.check_committed(folder / f"plant_{loss}.json", committed, folder / "reduced")
        except (OSError, ValueError) as failure:
            found = [f"not reduced: {failure}"]
        problems += [f"{committed.name}: {line}" for line in found]
    for line in problems:
        print(f"model bench: {line}", file=sys.stderr)
    return int(not problems)


def model_figures(header, cells, folder, run=None, checks=True):
    started = cpu_seconds()
    if run is None:
        run = measure(header, cells, folder)
    block_cpu = cpu_seconds() - started
    fifteen, twenty_two = write_plants(run, folder)
    plant_path = folder / "plant_15db.json"

    # A training that ends in a time-out or a calibration failure gives no link time, so
    # train_ms is left out and its row fails, while the eye is still judged at the codes held.
    from benches import train as training
    figures = {}
    try:
        result = training.train(plant_path, folder / "train", TRAIN_SEED)
        figures["train_ms"] = float(result["train_ms"])
        figures["trained"] = 1
    except training.TrainingFailed as failure:
        result = failure.result
        figures["trained"] = 0
        print(f"model bench: training ended in {result['state']}, so no train_ms", file=sys.stderr)
    ctle, h1, vh, vl = (int(result[key]) for key in ("ctle", "h1", "vh", "vl"))
    figures.update({"ctle": ctle, "h1": h1, "vh": vh, "vl": vl,
                    "pi_early": int(result["pi_early"]), "pi_late": int(result["pi_late"])})

    # bathtub at the trained codes
    the_eye = fifteen.eye(ctle)
    level = fifteen.dac_levels[h1]
    phases, ber = eye.bathtub(the_eye, level, fifteen.dfe_time(ctle), RJ_RMS, SJ_MARGIN)
    figures["margin_ui"] = eye.opening(phases, ber, TARGET_BER) / eye.UI
    figures["ber_at_dfe_clock"] = float(np.interp(fifteen.dfe_time(ctle), phases, ber))

    # horizontal opening of the trained mask, both conditioned eyes
    order = monitor_phases(fifteen)
    openings = []
    for sj_pp in SJ_STEPS:
        high, low = fifteen.dac_levels[vh], fifteen.dac_levels[vl]
        steps = [horizontal_codes(mask_errors(fifteen, ctle, high, low, previous, sj_pp), order)
                 if inside_rails(fifteen, ctle, high, low, previous) else 0 for previous in (0, 1)]
        openings.append(max(steps))
    figures.update({f"opening_codes_sj{int(round(sj * 1e12))}": value for sj, value in zip(SJ_STEPS, openings)})
    figures["opening_fall_codes"] = min(openings[0] - openings[1], openings[1] - openings[2])
    figures["mer_floor"] = 2.0 ** -LONGEST_DWELL_LOG2

    # cursors, noise and the reach of the monitor eyes
    record = fifteen.pulses[ctle]
    cursors = record.cursors(fifteen.dfe_time(ctle))[0]
    for k in range(-2, 3):
        figures[f"cursor_{'m' if k < 0 else ''}{abs(k)}_mv"] = cursors[eye.PRE + k] * 1e3
    tail = record(fifteen.dfe_time(ctle) + np.arange(5, 60) * eye.UI)
    figures["tail_mv"] = float(tail.sum() * 1e3)
    figures["noise_mv"] = fifteen.sigma[ctle] * 1e3
    height = statistical_height(fifteen, ctle, level)
    figures["eye_height_mv"] = height * 1e3
    figures["eye_height_decided_mv"] = statistical_height(fifteen, ctle, level, fifteen.share) * 1e3
    figures["r8_reach_mv"] = (abs(cursors[eye.PRE + 1]) + height / 2 + 3 * fifteen.sigma[ctle]) * 1e3
    figures["r8_limit_mv"] = 0.9 * fifteen.dac_levels[15] * 1e3
    figures["mask_area_15db"] = best_area(fifteen)
    figures["mask_area_22db"] = best_area(twenty_two)

    # block figures
    comparator = run["comparator"]
    figures["comparator_gain"] = comparator["gain"]
    figures["comparator_bandwidth_ghz"] = comparator["bandwidth"] / 1e9
    figures["comparator_noise_mv"] = comparator["noise"] * 1e3
    figures["trim_lsb_mv"] = (comparator["trim_shift"][31] - comparator["trim_shift"][0]) / 31 * 1e3
    residual = [fifteen.offsets[name] + fifteen.trim_shift[int(result["trims"][name])]
                for name in plant_model.COMPARATORS]
    figures["trim_residual_mv"] = max(abs(value) for value in residual) * 1e3
    figures["dfe_insertion_ps"] = float(np.mean([clock["insertion"] for clock in run["clocks"]])) * 1e12
    figures["sample_phase_ps"] = fifteen.dfe_time(ctle) * 1e12
    figures.update(tail_figures(run))
    figures["comp_share"] = run["share"]
    figures["block_cpu_s"] = block_cpu

    # 22 dB time-out and the committed plants, in the model bench only
    if checks:
        started = cpu_seconds()
        figures.update(long_training(folder / "plant_22db.json", folder / "train_22db"))
        figures["train_22db_cpu_s"] = cpu_seconds() - started
        started = cpu_seconds()
        figures["plants_agree"] = plants_agree(folder, corner())
        figures["plants_check_cpu_s"] = cpu_seconds() - started
    return figures, fifteen, run


def statistical_height(plant, ctle, level, share=0.0):
    """Worst-case eye after h1 at the DFE instant, at the DFE input, no noise or jitter.

    With a share the eye is the one that the comparators decide (eye.decided_cursors).
    """
    cursors = eye.decided_cursors(plant.pulses[ctle], plant.dfe_time(ctle), share)[0]
    residual = np.abs(np.delete(cursors, [eye.PRE, eye.PRE + 1])).sum()
    main, h1 = cursors[eye.PRE], cursors[eye.PRE + 1]
    return 2 * (main - residual - abs(h1 - level))


# One PRBS7 period past the 40-bit pipeline, in whole 8-bit words: 136 bits compared, and the
# eye window (bits 40 to 172) holds a full period. At typical this cut the lane from 437 to 321
# CPU s against 296 bits, with the same errors and the eye after h1 within 0.4 mV.
LANE_BITS = 176

TRIM_NAMES = {
    "dep": "dfe_even_plus", "dem": "dfe_even_minus", "dop": "dfe_odd_plus",
    "dom": "dfe_odd_minus", "mhe": "mon_high_early", "mle": "mon_low_early",
    "mhl": "mon_high_late", "mll": "mon_low_late",
}


def lane_codes(figures):
    """Lane codes from the training: the equaliser and monitor codes as found.

    The trims stay at 16 and the late interpolator at its pure-I code 0. The transistor lane
    has no mismatch, so the trims that cancel the plant's drawn offsets would add offsets of
    their own, and the lane reads its monitor skew figure at late code 0.
    """
    codes = {key: int(figures[key]) for key in ("ctle", "h1", "vh", "vl", "pi_early")}
    codes.update({"pi_late": 0, "err_late": 0, "cal": 0, "calvh": 0, "calvl": 0,
                  "dfe_open": 0, "dfe_pick": 0, "trim": {name: 16 for name in TRIM_NAMES.values()}})
    return codes


def eye_scan(waveform, instants, bits, index, h1, reach=eye.UI, step=0.5e-12):
    """Eye after h1 at the DFE instants shifted over +-reach: offsets and heights."""
    from measure import eye as measured
    offsets = np.arange(-reach, reach + step / 2, step)
    heights = [measured.dfe_eye(waveform(instants + offset), bits[index], bits[index - 1], h1)["height"]
               for offset in offsets]
    return offsets, np.array(heights)


def agreement(run, pulse, start):
    """Eye height and width after h1 at the DFE input, transistors against the noiseless model."""
    from measure import eye as measured
    h1 = run.figures["h1_mv"] * 1e-3
    index = np.rint((run.instants - start - run.figures["sample_phase_ps"] * 1e-12) / eye.UI).astype(int)
    keep = (index >= 1) & (index < len(run.sent))
    instants, index = run.instants[keep], index[keep]

    def transistor(times):
        return measured.sample(run.t, run.v, times)

    def model(times):
        return eye.prbs_waveform(pulse, run.sent, times - start)

    result = {}
    for name, waveform in (("lane", transistor), ("model", model)):
        offsets, heights = eye_scan(waveform, instants, run.sent, index, h1)
        result[f"{name}_height"] = heights[np.argmin(np.abs(offsets))]
        result[f"{name}_width"] = measured.eye_width(offsets, heights)
    return {
        "model_eye_height_mv": result["model_height"] * 1e3,
        "model_eye_width_ps": result["model_width"] * 1e12,
        "lane_eye_width_ps": result["lane_width"] * 1e12,
        "eye_height_error_pct": 100 * abs(result["model_height"] - result["lane_height"]) / result["lane_height"],
        "eye_width_error_pct": 100 * abs(result["model_width"] - result["lane_width"]) / result["lane_width"],
    }


def lane_figures(header, cells, folder, figures, plant, run):
    from benches import lane
    # The lane rows judge the trained codes, so a training that stopped short fails the bench.
    if not figures.get("trained"):
        raise RuntimeError("training did not reach mission mode, so there are no trained codes for the lane")
    codes = lane_codes(figures)
    ctle = codes["ctle"]
    phase = plant.dfe_time(ctle)
    insertion = float(np.mean([clock["insertion"] for clock in run["clocks"]]))
    (folder / "lane").mkdir(parents=True, exist_ok=True)
    result = lane.run_repeated(header, cells, folder / "lane", codes, phase, insertion_s=insertion,
                                bits=LANE_BITS)
    found = dict(result.figures)
    found["lane_cpu_s"] = found.pop("cpu_s")
    found.update(agreement(result, plant.pulses[ctle], result.first_bit_s))
    return found


def figure_line(name, value):
    # counts such as clock cycles print whole, since six digits would round them
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return f"{name} = {int(value)}"
    return f"{name} = {value:.6g}"


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "lane", "plants"):
        print("usage: bench.py model|lane|plants", file=sys.stderr)
        return 2
    started = cpu_seconds(), time.time()
    header, cells, folder = (path.resolve() for path in spice.environment())
    if argv[1] == "plants":
        run = measure(header, cells, folder)
        figures = {"block_cpu_s": cpu_seconds() - started[0], **tail_figures(run), "comp_share": run["share"]}
        write_plants(run, folder)
    else:
        figures, plant, run = model_figures(header, cells, folder, checks=argv[1] == "model")
    if argv[1] == "lane":
        lane_part = lane_figures(header, cells, folder, figures, plant, run)
        figures = {**{f"model_{name}": value for name, value in figures.items()}, **lane_part}
    figures["cpu_s"] = cpu_seconds() - started[0]
    figures["wall_s"] = time.time() - started[1]
    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as failure:  # every failure must fail the bench
        print(f"model bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)
