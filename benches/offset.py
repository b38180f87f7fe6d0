#!/usr/bin/env python3
"""Comparator offset bench: trim search on the slice's own comparators, then each threshold read."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netlist, spice  # noqa: E402
from measure.validate import binary, integer, number  # noqa: E402

COMPARATORS = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")
# The odd DFE comparators take ckd crossed. With the clocks static the bench gives them clock
# nets of their own, so that every master tracks in the same run.
ODD = ("dop", "dom")
ODD_CLOCKS = ("ckop", "ckon")
MONITOR_DAC = {"mhe": "vh", "mhl": "vh", "mle": "vl", "mll": "vl"}
TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS
NO_TRIM = 16
CTLE_CODE = 8
# DAC codes that the logic holds from reset through calibration
CAL_CODES = {"h1": 8, "vh": 15, "vl": 0}
# the CI search runs with the far end sending; the search with it quiet is a make target
MODES = ("sending", "quiet")

# Everything behind the comparators goes, and so does the clock chain. In this bench the
# comparator slaves only hold, so the muxes, latches and XORs they drive load nothing that is
# read, and the latches held by static clocks stopped most start-ups (timestep too small, NaN in
# the self-heating of a latch tail). Each net that a dropped block shared with a kept one gets a
# capacitor for the input that it loses.
DROPPED = re.compile(r"x(div|dmx|cv|clk|pi|mux|lat|xor)_?\w*$")
CLOCK_NETS = ("ckdp", "ckdn", "ckep", "cken", "cklp", "ckln", *ODD_CLOCKS)
CUT_LOAD = "15f"
# The level shifters' 2.5 V lines are driven through 200 ohm instead, as in the monitor bench.
# Their outputs are static, and the 20 cells took a third of the devices of the deck.
SHIFTER = "lshift"
LINE_OHM = 200
# nets that tie the kept blocks together into one circuit; a group of elements joined by no
# other net drives nothing that is read, and goes
COMMON_NETS = {"vbt", "vcc", "vdd", "vss", "0"}

# static clock levels below vcc at the comparator pins, the pi follower outputs with 0.3 V of
# buffer swing
CLOCK_HIGH = 0.88
CLOCK_LOW = 1.18

# timing of the run in ns, and far-end levels in volts of differential EMF
RAMP_NS = (1.5, 5.0)
# reltol=2e-3 took a nanosecond of the sending search from 4.4 to 2.9 CPU s at typical. A 40 ps
# step stopped 3 of 8 runs at slow (timestep too small in a slave tail after a trim change with
# the far end quiet), so the step stays at 20 ps.
MAX_STEP = "20p"
OPTIONS = ("klu", "reltol=2e-3")
# the comparators settle about 2 ns after a 1.5 ns supply ramp, so the guess ramp waits for that
GUESS_AFTER_RAMP_NS = 2.0
# A master output creeps for about 1 ns after a trim step (the low bits have slow sources),
# and at 0.3 ns some decisions were taken on the wrong side.
QUIET_SLOT_NS = 1.0
QUIET_SLOTS = 4
SETTLE_NS = 0.3
# With the far end sending, each slot counts over its last nanosecond after 0.25 ns of settling.
SLOT_NS = 1.25
SLOTS = 12
# the data reach the comparators 0.6 ns before the first slot starts
DATA_LEAD_NS = 0.6
# The far end sends through the search. The pattern repeats every nanosecond, and each master
# is read at 128 instants an eighth of a UI apart over the last period of a slot, which gives
# the count of a clock unlocked from the far end.
UI_NS = 0.0625
COUNT = 128
COUNT_SPACING_NS = UI_NS / 8
# A count is above half over 5/8 of its samples and below half under 3/8, as in the logic.
BAND = (3, 5, 8)
# codes a step while the search strides away from its guess
STRIDE = 2
# The second half of the pattern is the first inverted, so the residual data at the
# comparators is as often above the CTLE's zero as below it, by the same amounts. EMF of
# 800 mVppd as in the lane, tanh edges of 25 ps 10 to 90% (a PWL knot is a breakpoint).
PATTERN = "1110001000011101"
DATA_VOLTS = 0.4
DATA_TAU_NS = 0.0114
# from the far end to the comparator inputs through the channel, pads and CTLE
CHANNEL_DELAY_NS = 0.5
# the channel's tail and the CTLE after the last bit
DATA_TAIL_NS = 1.0
EDGE_NS = 0.3
READ_VOLTS = 1.5
READ_RAMP_NS = 0.7
# At slow VH and VL start to move about 4.5 ns after they leave calibration and need about 3 ns
# more, and a step from code 15 to 0 takes about 10 ns.
DAC_RELEASE_NS = 8.0
DAC_SETTLE_NS = 10.0
# mean trim step at the data input by corner (make comp-trim, schematic, no mismatch), used only
# to pick the first code to count
TRIM_LSB = {"typical": 6.72e-3, "slow": 6.79e-3, "cold": 5.51e-3, "fast": 7.16e-3}
FAR_VOLTS = 2.4
FAR_RAMP_NS = 1.0
FAR_SETTINGS = ((15, 0), (0, 15))
DAC_STEADY = 10e-3


class TrimError(ValueError):
    """The ones count never reaches or never leaves 50% over the trim range."""


class StartError(RuntimeError):
    """The run stopped before the end of its start-up."""


# measurement

def ones_count(decisions):
    """Number of ones among 0/1 decisions."""
    return int(binary("decisions", decisions).sum())


def trim_state(counts, total):
    """Edges of the 50% region found so far, from {code: ones count} at one total.

    A count is above half over 5/8 of the total, below half under 3/8, and in the band
    between. Returns (above, low, high, below): the highest code above half, the lowest and
    highest codes in the band (or the edges beside them), and the lowest code below half.
    A higher code raises the threshold, so the count must not rise with the code.
    """
    total = integer("total", total, minimum=1)
    lower, upper, parts = BAND
    above, below, equal = -1, TRIM_CODES, []
    for code, count in sorted(counts.items()):
        code = integer("code", code, minimum=0)
        count = integer("count", count, minimum=0)
        if code >= TRIM_CODES or count > total:
            raise ValueError(f"code {code} with count {count} of {total} is out of range")
        if parts * count > upper * total:
            above = max(above, code)
        elif parts * count < lower * total:
            below = min(below, code)
        else:
            equal.append(code)
    if above >= below or any(not above < code < below for code in equal):
        raise TrimError(f"ones count rises with the trim code: {dict(sorted(counts.items()))}")
    low = min(equal, default=below)
    high = max(equal, default=above)
    return above, low, high, below


def next_code(counts, total):
    """Next trim code to count, or None once both edges of the 50% region are known."""
    above, low, high, below = trim_state(counts, total)
    if above < 0 and low == 0:
        raise TrimError("ones count is at or below half even at code 0")
    if below >= TRIM_CODES and high == TRIM_CODES - 1:
        raise TrimError("ones count is at or above half even at the top code")
    if above + 1 < low:
        return (above + low + 1) // 2
    if high + 1 < below:
        return (high + below + 1) // 2
    return None


def probe(counts, guess=None, total=1):
    """Next code to count, or None once both edges of the 50% region are known.

    With a guess the search counts the guessed code first, then strides upwards until a count
    is below half and fills the code skipped before it, and then does the same downwards until
    a count is above half. Without a guess it bisects.
    """
    code = next_code(counts, total)
    if code is None or guess is None:
        return code
    if not counts:
        return min(max(integer("guess", guess, minimum=-TRIM_CODES), 0), TRIM_CODES - 1)
    above, _, high, below = trim_state(counts, total)
    if below == TRIM_CODES:
        return min(max(counts) + STRIDE, TRIM_CODES - 1)
    if 0 <= high < below - 1:
        return (high + below + 1) // 2
    if above < 0:
        return max(min(counts) - STRIDE, 0)
    return code


def guess_code(threshold, step):
    """First code whose decision should be 0, from the threshold at no trim less the CTLE zero."""
    step = number("step", step)
    if step <= 0:
        raise ValueError(f"trim step {step} must be positive")
    return int(np.ceil(NO_TRIM - number("threshold", threshold) / step))


def end_code(counts, total):
    """Code kept by a comparator that never brackets 50%: the end code where its count ran out,
    or no trim when the count rose with the code."""
    lower, upper, parts = BAND
    if 0 in counts and parts * counts[0] <= upper * total:
        return 0
    if TRIM_CODES - 1 in counts and parts * counts[TRIM_CODES - 1] >= lower * total:
        return TRIM_CODES - 1
    return NO_TRIM


def midpoint_trim(counts, total):
    """Trim code midway between the last code above half and the first below, rounded up."""
    if next_code(counts, total) is not None:
        raise TrimError(f"the 50% region is not bracketed yet: {dict(sorted(counts.items()))}")
    above, _, _, below = trim_state(counts, total)
    return (above + below + 1) // 2


def worst(offsets):
    """(name, value) of the largest absolute offset."""
    if not offsets:
        raise ValueError("no offsets")
    name = max(offsets, key=lambda key: abs(number(key, offsets[key])))
    return name, offsets[name]


def ramp_threshold(time, din, master, window):
    """Instant and data input at which a master output changes sign within a window of a ramp.

    Exactly one sign change is accepted, and both the instant and the data input there are
    interpolated linearly.
    """
    start, stop = window
    inside = (time >= start) & (time <= stop)
    t, x, y = time[inside], din[inside], master[inside]
    if t.size < 2:
        raise ValueError(f"no samples between {start:.3e} and {stop:.3e} s")
    high = y > 0
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size != 1:
        raise ValueError(f"master output changes sign {changes.size} times between "
                         f"{start:.3e} and {stop:.3e} s")
    k = changes[0]
    fraction = y[k] / (y[k] - y[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k])), float(x[k] + fraction * (x[k + 1] - x[k]))


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:.3e} s lies outside the run")
    return float(np.interp(instant, time, values))


# deck

def slice_body(text):
    """Ports and body lines of rx_slice, continuation lines joined."""
    lines = netlist.logical_lines(text)
    start = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt rx_slice ")]
    if len(start) != 1:
        raise ValueError("rx_slice.sp must hold exactly one rx_slice subcircuit")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("rx_slice has no .ends")
    ports = [word.lower() for word in lines[start[0]].split()[2:]]
    return ports, lines[start[0] + 1:end]


def element_nets(line):
    words = line.split()
    if words[0][0].lower() == "x":
        return netlist.instance_nodes(words)[0]
    return [word.lower() for word in words[1:3]]


def reduced_slice(text, dropped=DROPPED, own_clocks=True):
    """rx_slice flattened one level, without the blocks that `dropped` names.

    Returns the ports, the kept lines with a capacitor on every cut net, the cut nets, and the
    level shifters as (input, output, complement), whose outputs the deck drives instead.
    """
    ports, body = slice_body(text)
    kept = [line for line in body if not dropped.match(line.split()[0].lower())]
    removed = [line for line in body if dropped.match(line.split()[0].lower())]
    shifters = [line for line in kept if line.split()[-1].lower() == SHIFTER]
    kept = [line for line in kept if line not in shifters]
    kept, idle = connected(kept)
    names = {line.split()[0].lower() for line in kept}
    missing = [f"x{name}" for name in COMPARATORS if f"x{name}" not in names]
    if missing or not {"xterm", "xctle1", "xctle2"} <= names:
        raise ValueError(f"rx_slice lacks a block that the bench needs: {missing or 'xterm, xctle1, xctle2'}")
    used = {net for line in kept for net in element_nets(line)}
    lines = []
    for line in shifters:
        words = line.lower().split()
        if len(words) != 8:
            raise ValueError(f"unexpected level shifter line: {line}")
        outputs = tuple(net if net in used else None for net in words[2:4])
        if any(outputs):
            lines.append((words[1], *outputs))
    shared = used & {net for line in removed + idle for net in element_nets(line)}
    cut = sorted(shared - COMMON_NETS - set(CLOCK_NETS))
    if own_clocks:
        kept = [own_clock(line) if line.split()[0].lower() in {f"x{name}" for name in ODD} else line
                for line in kept]
    return ports, kept + [f"Ccut_{net} {net} vss {CUT_LOAD}" for net in cut], cut, lines


def connected(lines):
    """Lines joined to a comparator through nets other than the supplies and the bias, and the rest."""
    nets = [set(element_nets(line)) - COMMON_NETS for line in lines]
    reached = {net for line, own in zip(lines, nets) if line.split()[0].lower() in
               {f"x{name}" for name in COMPARATORS} for net in own}
    grown = True
    while grown:
        grown = False
        for own in nets:
            if own & reached and not own <= reached:
                reached |= own
                grown = True
    inside = [not own or bool(own & reached) for own in nets]
    return ([line for line, keep in zip(lines, inside) if keep],
            [line for line, keep in zip(lines, inside) if not keep])


def own_clock(line):
    """An odd comparator's line with its clock pins on the odd clock nets."""
    words = line.split()
    if [word.lower() for word in words[5:7]] != ["ckdn", "ckdp"]:
        raise ValueError(f"{words[0]} does not take ckd crossed: {line}")
    return " ".join(words[:5] + list(ODD_CLOCKS) + words[7:])


class Schedule:
    """Fixed timeline of the run: a guess ramp at no trim, one trim search and its read, and
    with the far end quiet the far reads.

    Only the trims move by the search. Everything else follows the timeline in the deck, so
    the reads need no stop in the run. Times are at the far end, and each read window is moved
    on by the channel's delay. A sending search that ends early stops the far end and moves the
    rest of the timeline forward by the slots it did not use (``shift``).
    """

    def __init__(self, ramp=RAMP_NS[0], mode=MODES[0]):
        if mode not in MODES:
            raise ValueError(f"unknown mode {mode}")
        self.ramp_ns, self.mode = ramp, mode
        self.far = [(0.0, 0.0)]
        self.bits = {"cal": [(0.0, 1)], "calvh": [(0.0, 1)], "calvl": [(0.0, 1)]}
        self.bits.update({f"{dac}c{bit}": [(0.0, CAL_CODES[dac] >> bit & 1)] for dac in ("vh", "vl") for bit in range(4)})
        self.settings = []
        self.guess = self.ramp(ramp + GUESS_AFTER_RAMP_NS, READ_VOLTS, READ_RAMP_NS)
        self.start = self.guess["end"] + SETTLE_NS
        if mode == "quiet":
            self.sending = self.start
            self.stop = self.data = None
            self.read = self.ramp(self.start + QUIET_SLOTS * QUIET_SLOT_NS + SETTLE_NS, READ_VOLTS, READ_RAMP_NS)
            self.far_reads(self.read["end"])
            return
        first = self.guess["end"] - CHANNEL_DELAY_NS + SETTLE_NS
        self.sending = first + CHANNEL_DELAY_NS + DATA_LEAD_NS
        self.stop = self.sending + SLOTS * SLOT_NS
        self.data = (first, self.stop)
        self.read = self.ramp(self.stop + DATA_TAIL_NS, READ_VOLTS, READ_RAMP_NS)
        self.end = self.read["end"] + SETTLE_NS

    def far_reads(self, now):
        for vh_code, vl_code in FAR_SETTINGS:
            codes = {"calvh": 0, "calvl": 0}
            codes.update({f"vhc{bit}": vh_code >> bit & 1 for bit in range(4)})
            codes.update({f"vlc{bit}": vl_code >> bit & 1 for bit in range(4)})
            wait = DAC_SETTLE_NS if self.settings else DAC_RELEASE_NS
            self.set_bits(now, codes)
            read = self.ramp(now + wait, FAR_VOLTS, FAR_RAMP_NS)
            self.settings.append(({"vh": vh_code, "vl": vl_code}, read))
            now = read["end"]
        self.end = now + SETTLE_NS

    def ramp(self, start, volts, length):
        """Far end from zero down to -volts, up to +volts, down again and back to zero."""
        up = start + EDGE_NS
        down = up + length
        back = down + length
        self.far += [(start, 0.0), (up, -volts), (down, volts), (back, -volts), (back + EDGE_NS, 0.0)]
        delay = CHANNEL_DELAY_NS
        return {"zero": start, "up": (up + delay, down + delay), "down": (down + delay, back + delay),
                "end": back + EDGE_NS + delay}

    def levels(self):
        """Far-end data level of every bit sent, in volts of differential EMF."""
        if self.data is None:
            return []
        first, last = self.data
        bits = int(round((last - first) / UI_NS))
        return [DATA_VOLTS if PATTERN[n % len(PATTERN)] == "1" else -DATA_VOLTS for n in range(bits)]

    def sources(self, shifted=()):
        """B sources of the far end and the scheduled code bits, on the shifted timeline.

        The data stop where ``far_stop`` (ns) says, with the same tanh edge. Each level
        shifter's output lines, given as (schedule of its input, output, complement), follow
        that schedule at vcc.
        """
        clock = "(time * 1e9 + v(far_shift))"

        def pwl(points, scale):
            # flat ends, because pwl() extrapolates its end segments
            knots = [(-1e3, points[0][1]), *points, (1e4, points[-1][1])]
            return f"pwl({clock}, " + ", ".join(f"{time:.4f}, {scale(value)}" for time, value in knots) + ")"

        terms, level = [], 0.0
        for n, target in enumerate(self.levels() + [0.0]):
            if target != level:
                centre = self.data[0] + n * UI_NS + DATA_TAU_NS * 1.0986
                terms.append(f"{(target - level) / 2:.4g} * (1 + tanh((time * 1e9 - {centre:.4f}) / {DATA_TAU_NS}))")
                level = target
        stop = self.stop if self.stop is not None else 1e4
        lines = ["Vfar_shift far_shift 0 DC 0",
                 f"Vfar_stop far_stop 0 DC {stop:.4f}",
                 f"Bfar_ramp far_ramp 0 V = {pwl(self.far, lambda v: f'{v:.4f}')}",
                 "Bfar_data far_data 0 V = " + (" +\n+ ".join(terms) if terms else "0"),
                 f"Bfar_gate far_gate 0 V = 0.5 * (1 - tanh((time * 1e9 - v(far_stop)) / {DATA_TAU_NS}))",
                 "Bfar_p farp 0 V = 0.5 * (v(far_ramp) + v(far_gate) * v(far_data))",
                 "Bfar_n farn 0 V = -0.5 * (v(far_ramp) + v(far_gate) * v(far_data))"]
        lines += [f"B_{port} {port} 0 V = {{vdd}} * {pwl(points, str)}" for port, points in self.bits.items()]
        for points, high, low in shifted:
            for net, invert in ((high, False), (low, True)):
                if net is None:
                    continue
                level = pwl(points, (lambda v: str(1 - v)) if invert else str)
                lines += [f"B_{net} s_{net} 0 V = v(vcc) * {level}", f"R_{net} s_{net} {net} {LINE_OHM}"]
        return lines

    def set_bits(self, instant, values):
        for port, value in values.items():
            level = self.bits[port][-1][1]
            if value != level:
                self.bits[port] += [(instant, level), (instant + 0.1, value)]


def deck(header, cells, slice_text, schedule):
    """Deck text and the control ports; every comparator starts at no trim."""
    ports, body, _, shifters = reduced_slice(slice_text)
    controls = code_ports(ports)
    high = initial_levels(controls)
    trims = {f"{name}_t{bit}" for name in COMPARATORS for bit in range(TRIM_BITS)}
    shifted = [(schedule.bits.get(port, [(0.0, int(port in high))]), *outputs) for port, *outputs in shifters]
    steady = [port for port in controls if port not in schedule.bits]
    saved = ["v(dinp)", "v(dinn)", "v(vdd)", "v(vhp)", "v(vhn)", "v(vlp)", "v(vln)"]
    saved += [f"v(x{name}.{node})" for name in COMPARATORS for node in ("mp", "mn")]
    lines = [
        "* comparator offset, slice without its clock chain and demultiplexers",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "Vss vss 0 0",
        f"Vcc vcc 0 PWL(0 0 {schedule.ramp_ns}n {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {schedule.ramp_ns}n {{vdd}})",
        *[f"V_{port} {port} 0 DC {'{vdd}' if port in high else '0'}" for port in steady if port not in trims],
        "* trim bits through 20 ps of RC, as from a logic gate",
        *[line for port in sorted(trims) for line in (f"V_{port} s_{port} 0 DC {'{vdd}' if port in high else '0'}",
                                                      f"Rs_{port} s_{port} {port} 2k", f"Cs_{port} {port} 0 10f")],
        "* code bits, and the level shifters' 2.5 V lines through 200 ohm",
        *schedule.sources(shifted),
        "* far end through 50 ohm a side, the channel and AC coupling, as in the lane",
        "Rfar_p farp chp 50",
        "Rfar_n farn chn 50",
        "Xch_p chp linep channel",
        "Xch_n chn linen channel",
        "Cac_p linep padp 10n IC={-0.9 * vcc}",
        "Cac_n linen padn 10n IC={-0.9 * vcc}",
        "* static clocks through 50 ohm, ramped with vcc",
        *[f"Vck_{net} sck_{net} 0 PWL(0 0 {schedule.ramp_ns}n {{vcc-{clock_level(net)}}})"
          for net in CLOCK_NETS],
        *[f"Rck_{net} sck_{net} {net} 50" for net in CLOCK_NETS],
        *body,
        f".option {' '.join(OPTIONS)}",
        f".save {' '.join(saved)}",
        ".end",
    ]
    return "\n".join(lines) + "\n", controls


def code_ports(ports):
    """Every code and control port of rx_slice; the trims must all be there."""
    skip = {"padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "vcc", "vdd", "vss"}
    outputs = re.compile(r"(de|do|er)\d$|ck2o$")
    controls = [port for port in ports if port not in skip and not outputs.match(port)]
    for name in COMPARATORS:
        for bit in range(TRIM_BITS):
            if f"{name}_t{bit}" not in controls:
                raise ValueError(f"rx_slice has no port {name}_t{bit}")
    return controls


def clock_level(net):
    """Volts below vcc on a clock net: ckp pins low and ckn pins high, so every master tracks."""
    return CLOCK_LOW if net.endswith("p") else CLOCK_HIGH


def initial_levels(controls):
    """Code ports that start high: calibration on, CTLE at its mid code, the logic's DAC codes, no trim."""
    high = {"cal", "calvh", "calvl"}
    high |= {f"ctle{bit}" for bit in range(4) if CTLE_CODE >> bit & 1}
    high |= {f"{dac}c{bit}" for dac, code in CAL_CODES.items() for bit in range(4) if code >> bit & 1}
    high |= {f"{name}_t{bit}" for name in COMPARATORS for bit in range(TRIM_BITS) if NO_TRIM >> bit & 1}
    missing = high - set(controls)
    if missing:
        raise ValueError(f"rx_slice has no port {sorted(missing)[0]}")
    return high


# simulation

ERRORS = re.compile(r"^\s*error\b|fatal error|aborted|transient op failed|timestep too small|"
                    r"iteration limit|no such vector|undefined", re.MULTILINE | re.IGNORECASE)
VALUE = re.compile(rf"^\s*([a-z_]\w*)\s*=\s*({spice.NUMBER})\s*$", re.MULTILINE | re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode, so the trim search can act between stretches of a run."""

    def __init__(self, text, folder, name, step=MAX_STEP):
        self.folder = Path(folder)
        self.step = step
        spice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.now = 0.0
        self.opened = time.time()
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set noaskquit")

    def command(self, line):
        self.count += 1
        marker = f"done_{self.count}"
        self.log.write(f"> {line}  [{time.time() - self.opened:.2f} s]\n")
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        text = []
        while True:
            reply = self.process.stdout.readline()
            if not reply:
                self.log.write("".join(text))
                raise RuntimeError(f"ngspice stopped after '{line}'; see {self.log.name}")
            if reply.strip() == marker:
                break
            text.append(reply)
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if ERRORS.search(text):
            raise RuntimeError(f"ngspice failed on '{line}': {ERRORS.search(text).group(0)}; see {self.log.name}")
        return text

    def set(self, source, value):
        self.command(f"alter {source} dc={value:.6g}")

    def advance_to(self, nanoseconds):
        """Run on to an instant and check that the run got there."""
        first = self.now == 0.0
        self.now = nanoseconds
        self.command("delete all")
        self.command(f"stop when time > {self.now:.4f}n")
        self.command(f"tran {self.step} 1u 0 {self.step} uic" if first else "resume")
        reached = self.read({"now": "time"})["now"]
        if reached < self.now * 1e-9:
            raise RuntimeError(f"the run stopped at {reached:.4e} s, short of {self.now} ns")

    def read(self, expressions):
        """Last value of each expression, by name."""
        self.command("let last = length(time) - 1")
        for name, expression in expressions.items():
            self.command(f"let r_{name} = {expression}")
        text = self.command("print " + " ".join(f"r_{name}[last]" for name in expressions))
        found = {key.lower(): float(value) for key, value in VALUE.findall(text.replace("[last]", ""))}
        missing = [name for name in expressions if f"r_{name}".lower() not in found]
        if missing:
            raise RuntimeError(f"ngspice printed no value for {missing}")
        return {name: found[f"r_{name}".lower()] for name in expressions}

    def write(self, name, vectors):
        """Every saved point of the run so far, as wrdata columns."""
        path = self.folder / name
        path.unlink(missing_ok=True)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"wrdata {name} {' '.join(vectors)}")
        if not path.is_file():
            raise RuntimeError(f"ngspice wrote no {path}")
        return path

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


# bench

class Bench:
    """The slice in a run: trims are set between slots, and each slot ends with a reading."""

    def __init__(self, session, controls):
        self.session = session
        self.controls = set(controls)
        self.vdd = None

    def start(self, nanoseconds):
        try:
            self.session.advance_to(nanoseconds)
        except RuntimeError as failure:
            raise StartError(str(failure)) from failure
        self.vdd = self.session.read({"vdd": "v(vdd)"})["vdd"]
        if not 1.0 < self.vdd < 1.4:
            raise RuntimeError(f"vdd reads {self.vdd} V after start-up")

    def trim(self, name, value):
        if not 0 <= value < TRIM_CODES:
            raise ValueError(f"trim code {value} out of range")
        for bit in range(TRIM_BITS):
            port = f"{name}_t{bit}"
            if port not in self.controls:
                raise ValueError(f"no control port {port}")
            self.session.set(f"V_{port}", self.vdd if value >> bit & 1 else 0.0)

    def sample(self, length=SLOT_NS, count=COUNT):
        """Run one slot, then read every master output at `count` instants at its end."""
        self.session.advance_to(self.session.now + length)
        instants = (self.session.now - COUNT_SPACING_NS * np.arange(count)[::-1]) * 1e-9
        time, waves = spice.read_wrdata(self.session.write("slot.txt", MASTERS), MASTERS)
        if time[0] > instants[0] or time[-1] < instants[-1]:
            raise RuntimeError("the slot's waveform does not cover its count window")
        return {name: np.interp(instants, time, waves[f"v(x{name}.mp)"] - waves[f"v(x{name}.mn)"])
                for name in COMPARATORS}


# procedure

def search(bench, group, guesses, slots=SLOTS, total=COUNT, length=SLOT_NS):
    """Trim every comparator of the group by the ones-count rule, a count of decisions a step.

    Each slot gives every comparator `total` decisions at its present code. A comparator that
    never brackets 50% keeps the end code where its count ran out and is flagged. Returns the
    trims, the flagged names, the counts and the number of slots used.
    """
    counts = {name: {} for name in group}
    final, flagged = {}, []
    for used in range(slots + 1):
        codes = {}
        for name in group:
            if name in final:
                continue
            try:
                code = probe(counts[name], guesses.get(name), total)
            except TrimError:
                flagged.append(name)
                final[name] = end_code(counts[name], total)
                continue
            if code is None:
                final[name] = midpoint_trim(counts[name], total)
            else:
                codes[name] = code
        if not codes:
            break
        if used == slots:
            raise RuntimeError(f"trim search did not end within {slots} slots")
        for name, code in codes.items():
            bench.trim(name, code)
        reading = bench.sample(length, total)
        for name, code in codes.items():
            decisions = np.asarray(reading[name]) > 0
            if decisions.size != total:
                raise ValueError(f"{name} gave {decisions.size} decisions, not {total}")
            counts[name][code] = ones_count(decisions)
    for name in group:
        bench.trim(name, final[name])
    return final, flagged, counts, used


MASTERS = [f"v(x{name}.{node})" for name in COMPARATORS for node in ("mp", "mn")]
VECTORS = ["v(dinp)", "v(dinn)", "v(vhp)", "v(vhn)", "v(vlp)", "v(vln)"] + MASTERS


def analyse(time, waves, schedule, shift=0.0):
    """Offsets after the search, and the residual data or the far threshold errors, from the
    waveforms of a finished run.

    Everything after a sending search comes `shift` ns earlier than the schedule says.
    """
    din = waves["v(dinp)"] - waves["v(dinn)"]
    master = {name: waves[f"v(x{name}.mp)"] - waves[f"v(x{name}.mn)"] for name in COMPARATORS}
    shift = number("shift", shift)
    span = schedule.stop - schedule.sending if schedule.stop is not None else 0.0
    if not 0 <= shift <= span:
        raise ValueError(f"shift of {shift} ns is outside the search")

    def instant(edge):
        return (edge - shift if schedule.stop is not None and edge >= schedule.stop else edge) * 1e-9

    def crossings(name, read):
        windows = (tuple(instant(edge) for edge in read[key]) for key in ("up", "down"))
        return [ramp_threshold(time, din, master[name], window) for window in windows]

    # the mean of the rising and the falling ramp takes out the comparator's lag
    zero = value_at(time, din, instant(schedule.read["zero"]))
    offsets = {name: float(np.mean([level for _, level in crossings(name, schedule.read)]) - zero)
               for name in COMPARATORS}
    found = {"offsets": offsets, "zero": zero}
    if schedule.mode == "sending":
        # residual data at the comparators once the channel has filled
        first = instant(schedule.data[0] + CHANNEL_DELAY_NS + 1.0)
        last = instant(schedule.stop + CHANNEL_DELAY_NS)
        sending = (time >= first) & (time <= last)
        if not sending.any():
            raise ValueError("the run holds no samples while the far end sends")
        found["residual"] = float(np.ptp(din[sending]))
        return found

    dacs = {dac: waves[f"v({dac}p)"] - waves[f"v({dac}n)"] for dac in ("vh", "vl")}
    found.update({"errors": {}, "levels": {}, "moves": {}})
    for codes, read in schedule.settings:
        found["last_zero"] = zero = value_at(time, din, instant(read["zero"]))
        window = (time >= instant(read["zero"])) & (time <= instant(read["end"]))
        for dac, code in codes.items():
            if np.ptp(dacs[dac][window]) > DAC_STEADY:
                raise RuntimeError(f"{dac} at code {code} moves by {np.ptp(dacs[dac][window]) * 1e3:.2f} mV "
                                   "during its read")
            found["levels"][f"{dac}_code{code}"] = float(dacs[dac][window].mean())
            found["moves"][f"{dac}_code{code}"] = float(np.ptp(dacs[dac][window]))
            for name in (key for key, source in MONITOR_DAC.items() if source == dac):
                # each crossing is held against the DAC output of its own instant
                found["errors"][f"{name}_code{code}"] = float(np.mean(
                    [level - value_at(time, dacs[dac], moment) for moment, level in crossings(name, read)]) - zero)
    return found


def guesses(time, waves, ramp, step):
    """First code to count for each comparator, from the ramp at no trim during the start-up
    (the windows of Schedule.ramp).

    A comparator that does not cross on that ramp lies beyond the trim range, and its guess is
    the end code on its side.
    """
    din = waves["v(dinp)"] - waves["v(dinn)"]
    zero = value_at(time, din, ramp["zero"] * 1e-9)
    windows = [tuple(edge * 1e-9 for edge in ramp[key]) for key in ("up", "down")]
    inside = (time >= windows[0][0]) & (time <= windows[1][1])
    found = {}
    for name in COMPARATORS:
        master = waves[f"v(x{name}.mp)"] - waves[f"v(x{name}.mn)"]
        if inside.any() and (np.all(master[inside] > 0) or np.all(master[inside] <= 0)):
            found[name] = TRIM_CODES - 1 if master[inside][0] > 0 else 0
            continue
        levels = [ramp_threshold(time, din, master, window)[1] for window in windows]
        found[name] = guess_code(np.mean(levels) - zero, step)
    return found


def widest_band(counts, total):
    """Most codes that any comparator counted in the band between its two edges.

    A comparator whose count rose with the code has no band, and is flagged by the search.
    """
    widths = []
    for counted in counts.values():
        try:
            above, _, _, below = trim_state(counted, total)
        except TrimError:
            continue
        widths.append(sum(1 for code in counted if above < code < below))
    if not widths:
        raise ValueError("no counts")
    return max(widths)


def report(result):
    """Figure lines of a finished measurement."""
    name, value = worst(result["offsets"])
    lines = [f"worst_mv = {abs(value) * 1e3:.3f}", f"worst_comparator = {COMPARATORS.index(name)}"]
    for key in COMPARATORS:
        lines.append(f"offset_mv_{key} = {result['offsets'][key] * 1e3:.3f}")
    for key in COMPARATORS:
        lines.append(f"trim_{key} = {result['trims'][key]}")
    lines.append(f"trim_flagged = {len(result['flagged'])}")
    lines.append(f"search_slots = {result['slots']}")
    lines.append(f"ctle_offset_mv = {result['zero'] * 1e3:.3f}")
    if "residual" in result:
        lines.append(f"widest_band_codes = {result['band']}")
        lines.append(f"residual_mvpp = {result['residual'] * 1e3:.1f}")
        return lines
    lines.append(f"ctle_offset_drift_mv = {(result['last_zero'] - result['zero']) * 1e3:.4f}")
    for key, value in sorted(result["errors"].items()):
        lines.append(f"threshold_error_mv_{key} = {value * 1e3:.3f}")
    _, value = worst(result["errors"])
    lines.append(f"worst_threshold_error_mv = {abs(value) * 1e3:.3f}")
    for key, value in sorted(result["levels"].items()):
        lines.append(f"dac_mv_{key} = {value * 1e3:.3f}")
    lines.append(f"dac_move_mv = {max(result['moves'].values()) * 1e3:.3f}")
    return lines


def measure(session, controls, schedule, output, step):
    """Start-up and the trim search with stops between slots, then the reads in one stretch.

    When a sending search ends, the far end stops and the read moves forward to follow it.
    """
    bench = Bench(session, controls)
    bench.start(schedule.start)
    time_axis, waves = spice.read_wrdata(session.write("guess.txt", VECTORS), VECTORS)
    first = guesses(time_axis, waves, schedule.guess, step)
    if schedule.mode == "quiet":
        trims, flagged, _, used = search(bench, COMPARATORS, first, QUIET_SLOTS, 1, QUIET_SLOT_NS)
        shift, band = 0.0, None
    else:
        session.advance_to(schedule.sending)
        trims, flagged, counts, used = search(bench, COMPARATORS, first)
        shift = round(schedule.stop - session.now, 4)
        session.set("Vfar_stop", session.now)
        session.set("Vfar_shift", shift)
        band = widest_band(counts, COUNT)
    session.advance_to(schedule.end - shift)
    time_axis, waves = spice.read_wrdata(session.write(output, VECTORS), VECTORS)
    return {"trims": trims, "flagged": flagged, "slots": used, "band": band, "shift": shift,
            **analyse(time_axis, waves, schedule, shift)}


def run(header, cells, folder, step, mode=MODES[0]):
    """The run, started again with a slower supply ramp if the first start-up stops."""
    for attempt, ramp in enumerate(RAMP_NS):
        schedule = Schedule(ramp, mode)
        text, controls = deck(header, cells, (ROOT / "circuits" / "rx_slice.sp").read_text(), schedule)
        session = Session(text, folder, f"offset_{attempt}")
        try:
            result = measure(session, controls, schedule, "offset.txt", step)
        except StartError:
            if attempt == len(RAMP_NS) - 1:
                raise
            # The reason is in the attempt's own log. Quoted here, ngspice's words would void the
            # run that finishes.
            print(f"offset: the start-up with a {ramp} ns ramp stopped (see offset_{attempt}.log), "
                  "started again with a slower ramp", file=sys.stderr)
            continue
        finally:
            session.close()
        result["simulated_ns"] = session.now
        result["restarts"] = attempt
        return result


def main(argv=()):
    started = time.process_time()
    mode = argv[0] if argv else MODES[0]
    if len(argv) > 1 or mode not in MODES:
        raise ValueError(f"usage: offset.py [{'|'.join(MODES)}]")
    header, cells, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in TRIM_LSB:
        raise RuntimeError(f"no trim step for corner '{corner}'")
    result = run(header, cells, folder, TRIM_LSB[corner], mode)
    for name in result["flagged"]:
        print(f"offset: {name} never brackets 50% of ones, trim left at {result['trims'][name]}",
              file=sys.stderr)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print("\n".join(report(result) + [f"restarts = {result['restarts']}", f"simulated_ns = {result['simulated_ns']:.1f}",
                                       f"cpu_s = {cpu:.1f}"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
