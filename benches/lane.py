#!/usr/bin/env python3
"""Transistor lane: PRBS7 from the far end through channel, pads and rx_slice to the CMOS lanes."""
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netlist, pi_sweep, spice  # noqa: E402
from measure import bits as bitcheck  # noqa: E402
from measure import eye, timing  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EDGE = 25e-12
CLOCK_EDGE = 20e-12
FAR_END_PPD = 0.4          # differential swing into a matched load
CLOCK_PPD = 0.5

# default start-up of decks built with deck(), for the benches that import it
RAMP = 1e-9
CLOCK_START = 7e-9
START = 8e-9

# start-up of the lane's own PRBS run
# Data waits until 4 ns because the threshold DACs, started from zero, swing by
# up to 1 V differential around 2 ns and settle to a few mV only by then.
LANE_RAMP = 0.5e-9
LANE_CLOCK_START = 3.5e-9
LANE_START = 4.0e-9
RUN_BITS = 296
# words are compared from the first ck2o edge this long after the first data bit
LATENCY_BITS = 40
EYE_AFTER_BITS = 40
# largest time step, chosen against a 2 ps reference run (doc/lane.rst)
STEP = 4e-12
# reltol at twice the default cut the run's CPU time by a sixth and moved the
# DFE input by under 3 uV at the DFE instants
OPTIONS = ("reltol=2e-3",)
PRINT_STEP = 4e-12
# step of the one repeat after a run stops on "timestep too small"
RETRY_STEP = 3e-12

# front-end deck: from zero like the lane, a lone 1 once the front end has settled
FRONT_END_CLOCK_START = 0.75e-9
FRONT_END_LAUNCH = 4.0e-9

# Every lshift output is held at its level through the ramp and let go at CODE_RELEASE.
# Started from zero, the output inverters charge some 300 fF of switch gates each, and
# calh came within 10 mV of 0 V only at 6.4 ns (typical). The codes are static in use.
CODE_RELEASE = 3.0e-9
CODE_RELEASE_TAU = 50e-12
CODE_HOLD_OHMS = 100
# 25 mV (1% of vcc) on a CTLE switch gate moves its on-resistance by about 1%
CODE_SETTLE = 25e-3

# The lane's sources are B sources with tanh edges, because every PWL knot is a
# breakpoint that cuts the time step tenfold. Both keep the 20 to 80% times of
# the linear edges (12 ps for the clocks, 15 ps for the data).
CLOCK_SHARPNESS = 2.3
DATA_TAU = 10.8e-12

COMPARATORS = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")
TRIM_NAMES = {
    "dep": "dfe_even_plus", "dem": "dfe_even_minus", "dop": "dfe_odd_plus",
    "dom": "dfe_odd_minus", "mhe": "mon_high_early", "mle": "mon_low_early",
    "mhl": "mon_high_late", "mll": "mon_low_late",
}
LANES = [f"de{k}" for k in range(4)] + [f"do{k}" for k in range(4)]
ERRORS = [f"er{k}" for k in range(4)]
VECTORS = ([f"v(xdut.{n})" for n in ("dinp", "dinn", "ckdp", "ckdn", "cklp", "ckln", "h1p", "h1n")]
           + [f"v({n})" for n in LANES + ERRORS + ["ck2o", "sck_ip", "sck_in"]])


@dataclass
class LaneRun:
    figures: dict
    t: np.ndarray            # time axis of the run
    v: np.ndarray            # differential DFE comparator input, V
    instants: np.ndarray     # DFE clock edges at the comparator pins, s
    sent: np.ndarray         # bits sent from the far end
    first_bit_s: float       # start of bit 0 at the far end


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} out of range for {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def static_bits(codes):
    """Bit on each static code port of rx_slice."""
    static = {name: codes[name] for name in ("cal", "err_late", "calvh", "calvl", "dfe_open", "dfe_pick")}
    for prefix, key in (("ctle", "ctle"), ("h1c", "h1"), ("vhc", "vh"), ("vlc", "vl"),
                        ("pie", "pi_early"), ("pil", "pi_late")):
        for k, bit in enumerate(code_bits(codes[key], 4)):
            static[f"{prefix}{k}"] = bit
    for name in COMPARATORS:
        for k, bit in enumerate(code_bits(codes["trim"][TRIM_NAMES[name]], 5)):
            static[f"{name}_t{k}"] = bit
    return static


def slice_ports(codes):
    """Top-level connection of rx_slice and the static code sources behind it."""
    static = static_bits(codes)
    order = ["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "cal", "err_late",
             "calvh", "calvl", "dfe_open", "dfe_pick"]
    order += [f"{p}{k}" for p in ("ctle", "h1c", "vhc", "vlc", "pie", "pil") for k in range(4)]
    order += [f"{name}_t{k}" for name in COMPARATORS for k in range(5)]
    order += LANES + ERRORS + ["ck2o", "vcc", "vdd", "0"]
    nodes = [f"code_{n}" if n in static else n for n in order]
    sources = [f"Vcode_{n} code_{n} 0 {{{'vdd' if bit else '0'}}}" for n, bit in static.items()]
    return nodes, sources


def dac_steps(codes):
    """Nominal refp - refn of each threshold DAC, in volts."""
    return {name: (2 * codes[key] - 15) * 5.5e-3 for name, key in (("h1", "h1"), ("vh", "vh"), ("vl", "vl"))}


def code_lines(cells, codes, slice_path=None):
    """Flat names of the lshift outputs in rx_slice, each with True where it settles high."""
    tree = netlist.load([cells, slice_path or ROOT / "circuits" / "rx_slice.sp"])
    top = [n.lower() for n in slice_ports(codes)[0]]
    bits = {f"code_{name}".lower(): bit for name, bit in static_bits(codes).items()}
    lines = []
    for path, _, nodes in netlist.devices(tree, "rx_slice", top, {"lshift"}, "xdut."):
        if nodes[0] not in bits:
            raise ValueError(f"{path} shifts {nodes[0]}, which is no static code")
        lines += [(nodes[1], bool(bits[nodes[0]])), (nodes[2], not bits[nodes[0]])]
    return lines


def hold_lines(lines, release=CODE_RELEASE):
    """B sources that pull each code line to vcc or 0 through CODE_HOLD_OHMS until `release`."""
    fade = f"(1 - tanh((time - {release:.4e}) / {CODE_RELEASE_TAU:.4e}))"
    sources = []
    for k, (node, high) in enumerate(lines):
        error = f"v({node}) - v(vcc)" if high else f"v({node})"
        sources.append(f"Bhold_{k} {node} 0 I = ({error}) * {fade} / {2 * CODE_HOLD_OHMS}")
    return sources


def code_settling(path, lines, start):
    """Largest distance of any code line from its level at the end of the run, from `start` on.

    A line that ends on the wrong side of vcc / 2 raises, as does one that is
    still moving by more than CODE_SETTLE after `start`.
    """
    names = [f"v({node})" for node, _ in lines]
    t, wave = spice.read_wrdata(path, names + ["v(vcc)"])
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise RuntimeError(f"no code line samples after {start:.3e} s")
    half = wave["v(vcc)"][-1] / 2
    worst, worst_name = 0.0, None
    for name, (_, high) in zip(names, lines):
        final = wave[name][-1]
        if (final > half) != high:
            raise RuntimeError(f"code line {name} ends at {final:.3f} V, on the wrong side of vcc / 2")
        distance = float(np.max(np.abs(wave[name][window] - final)))
        if distance > worst or worst_name is None:
            worst, worst_name = distance, name
    if worst > CODE_SETTLE:
        raise RuntimeError(f"code line {worst_name} moves by {worst * 1e3:.1f} mV after {start:.3e} s, "
                           f"over {CODE_SETTLE * 1e3:.0f} mV")
    return worst, worst_name


def pwl(points):
    kept = [points[0]]
    for t, v in points[1:]:
        if t > kept[-1][0]:
            kept.append((t, v))
        elif v != kept[-1][1]:
            raise ValueError(f"PWL steps at {t:.3e} s")
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in kept)
    return f"PWL({body})"


def nrz_points(sequence, amplitude, start=START, idle=0.0):
    """Differential far-end waveform: `idle` until start, then the bits."""
    points = [(0.0, idle), (start, idle)]
    level = idle
    for n, bit in enumerate(sequence):
        target = amplitude if bit else -amplitude
        begin = start + n * UI
        if target != level:
            points += [(begin, level), (begin + EDGE, target)]
            level = target
    points.append((start + len(sequence) * UI + EDGE, level))
    return points


def clock_points(first_rise, stop, amplitude, start=CLOCK_START):
    """Differential 8 GHz clock whose rising crossings fall at first_rise + k * period."""
    points = [(0.0, 0.0)]
    t = first_rise - CLOCK_PERIOD
    while t - CLOCK_PERIOD / 2 < start:
        t += CLOCK_PERIOD
    fall = t - CLOCK_PERIOD / 2
    level = 0.0
    while fall < stop:
        for crossing, target in ((fall, -amplitude), (fall + CLOCK_PERIOD / 2, amplitude)):
            if crossing - CLOCK_EDGE / 2 > points[-1][0]:
                points += [(crossing - CLOCK_EDGE / 2, level), (crossing + CLOCK_EDGE / 2, target)]
                level = target
        fall += CLOCK_PERIOD
    return points


def sides(points):
    """PWL of each side of a differential source."""
    return pwl([(t, v / 2) for t, v in points]), pwl([(t, -v / 2) for t, v in points])


def smooth_nrz(sequence, amplitude, start=START, idle=0.0):
    """Expression of the differential far-end waveform with tanh edges, for a B source."""
    terms, level = [f"{idle:.6g}"], idle
    for n, bit in enumerate(sequence):
        target = amplitude if bit else -amplitude
        if target != level:
            centre = start + n * UI + EDGE / 2
            terms.append(f"{(target - level) / 2:.6g} * (1 + tanh((time - {centre:.6e}) / {DATA_TAU:.4e}))")
            level = target
    return " +\n+ ".join(terms)


def smooth_clock(first_rise, amplitude, start=CLOCK_START):
    """Expression of a differential 8 GHz clock rising through zero at first_rise + k * period."""
    first = first_rise + np.ceil((start - first_rise) / CLOCK_PERIOD) * CLOCK_PERIOD
    wave = f"tanh({CLOCK_SHARPNESS} * sin({2 * np.pi / CLOCK_PERIOD:.9e} * (time - {first:.6e})))"
    return f"(time < {first:.6e} ? 0 : {amplitude:.6g} * {wave} / tanh({CLOCK_SHARPNESS}))"


def smooth_lines(name, plus, minus, expression):
    return [f"B{name}_p {plus} 0 V = 0.5 * ({expression})",
            f"B{name}_n {minus} 0 V = -0.5 * ({expression})"]


def source_lines(sequence, clock_rise, stop, start, clock_start, idle=0.0, smooth=False,
                 smooth_data=None, far_points=None):
    """Far end through the channel to the pads, and I and Q clocks to the clock pins.

    far_points, if given, is the far-end PWL in place of the sequence.
    """
    smooth_data = smooth if smooth_data is None else smooth_data
    # EMF is twice the swing that a matched load sees
    if far_points is None and smooth_data:
        far = smooth_lines("far", "far_p", "far_n", smooth_nrz(sequence, FAR_END_PPD, start, idle))
    else:
        points = far_points or nrz_points(sequence, FAR_END_PPD, start, idle)
        far_p, far_n = sides(points)
        far = [f"Vfar_p far_p 0 {far_p}", f"Vfar_n far_n 0 {far_n}"]
    if smooth:
        clocks = (smooth_lines("ck_i", "sck_ip", "sck_in", smooth_clock(clock_rise, CLOCK_PPD, clock_start))
                  + smooth_lines("ck_q", "sck_qp", "sck_qn",
                                 smooth_clock(clock_rise + UI / 2, CLOCK_PPD, clock_start)))
    else:
        ck_ip, ck_in = sides(clock_points(clock_rise, stop, CLOCK_PPD, clock_start))
        ck_qp, ck_qn = sides(clock_points(clock_rise + UI / 2, stop, CLOCK_PPD, clock_start))
        clocks = [f"Vck_ip sck_ip 0 {ck_ip}", f"Vck_in sck_in 0 {ck_in}",
                  f"Vck_qp sck_qp 0 {ck_qp}", f"Vck_qn sck_qn 0 {ck_qn}"]
    return [
        "* far end: 50 ohm per side, channel, AC coupling at the pads",
        *far,
        "Rfar_p far_p ch_p 50",
        "Rfar_n far_n ch_n 50",
        "Xch_p ch_p line_p channel",
        "Xch_n ch_n line_n channel",
        "Cac_p line_p padp 10n IC={-0.9 * vcc}",
        "Cac_n line_n padn 10n IC={-0.9 * vcc}",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        *clocks,
        "Rck_ip sck_ip ack_ip 50",
        "Rck_in sck_in ack_in 50",
        "Rck_qp sck_qp ack_qp 50",
        "Rck_qn sck_qn ack_qn 50",
        "Cck_ip ack_ip ckip 10n IC={0.25 - vcc}",
        "Cck_in ack_in ckin 10n IC={0.25 - vcc}",
        "Cck_qp ack_qp ckqp 10n IC={0.25 - vcc}",
        "Cck_qn ack_qn ckqn 10n IC={0.25 - vcc}",
    ]


def deck(header, cells, codes, sequence, clock_rise, stop, extra="", *, start=START,
         clock_start=CLOCK_START, ramp=RAMP, slice_path=None, smooth=False, holds=()):
    nodes, sources = slice_ports(codes)
    slice_path = slice_path or ROOT / "circuits" / "rx_slice.sp"
    lines = [
        "* cleom transistor lane",
        f".include {header}",
        f".include {cells}",
        f".include {slice_path}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "* supplies ramp up: the lane starts from zero, not from an operating point",
        f"Vcc vcc 0 PWL(0 0 {ramp:.3e} {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {ramp / 2:.3e} {{vdd}})",
        *sources,
        *(["* code lines held at their levels through the start", *holds] if holds else []),
        *source_lines(sequence, clock_rise, stop, start, clock_start, smooth=smooth),
        "* lane outputs into a flop input and its wire",
        *[f"Cload_{n} {n} 0 10f" for n in LANES + ERRORS + ["ck2o"]],
        "Xdut " + " ".join(nodes) + " rx_slice",
        extra,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(stop, vectors, out, after=(), *, step=2e-12, window=None, method="trap", options=(),
            saves=None):
    """Transient, waveforms and power; power is averaged from `window` to the end.

    With saves, only those nodes are kept besides the waveforms and the supply
    currents. ngspice looks vectors up by a linear search, so on a plot of the
    whole slice each let after the run took about 50 ms.
    """
    window = stop / 3 if window is None else window
    names = " ".join(vectors)
    kept = []
    if saves is not None:
        wanted = [v[2:-1] if v.startswith("v(") else v for v in vectors]
        wanted += ["vcc#branch", "vdd#branch", *saves]
        wanted = list(dict.fromkeys(wanted))
        kept = [f"save {' '.join(wanted[k:k + 50])}" for k in range(0, len(wanted), 50)]
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"option method={method}",
        *[f"option {option}" for option in options],
        *kept,
        f"tran {PRINT_STEP:.3e} {stop:.6e} 0 {step:.3e} uic",
        "echo",
        f"wrdata {out} {names}",
        "let pvcc = -i(vcc) * v(vcc)",
        "let pvdd = -i(vdd) * v(vdd)",
        f"meas tran power_vcc avg pvcc from={window:.6e} to={stop:.6e}",
        f"meas tran power_vdd avg pvdd from={window:.6e} to={stop:.6e}",
        *after,
        "echo lane_done = 1",
        ".endc",
    ])


def stress_lines(cells, codes, window=START, slice_path=None):
    """Control lines for the highest npn13G2 Vce and widest sg13_lv terminal spread after `window`.

    ngspice allows few par() calls in .meas, so each device gets a vector
    maximum over a window mask, taken on the raw time points.
    """
    tree = netlist.load([cells, slice_path or ROOT / "circuits" / "rx_slice.sp"])
    top = [n.lower() for n in slice_ports(codes)[0]]
    lines, hbt, lv = [f"let window = time ge {window:.3e}"], [], []
    kinds = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos"}

    def volts(node):
        return "0" if node == "0" else f"v({node})"

    for k, (_, kind, nodes) in enumerate(netlist.devices(tree, "rx_slice", top, kinds, "xdut.")):
        if kind == "npn13g2":
            collector, _, emitter = nodes[:3]
            name = f"vce_{k}"
            lines.append(f"let {name} = vecmax(({volts(collector)} - {volts(emitter)}) * window)")
            hbt.append(name)
        else:
            for a in range(4):
                for b in range(a + 1, 4):
                    if nodes[a] == nodes[b]:
                        continue
                    name = f"lv_{k}_{a}{b}"
                    lines.append(f"let {name} = vecmax(abs({volts(nodes[a])} - {volts(nodes[b])})"
                                 " * window)")
                    lv.append(name)
    if not hbt:
        raise RuntimeError("no npn13G2 found in the lane")
    if not lv:
        raise RuntimeError("no sg13_lv device found in the lane")
    lines += [f"print {name}" for name in hbt + lv]
    return lines, hbt, lv


def stress_nodes(cells, codes, slice_path=None):
    """Flat names of every node that stress_lines() reads."""
    tree = netlist.load([cells, slice_path or ROOT / "circuits" / "rx_slice.sp"])
    top = [n.lower() for n in slice_ports(codes)[0]]
    kinds = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos"}
    found = set()
    for _, _, nodes in netlist.devices(tree, "rx_slice", top, kinds, "xdut."):
        found.update(node for node in nodes if node != "0")
    return sorted(found)


def supply_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise RuntimeError("SIGNOFF_VDD is not set, so the lane threshold is unknown")
    try:
        return float(value)
    except ValueError as error:
        raise RuntimeError(f"SIGNOFF_VDD is not a number: {value!r}") from error


def clock_rise_for(phase, insertion, start):
    """First rising source edge that puts a DFE clock edge at the pins `phase` after a bit start."""
    target = start + phase - insertion
    return target % UI + 4 * CLOCK_PERIOD


def run(header, cells, folder, codes, phase_s, *, insertion_s, step=STEP, bits=RUN_BITS,
        slice_path=None, vdd=None, name="lane", options=OPTIONS):
    """PRBS7 run of the whole slice with the DFE clock edge at the comparator pins phase_s
    after the start of a bit at the far end; insertion_s is the delay from the clock source
    to those pins."""
    folder = Path(folder)
    vdd = supply_vdd() if vdd is None else vdd
    print(f"lane: PRBS7 run of the whole slice, {bits} bits", file=sys.stderr, flush=True)
    started = time.process_time()
    children = os.times()

    sent = bitcheck.prbs7(bits)
    stop = LANE_START + bits * UI
    clock_rise = clock_rise_for(phase_s, insertion_s, LANE_START)
    stress, hbt, lv = stress_lines(cells, codes, LANE_START, slice_path)
    shifted = code_lines(cells, codes, slice_path)
    vectors = VECTORS + ([f"v({node})" for node, _ in shifted] + ["v(vcc)"] if shifted else [])
    wave_file = f"{name}.txt"
    text = deck(header, cells, codes, sent, clock_rise, stop,
                control(stop, vectors, wave_file, stress, step=step, window=LANE_START, options=options,
                        saves=stress_nodes(cells, codes, slice_path)),
                start=LANE_START, clock_start=LANE_CLOCK_START, ramp=LANE_RAMP, slice_path=slice_path,
                smooth=True, holds=hold_lines(shifted))
    log = spice.run(text, folder, name, outputs=[wave_file])
    values = spice.measures(log, ["power_vcc", "power_vdd", "lane_done"] + hbt + lv)

    figures, trace = analyse(folder / wave_file, codes, phase_s, vdd, bits=bits)
    if shifted:
        figures["code_settle_mv"] = code_settling(folder / wave_file, shifted, LANE_START)[0] * 1e3
    figures["power_mw"] = (values["power_vcc"] + values["power_vdd"]) * 1e3
    figures["max_vce_v"] = max(values[n] for n in hbt)
    figures["max_lv_v"] = max(values[n] for n in lv)
    figures["simulated_bits"] = bits
    figures["step_ps"] = step * 1e12
    after = os.times()
    cpu = (time.process_time() - started + after.children_user - children.children_user
           + after.children_system - children.children_system)
    figures["cpu_s"] = cpu
    figures["cpu_s_per_bit"] = cpu / figures["bits"]
    return LaneRun(figures, trace["t"], trace["v"], trace["instants"], sent, LANE_START)


def run_repeated(header, cells, folder, codes, phase_s, **options):
    """The PRBS run, repeated once at RETRY_STEP when ngspice stops on too small a time step.

    The mended comparator's start-up at fast stopped the lane once at 8.4 ns on a NaN in the
    self-heating limiter, the same stop that the monitor deck meets."""
    name = options.get("name", "lane")
    try:
        result = run(header, cells, folder, codes, phase_s, **options)
        restarts = 0
    except RuntimeError:
        log = Path(folder) / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if "timestep too small" not in text.lower():
            raise
        log.rename(log.with_suffix(".stopped.log"))
        print(f"lane: ngspice stopped on too small a time step, run again at "
              f"{RETRY_STEP * 1e12:g} ps", file=sys.stderr, flush=True)
        result = run(header, cells, folder, codes, phase_s, **{**options, "step": RETRY_STEP})
        restarts = 1
    result.figures["restarts"] = restarts
    return result


def analyse(path, codes, phase, vdd, bits=RUN_BITS, start=LANE_START):
    """Figures of a finished PRBS run: bits, eye after h1, sampling phase and monitor skew."""
    t, wave = spice.read_wrdata(path, VECTORS)
    stop = start + bits * UI
    if t[-1] < stop * 0.999:
        raise RuntimeError(f"the run stops at {t[-1]:.3e} s, not {stop:.3e} s")
    sent = bitcheck.prbs7(bits)

    # bits out of the CMOS lanes, every word after the pipeline has filled
    first = start + LATENCY_BITS * UI
    captured = bitcheck.sample_lanes(t, np.array([wave[f"v({n})"] for n in LANES]),
                                     wave["v(ck2o)"], vdd / 2, edge="fall", after=first)
    # PRBS7 repeats every 127 bits, so slips up to 126 cover every alignment
    result = bitcheck.compare_halves(bitcheck.prbs7(bits + 127), captured[:4], captured[4:],
                                     max_slip=126)

    # DFE instants and the bit each one samples
    clock = wave["v(xdut.ckdp)"] - wave["v(xdut.ckdn)"]
    instants = timing.crossings(t, clock, edge="both")
    instants = instants[(instants > start + EYE_AFTER_BITS * UI) & (instants < stop - 4 * UI)]
    index = np.rint((instants - phase - start) / UI).astype(int)
    keep = (index >= 1) & (index < bits)
    if np.count_nonzero(keep) < 64:
        raise RuntimeError(f"only {np.count_nonzero(keep)} DFE clock edges in the data window")
    instants, index = instants[keep], index[keep]
    measured_phase = float(np.median(instants - start - index * UI))

    # eye after h1 with the h1 DAC output of this run, sign included
    din = wave["v(xdut.dinp)"] - wave["v(xdut.dinn)"]
    window = t >= start
    h1_wave = (wave["v(xdut.h1p)"] - wave["v(xdut.h1n)"])[window]
    h1 = float(np.trapezoid(h1_wave, t[window]) / (t[window][-1] - t[window][0]))
    height = eye.dfe_eye(eye.sample(t, din, instants), sent[index], sent[index - 1], h1)

    # monitor centre code against the DFE clock
    if codes["pi_late"] != 0:
        raise ValueError("the skew figure needs the late interpolator at its pure-I code 0")
    late = wave["v(xdut.cklp)"] - wave["v(xdut.ckln)"]
    skew = timing.delay(t, clock, late, after=first)
    if skew > CLOCK_PERIOD / 2:
        skew -= CLOCK_PERIOD

    insertion = timing.delay(t, wave["v(sck_ip)"] - wave["v(sck_in)"], clock, after=first)
    figures = {"errors": result["errors"], "bits": result["bits"], "slip": result["slip"],
               "eye_height_mv": height["height"] * 1e3, "h1_mv": h1 * 1e3,
               "dfe_monitor_skew_ps": skew * 1e12, "sample_phase_ps": measured_phase * 1e12,
               "clock_insertion_ps": insertion * 1e12}
    return figures, {"t": t, "v": din, "instants": instants}


def front_end_deck(header, cells, codes, stop, launch, extra):
    """Channel, pads, both CTLE stages, the eight comparators and the clock path, started
    like the lane.

    The clock destinations other than the comparators are the capacitor
    estimates of the interpolator sweeps, so this deck only places the sampling
    phase; the lane measures the phase it got.
    """
    # The far end idles at 0 V and sends one bit at twice the NRZ amplitude, which
    # is a lone 1 among 0s less its DC level. A step to the 0 level would charge the
    # coupling capacitors for a microsecond and read as ISI.
    pulse = [(0.0, 0.0), (launch, 0.0), (launch + EDGE, 2 * FAR_END_PPD), (launch + UI, 2 * FAR_END_PPD),
             (launch + UI + EDGE, 0.0), (stop, 0.0)]
    shifted = [("calh", False), ("calhb", True)]
    for prefix, key in (("b{}h", "ctle"), ("h1c{}h", "h1")):
        for k, bit in enumerate(code_bits(codes[key], 4)):
            shifted += [(prefix.format(k), bool(bit)), (prefix.format(k) + "b", not bit)]
    lines = [
        "* cleom front end and DFE clock path, sampling phase",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        f"Vcc vcc 0 PWL(0 0 {LANE_RAMP:.3e} {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {LANE_RAMP / 2:.3e} {{vdd}})",
        "Xbias vbt vcc 0 bias_gen",
        *[f"Vcode_ctle{k} ctle{k} 0 {{{'vdd' if bit else '0'}}}"
          for k, bit in enumerate(code_bits(codes["ctle"], 4))],
        *[f"Xlb{k} ctle{k} b{k}h b{k}hb vdd vcc 0 lshift" for k in range(4)],
        *[f"Vcode_{prefix}{k} {prefix}{k} 0 {{{'vdd' if bit else '0'}}}"
          for prefix, key in (("pie", "pi_early"), ("pil", "pi_late"))
          for k, bit in enumerate(code_bits(codes[key], 4))],
        "Vcode_cal cal 0 0",
        "Xlcal cal calh calhb vdd vcc 0 lshift",
        "* code lines held at their levels through the start",
        *hold_lines(shifted),
        *source_lines([], 200e-12, stop, launch, FRONT_END_CLOCK_START, smooth=True, far_points=pulse),
        "Xterm padp padn calh vcc 0 rx_term",
        "Xctle1 padp padn midp midn b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        "Xctle2 midp midn dinp dinn b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        "Cwire_dinp dinp 0 40f",
        "Cwire_dinn dinn 0 40f",
        *[f"Vcode_h1c{k} h1c{k} 0 {{{'vdd' if bit else '0'}}}"
          for k, bit in enumerate(code_bits(codes["h1"], 4))],
        *[f"Xlh1{k} h1c{k} h1c{k}h h1c{k}hb vdd vcc 0 lshift" for k in range(4)],
        "Xdac_h1 h1c0 h1c1 h1c2 h1c3 h1c0h h1c0hb h1c1h h1c1hb h1c2h h1c2hb h1c3h h1c3hb calh calhb cal"
        " h1p h1n vbt vcc 0 ref_dac",
        "Xclk_i ckip ckin ip in vbt vcc 0 clk_rx",
        "Xclk_q ckqp ckqn qp qn vbt vcc 0 clk_rx",
        "Xpi_dfe ip in qp qn 0 0 0 0 ckdp ckdn vbt vdd vcc 0 pi_dfe",
        "Xpi_early qn qp ip in pie0 pie1 pie2 pie3 ckep cken vbt vdd vcc 0 pi_early",
        "Xpi_late ip in qp qn pil0 pil1 pil2 pil3 cklp ckln vbt vdd vcc 0 pi_late",
        *comparator_lines(codes),
        *[line for which, node in (("dfe", "ckd"), ("early", "cke"), ("late", "ckl"))
          for line in pi_sweep.load_lines(which, node) if not line.startswith(f"Cin_{which}_comp")],
        extra,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_lines(codes):
    """The eight comparators on the CTLE output, clocked as in rx_slice, all against the h1 DAC."""
    clocks = {"dep": "ckdp ckdn", "dem": "ckdp ckdn", "dop": "ckdn ckdp", "dom": "ckdn ckdp",
              "mhe": "ckep cken", "mle": "ckep cken", "mhl": "cklp ckln", "mll": "cklp ckln"}
    lines = ["Vtrim_high trim_high 0 {vdd}"]
    for name, clock in clocks.items():
        reference = "h1n h1p" if name in ("dem", "dom") else "h1p h1n"
        bits = code_bits(codes["trim"][TRIM_NAMES[name]], 5)
        trims = " ".join("trim_high" if bit else "0" for bit in bits)
        lines.append(f"X{name} dinp dinn {reference} {clock} q{name}p q{name}n {trims} vbt vdd vcc 0 cml_comp")
    return lines


def front_end_phase(header, cells, folder, codes, name="phase"):
    """Peak time of the pulse response at the DFE input from the start of the bit at the far
    end, and the delay from the clock source to the DFE clock pins."""
    folder = Path(folder)
    launch = FRONT_END_LAUNCH
    stop = launch + 36 * UI
    probe = ["v(dinp)", "v(dinn)", "v(ckdp)", "v(ckdn)", "v(sck_ip)", "v(sck_in)"]
    wave_file = f"{name}.txt"
    control_text = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=7", "option klu", *[f"option {option}" for option in OPTIONS],
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e} uic",
        f"wrdata {wave_file} {' '.join(probe)}", "echo phase_done = 1", ".endc"])
    log = spice.run(front_end_deck(header, cells, codes, stop, launch, control_text), folder, name,
                    outputs=[wave_file])
    spice.measures(log, ["phase_done"])
    t, wave = spice.read_wrdata(folder / wave_file, probe)
    response = eye.pulse_cursors(t, wave["v(dinp)"] - wave["v(dinn)"], launch, UI, before=2, after=4)
    insertion = timing.delay(t, wave["v(sck_ip)"] - wave["v(sck_in)"],
                             wave["v(ckdp)"] - wave["v(ckdn)"], after=launch - 8 * UI)
    return response["peak_time"], insertion, response["cursors"]


def main():
    header, cells, folder = spice.environment()
    codes = tomllib.loads((ROOT / "benches" / "lane_codes.toml").read_text())
    started = time.process_time(), time.time()
    children = os.times()
    vdd = supply_vdd()

    # overrides for the recorded code sweep (make lane-sweep); never set in CI
    if os.environ.get("LANE_CTLE"):
        codes["ctle"] = int(os.environ["LANE_CTLE"])
        print(f"ctle_override = {codes['ctle']}")

    print("lane: pulse run of the front end for the sampling phase", file=sys.stderr, flush=True)
    peak, insertion, cursors = front_end_phase(header, cells, folder, codes)
    for k, value in cursors.items():
        print(f"cursor_{'m' if k < 0 else ''}{abs(k)}_mv = {value * 1e3:.2f}")
    if os.environ.get("LANE_PULSE_ONLY"):
        residual = sum(abs(c) for k, c in cursors.items() if k not in (0, 1))
        print(f"dfe_eye_estimate_mv = {2 * (cursors[0] - residual) * 1e3:.2f}")
        return 0

    phase = peak + codes["sample_offset_ps"] * 1e-12
    print(f"planned_phase_ps = {phase * 1e12:.2f}")
    print(f"planned_insertion_ps = {insertion * 1e12:.2f}")
    result = run(header, cells, folder, codes, phase, insertion_s=insertion, vdd=vdd)

    figures = result.figures
    after = os.times()
    figures["cpu_s"] = (time.process_time() - started[0] + after.children_user - children.children_user
                        + after.children_system - children.children_system)
    figures["cpu_s_per_bit"] = figures["cpu_s"] / figures["bits"]
    figures["wall_s"] = time.time() - started[1]
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
