#!/usr/bin/env python3
"""Clocked trip points through the logic's read paths against the static ones, one DFE and two monitor comparators."""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netlist, offset, spice  # noqa: E402
from measure.timing import crossings  # noqa: E402
from measure.validate import integer, number  # noqa: E402

PERIOD_NS = 0.125
# clock at the comparator pins, the pi follower levels of the offset bench
CLOCK_CM = 1.03
CLOCK_PPD = 0.3
CLOCK_SHARPNESS = 2.3
# DFE input through the CTLE's output load at its common mode, as in the monitor bench
SOURCE_OHM = 67
SOURCE_CM = 0.2
LINE_OHM = 200
# static CML levels of the outputs that the deck leaves out, through a latch load
CML_SWING = 0.25
CML_OHM = 250
SUPPLY_RAMP_NS = 1.0
STEP = "4p"

# Each phase holds the calibration setting of the logic for one monitor comparator. The
# comparator under test has its DAC at calibration, the other one of the XOR its DAC at the
# parked code, so the error bit is L (calvl) or the inverse of H (calvh). The static ramp comes
# first, with both DACs at calibration as in the offset bench.
PHASES = (
    {"name": "calvl", "calvh": 0, "calvl": 1, "monitor": "mle", "dfe": "dep"},
    {"name": "calvh", "calvh": 1, "calvl": 0, "monitor": "mhe", "dfe": None},
)
STATIC = {"calvh": 1, "calvl": 1}
PARKED = {"vh": 15, "vl": 0}

# Timeline in ns. The cal references are within 2 mV of zero 3.5 ns after the supplies start
# (typical), and the input is read against them at every instant. After a switch the parked DAC
# is past 15 mV within 0.5 ns, and the DAC that enters calibration is within 2 mV after 1 ns.
SETTLED_NS = 3.5
STATIC_MV = 15.0
STATIC_RAMP_NS = 0.5
EDGE_NS = 0.15
SWITCH_NS = 1.0
CLOCK_LEAD_NS = 0.5
PREAMBLE_BITS = 16
PREAMBLE_MV = 40.0
PREAMBLE_EDGE_NS = 0.02
SEED = 20261221
# Each clocked ramp spans the static trip point of its phase +-10 mV, slowly over the middle
# +-2.5 mV. There 4 mV/ns moves the input by 0.5 mV a decision, so a clocked trip point within
# 2.5 mV of the static one is known within 0.25 mV, and one farther out within 1.25 mV.
RAMP_MV = 10.0
NEAR_MV = 2.5
NEAR_MV_PER_NS = 4.0
FAR_MV_PER_NS = 20.0
# the longest lane latency read was 8 periods, and a lane is read up to half a word late
FLUSH_NS = 1.25

LANES = 4
MAX_LATENCY = 24
# a decision is read from the slave output three quarters of a period after its edge
SLAVE_READ = 0.75

SLAVES = {"dep": "qepp qepn", "mhe": "hep hen", "mle": "mlowp mlown"}
REFERENCES = {"dep": "h1", "mhe": "vh", "mle": "vl"}
DEMUXES = {"dfe": "qe", "monitor": "qr"}
# lines of rx_slice that the deck holds, by instance name
KEPT = ("xbias", "xdac_h1", "xdac_vh", "xdac_vl", "xdep", "xmux_e", "xlat_e", "xmhe", "xmle", "xxor_e",
        "xrsel_p", "xrsel_pd", "xrsel_n", "xrsel_nd", "xmux_err", "xdiv4", "xdiv2", "xdmx_e", "xdmx_r",
        "xmforce_ao", "xmforce_ap", "xrforce_at", "xrforce_ab", "xmforce_bo", "xmforce_bp", "xrforce_bt",
        "xrforce_bb", "cwire_forcea", "cwire_forceb", "cwire_dinp", "cwire_dinn", "cwire_ckdp", "cwire_ckdn",
        "cwire_ckep", "cwire_cken", "xcbal_ep", "xcbal_en")
# What the slice hangs on the kept nets from the blocks left out, per side: five comparators on
# the data input (10 fF each), three comparators and two latches on ckd (13 and 10 fF), one data
# demux on ck4 and ck2, a mux select on lep, one comparator on each threshold and three on h1,
# and the converters on every demux output.
LOADS = {"dinp dinn": 50, "ckdp ckdn": 59, "ck4p ck4n": 40, "ck2p ck2n": 75, "lep len": 10,
         "vhp vhn": 10, "vlp vln": 10, "h1p h1n": 30,
         **{f"qe{k}p qe{k}n": 10 for k in range(LANES)}, **{f"qr{k}p qr{k}n": 10 for k in range(LANES)}}
# outputs of the blocks left out, held at a fixed decision: dem into the even mux (its b input),
# lat_o onto the even mux select (b selected, which the override must beat), and the late XOR
# into the error mux
HELD = {"qemp qemn": 1, "lon lop": 1, "elp eln": 1}


class Timeline:
    """Instants of the run (ns) and the input shape at the data pins (mV) as PWL knots.

    The run adds each phase's centre to the shape, once the static trip points are known.
    """

    def __init__(self):
        self.knots = [(0.0, 0.0)]
        self.static = self.ramp(SETTLED_NS, STATIC_MV, STATIC_RAMP_NS)
        self.switches = [(self.static["end"], PHASES[0])]
        self.on = self.clock_instant(self.static["end"] + 0.1)
        # each preamble level is centred on an edge; rising edges fall on whole periods
        first = np.ceil((self.on + CLOCK_LEAD_NS + 0.5 * PERIOD_NS) / PERIOD_NS) * PERIOD_NS
        self.preamble = (first - 0.5 * PERIOD_NS, first + (PREAMBLE_BITS - 0.5) * PERIOD_NS)
        self.bits = np.random.default_rng(SEED).integers(0, 2, PREAMBLE_BITS)
        for k, bit in enumerate(self.bits):
            edge = first + (k - 0.5) * PERIOD_NS
            self.knots += [(edge, self.knots[-1][1]), (edge + PREAMBLE_EDGE_NS, PREAMBLE_MV if bit else -PREAMBLE_MV)]
        self.knots.append((self.preamble[1], self.knots[-1][1]))
        now = self.preamble[1]
        self.phases = []
        for number_, phase in enumerate(PHASES):
            if number_:
                self.switches.append((now, phase))
                now += SWITCH_NS
            low = now + EDGE_NS
            self.knots += [(now, self.knots[-1][1]), (low, -RAMP_MV)]
            top = self.sweep(low, RAMP_MV)
            bottom = self.sweep(top, -RAMP_MV)
            self.knots.append((bottom + EDGE_NS, 0.0))
            self.phases.append({**phase, "begin": now, "up": (low, top), "down": (top, bottom)})
            now = bottom + EDGE_NS
        self.off = self.clock_instant(now + FLUSH_NS)
        # a second static ramp once the clocks stop, for the comparators whose reference is
        # still at calibration
        self.last = self.ramp(self.off + 0.1, STATIC_MV, STATIC_RAMP_NS)
        self.end = self.last["end"] + 0.1

    def ramp(self, start, millivolts, length):
        """Input down to -millivolts, up to +millivolts, down again and back to zero."""
        up = start + EDGE_NS
        down = up + length
        back = down + length
        self.knots += [(start, 0.0), (up, -millivolts), (down, millivolts), (back, -millivolts),
                       (back + EDGE_NS, 0.0)]
        return {"up": (up, down), "down": (down, back), "end": back + EDGE_NS}

    def sweep(self, start, target):
        """Input from -target to target, slowly through the middle; returns the end."""
        sign = np.sign(target)
        outer = (RAMP_MV - NEAR_MV) / FAR_MV_PER_NS
        inner = 2 * NEAR_MV / NEAR_MV_PER_NS
        self.knots += [(start + outer, -sign * NEAR_MV), (start + outer + inner, sign * NEAR_MV),
                       (start + 2 * outer + inner, target)]
        return start + 2 * outer + inner

    @staticmethod
    def clock_instant(after):
        """First instant at or after `after` where the running clock would sit at its low level."""
        return float(np.ceil((after - 0.75 * PERIOD_NS) / PERIOD_NS) * PERIOD_NS + 0.75 * PERIOD_NS)


def pwl(points, scale=1.0):
    knots = [(-1e3, points[0][1]), *points, (1e4, points[-1][1])]
    return "pwl(time * 1e9, " + ", ".join(f"{t:.4f}, {v * scale:.6g}" for t, v in knots) + ")"


def clock_expression(on, off):
    """Differential clock that runs from `on` to `off` and holds ckp low outside, so the masters
    track.

    Both instants fall where the running clock is at its low level, so the wave has no step.
    Rising zero crossings fall on whole periods.
    """
    omega = 2 * np.pi / (PERIOD_NS * 1e-9)
    wave = f"tanh({CLOCK_SHARPNESS} * sin({omega:.9e} * time)) / tanh({CLOCK_SHARPNESS})"
    return f"{CLOCK_PPD:.4g} * ((time >= {on * 1e-9:.6e} && time < {off * 1e-9:.6e}) ? {wave} : -1)"


def slice_lines(text):
    """The kept lines of rx_slice, with every missing name reported."""
    _, body = offset.slice_body(text)
    found = {line.split()[0].lower(): line for line in body}
    missing = [name for name in KEPT if name not in found]
    if missing:
        raise ValueError(f"rx_slice lacks {', '.join(missing)}")
    return [found[name] for name in KEPT]


def code_lines(timeline):
    """Code bits at vdd and the level shifters' 2.5 V lines at vcc, each through 200 ohm."""
    steady = {"cal": 1, "dfe_open": 1, "dfe_pick": 0, "err_late": 0}
    steady.update({f"h1c{bit}": offset.CAL_CODES["h1"] >> bit & 1 for bit in range(4)})
    steady.update({f"vhc{bit}": PARKED["vh"] >> bit & 1 for bit in range(4)})
    steady.update({f"vlc{bit}": PARKED["vl"] >> bit & 1 for bit in range(4)})
    schedules = {name: [(0.0, value)] for name, value in steady.items()}
    for name in ("calvh", "calvl"):
        schedules[name] = [(0.0, STATIC[name])]
        for instant, phase in timeline.switches:
            if phase[name] != schedules[name][-1][1]:
                schedules[name] += [(instant, schedules[name][-1][1]), (instant + 0.1, phase[name])]
    shifted = {"cal": "calh", "calvh": "cvhh", "calvl": "cvlh", "err_late": "selh", "dfe_open": "openh",
               "dfe_pick": "pickh", **{f"{dac}c{bit}": f"{dac}c{bit}h" for dac in ("h1", "vh", "vl")
                                       for bit in range(4)}}
    lines = []
    for name, points in schedules.items():
        lines += [f"B_{name} s_{name} 0 V = v(vdd) * {pwl(points)}", f"R_{name} s_{name} {name} {LINE_OHM}"]
        high = shifted[name]
        inverse = [(t, 1 - v) for t, v in points]
        for node, values in ((high, points), (f"{high}b", inverse)):
            lines += [f"B_{node} s_{node} 0 V = v(vcc) * {pwl(values)}", f"R_{node} s_{node} {node} {LINE_OHM}"]
    return lines


def deck(header, cells, slice_text, timeline):
    clock = clock_expression(timeline.on, timeline.off)
    lines = [
        "* clocked trip points through the read paths",
        f".include {header}",
        f".include {cells}",
        "Vss vss 0 0",
        f"Vcc vcc 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_NS / 2}n {{vdd}})",
        "* trims at no trim current",
        f"Vt_on t_on 0 PWL(0 0 {SUPPLY_RAMP_NS / 2}n {{vdd}})",
        f"Rt_off t_off 0 {LINE_OHM}",
        *code_lines(timeline),
        "* DFE input through the CTLE output load",
        f"Vdin_cm dcm 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vcc - {SOURCE_CM}}})",
        "Vcentre centre 0 DC 0",
        f"Bdin din 0 V = v(centre) + {pwl(timeline.knots, 1e-3)}",
        "Bdin_p sdinp dcm V = 0.5 * v(din)",
        "Bdin_n sdinn dcm V = -0.5 * v(din)",
        f"Rdin_p sdinp dinp {SOURCE_OHM}",
        f"Rdin_n sdinn dinn {SOURCE_OHM}",
        "* DFE and early clocks at pure I, through 50 ohm from the interpolator followers",
        f"Vck_cm sck_cm 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vcc - {CLOCK_CM}}})",
        f"Bck ck 0 V = {clock}",
    ]
    for net in ("ckd", "cke"):
        lines += [f"Bck_{net}p s_{net}p sck_cm V = 0.5 * v(ck)", f"Bck_{net}n s_{net}n sck_cm V = -0.5 * v(ck)",
                  f"Rck_{net}p s_{net}p {net}p 50", f"Rck_{net}n s_{net}n {net}n 50"]
    lines.append("* outputs of the blocks left out, at a fixed decision")
    for pair, value in HELD.items():
        plus, minus = pair.split()
        for node, level in ((plus, value), (minus, 1 - value)):
            drop = "" if level else f" - {CML_SWING}"
            lines += [f"Vheld_{node} s_{node} 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vcc{drop}}})",
                      f"Rheld_{node} s_{node} {node} {CML_OHM}"]
    lines.append("* inputs of the blocks left out")
    for pair, femto in LOADS.items():
        lines += [f"Cload_{node} {node} vss {femto}f" for node in pair.split()]
    body = []
    for line in slice_lines(slice_text):
        words = line.split()
        if words[-1].lower() == "cml_comp":
            words = words[:9] + ["t_off"] * (offset.TRIM_BITS - 1) + ["t_on"] + words[9 + offset.TRIM_BITS:]
        body.append(" ".join(words))
    lines += ["* the slice's own lines", *body,
              ".option klu reltol=2e-3",
              f".save {' '.join(VECTORS)}",
              ".end"]
    return "\n".join(lines) + "\n"


VECTORS = (["v(dinp)", "v(dinn)", "v(ckdp)", "v(ckdn)", "v(ckep)", "v(cken)", "v(h1p)", "v(h1n)",
            "v(vhp)", "v(vhn)", "v(vlp)", "v(vln)"]
           + [f"v({node})" for pair in SLAVES.values() for node in pair.split()]
           + [f"v(x{name}.{node})" for name in SLAVES for node in ("mp", "mn")]
           + [f"v({prefix}{k}{side})" for prefix in DEMUXES.values() for k in range(LANES) for side in "pn"])


# measurement

def static_trip(time, din, master, windows):
    """Mean of the data inputs where the master output changes sign on the ramp up and down."""
    return float(np.mean([offset.ramp_threshold(time, din, master, window)[1] for window in windows]))


def edge_decisions(time, clock, output, window):
    """Rising clock edges inside a window and the decision that the output holds after each."""
    edges = crossings(time, clock, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges + PERIOD_NS * 1e-9 <= window[1])]
    if edges.size < 2:
        raise ValueError("no clock edges in the window")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - PERIOD_NS * 1e-9) > 0.05 * PERIOD_NS * 1e-9):
        raise ValueError("the clock edges are not one period apart")
    return edges, np.interp(edges + SLAVE_READ * PERIOD_NS * 1e-9, time, output) > 0


def lane_reads(time, lane, window, spacing):
    """Instants a word apart, placed farthest from the lane's own changes, and the lane's value there."""
    inside = (time >= window[0]) & (time <= window[1])
    changes = crossings(time[inside], lane[inside], 0.0, "both")
    phases = np.arange(0.0, spacing, spacing / 50)
    if changes.size:
        distance = [np.min(np.abs((changes - window[0] - phase + spacing / 2) % spacing - spacing / 2))
                    for phase in phases]
        phase = phases[int(np.argmax(distance))]
    else:
        phase = spacing / 2
    instants = window[0] + phase + spacing * np.arange(int((window[1] - window[0] - phase) // spacing) + 1)
    instants = instants[instants <= window[1]]
    return instants, np.interp(instants, time, lane) > 0


def candidates(instants, values, edges, expected, fixed, record):
    """Latencies in clock periods at which one lane reads the preamble without a miss.

    The lane's value at each instant is held against the decision of the edge that many periods
    before the last edge at or before the instant. Returns {latency: (edge index of every
    instant, misses over the `record` edges)} for the latencies without a miss on the `fixed`
    edges.
    """
    last = np.searchsorted(edges, instants, side="right") - 1
    # past the last edge read, the edge before an instant is not known
    last[instants >= edges[-1] + (edges[-1] - edges[-2])] = -MAX_LATENCY - 1
    found = {}
    for latency in range(1, MAX_LATENCY + 1):
        index = last - latency
        preamble = np.isin(index, fixed)
        kept = np.isin(index, record)
        if preamble.sum() >= 2 and np.all(values[preamble] == expected[index[preamble]]):
            found[latency] = (np.where(kept, index, -1), int(np.sum(values[kept] != expected[index[kept]])))
    return found


def read_decisions(lanes, edges, expected, fixed, window, spacing=LANES * PERIOD_NS * 1e-9, flush=FLUSH_NS):
    """Decisions read at the demux lanes, by edge index (-1 where no lane reads an edge).

    Every lane must read the preamble without a miss at one or more latencies. Of the choices
    of a latency a lane that read every preamble edge exactly once and no later edge twice, the
    one with the fewest misses over the whole record wins, and it must win alone.
    """
    record = np.flatnonzero((edges >= edges[fixed[0]]) & (edges < window[1] - flush * 1e-9))
    reads = [lane_reads(time, wave, window, spacing) for time, wave in lanes]
    options = [candidates(instants, values, edges, expected, fixed, record) for instants, values in reads]
    scored = []
    for combination in np.ndindex(*[len(option) for option in options]):
        picks = [list(option.items())[k] for option, k in zip(options, combination)]
        covered = np.concatenate([index[index >= 0] for _, (index, _) in picks])
        if np.unique(covered).size != covered.size or not np.all(np.isin(fixed, covered)):
            continue
        scored.append((sum(misses for _, (_, misses) in picks), picks))
    scored.sort(key=lambda item: item[0])
    if not scored or (len(scored) > 1 and scored[1][0] == scored[0][0]):
        raise ValueError(f"the demux lanes read the preamble in {len(scored)} ways, and no one way is best")
    read = np.full(edges.size, -1)
    for (latency, (index, _)), (_, values) in zip(scored[0][1], reads):
        inside = index >= 0
        read[index[inside]] = values[inside].astype(int)
    return read, [latency for latency, _ in scored[0][1]]


def clocked_trip(din, decisions, rising):
    """Input midway between the last decision on the old side and the first on the new one.

    On a ramp up the decisions must go from 0 to 1 exactly once, and on a ramp down from 1 to 0.
    """
    din = np.asarray(din, dtype=float)
    decisions = np.asarray(decisions)
    if din.size < 2 or din.size != decisions.size or np.any(decisions < 0):
        raise ValueError("a ramp needs a decision at every edge")
    steps = np.diff(din)
    if (rising and np.any(steps <= 0)) or (not rising and np.any(steps >= 0)):
        raise ValueError("the input is not monotonic over the ramp")
    start = 0 if rising else 1
    changes = np.flatnonzero(decisions[1:] != decisions[:-1])
    if changes.size != 1 or decisions[0] != start:
        raise ValueError(f"the decisions change {changes.size} times on the ramp, starting at {decisions[0]}")
    k = changes[0]
    return float((din[k] + din[k + 1]) / 2)


def agreement(found):
    """Worst |clocked - static| over both directions and every comparator, with its name."""
    if not found:
        raise ValueError("no trip points")
    worst = None
    for name, trips in found.items():
        static = number(f"{name} static", trips["static"])
        for direction in ("up", "down"):
            gap = abs(number(f"{name} {direction}", trips[direction]) - static)
            if worst is None or gap > worst[0]:
                worst = (gap, name, direction)
    return worst


def inputs(waves):
    """Data input less each comparator's reference, in volts."""
    din = waves["v(dinp)"] - waves["v(dinn)"]
    return {name: din - (waves[f"v({reference}p)"] - waves[f"v({reference}n)"])
            for name, reference in REFERENCES.items()}


def statics(time, waves, ramp, names=tuple(SLAVES)):
    """Static trip points of the named comparators on a ramp with the clocks held."""
    windows = [tuple(edge * 1e-9 for edge in ramp[key]) for key in ("up", "down")]
    levels = inputs(waves)
    return {name: static_trip(time, levels[name], waves[f"v(x{name}.mp)"] - waves[f"v(x{name}.mn)"], windows)
            for name in names}


def nearest_static(before, after, phase, ramps):
    """The static trip point measured nearer in time to the clocked ramps of a phase."""
    middle = (phase["up"][0] + phase["down"][1]) / 2
    first, last = ((ramp["up"][0] + ramp["down"][1]) / 2 for ramp in ramps)
    return after if after is not None and abs(last - middle) < abs(first - middle) else before


def analyse(time, waves, timeline):
    """Static and clocked trip points of each comparator under test, in volts of input."""
    levels = inputs(waves)
    before = statics(time, waves, timeline.static)
    # after the clocks stop VL is parked, so mle has no second static trip point
    after = statics(time, waves, timeline.last, ("dep", "mhe"))
    found = {name: {"before": value, "after": after.get(name)} for name, value in before.items()}
    window = (timeline.on * 1e-9, timeline.off * 1e-9)
    clocks = {"dfe": waves["v(ckdp)"] - waves["v(ckdn)"], "monitor": waves["v(ckep)"] - waves["v(cken)"]}
    slaves = {name: waves[f"v({pair.split()[0]})"] - waves[f"v({pair.split()[1]})"] for name, pair in SLAVES.items()}
    edges, decisions = {}, {}
    for name, path in (("dep", "dfe"), ("mhe", "monitor"), ("mle", "monitor")):
        edges[path], decisions[name] = edge_decisions(time, clocks[path], slaves[name], window)
    # the error bit is the XOR of both monitor decisions
    expected = {"dfe": decisions["dep"], "monitor": decisions["mhe"] ^ decisions["mle"]}

    # During the preamble dep and mle follow the input, while VH leaves calibration.
    reads, misses, latencies = {}, 0, {}
    for path, followers in (("dfe", ("dep",)), ("monitor", ("mle",))):
        stamps = edges[path]
        fixed = np.flatnonzero((stamps >= timeline.preamble[0] * 1e-9) & (stamps <= timeline.preamble[1] * 1e-9))
        if fixed.size < PREAMBLE_BITS - 1:
            raise ValueError("the preamble has too few edges")
        for name in followers:
            if np.any(decisions[name][fixed] != (np.interp(stamps[fixed], time, levels[name]) > 0)):
                raise ValueError(f"{name} does not follow the preamble")
        lanes = [(time, waves[f"v({DEMUXES[path]}{k}p)"] - waves[f"v({DEMUXES[path]}{k}n)"]) for k in range(LANES)]
        reads[path], latencies[path] = read_decisions(lanes, stamps, expected[path].astype(int), fixed, window)
        after = stamps > timeline.preamble[1] * 1e-9
        if np.any(reads[path][after & (stamps < window[1] - FLUSH_NS * 1e-9)] < 0):
            raise ValueError(f"the {path} lanes leave edges after the preamble unread")
        checked = after & (reads[path] >= 0)
        misses += int(np.sum(reads[path][checked] != expected[path][checked]))

    for phase in timeline.phases:
        span = (edges["monitor"] >= phase["begin"] * 1e-9) & (edges["monitor"] <= phase["down"][1] * 1e-9)
        tested = phase["monitor"]
        other = "mhe" if tested == "mle" else "mle"
        parked = np.unique(decisions[other][span])
        if parked.size != 1:
            raise ValueError(f"{other} is not parked during the {phase['name']} phase")
        for path, name in (("dfe", phase["dfe"]), ("monitor", tested)):
            if name is None:
                continue
            read = reads[path]
            if path == "monitor":
                read = np.where(read >= 0, read ^ int(parked[0]), -1)
            at = np.interp(edges[path], time, levels[name])
            found[name]["static"] = nearest_static(found[name]["before"], found[name]["after"], phase,
                                                   (timeline.static, timeline.last))
            for direction in ("up", "down"):
                inside = (edges[path] >= phase[direction][0] * 1e-9) & (edges[path] <= phase[direction][1] * 1e-9)
                found[name][direction] = clocked_trip(at[inside], read[inside], direction == "up")
    found = {name: trips for name, trips in found.items() if "up" in trips}
    return {"trips": found, "misses": misses, "latencies": latencies}


def report(result):
    gap, name, direction = agreement(result["trips"])
    lines = [f"worst_mv = {gap * 1e3:.3f}"]
    for key, trips in result["trips"].items():
        lines += [f"static_mv_{key} = {trips['static'] * 1e3:.3f}",
                  *([f"static_drift_mv_{key} = {(trips['after'] - trips['before']) * 1e3:.3f}"]
                    if trips.get("after") is not None else []),
                  f"up_mv_{key} = {trips['up'] * 1e3:.3f}",
                  f"down_mv_{key} = {trips['down'] * 1e3:.3f}",
                  f"hysteresis_mv_{key} = {(trips['up'] - trips['down']) * 1e3:.3f}",
                  f"centre_mv_{key} = {((trips['up'] + trips['down']) / 2 - trips['static']) * 1e3:.3f}"]
    lines.append(f"worst_comparator = {offset.COMPARATORS.index(name)}")
    lines.append(f"worst_direction_up = {int(direction == 'up')}")
    lines.append(f"read_misses = {result['misses']}")
    return lines


def run(header, cells, folder):
    """The run, with a stop after the static ramp to centre each phase's clocked ramps on its
    static trip points."""
    timeline = Timeline()
    text = deck(header, cells, (ROOT / "circuits" / "rx_slice.sp").read_text(), timeline)
    session = offset.Session(text, folder, "trip_agree", STEP)
    started = time.time()

    def advance(stop):
        session.advance_to(stop)
        print(f"trip_agree: {stop:.1f} of {timeline.end:.1f} ns after {time.time() - started:.0f} s",
              file=sys.stderr, flush=True)

    try:
        advance(timeline.static["end"])
        time_axis, waves = spice.read_wrdata(session.write("static.txt", VECTORS), VECTORS)
        static = statics(time_axis, waves, timeline.static)
        centres = [np.mean([static[name] for name in (phase["monitor"], phase["dfe"]) if name])
                   for phase in timeline.phases]
        session.set("Vcentre", centres[0])
        for stop in np.arange(10.0, timeline.switches[1][0], 5.0):
            advance(stop)
        advance(timeline.switches[1][0])
        session.set("Vcentre", centres[1])
        for stop in [*np.arange(timeline.switches[1][0] + 5.0, timeline.end, 5.0), timeline.end]:
            advance(stop)
        time_axis, waves = spice.read_wrdata(session.write("trip_agree.txt", VECTORS), VECTORS)
    finally:
        session.close()
    return analyse(time_axis, waves, timeline)


def main():
    started = time.process_time()
    header, cells, folder = spice.environment()
    result = run(header, cells, folder)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print("\n".join(report(result) + [f"cpu_s = {cpu:.1f}"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"trip_agree bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
