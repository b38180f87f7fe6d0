#!/usr/bin/env python3
"""Monitor comparators at speed with lane-like bits: how much of the bit before a decision keeps."""
import math
import os
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.lane import DATA_TAU  # noqa: E402
from measure.eye import sample  # noqa: E402
from measure.timing import crossings  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
CLOCK_PPD = 0.5
# tanh of a sine, with the slope of a 20 ps linear edge at the crossing
CLOCK_SHARPNESS = 2.0
SEED = 7
PI_CODE = 8
FIRST_RISE = 200e-12
# I source to the comparator clock pins at typical, modulo the clock period; it only centres
# the sampled bits, so a few ps off at another corner does no harm
INSERTION = 29.3e-12

# The run starts from zero supplies, because the operating point of this deck failed in bias_gen.
# The input is read against the DAC outputs as they are, so the samples start when the DACs are
# within a few mV of their final values (about 2 mV at typical after 6 ns).
RAMP = 1e-9
RETRY_RAMP = 2e-9
CLOCK_START = 1.5e-9
SETTLED = 6e-9
SAMPLES = 150
STEP = 4e-12

# one comparator on each DAC: near the top, near zero and near the bottom
CODES = {"high": 14, "zero": 8, "low": 1}

# ramps of the input across each threshold, at speed and with the clock held
RAMP_SPAN = 12e-3
CLOCKED_RAMP = 12e-9
HOLD_GAP = 0.5e-9
STATIC_RAMP = 3e-9

# Each bit before a sample lies anywhere within the lane's main cursor of the threshold. The
# sampled bits lie within 20 mV of it, denser near it, and three in four on the side away from
# the bit before, where the memory can turn a decision.
H0 = 62.6e-3
NEAR = 20e-3
AWAY = 0.75

# The input is read at the clock crossing on the comparator pins. Each sampled bit is flat for
# about 18 ps either side of it, so the exact aperture does not matter.
READ_AFTER = 80e-12
PROGRESS_S = 30

SHARES = np.round(np.arange(-0.4, 0.4 + 1e-9, 0.0025), 6)
MEMORIES = np.round(np.arange(-8e-3, 8e-3 + 1e-9, 0.25e-3), 7)
OFFSETS = np.round(np.arange(-10e-3, 10e-3 + 1e-9, 0.25e-3), 7)

TABLE = ROOT / "benches" / "comp_memory.toml"
TABLE_KEYS = ("share", "farthest_wrong_mv", "samples")
CORNERS = ("typical", "slow", "cold", "fast")


def stop_time():
    return SETTLED + (SAMPLES + 1) * PERIOD + READ_AFTER


def clock(first_rise, start=CLOCK_START):
    """Differential 8 GHz clock for a B source, rising crossings at first_rise + k * PERIOD,
    faded in around start."""
    amplitude = CLOCK_PPD / math.tanh(CLOCK_SHARPNESS)
    return (f"{amplitude / 2:.6g} * (1 + tanh((time - {start:.4e}) / 1e-10))"
            f" * tanh({CLOCK_SHARPNESS} * sin({2 * math.pi / PERIOD:.8e} * (time - {first_rise:.6e})))")


def bit_levels(count, rng):
    """Offsets from a threshold of count bit pairs: the bit before, then the sampled bit."""
    before = rng.uniform(-H0, H0, count)
    away = rng.random(count) < AWAY
    side = np.where(away, -np.sign(before), np.sign(before))
    side[side == 0] = 1.0
    sampled = side * NEAR * rng.random(count) ** 2
    return np.column_stack([before, sampled]).ravel()


def data(first_sample, count, rng):
    """B-source expression of the bits with the lane's tanh edges, sampled bits centred on
    first_sample + k * PERIOD."""
    levels = bit_levels(count, rng)
    first_edge = first_sample - 1.5 * UI
    while first_edge > UI:
        first_edge -= PERIOD
    terms, level = [f"{levels[0]:.6g}"], levels[0]
    for index, value in enumerate(levels[1:], start=1):
        centre = first_edge + index * UI
        terms.append(f"{(value - level) / 2:.6g} * (1 + tanh((time - {centre:.6e}) / {DATA_TAU:.4e}))")
        level = value
    return " +\n+ ".join(terms)


def bits_wave():
    rng = np.random.default_rng(SEED)
    first_sample = FIRST_RISE + INSERTION
    pairs = int(np.ceil((stop_time() - first_sample) / PERIOD)) + 2
    return f"Bdata wave 0 V = {data(first_sample, pairs, rng)}"


def deck(header, cells, control, wave, clock_stop=None, ramp=RAMP):
    """Three comparators on three DACs share the data and the early interpolator's clock.

    The data sit on the DAC's nominal threshold for each comparator, so every comparator sees
    the same offsets from its own threshold. The level shifters of the DAC codes are static, so
    their 2.5 V lines are driven through 200 ohm. From clock_stop on, the clock holds low, so
    every master tracks.
    """
    start = CLOCK_START + ramp - RAMP
    clocks = [clock(FIRST_RISE, start), clock(FIRST_RISE + UI / 2, start)]
    if clock_stop is not None:
        hold = f"(0.5 + 0.5 * tanh((time - {clock_stop:.4e}) / 2e-11))"
        # I low and Q high put both inputs of the interpolator low at code 8
        clocks = [f"(1 - {hold}) * {text} + {hold} * {level}" for text, level in zip(clocks, (-CLOCK_PPD, CLOCK_PPD))]
    lines = [
        "* monitor comparators at speed",
        f".include {header}",
        f".include {cells}",
        f"Vcc vcc 0 {spice.ramp('vcc', ramp)}",
        f"Vdd vdd 0 {spice.ramp('vdd', ramp / 2)}",
        "Xbias vbt vcc 0 bias_gen",
        f"Vt_on t_on 0 {spice.ramp('vdd', ramp / 2)}",
        "Rt_off t_off 0 200",
        "",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        f"Bck_i ck_i 0 V = {clocks[0]}",
        f"Bck_q ck_q 0 V = {clocks[1]}",
        "Eck_ip sck_ip 0 ck_i 0 0.5",
        "Eck_in sck_in 0 ck_i 0 -0.5",
        "Eck_qp sck_qp 0 ck_q 0 0.5",
        "Eck_qn sck_qn 0 ck_q 0 -0.5",
        # The source side starts at the coupling capacitors' charge and ramps to zero with vcc, so
        # the clock pins rise from 0 V with an unpowered clk_rx.
        *[f"Vst_{pin} stk_{pin} sck_{pin} PWL(0 {{0.25 - vcc}} {ramp:.3e} 0)" for pin in ("ip", "in", "qp", "qn")],
        *[f"Rck_{pin} stk_{pin} ack_{pin} 50" for pin in ("ip", "in", "qp", "qn")],
        *[f"Cck_{pin} ack_{pin} ck{pin} 10n IC={{0.25 - vcc}}" for pin in ("ip", "in", "qp", "qn")],
        "Xclk_i ckip ckin ip in vbt vcc 0 clk_rx",
        "Xclk_q ckqp ckqn qp qn vbt vcc 0 clk_rx",
        *[f"Vpi{k} pi{k} 0 {spice.ramp('vdd', ramp / 2) if PI_CODE >> k & 1 else '0'}" for k in range(4)],
        "Xpi_early qn qp ip in pi0 pi1 pi2 pi3 ckep cken vbt vdd vcc 0 pi_early",
        "Cwire_ckep ckep 0 60f",
        "Cwire_cken cken 0 60f",
        "XCbal_ep ckep 0 cap_cmim w=10.1u l=10.1u",
        "XCbal_en cken 0 cap_cmim w=10.1u l=10.1u",
        "",
        "* data, differential source EMF",
        wave,
        "",
        "* calibration off for every DAC",
        "Vcal cal 0 0",
        "Vcalh s_calh 0 0",
        f"Vcalhb s_calhb 0 {spice.ramp('vcc', ramp)}",
        "Rcalh s_calh calh 200",
        "Rcalhb s_calhb calhb 200",
        "",
    ]
    for name, code in CODES.items():
        nominal = (2 * code - 15) * 5.5e-3
        bits = [code >> k & 1 for k in range(4)]
        lines += [
            f"* {name} threshold, code {code}",
            *[f"Vc{k}_{name} c{k}_{name} 0 {spice.ramp('vdd', ramp / 2) if bit else '0'}"
              for k, bit in enumerate(bits)],
            *[line for k, bit in enumerate(bits) for line in (
                f"Vh{k}_{name} s_c{k}h_{name} 0 {spice.ramp('vcc', ramp) if bit else '0'}",
                f"Rh{k}_{name} s_c{k}h_{name} c{k}h_{name} 200",
                f"Vhb{k}_{name} s_c{k}hb_{name} 0 {'0' if bit else spice.ramp('vcc', ramp)}",
                f"Rhb{k}_{name} s_c{k}hb_{name} c{k}hb_{name} 200")],
            f"Xdac_{name} " + " ".join(f"c{k}_{name}" for k in range(4)) + " "
            + " ".join(f"c{k}h_{name} c{k}hb_{name}" for k in range(4))
            + f" calh calhb cal rp_{name} rn_{name} vbt vcc 0 ref_dac",
            f"Vcm_{name} cm_{name} 0 {spice.ramp('vcc-0.2', ramp)}",
            f"Edp_{name} sp_{name} cm_{name} wave 0 0.5",
            f"Edn_{name} sn_{name} cm_{name} wave 0 -0.5",
            f"Vth_{name} sp_{name}x sp_{name} {nominal / 2:.6e}",
            f"Vtn_{name} sn_{name}x sn_{name} {-nominal / 2:.6e}",
            f"Rdp_{name} sp_{name}x dp_{name} 50",
            f"Rdn_{name} sn_{name}x dn_{name} 50",
            f"Xcomp_{name} dp_{name} dn_{name} rp_{name} rn_{name} ckep cken qp_{name} qn_{name}"
            " t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
            f"Cload_p_{name} qp_{name} 0 10f",
            f"Cload_n_{name} qn_{name} 0 10f",
            "",
        ]
    lines += [control, ".end"]
    return "\n".join(lines) + "\n"


VECTORS = ["v(ckep)", "v(cken)"] + [f"v({node}_{name})" for name in CODES
                                    for node in ("dp", "dn", "rp", "rn", "qp", "qn")]


def control(stop, out, vectors=VECTORS):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic",
        f"wrdata {out} {' '.join(vectors)}",
        "echo comp_speed_done = 1",
        ".endc",
    ])


def decisions(t, clock, outputs, settle, read_after):
    """Clock instants after settle and each comparator's decision read read_after later."""
    edges = crossings(t, clock, 0, "rise")
    edges = edges[(edges > settle) & (edges + read_after < t[-1]) & (edges - UI > t[0])]
    if edges.size < 10:
        raise ValueError(f"only {edges.size} clock edges after {settle:.2e} s")
    return edges, {name: sample(t, out, edges + read_after) > 0 for name, out in outputs.items()}


def checked(values, before, decided):
    values = np.asarray(values, dtype=float)
    before = np.asarray(before, dtype=float)
    decided = np.asarray(decided)
    if values.ndim != 1 or values.size == 0 or before.shape != values.shape or decided.shape != values.shape:
        raise ValueError("samples, bits before and decisions must be equal non-empty vectors")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(before))):
        raise ValueError("samples and bits before must be finite")
    if decided.dtype != bool:
        raise ValueError("decisions must be booleans")
    return values, before, decided


def fit_share(values, before, decided, previous):
    """Share of the bit before, memory of the previous decision and threshold offset that best
    explain the decisions.

    A decision is modelled as the sign of value + share * before + memory * (+1 or -1 for the
    previous decision) - offset, with the sample and the bit before both taken from the
    threshold. Of the grid points with the fewest wrong decisions, the median share is taken,
    then the point nearest the middle of the others at that share. Returns the share, the
    memory, the offset and the wrong decisions left at them.
    """
    values, before, decided = checked(values, before, decided)
    previous = np.asarray(previous)
    if previous.shape != values.shape or previous.dtype != bool:
        raise ValueError("previous decisions must be booleans, one a sample")
    sign = 2.0 * previous - 1.0
    base = values[None, None, :] + MEMORIES[:, None, None] * sign[None, None, :] - OFFSETS[None, :, None]
    wrong = np.array([np.count_nonzero((base + share * before > 0) != decided, axis=2) for share in SHARES])
    fewest = wrong.min()
    shares = np.flatnonzero((wrong == fewest).any(axis=(1, 2)))
    row = shares[(shares.size - 1) // 2]
    points = np.argwhere(wrong[row] == fewest)
    middle = points.mean(axis=0)
    memory, offset = points[np.argmin(np.sum((points - middle) ** 2, axis=1))]
    return float(SHARES[row]), float(MEMORIES[memory]), float(OFFSETS[offset]), int(fewest)


def farthest_wrong(values, before, decided, toward_before=True):
    """Farthest sample from the threshold that was decided against its own side, on the side of
    the bit before it (or on either side); 0 when there is none."""
    values, before, decided = checked(values, before, decided)
    wrong = decided != (values > 0)
    if toward_before:
        wrong &= decided == (before > 0)
    return float(np.max(np.abs(values[wrong]))) if wrong.any() else 0.0


def worst(per_comparator):
    """Largest share by magnitude and farthest wrong decision over the comparators, with their names."""
    if not per_comparator:
        raise ValueError("no comparator results")
    share_name = max(per_comparator, key=lambda name: abs(per_comparator[name]["share"]))
    wrong_name = max(per_comparator, key=lambda name: per_comparator[name]["farthest_wrong"])
    return share_name, wrong_name


def measure(edges, decided, inputs):
    """Figures of every comparator from its decisions and its input, a function of time."""
    results = {}
    for name, decisions_of in decided.items():
        values = inputs[name](edges)
        before = inputs[name](edges - UI)
        # the first decision has no previous one
        values, before, decisions_of = values[1:], before[1:], decisions_of[1:]
        previous = decided[name][:-1]
        share, memory, offset, left = fit_share(values, before, decisions_of, previous)
        results[name] = {
            "share": share,
            "memory": memory,
            "offset": offset,
            "wrong_at_fit": left,
            "farthest_wrong": farthest_wrong(values, before, decisions_of),
            "farthest_any": farthest_wrong(values, before, decisions_of, toward_before=False),
            "wrong": int(np.count_nonzero(decisions_of != (values > 0))),
            "samples": int(values.size),
        }
    return results


def ramp_points():
    """Knots of the ramps: clocked up and down, then up and down again with the clock held."""
    points = [(0.0, -RAMP_SPAN)]
    at = SETTLED
    for duration, level in ((CLOCKED_RAMP, RAMP_SPAN), (CLOCKED_RAMP, -RAMP_SPAN), (HOLD_GAP, -RAMP_SPAN),
                            (STATIC_RAMP, RAMP_SPAN), (STATIC_RAMP, -RAMP_SPAN)):
        points.append((at, points[-1][1]))
        at += duration
        points.append((at, level))
    return points


def ramp_stop():
    return ramp_points()[-1][0] + 0.1e-9


def ramp_wave():
    knots = []
    for t, v in ramp_points():
        if not knots or t > knots[-1][0]:
            knots.append((t, v))
    return "Vdata wave 0 PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in knots) + ")"


def trip(values, decided, rising):
    """Input midway between the last decision before the final change and the change itself.

    The decisions must end on the side of the ramp's end and change at least once."""
    values, _, decided = checked(values, values, decided)
    final = bool(rising)
    if decided[-1] != final or decided[0] == final:
        raise ValueError(f"decisions on the {'rising' if rising else 'falling'} ramp do not cross over")
    last_other = np.flatnonzero(decided != final)[-1]
    return float((values[last_other] + values[last_other + 1]) / 2)


def static_trip(t, master, difference, start, stop):
    """Inputs at which the tracking master output changes sign between start and stop, averaged."""
    inside = (t >= start) & (t <= stop)
    times = np.concatenate([crossings(t[inside], master[inside], 0, edge) for edge in ("rise", "fall")])
    if times.size < 2:
        raise ValueError(f"the tracking master crosses {times.size} times on the static ramps")
    return float(np.mean(sample(t, difference, times)))


RAMP_VECTORS = VECTORS + [f"v(xcomp_{name}.{node})" for name in CODES for node in ("mp", "mn")]


def ramp_evaluate(folder):
    t, wave = spice.read_wrdata(Path(folder) / "ramp.txt", RAMP_VECTORS)
    points = ramp_points()
    top, bottom, held = points[2][0], points[4][0], points[6][0]
    clock_wave = wave["v(ckep)"] - wave["v(cken)"]
    if np.any(sample(t, clock_wave, np.linspace(held, t[-1], 50)) > -0.15):
        raise ValueError("the clock does not hold low during the static ramps")
    figures = {}
    for name in CODES:
        difference = (wave[f"v(dp_{name})"] - wave[f"v(dn_{name})"]
                      - wave[f"v(rp_{name})"] + wave[f"v(rn_{name})"])
        output = wave[f"v(qp_{name})"] - wave[f"v(qn_{name})"]
        edges, decided = decisions(t, clock_wave, {name: output}, SETTLED, READ_AFTER)
        trips = []
        for begin, end, rising in ((SETTLED, top, True), (top, bottom, False)):
            chosen = (edges > begin) & (edges < end)
            trips.append(trip(sample(t, difference, edges[chosen]), decided[name][chosen], rising))
        master = wave[f"v(xcomp_{name}.mp)"] - wave[f"v(xcomp_{name}.mn)"]
        static = static_trip(t, master, difference, held, t[-1])
        figures[f"{name}_trip_up_mv"] = trips[0] * 1e3
        figures[f"{name}_trip_down_mv"] = trips[1] * 1e3
        figures[f"{name}_static_mv"] = static * 1e3
        figures[f"{name}_hysteresis_mv"] = (trips[0] - trips[1]) * 1e3
        figures[f"{name}_farthest_trip_mv"] = max(abs(trips[0] - static), abs(trips[1] - static)) * 1e3
    figures["hysteresis_mv"] = max(figures[f"{name}_hysteresis_mv"] for name in CODES)
    figures["farthest_trip_mv"] = max(figures[f"{name}_farthest_trip_mv"] for name in CODES)
    return figures


def ramp_main():
    header, cells, folder = spice.environment()
    started = time.process_time()
    control_text = control(ramp_stop(), "ramp.txt", RAMP_VECTORS)
    print(f"comp_speed ramp: {ramp_stop() * 1e9:.1f} ns", file=sys.stderr, flush=True)
    restarts = run_started(lambda ramp: deck(header, cells, control_text, ramp_wave(), ramp_points()[4][0], ramp),
                           folder, "comp_ramp", "ramp.txt", ramp_stop())
    for name, value in ramp_evaluate(folder).items():
        print(f"{name} = {value:.6g}")
    print(f"restarts = {restarts}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 0


def read_table(path, corner):
    """share, farthest_wrong_mv and samples of one corner of the memory table; raises when the
    file, the corner or a key is missing or a value is not a number."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no memory table {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as failure:
        raise RuntimeError(f"garbled memory table {path}: {failure}") from failure
    if not isinstance(table.get(corner), dict):
        raise RuntimeError(f"memory table {path} has no corner '{corner}'")
    entry = {}
    for key in TABLE_KEYS:
        value = table[corner].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuntimeError(f"memory table {path}, corner '{corner}': '{key}' missing or not a number")
        entry[key] = float(value)
    return entry


def agrees(entry, figures):
    """1 when a table entry holds this run's figures at the precision that the table keeps."""
    return int(abs(entry["share"] - figures["share"]) <= 6e-5
               and abs(entry["farthest_wrong_mv"] - figures["farthest_wrong_mv"]) <= 6e-3
               and entry["samples"] == figures["samples"])


def write_table(path, runs, generator):
    """The memory table from the figures of each corner's run."""
    lines = [f"# generated by {generator}, do not edit", ""]
    for corner in CORNERS:
        if corner not in runs:
            raise RuntimeError(f"no comp_speed run for corner '{corner}'")
        figures = runs[corner]
        missing = [key for key in TABLE_KEYS if key not in figures]
        if missing:
            raise RuntimeError(f"comp_speed run for '{corner}' lacks {', '.join(missing)}")
        lines += [
            f"[{corner}]",
            f"share = {figures['share']:.4f}",
            f"farthest_wrong_mv = {figures['farthest_wrong_mv']:.2f}",
            f"samples = {int(figures['samples'])}",
            "",
        ]
    Path(path).write_text("\n".join(lines))


def evaluate(folder):
    t, wave = spice.read_wrdata(Path(folder) / "comp.txt", VECTORS)
    clock_wave = wave["v(ckep)"] - wave["v(cken)"]
    outputs = {name: wave[f"v(qp_{name})"] - wave[f"v(qn_{name})"] for name in CODES}
    edges, decided = decisions(t, clock_wave, outputs, SETTLED, READ_AFTER)
    inputs = {}
    for name in CODES:
        difference = (wave[f"v(dp_{name})"] - wave[f"v(dn_{name})"]
                      - wave[f"v(rp_{name})"] + wave[f"v(rn_{name})"])
        inputs[name] = lambda times, d=difference: sample(t, d, times)
    results = measure(edges, decided, inputs)

    figures = {}
    for name, result in results.items():
        figures[f"{name}_share"] = result["share"]
        figures[f"{name}_previous_mv"] = result["memory"] * 1e3
        figures[f"{name}_offset_mv"] = result["offset"] * 1e3
        figures[f"{name}_wrong_at_fit"] = result["wrong_at_fit"]
        figures[f"{name}_farthest_wrong_mv"] = result["farthest_wrong"] * 1e3
        figures[f"{name}_farthest_any_mv"] = result["farthest_any"] * 1e3
        figures[f"{name}_wrong"] = result["wrong"]
    share_name, wrong_name = worst(results)
    figures["share"] = results[share_name]["share"]
    figures["farthest_wrong_mv"] = results[wrong_name]["farthest_wrong"] * 1e3
    figures["farthest_any_mv"] = max(result["farthest_any"] for result in results.values()) * 1e3
    figures["samples"] = sum(result["samples"] for result in results.values())
    return figures


def run_with_progress(text, folder, name, output, stop):
    """spice.run in a thread, with the simulated time printed every PROGRESS_S seconds."""
    failure = []

    def target():
        try:
            spice.run(text, folder, name, outputs=(output,))
        except RuntimeError as error:
            failure.append(error)

    worker = threading.Thread(target=target)
    worker.start()
    log = Path(folder) / f"{name}.log"
    while worker.join(PROGRESS_S) or worker.is_alive():
        reached = re.findall(r"Reference value\s*:\s*(\S+)", log.read_text(errors="replace")[-400:]) \
            if log.is_file() else []
        if reached:
            print(f"{name}: {float(reached[-1]) * 1e9:.1f} of {stop * 1e9:.1f} ns", file=sys.stderr, flush=True)
    if failure:
        raise failure[0]


def run_started(make_deck, folder, name, output, stop):
    """Run a deck, and once more with the slower supply ramp when the start-up stops; returns
    the restarts."""
    for restarts, ramp in enumerate((RAMP, RETRY_RAMP)):
        try:
            run_with_progress(make_deck(ramp), folder, name, output, stop)
            return restarts
        except RuntimeError as failure:
            if restarts or "timestep too small" not in str(failure).lower():
                raise
            print(f"{name}: stopped with timestep too small, starting again with a {RETRY_RAMP * 1e9:g} ns ramp",
                  file=sys.stderr, flush=True)


def main():
    header, cells, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    started = time.process_time()
    print(f"comp_speed: {stop_time() * 1e9:.1f} ns at {corner or 'an unnamed corner'}", file=sys.stderr, flush=True)
    restarts = run_started(lambda ramp: deck(header, cells, control(stop_time(), "comp.txt"), bits_wave(), ramp=ramp),
                           folder, "comp_speed", "comp.txt", stop_time())
    figures = evaluate(folder)
    figures["restarts"] = restarts
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    try:
        entry = read_table(TABLE, corner)
        agreement = agrees(entry, figures)
        if not agreement:
            print(f"comp_speed: {TABLE.name} [{corner}] holds {entry}", file=sys.stderr)
    except RuntimeError as failure:
        print(f"comp_speed: {failure}", file=sys.stderr)
        agreement = 0
    print(f"memory_table_agrees = {agreement}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")
    return 0


def table_main(arguments):
    """table OUTPUT RUN_FOLDER...: the memory table from signoff sim folders of comp_speed."""
    if len(arguments) < 2:
        raise RuntimeError("usage: comp_speed.py table OUTPUT RUN_FOLDER...")
    runs = {}
    for folder in arguments[1:]:
        for log in sorted(Path(folder).glob("spec/comp_speed/*/command.log")):
            figures = spice.figures(log.read_text(errors="replace"))
            if "cpu_s" not in figures:
                raise RuntimeError(f"{log} holds no finished comp_speed run")
            runs[log.parent.name] = figures
    write_table(arguments[0], runs, "make comp-memory (benches/comp_speed.py table) from the comp_speed bench")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "table":
            sys.exit(table_main(sys.argv[2:]))
        if len(sys.argv) > 1 and sys.argv[1] == "ramp":
            sys.exit(ramp_main())
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"comp_speed: {failure}", file=sys.stderr)
        sys.exit(1)
