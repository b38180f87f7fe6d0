#!/usr/bin/env python3
"""Trim search of every comparator of one mismatch draw, static and then clocked through the logic's read paths."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset, spice, trip_agree  # noqa: E402
from measure.timing import crossings  # noqa: E402

# Only the clock chain and the converters go. The clocks come from sources at the comparator
# pins as in the trip-point bench, and the decisions are read at the demux outputs. The odd DFE
# comparators get clock nets of their own, as in the offset bench, so that their masters track
# while the clocks are held; running, those nets carry ckd crossed.
DROPPED = re.compile(r"x(cv|clk|pi)_?\w*$")
STEP = trip_agree.STEP
PERIOD_NS = trip_agree.PERIOD_NS
RAMP_NS = 3.0

# The far end runs slightly slow, so the even bits drift by a sixteenth of a UI a decision
# against the clock and a count of 16 decisions takes each even bit of the pattern at two
# phases, as a clock unlocked from the far end would over a longer count.
COUNT = 16
FAR_UI_NS = PERIOD_NS / (2 + 1 / COUNT)
SETTLE_NS = 0.25
SLOT_NS = SETTLE_NS + COUNT * PERIOD_NS
SLOTS = 12
# a DAC that enters or leaves calibration settles within 2 mV in 1 ns (typical), and a select
# change needs the pipeline to empty
SWITCH_NS = 1.5
# decisions are compared with the demux lanes away from a change of setting
GUARD_NS = 1.5
MAX_LATENCY = 24
MARGIN = 3

# The logic's order: the DFE pairs with dfe_pick, and the monitor comparators one at a time
# through the error bit. Each DFE pair is searched beside a monitor comparator of the same
# calvh setting, because the two read paths share nothing.
GROUPS = (
    {"names": ("dep", "dop", "mhe"), "dfe_pick": 0, "calvh": 1, "calvl": 0, "err_late": 0},
    {"names": ("dem", "dom", "mhl"), "dfe_pick": 1, "calvh": 1, "calvl": 0, "err_late": 1},
    {"names": ("mle",), "dfe_pick": 1, "calvh": 0, "calvl": 1, "err_late": 0},
    {"names": ("mll",), "dfe_pick": 1, "calvh": 0, "calvl": 1, "err_late": 1},
)
SWITCHED = ("dfe_pick", "calvh", "calvl", "err_late")
SLAVES = {"dep": "qepp qepn", "dem": "qemp qemn", "dop": "qopp qopn", "dom": "qomp qomn",
          "mhe": "hep hen", "mle": "mlowp mlown", "mhl": "hlp hln", "mll": "llp lln"}
CLOCK_OF = {"dep": "ckd", "dem": "ckd", "dop": "cko", "dom": "cko", "mhe": "cke", "mle": "cke",
            "mhl": "ckl", "mll": "ckl"}
LANES = {"even": "qe", "odd": "qo", "error": "qr"}
# Each demux input holds a decision for the second half of the period after its edge: lep from
# lat_e, lop from lat_o, and emp from the error select behind the XOR's retiming latch. A count
# is read there, because a decision that resolves late can reach the path other than the slave
# shows it later; only the demux itself is left to the check after the run.
INPUTS = {"even": "lep len", "odd": "lop lon", "error": "emp emn"}
PATH_OF = {"dep": "even", "dem": "even", "dop": "odd", "dom": "odd",
           "mhe": "error", "mle": "error", "mhl": "error", "mll": "error"}
# a monitor comparator's own decision is the error bit less the parked one: L is 1 under calvh,
# H is 0 under calvl
PARKED = {"mhe": 1, "mhl": 1, "mle": 0, "mll": 0}
CLOCK_VECTORS = ["v(ckdp)", "v(ckdn)", "v(ckep)", "v(cken)", "v(cklp)", "v(ckln)", "v(ckop)", "v(ckon)"]
VECTORS = (offset.VECTORS + CLOCK_VECTORS
           + [f"v({node})" for pair in SLAVES.values() for node in pair.split()]
           + [f"v({prefix}{k}{side})" for prefix in LANES.values() for k in range(trip_agree.LANES)
              for side in "pn"]
           + [f"v({node})" for pair in INPUTS.values() for node in pair.split()])
INPUT_VECTORS = CLOCK_VECTORS + [f"v({node})" for pair in INPUTS.values() for node in pair.split()]


def far_lines():
    """Far end: a read ramp that starts where read_at (ns) says, and the pattern while send is 1.

    The pattern repeats without end, so a search may take as many slots as it needs.
    """
    period = len(offset.PATTERN) * FAR_UI_NS
    knots = [(0.0, offset.DATA_VOLTS if offset.PATTERN[-1] == "1" else -offset.DATA_VOLTS)]
    for n, bit in enumerate(offset.PATTERN):
        level = offset.DATA_VOLTS if bit == "1" else -offset.DATA_VOLTS
        knots += [(n * FAR_UI_NS, knots[-1][1]), (n * FAR_UI_NS + 0.025, level)]
    knots.append((period, knots[-1][1]))
    phase = f"(time * 1e9 - {period:.6f} * floor(time * 1e9 / {period:.6f}))"
    data = f"pwl({phase}, " + ", ".join(f"{t:.5f}, {v:.4g}" for t, v in knots[1:]) + ")"
    edge, length, volts = offset.EDGE_NS, offset.READ_RAMP_NS, offset.READ_VOLTS
    ramp = [(-1e3, 0.0), (0.0, 0.0), (edge, -volts), (edge + length, volts), (edge + 2 * length, -volts),
            (2 * edge + 2 * length, 0.0), (1e4, 0.0)]
    ramp_expression = "pwl(time * 1e9 - v(read_at), " + ", ".join(f"{t:.4f}, {v:.4f}" for t, v in ramp) + ")"
    return ["Vsend send 0 DC 0",
            "Vread_at read_at 0 DC 1e4",
            f"Bfar_data far_data 0 V = {data}",
            f"Bfar_ramp far_ramp 0 V = {ramp_expression}",
            "Bfar_p farp 0 V = 0.5 * (v(far_ramp) + v(send) * v(far_data))",
            "Bfar_n farn 0 V = -0.5 * (v(far_ramp) + v(send) * v(far_data))"]


def read_window(start):
    """Read windows of a ramp started at `start` (ns at the far end), as offset.Schedule.ramp gives."""
    edge, length, delay = offset.EDGE_NS, offset.READ_RAMP_NS, offset.CHANNEL_DELAY_NS
    up = start + edge
    return {"zero": start, "up": (up + delay, up + length + delay), "down": (up + length + delay, up + 2 * length + delay),
            "end": up + 2 * length + edge + delay}


def deck(header, cells, slice_text):
    """Deck text and the control ports; trims at no trim, calibration on, the clocks held."""
    ports, body, _, shifters = offset.reduced_slice(slice_text, DROPPED)
    controls = offset.code_ports(ports)
    high = offset.initial_levels(controls) | {"dfe_open"}
    trims = {f"{name}_t{bit}" for name in offset.COMPARATORS for bit in range(offset.TRIM_BITS)}
    shifted = {port: (plus, minus) for port, plus, minus in shifters}
    lines = [
        "* offset searches, slice without its clock chain, read at the demux outputs",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "Vss vss 0 0",
        f"Vcc vcc 0 PWL(0 0 {RAMP_NS}n {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
        "* code bits and the level shifters' 2.5 V lines through 200 ohm, each set by its level source",
    ]
    for port in controls:
        if port in trims:
            continue
        lines += [f"Vlevel_{port} level_{port} 0 DC {int(port in high)}",
                  f"B_{port} {port} 0 V = v(vdd) * v(level_{port})"]
        for net, sign in zip(shifted.get(port, ()), ("", "1 - ")):
            if net:
                lines += [f"B_{net} s_{net} 0 V = v(vcc) * ({sign}v(level_{port}))",
                          f"R_{net} s_{net} {net} {offset.LINE_OHM}"]
    lines += [
        "* trim bits through 20 ps of RC, as from a logic gate",
        *[line for port in sorted(trims) for line in (f"V_{port} s_{port} 0 DC {'{vdd}' if port in high else '0'}",
                                                      f"Rs_{port} s_{port} {port} 2k", f"Cs_{port} {port} 0 10f")],
        *far_lines(),
        "* far end through 50 ohm a side, the channel and AC coupling, as in the lane",
        "Rfar_p farp chp 50",
        "Rfar_n farn chn 50",
        "Xch_p chp linep channel",
        "Xch_n chn linen channel",
        "Cac_p linep padp 10n IC={-0.9 * vcc}",
        "Cac_n linen padn 10n IC={-0.9 * vcc}",
        "* DFE, early and late clocks at pure I, held with every master tracking while run is 0",
        f"Vck_cm sck_cm 0 PWL(0 0 {RAMP_NS}n {{vcc - {trip_agree.CLOCK_CM}}})",
        "Vrun run 0 DC 0",
        f"Bck ck 0 V = {trip_agree.CLOCK_PPD} * (v(run) > 0.5 ? {wave()} : -1)",
        f"Bck_odd cko 0 V = {trip_agree.CLOCK_PPD} * (v(run) > 0.5 ? -{wave()} : -1)",
    ]
    for net, source in (("ckd", "ck"), ("cke", "ck"), ("ckl", "ck"), ("cko", "cko")):
        lines += [f"Bck_{net}p s_{net}p sck_cm V = 0.5 * v({source})",
                  f"Bck_{net}n s_{net}n sck_cm V = -0.5 * v({source})",
                  f"Rck_{net}p s_{net}p {net}p 50", f"Rck_{net}n s_{net}n {net}n 50"]
    # the odd comparators' share of the ckd wire
    lines += [f"Cwire_{net} {net} vss 40f" for net in offset.ODD_CLOCKS]
    lines += [*body, ".option klu reltol=2e-3", f".save {' '.join(VECTORS + ['v(vdd)', 'v(vcc)'])}", ".end"]
    return "\n".join(lines) + "\n", controls


def wave():
    omega = 2 * np.pi / (PERIOD_NS * 1e-9)
    return f"tanh({trip_agree.CLOCK_SHARPNESS} * sin({omega:.9e} * time)) / tanh({trip_agree.CLOCK_SHARPNESS})"


def next_low(after):
    return trip_agree.Timeline.clock_instant(after)


class ClockedBench(offset.Bench):
    """The slice with its clocks running: a slot counts each comparator's last decisions.

    The code levels of calibration are set through `configure`, and every change is kept with
    its instant for the check of the read paths.
    """

    def __init__(self, session, controls):
        super().__init__(session, controls)
        self.levels = {"dfe_pick": 0, "calvh": 1, "calvl": 1, "err_late": 0}
        self.history = [(0.0, dict(self.levels))]

    def configure(self, values):
        changed = [port for port, value in values.items() if self.levels[port] != value]
        for port in changed:
            self.session.set(f"Vlevel_{port}", values[port])
            self.levels[port] = values[port]
        if changed:
            self.history.append((self.session.now, dict(self.levels)))
        return changed

    def static_sample(self, length=offset.SLOT_NS, count=offset.COUNT):
        return offset.Bench.sample(self, length, count)

    def sample(self, length=SLOT_NS, count=COUNT):
        self.session.advance_to(self.session.now + length)
        time_axis, waves = spice.read_wrdata(self.session.write("slot.txt", INPUT_VECTORS), INPUT_VECTORS)
        return {name: np.where(decisions, 1.0, -1.0) for name, decisions in
                path_decisions(time_axis, waves, count, self.session.now * 1e-9).items()}


class StaticView:
    """The bench as the static search sees it: masters read at 128 instants, clocks held."""

    def __init__(self, bench):
        self.bench = bench

    def trim(self, name, value):
        self.bench.trim(name, value)

    def sample(self, length=offset.SLOT_NS, count=offset.COUNT):
        return self.bench.static_sample(length, count)


def clock_waves(waves):
    return {net: waves[f"v({net}p)"] - waves[f"v({net}n)"] for net in ("ckd", "cke", "ckl", "cko")}


def slave(time_axis, waves, name, instants):
    plus, minus = SLAVES[name].split()
    return np.interp(instants, time_axis, waves[f"v({plus})"] - waves[f"v({minus})"]) > 0


def path_decisions(time_axis, waves, count, now):
    """The last `count` decisions of every comparator as its read path holds them at the demux
    input, a monitor comparator's with the parked one taken out."""
    clocks = clock_waves(waves)
    lag = trip_agree.SLAVE_READ * PERIOD_NS * 1e-9
    found = {}
    for name, path in PATH_OF.items():
        edges = crossings(time_axis, clocks[CLOCK_OF[name]], 0.0, "rise")
        edges = edges[edges + lag <= now][-count:]
        if edges.size != count:
            raise RuntimeError(f"{name} took {edges.size} decisions in the slot, not {count}")
        plus, minus = INPUTS[path].split()
        held = np.interp(edges + lag, time_axis, waves[f"v({plus})"] - waves[f"v({minus})"]) > 0
        found[name] = held ^ bool(PARKED.get(name, 0))
    return found


def offsets(time_axis, waves, read):
    """Offset of every comparator on a read ramp, against the CTLE output at zero far end."""
    din = waves["v(dinp)"] - waves["v(dinn)"]
    zero = offset.value_at(time_axis, din, read["zero"] * 1e-9)
    found = {}
    for name in offset.COMPARATORS:
        master = waves[f"v(x{name}.mp)"] - waves[f"v(x{name}.mn)"]
        levels = [offset.ramp_threshold(time_axis, din, master, tuple(edge * 1e-9 for edge in read[key]))[1]
                  for key in ("up", "down")]
        found[name] = float(np.mean(levels)) - zero
    return found


def setting_at(history, instants):
    """The code levels in force at each instant (s), from the bench's history."""
    starts = np.array([instant for instant, _ in history]) * 1e-9
    index = np.searchsorted(starts, instants, side="right") - 1
    return [history[k][1] for k in index]


# each demux: its clock, the comparators that its mux passes by the select, and the select
PATHS = {"even": ("ckd", ("dep", "dem"), "dfe_pick"),
         "odd": ("cko", ("dop", "dom"), "dfe_pick"),
         "error": ("cke", (("mhe", "mle"), ("mhl", "mll")), "err_late")}


def align_lanes(lanes, edges, expected, usable, window, spacing=trip_agree.LANES * PERIOD_NS * 1e-9):
    """Decisions read at the demux lanes by edge index (-1 where no lane reads an edge).

    The far end's pattern repeats every eight decisions, so no short stretch fixes a lane's
    latency. Each lane takes the latency with the fewest misses over the `usable` edges of the
    whole search, which must beat every other latency by MARGIN misses, and the four lanes must
    then read every usable edge exactly once.
    """
    read = np.full(edges.size, -1)
    for time_axis, wave in lanes:
        instants, values = trip_agree.lane_reads(time_axis, wave, window, spacing)
        last = np.searchsorted(edges, instants, side="right") - 1
        last[instants >= edges[-1] + PERIOD_NS * 1e-9] = -MAX_LATENCY - 1
        scored = []
        for latency in range(1, MAX_LATENCY + 1):
            index = last - latency
            kept = np.isin(index, usable)
            if kept.sum() >= len(usable) // (2 * trip_agree.LANES):
                scored.append((int(np.sum(values[kept] != expected[index[kept]])), latency, index, kept))
        scored.sort(key=lambda item: item[0])
        if len(scored) < 2 or scored[1][0] < scored[0][0] + MARGIN:
            raise ValueError("a demux lane matches the comparators' decisions at no single latency")
        _, _, index, kept = scored[0]
        if np.any(read[index[kept]] >= 0):
            raise ValueError("two demux lanes read the same decision")
        read[index[kept]] = values[kept].astype(int)
    if np.any(read[usable] < 0):
        raise ValueError("the demux lanes leave decisions of the search unread")
    return read


def read_paths(time_axis, waves, window, history):
    """Misses of every demux lane against the decisions held at its input, the decisions
    compared, and the decisions at the demux inputs that differ from the slave of the comparator
    that the path passes.

    The edges from 0.2 ns before to GUARD_NS after a change of setting are left out.
    """
    clocks = clock_waves(waves)
    span = ((window[0] + 2 * PERIOD_NS) * 1e-9, window[1] * 1e-9)
    lag = trip_agree.SLAVE_READ * PERIOD_NS * 1e-9
    changes = np.array([instant for instant, _ in history[1:]]) * 1e-9
    misses, compared, late = 0, 0, 0
    for path, (clock, sources, select) in PATHS.items():
        edges, _ = trip_agree.edge_decisions(time_axis, clocks[clock], np.ones_like(time_axis), span)
        picks = np.array([setting[select] for setting in setting_at(history, edges * 1e9)])
        plus, minus = INPUTS[path].split()
        held = (np.interp(edges + lag, time_axis, waves[f"v({plus})"] - waves[f"v({minus})"]) > 0).astype(int)
        passed = np.zeros(edges.size, dtype=int)
        for choice, source in enumerate(sources):
            if isinstance(source, tuple):
                value = slave(time_axis, waves, source[0], edges + lag) ^ slave(time_axis, waves, source[1], edges + lag)
            else:
                value = slave(time_axis, waves, source, edges + lag)
            passed = np.where(picks == choice, value, passed)
        near = np.zeros(edges.size, dtype=bool)
        for change in changes:
            near |= (edges > change - 0.2e-9) & (edges < change + GUARD_NS * 1e-9)
        usable = np.flatnonzero(~near & (edges > span[0] + 1e-9) & (edges < span[1] - trip_agree.FLUSH_NS * 1e-9))
        lanes = [(time_axis, waves[f"v({LANES[path]}{k}p)"] - waves[f"v({LANES[path]}{k}n)"])
                 for k in range(trip_agree.LANES)]
        read = align_lanes(lanes, edges, held, usable, span)
        misses += int(np.sum(read[usable] != held[usable]))
        late += int(np.sum(held[usable] != passed[usable]))
        compared += usable.size
    return misses, compared, late


def measure(session, controls, step):
    """Guess ramp, static search with the far end sending and its read, then the clocked search
    of every group and its read."""
    bench = ClockedBench(session, controls)
    guess = read_window(RAMP_NS + offset.GUESS_AFTER_RAMP_NS)
    session.set("Vread_at", guess["zero"])
    bench.start(guess["end"] + offset.SETTLE_NS)
    time_axis, waves = spice.read_wrdata(session.write("guess.txt", offset.VECTORS), offset.VECTORS)
    guesses = offset.guesses(time_axis, waves, guess, step)

    session.set("Vsend", 1)
    session.advance_to(session.now + offset.CHANNEL_DELAY_NS + offset.DATA_LEAD_NS)
    static, static_flagged, _, static_slots = offset.search(StaticView(bench), offset.COMPARATORS, guesses)
    static_read = read_window(session.now + offset.DATA_TAIL_NS)
    session.set("Vsend", 0)
    session.set("Vread_at", static_read["zero"])
    session.advance_to(static_read["end"] + offset.SETTLE_NS)

    start = next_low(session.now)
    session.advance_to(start)
    session.set("Vrun", 1)
    session.set("Vsend", 1)
    trims, flagged, slots = {}, [], 0
    for group in GROUPS:
        if bench.configure({port: group[port] for port in SWITCHED}) or session.now == start:
            session.advance_to(session.now + SWITCH_NS)
        found, lost, _, used = offset.search(bench, group["names"], {name: static[name] for name in group["names"]},
                                             SLOTS, COUNT, SLOT_NS)
        trims.update(found)
        flagged += lost
        slots += used
    stop = next_low(session.now + trip_agree.FLUSH_NS)
    session.advance_to(stop)
    session.set("Vrun", 0)
    # both DACs back at calibration for the read, as in the static one
    bench.configure({"calvh": 1, "calvl": 1})
    clocked_read = read_window(session.now + max(offset.DATA_TAIL_NS, SWITCH_NS))
    session.set("Vsend", 0)
    session.set("Vread_at", clocked_read["zero"])
    session.advance_to(clocked_read["end"] + offset.SETTLE_NS)

    time_axis, waves = spice.read_wrdata(session.write("offset_clocked.txt", VECTORS), VECTORS)
    misses, compared, late = read_paths(time_axis, waves, (start, stop), bench.history)
    return {"static_trims": static, "static_flagged": static_flagged, "static_slots": static_slots,
            "trims": trims, "flagged": flagged, "slots": slots, "misses": misses, "compared": compared,
            "late": late,
            "static_offsets": offsets(time_axis, waves, static_read),
            "offsets": offsets(time_axis, waves, clocked_read)}


def report(result):
    lines = []
    for prefix, offsets_, trims, flagged in (("", result["offsets"], result["trims"], result["flagged"]),
                                             ("static_", result["static_offsets"], result["static_trims"],
                                              result["static_flagged"])):
        name, value = offset.worst(offsets_)
        lines += [f"{prefix}worst_mv = {abs(value) * 1e3:.3f}",
                  f"{prefix}worst_comparator = {offset.COMPARATORS.index(name)}"]
        lines += [f"{prefix}offset_mv_{key} = {offsets_[key] * 1e3:.3f}" for key in offset.COMPARATORS]
        lines += [f"{prefix}trim_{key} = {trims[key]}" for key in offset.COMPARATORS]
        lines.append(f"{prefix}trim_flagged = {len(flagged)}")
    moves = [abs(result["trims"][key] - result["static_trims"][key]) for key in offset.COMPARATORS]
    lines += [f"trim_moved_codes = {max(moves)}", f"search_slots = {result['slots']}",
              f"static_search_slots = {result['static_slots']}", f"read_misses = {result['misses']}",
              f"decisions_compared = {result['compared']}", f"late_decisions = {result['late']}"]
    return lines


def run(header, cells, folder, step):
    text, controls = deck(header, cells, (ROOT / "circuits" / "rx_slice.sp").read_text())
    session = offset.Session(text, folder, "offset_clocked", STEP)
    started = time.time()
    advance = session.advance_to

    def reporting(nanoseconds):
        advance(nanoseconds)
        print(f"offset_clocked: {nanoseconds:.1f} ns after {time.time() - started:.0f} s", file=sys.stderr, flush=True)

    session.advance_to = reporting
    try:
        result = measure(session, controls, step)
    finally:
        session.close()
    result["simulated_ns"] = session.now
    return result


def main():
    started = time.process_time()
    header, cells, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in offset.TRIM_LSB:
        raise RuntimeError(f"no trim step for corner '{corner}'")
    result = run(header, cells, folder, offset.TRIM_LSB[corner])
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print("\n".join(report(result) + [f"simulated_ns = {result['simulated_ns']:.1f}", f"cpu_s = {cpu:.1f}"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"offset_clocked bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
