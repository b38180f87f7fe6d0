#!/usr/bin/env python3
"""DFE case: the loop-unrolled DFE behind channel, pads and CTLE, with h1 set from a pulse run."""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.lane import DATA_TAU, smooth_clock, smooth_lines  # noqa: E402
from measure.bits import prbs7  # noqa: E402
from measure.timing import crossings  # noqa: E402
from measure.validate import axis, binary, edge_kind, number, same_length, vector  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12
FAR_END_PPD = 0.4
CLOCK_PPD = 0.5
DAC_STEP = 5.5e-3
DAC_CODES = 16

# The specification's channel leaves h1 near 5 mV at the lane's codes. This case adds a second
# mode group of the fibre, one UI behind the first and as strong, and keeps the lane's CTLE code.
ECHO = 0.5
CTLE_CODE = 8
LEAST_H1 = 30e-3

# The clocks run from the start. A first clock edge into the perfectly balanced latches at the end
# of the supply ramp stopped one run with "timestep too small" and a NaN in the self-heating.
RAMP = 1e-9
CLOCK_START = 0.0
DATA_START = 1.5e-9

# Sources are B sources with the lane's tanh edges, since every PWL knot is a breakpoint after
# which ngspice cuts the step tenfold. The step was set against a 2 ps run (DFE loop and the DFE
# case, Time step). 6 and 8 ps stopped on "timestep too small" in a demux latch.
STEP = 4e-12

OVERRIDE_STOP = 3e-9

PULSE_BITS = 19
PULSE_AT = 2

# The h1 DAC comes up from zero supplies, and again after the code change to the wrong sign,
# through the slice's level shifters, whose weak latches take nanoseconds. A short deck of the
# level shifters and the DAC alone first finds how long it takes at this corner, and the PRBS run
# compares bits only from SETTLE_MARGIN after that (Schedule in the DFE doc).
PATTERN = 127
WRONG_BITS = 48
DAC_TOLERANCE = 1e-3
SETTLE_MARGIN = 0.3e-9
LEVEL_BITS = 16

# DAC deck: no clock or data, so a coarse step will do
DAC_DECK_STEP = 20e-12
DAC_CHANGE = 14e-9
DAC_STOP = 28e-9

PULSE_PROBES = ["dinp", "dinn", "ckdp", "ckdn", "sck_ip", "sck_in"]
RUN_PROBES = ["ckdp", "ckdn", "qepp", "qepn", "qemp", "qemn", "qopp", "qopn",
              "qomp", "qomn", "yep", "yen", "yop", "yon", "lep", "len", "lop", "lon", "h1p", "h1n",
              "dinp", "dinn", "vcc", "b0h", "b1h", "b2h", "b3h", "calh", "calhb",
              *[f"h1c{k}{side}" for k in range(4) for side in ("h", "hb")]]
OVERRIDE_PREFIXES = ("Xlopen", "Xlpick", "XMforce", "XRforce", "Cwire_forcea", "Cwire_forceb")
GLOBAL = {"vcc", "vdd", "vss", "0", "vbt"}

# code bits at CMOS level through 200 ohm into the slice's level shifters, as the monitor bench
CODE_OHMS = 200
CODE_TAU = 20e-12
RAIL_PAIRS = ([("cal", "cal")] + [(f"ctle{k}", f"b{k}") for k in range(4)]
              + [(f"h1c{k}", f"h1c{k}") for k in range(4)])
RAIL_CELLS = ("Xlcal", "Xlb0", "Xlb1", "Xlb2", "Xlb3", "Xlh10", "Xlh11", "Xlh12", "Xlh13")
FRONT_CELLS = ("Xterm", "Xctle1", "Xctle2", "Cwire_dinp", "Cwire_dinn", "Xdac_h1")


def code_bits(value, width=4):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} out of range for {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def dac_levels():
    """Nominal h1 DAC output of every code, (2k - 15) x 5.5 mV."""
    return np.array([(2 * k - 15) * DAC_STEP for k in range(DAC_CODES)])


def h1_code(h1, levels=None):
    """Code whose DAC level lies nearest to the measured h1, sign included."""
    h1 = number("h1", h1)
    levels = dac_levels() if levels is None else vector("levels", levels, minimum=2)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("DAC levels must rise with the code")
    return int(np.argmin(np.abs(levels - h1)))


def pulse_response(t_one, v_one, t_zero, v_zero, launch, after=4, step=0.25e-12):
    """Half the difference of a run with a lone 1 and one without, from the launch on.

    Both runs share their start-up, so what they have in common (settling, clock
    feedthrough) drops out. Returns a uniform time grid, the pulse and the peak time.
    """
    t_one, t_zero = axis("t_one", t_one), axis("t_zero", t_zero)
    v_one, v_zero = vector("v_one", v_one), vector("v_zero", v_zero)
    same_length(t_one=t_one, v_one=v_one)
    same_length(t_zero=t_zero, v_zero=v_zero)
    launch = number("launch", launch)
    stop = min(t_one[-1], t_zero[-1])
    if launch < max(t_one[0], t_zero[0]) or launch + (after + 2) * UI > stop:
        raise ValueError("the runs do not cover the pulse and its cursors")

    grid = np.arange(launch, stop, step)
    pulse = (np.interp(grid, t_one, v_one) - np.interp(grid, t_zero, v_zero)) / 2
    window = grid <= stop - after * UI
    peak = int(np.argmax(np.where(window, pulse, -np.inf)))
    if pulse[peak] <= -np.min(pulse[window]):
        raise ValueError("no pulse after the launch, or the runs are swapped")
    if peak == 0 or not window[peak + 1]:
        raise ValueError("the pulse peaks at the edge of the record")
    return grid, pulse, grid[peak]


def cursors_at(grid, pulse, at, before=1, after=4):
    """Samples of the pulse one UI apart around `at`, {k: volts} for k from -before to after."""
    times = at + np.arange(-before, after + 1) * UI
    if times[0] < grid[0] or times[-1] > grid[-1]:
        raise ValueError("cursors fall outside the pulse record")
    return {k: float(np.interp(at + k * UI, grid, pulse)) for k in range(-before, after + 1)}


def check_h1(cursors):
    """A case with h1 below 30 mV shows little, since both comparators of a path then mostly agree."""
    if not cursors[1] >= LEAST_H1:
        raise ValueError(f"h1 of {cursors[1] * 1e3:.1f} mV at the DFE input, the case needs {LEAST_H1 * 1e3:.0f} mV")


def dfe_eye(cursors, h1):
    """Half the eye after a one-tap DFE at h1: main cursor less every other cursor and the h1 error."""
    rest = sum(abs(value) for k, value in cursors.items() if k not in (0, 1))
    return cursors[0] - rest - abs(cursors[1] - h1)


def sampling_phase(grid, pulse, peak, span=(-UI / 2, UI / 4), step=1e-12):
    """Sampling instant near the peak where the eye after an exact h1 is widest, and the h1 code there."""
    best = None
    for at in peak + np.arange(span[0], span[1] + step / 2, step):
        cursors = cursors_at(grid, pulse, at)
        eye = dfe_eye(cursors, cursors[1])
        if best is None or eye > best[0]:
            best = (eye, at, cursors)
    _, at, cursors = best
    code = h1_code(cursors[1])
    return {"time": at, "cursors": cursors, "code": code, "eye": dfe_eye(cursors, dac_levels()[code])}


def decisions(t, latch, clock, edge):
    """Bits held by a path latch for each sampling edge of the clock.

    The comparators sample on `edge`, the path latch is transparent for the next half
    period and holds for the one after, where it is read midway. Returns the sampling
    instants and the bits.
    """
    t = axis("t", t)
    latch, clock = vector("latch", latch), vector("clock", clock)
    same_length(t=t, latch=latch, clock=clock)
    edge = edge_kind(edge)
    if edge == "both":
        raise ValueError("a path samples on one edge")
    other = "fall" if edge == "rise" else "rise"
    sampling = crossings(t, clock, edge=edge)
    closing = crossings(t, clock, edge=other)
    instants, bits = [], []
    for k, at in enumerate(sampling[:-1]):
        later = closing[closing > at]
        if later.size == 0:
            break
        read = (later[0] + sampling[k + 1]) / 2
        instants.append(at)
        bits.append(int(np.interp(read, t, latch) > 0))
    if not instants:
        raise ValueError("no complete clock cycle in the record")
    return np.array(instants), np.array(bits, dtype=np.uint8)


def bit_index(instants, start, phase):
    """Index of the sent bit that each sampling instant falls on."""
    instants = vector("instants", instants)
    position = (instants - number("start", start) - number("phase", phase)) / UI
    index = np.rint(position).astype(int)
    if np.any(np.abs(position - index) > 0.25):
        raise ValueError("sampling instants are not locked to the bits")
    return index


def compare(sent, index, bits, first, count):
    """Errors over sent bits first to first + count - 1; every one must have a decision."""
    sent = binary("sent", sent)
    bits = binary("bits", bits)
    index = np.asarray(index)
    if index.shape != bits.shape:
        raise ValueError("one index a decision")
    if first < 0 or count < 1 or first + count > sent.size:
        raise ValueError("compared bits lie outside the sequence")
    keep = (index >= first) & (index < first + count)
    if np.unique(index[keep]).size != count or keep.sum() != count:
        raise ValueError(f"{count - np.unique(index[keep]).size} of {count} bits have no decision")
    return int(np.count_nonzero(bits[keep] != sent[index[keep]])), count


def clock_to_q(t, clock, output, edge, window=UI):
    """Worst delay from a sampling edge to the next crossing of an output within window."""
    sampling = crossings(t, clock, edge=edge)
    moves = crossings(t, output, edge="both")
    worst = None
    for at in sampling:
        after = moves[(moves > at) & (moves < at + window)]
        if after.size:
            worst = max(worst or 0.0, after[0] - at)
    if worst is None:
        raise ValueError("the output never moves after a clock edge")
    return worst


def select_delays(t, select, output, data, window=30e-12):
    """Delays from select crossings to the mux output crossings they cause.

    Only select moves with no data move within window on either side count, so the output
    move belongs to the select.
    """
    moves = crossings(t, output, edge="both")
    data_moves = np.sort(np.concatenate([crossings(t, d, edge="both") for d in data]))
    delays = []
    for at in crossings(t, select, edge="both"):
        if np.any(np.abs(data_moves - at) < window):
            continue
        after = moves[(moves > at) & (moves < at + window)]
        if after.size:
            delays.append(after[0] - at)
    if not delays:
        raise ValueError("no output move follows a select move alone")
    return np.array(delays)


def select_to_out(t, select, output, data, window=30e-12):
    """Worst delay from a select crossing to the mux output crossing it causes."""
    return float(np.max(select_delays(t, select, output, data, window)))


def settle_margin(t, clock, output, edge):
    """Least time from the last mux output move to the closing edge of its path latch."""
    sampling = crossings(t, clock, edge=edge)
    closing = crossings(t, clock, edge="fall" if edge == "rise" else "rise")
    moves = crossings(t, output, edge="both")
    worst = None
    for at in sampling:
        later = closing[closing > at]
        if later.size == 0:
            break
        inside = moves[(moves > at - UI) & (moves < later[0])]
        if inside.size:
            margin = later[0] - inside[-1]
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ValueError("the mux output never moves")
    return worst


def smooth_nrz(sequence, start, amplitude, echo=0.0):
    """Expression of the differential far-end waveform for a B source, 0 until start.

    A fraction echo of the signal arrives one UI late, as from a second mode group of the
    fibre, so bit n sits at (1 - echo) b[n] + echo b[n - 1] in units of amplitude. Each
    level change is a tanh step centred in the middle of the lane's 25 ps edge.
    """
    signs = [1 if bit else -1 for bit in sequence]
    terms, level = ["0"], 0.0
    for n, sign in enumerate(signs):
        target = amplitude * ((1 - echo) * sign + echo * (signs[n - 1] if n else 0))
        if target != level:
            centre = start + n * UI + EDGE / 2
            terms.append(f"{(target - level) / 2:.6g} * (1 + tanh((time - {centre:.6e}) / {DATA_TAU:.4e}))")
            level = target
    return " +\n+ ".join(terms)


def slice_lines(prefixes, suffix=""):
    """Lines of rx_slice.sp whose instance name is listed or starts with a listed name and _, vss as 0.

    A suffix renames the instance and every local node, for copies side by side.
    """
    found = []
    for line in (ROOT / "circuits" / "rx_slice.sp").read_text().splitlines():
        words = line.split()
        if not words or not (words[0] in prefixes or words[0].startswith(tuple(p + "_" for p in prefixes))):
            continue
        words = ["0" if w == "vss" else w for w in words]
        last = 3 if words[0][0] in "CR" else max(k for k, w in enumerate(words) if "=" not in w)
        for k in range(1, last):
            if words[k] not in GLOBAL:
                words[k] += suffix
        words[0] += suffix
        found.append(" ".join(words))
    if not found:
        raise RuntimeError(f"rx_slice.sp holds no line of {', '.join(prefixes)}")
    return found


def rail_lines(codes):
    """The static 2.5 V code lines as ideal rails at their settled levels, for the pulse runs."""
    lines = []
    for low, high in RAIL_PAIRS:
        bit = codes[low]
        lines += [f"E{high}h {high}h 0 vcc 0 {bit}", f"E{high}hb {high}hb 0 vcc 0 {1 - bit}"]
    return lines


def code_lines(codes, change=None):
    """Code bits at CMOS level through 200 ohm, following vdd up.

    A bit given as a pair (before, after) steps from one to the other at `change`.
    """
    lines = []
    for name, bit in codes.items():
        before, after = bit if isinstance(bit, tuple) else (bit, bit)
        level = f"{before}"
        if before != after:
            if change is None:
                raise ValueError(f"code bit {name} changes with no time given")
            level += f" + {after - before} * 0.5 * (1 + tanh((time - {change:.6e}) / {CODE_TAU:.2e}))"
        lines += [f"Bcode_{name} s_{name} 0 V = v(vdd) * ({level})",
                  f"Rcode_{name} s_{name} {name} {CODE_OHMS:g}"]
    return lines


def deck(header, cells, settings, sequence, clock_rise, control, change=None):
    """The DFE of rx_slice with its clock path, fed from the far end through channel, pads and CTLE.

    With settings["h1_after"] the h1 code bits step to that code at `change`, and every code
    line comes through the slice's level shifters. Without it the code lines are ideal rails.
    """
    codes = {"cal": 0, "dfe_open": 0, "dfe_pick": 0}
    after = settings.get("h1_after", settings["h1"])
    for k, (bit, later) in enumerate(zip(code_bits(settings["h1"]), code_bits(after))):
        codes[f"h1c{k}"] = (bit, later)
    for k, bit in enumerate(code_bits(settings["ctle"])):
        codes[f"ctle{k}"] = bit
    shifted = "h1_after" in settings
    if shifted:
        rails = ["* level shifters, from the slice", *slice_lines(RAIL_CELLS)]
    else:
        rails = ["* code lines at their settled levels", *rail_lines({k: v[0] if isinstance(v, tuple) else v
                                                                       for k, v in codes.items()})]
    far = smooth_nrz(sequence, DATA_START, FAR_END_PPD, settings["echo"])

    lines = [
        "* cleom DFE case",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "",
        "* supplies ramp up from zero, as in the lane",
        f"Vcc vcc 0 {spice.ramp('vcc', RAMP)}",
        f"Vdd vdd 0 {spice.ramp('vdd', RAMP / 2)}",
        "Xbias vbt vcc 0 bias_gen",
        "",
        "* code bits",
        *code_lines(codes, change),
        *rails,
        "",
        "* far end, 50 ohm per side, channel and AC coupling",
        *smooth_lines("far", "far_p", "far_n", far),
        "Rfar_p far_p ch_p 50",
        "Rfar_n far_n ch_n 50",
        "Xch_p ch_p line_p channel",
        "Xch_n ch_n line_n channel",
        "Cac_p line_p padp 10n IC={-0.9 * vcc}",
        "Cac_n line_n padn 10n IC={-0.9 * vcc}",
        "",
        "* pads, CTLE and the h1 DAC, from the slice",
        *slice_lines(FRONT_CELLS),
        "",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        *smooth_lines("ck_i", "sck_ip", "sck_in", smooth_clock(clock_rise, CLOCK_PPD, CLOCK_START)),
        *smooth_lines("ck_q", "sck_qp", "sck_qn", smooth_clock(clock_rise + UI / 2, CLOCK_PPD, CLOCK_START)),
        "Rck_ip sck_ip ack_ip 50",
        "Rck_in sck_in ack_in 50",
        "Rck_qp sck_qp ack_qp 50",
        "Rck_qn sck_qn ack_qn 50",
        "Cck_ip ack_ip ckip 10n IC={0.25 - vcc}",
        "Cck_in ack_in ckin 10n IC={0.25 - vcc}",
        "Cck_qp ack_qp ckqp 10n IC={0.25 - vcc}",
        "Cck_qn ack_qn ckqn 10n IC={0.25 - vcc}",
        "",
        "* clock path, with the monitor interpolators as the other clk_rx loads",
        "Xclk_i ckip ckin ip in vbt vcc 0 clk_rx",
        "Xclk_q ckqp ckqn qp qn vbt vcc 0 clk_rx",
        "Xpi_dfe ip in qp qn 0 0 0 0 ckdp ckdn vbt vdd vcc 0 pi_dfe",
        "Xpi_early qn qp ip in 0 0 0 vdd ckep cken vbt vdd vcc 0 pi_early",
        "Xpi_late ip in qp qn 0 0 0 0 cklp ckln vbt vdd vcc 0 pi_late",
        "Cwire_ckdp ckdp 0 160f",
        "Cwire_ckdn ckdn 0 160f",
        "Cwire_ckep ckep 0 60f",
        "Cwire_cken cken 0 60f",
        "Cwire_cklp cklp 0 60f",
        "Cwire_ckln ckln 0 60f",
        "",
        "* DFE select override, from the slice",
        *slice_lines(OVERRIDE_PREFIXES),
        "",
        "* DFE, trims at code 16",
        *slice_lines(("Xdep", "Xdem", "Xdop", "Xdom", "Xmux_e", "Xmux_o", "Xlat_e", "Xlat_o", "Xlat_r")),
        *[f"Vtrim_{name}{k} {name}_t{k} 0 {{{'vdd' if k == 4 else '0'}}}"
          for name in ("dep", "dem", "dop", "dom") for k in range(5)],
        "",
        "* divider and the data demux input latches load the DFE clock and latches as in the slice",
        "Xdiv4 ckdn ckdp ck4p ck4n m4p m4n vbt vcc 0 cml_div2",
        "Xdmx_ea lep len ck4n ck4p ea1p ea1n vbt vcc 0 demux_1to4_latch lload=1.67u wtail=1u",
        "Xdmx_eb lep len ck4p ck4n eb1p eb1n vbt vcc 0 demux_1to4_latch lload=1.67u wtail=1u",
        "Xdmx_oa rop ron ck4n ck4p oa1p oa1n vbt vcc 0 demux_1to4_latch lload=1.67u wtail=1u",
        "Xdmx_ob rop ron ck4p ck4n ob1p ob1n vbt vcc 0 demux_1to4_latch lload=1.67u wtail=1u",
        "",
        control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(stop, out, probes, step=STEP):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        f"wrdata {out} " + " ".join(f"v({name})" for name in probes),
        "echo dfe_run_done = 1",
        ".endc",
    ])


def simulate(header, cells, folder, name, settings, sequence, clock_rise, probes, change=None, step=STEP):
    stop = DATA_START + len(sequence) * UI
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    text = deck(header, cells, settings, sequence, clock_rise, control(stop, out.name, probes, step), change)
    spice.measures(spice.run(text, folder, name), ["dfe_run_done"])
    t, wave = spice.read_wrdata(out, [f"v({name})" for name in probes])
    if t[-1] < stop * 0.999:
        raise RuntimeError(f"run {name} stops at {t[-1]:.3e} s")
    return t, wave


def dac_deck(header, cells, settings, out):
    """Level shifters of the h1 code and cal, the h1 DAC and the termination that shares calh.

    The h1 code steps to settings["h1_after"] at DAC_CHANGE.
    """
    codes = {"cal": 0}
    for k, (bit, later) in enumerate(zip(code_bits(settings["h1"]), code_bits(settings["h1_after"]))):
        codes[f"h1c{k}"] = (bit, later)
    lines = [
        "* cleom h1 DAC settling",
        f".include {header}",
        f".include {cells}",
        f"Vcc vcc 0 {spice.ramp('vcc', RAMP)}",
        f"Vdd vdd 0 {spice.ramp('vdd', RAMP / 2)}",
        "Xbias vbt vcc 0 bias_gen",
        *code_lines(codes, DAC_CHANGE),
        *slice_lines(("Xlcal", "Xlh10", "Xlh11", "Xlh12", "Xlh13", "Xterm", "Xdac_h1")),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran {DAC_DECK_STEP:.3e} {DAC_STOP:.6e} 0 {DAC_DECK_STEP:.3e} uic",
        f"wrdata {out} v(h1p) v(h1n)",
        "echo dac_run_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_since(instants, values, start, end, tolerance=DAC_TOLERANCE):
    """First instant from `start` on after which the samples up to `end` stay within tolerance of
    their level, the median of the last LEVEL_BITS samples up to `end`. Returns that instant and
    the level.
    """
    instants, values = vector("instants", instants), vector("values", values)
    same_length(instants=instants, values=values)
    window = (instants >= start) & (instants <= end)
    if np.count_nonzero(window) <= LEVEL_BITS:
        raise ValueError("too few samples to judge settling")
    times, samples = instants[window], values[window]
    level = float(np.median(samples[-LEVEL_BITS:]))
    outside = np.flatnonzero(np.abs(samples - level) > tolerance)
    if outside.size == 0:
        return float(times[0]), level
    if outside[-1] >= times.size - LEVEL_BITS:
        raise ValueError(f"the DAC is still moving at {times[outside[-1]] * 1e9:.2f} ns")
    return float(times[outside[-1] + 1]), level


def dac_settling(header, cells, folder, settings):
    """Times for the DAC to come within tolerance, from the start and from the code change."""
    out = folder / "dac.txt"
    out.unlink(missing_ok=True)
    spice.measures(spice.run(dac_deck(header, cells, settings, out.name), folder, "dac"), ["dac_run_done"])
    t, wave = spice.read_wrdata(out, ["v(h1p)", "v(h1n)"])
    if t[-1] < DAC_STOP * 0.999:
        raise RuntimeError(f"DAC run stops at {t[-1]:.3e} s")
    instants = np.arange(RAMP, DAC_STOP, UI)
    h1 = np.interp(instants, t, differential(wave, "h1"))
    before = settled_since(instants, h1, 0.0, DAC_CHANGE)[0]
    after = settled_since(instants, h1, DAC_CHANGE, DAC_STOP)[0]
    return before, after - DAC_CHANGE


def tail_bits(phase):
    """Bits sent after the last compared one, so that its path latch has held it for a read."""
    return int(np.ceil(phase / UI)) + 2


def schedule(phase, settled, resettled):
    """First bit at each sign, and the code change between them, from the DAC's settling times."""
    def bit_after(time):
        return int(np.ceil((time - DATA_START - phase) / UI))

    first = bit_after(settled + SETTLE_MARGIN)
    change = DATA_START + phase + (first + PATTERN - 1 + 2.5) * UI
    wrong_first = bit_after(change + resettled + SETTLE_MARGIN)
    return first, change, wrong_first


def rail_error(t, wave, instants, levels):
    """Largest distance of a code line from its level (1 at vcc, 0 at 0) at the given instants."""
    vcc = np.interp(instants, t, wave["v(vcc)"])
    return max(float(np.max(np.abs(np.interp(instants, t, wave[f"v({node})"]) - vcc * level)))
               for node, level in levels.items())


def rail_levels(settings, h1):
    levels = {"calh": 0, "calhb": 1}
    for k, bit in enumerate(code_bits(settings["ctle"])):
        levels[f"b{k}h"] = bit
    for k, bit in enumerate(code_bits(h1)):
        levels.update({f"h1c{k}h": bit, f"h1c{k}hb": 1 - bit})
    return levels


def differential(wave, name):
    return wave[f"v({name}p)"] - wave[f"v({name}n)"]


def override_deck(header, cells):
    """Operating points of both DFE muxes behind the slice's override network, in three modes."""
    lines = [
        "* cleom DFE select override",
        f".include {header}",
        f".include {cells}",
        "* no operating point with the self-heating network, so the supplies ramp and the run settles",
        f"Vcc vcc 0 {spice.ramp('vcc', RAMP)}",
        f"Vdd vdd 0 {spice.ramp('vdd', RAMP / 2)}",
        "Xbias vbt vcc 0 bias_gen",
        "* data a says 1, data b says 0, from latch-level sources behind 163 ohm",
        f"Vhigh high 0 {spice.ramp('vcc', RAMP)}",
        f"Vlow low 0 {spice.ramp('vcc - 0.245', RAMP)}",
    ]
    for mode, (open_bit, pick_bit) in {"m": (0, 0), "a": (1, 0), "b": (1, 1)}.items():
        lines += [f"Vopen_{mode} dfe_open_{mode} 0 {{{'vdd' if open_bit else '0'}}}",
                  f"Vpick_{mode} dfe_pick_{mode} 0 {{{'vdd' if pick_bit else '0'}}}",
                  *slice_lines(OVERRIDE_PREFIXES, f"_{mode}")]
        for select, (sp, sn) in {"a": ("high", "low"), "b": ("low", "high")}.items():
            tag = f"{mode}{select}"
            lines += [f"Rap_{tag} high ap_{tag} 163", f"Ran_{tag} low an_{tag} 163",
                      f"Rbp_{tag} low bp_{tag} 163", f"Rbn_{tag} high bn_{tag} 163",
                      f"Rsp_{tag} {sp} sp_{tag} 163", f"Rsn_{tag} {sn} sn_{tag} 163",
                      f"Xmux_{tag} ap_{tag} an_{tag} bp_{tag} bn_{tag} sp_{tag} sn_{tag} yp_{tag} yn_{tag}"
                      f" forcea_{mode} forceb_{mode} vbt vcc 0 cml_mux",
                      f"Cload_p_{tag} yp_{tag} 0 10f", f"Cload_n_{tag} yn_{tag} 0 10f"]
    outputs = [f"{mode}{select}" for mode in "mab" for select in "ab"]
    lines += [".control", "set num_threads=1", f"tran 10p {OVERRIDE_STOP:.3e} 0 10p uic",
              *[f"let y_{tag} = v(yp_{tag}) - v(yn_{tag})" for tag in outputs],
              *[f"meas tran out_{tag} find y_{tag} at={OVERRIDE_STOP - 0.1e-9:.3e}" for tag in outputs],
              *[f"meas tran force{side}_{mode} find v(force{side}_{mode}) at={OVERRIDE_STOP - 0.1e-9:.3e}"
                for mode in "mab" for side in "ab"],
              "echo override_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def override_margins(outputs):
    """Worst output, signed by the expected choice: the select in mission mode, the force otherwise."""
    expected = {"ma": 1, "mb": -1, "aa": 1, "ab": 1, "ba": -1, "bb": -1}
    if set(outputs) != set(expected):
        raise ValueError("override outputs missing")
    mission = min(outputs[tag] * expected[tag] for tag in ("ma", "mb"))
    forced = min(outputs[tag] * expected[tag] for tag in ("aa", "ab", "ba", "bb"))
    return mission, forced


def run_errors(t, wave, sent, phase, first, count):
    """Errors of the path latch decisions over count bits from bit first on."""
    clock = differential(wave, "ckd")
    paths = [decisions(t, differential(wave, path), clock, edge)
             for path, edge in (("le", "rise"), ("lo", "fall"))]
    instants = np.concatenate([path[0] for path in paths])
    bits = np.concatenate([path[1] for path in paths])

    # edges long before the window are not locked yet and decide nothing compared
    settled = instants > DATA_START + phase + (first - 4) * UI
    index = bit_index(instants[settled], DATA_START, phase)
    return compare(sent, index, bits[settled], first, count)


def loop_timing(t, wave, since, until):
    """Comparator clock to q, clock to the other path's select, select to out and the settling margin."""
    figures = {}
    keep = (t > since) & (t < until)
    t = t[keep]
    wave = {key: value[keep] for key, value in wave.items()}
    clock = differential(wave, "ckd")
    figures["clock_to_q_ps"] = 1e12 * max(
        clock_to_q(t, clock, differential(wave, name), edge)
        for name, edge in (("qep", "rise"), ("qem", "rise"), ("qop", "fall"), ("qom", "fall")))
    figures["clock_to_select_ps"] = 1e12 * max(
        clock_to_q(t, clock, differential(wave, name), edge, window=2 * UI)
        for name, edge in (("le", "rise"), ("lo", "fall")))
    delays = np.concatenate([
        select_delays(t, differential(wave, "lo"), differential(wave, "ye"),
                      [differential(wave, "qep"), differential(wave, "qem")]),
        select_delays(t, differential(wave, "le"), differential(wave, "yo"),
                      [differential(wave, "qop"), differential(wave, "qom")])])
    figures["select_to_out_ps"] = 1e12 * float(np.max(delays))
    figures["select_to_out_mean_ps"] = 1e12 * float(np.mean(delays))
    figures["select_moves"] = delays.size
    figures["loop_ps"] = figures["clock_to_select_ps"] + figures["select_to_out_ps"]
    figures["settle_margin_ps"] = 1e12 * min(
        settle_margin(t, clock, differential(wave, "ye"), "rise"),
        settle_margin(t, clock, differential(wave, "yo"), "fall"))
    return figures


def override_check(header, cells, folder):
    text, tags = override_deck(header, cells)
    names = [f"out_{tag}" for tag in tags]
    forces = [f"force{side}_{side}" for side in "ab"]
    values = spice.measures(spice.run(text, folder, "override"), names + forces + ["override_done"])
    mission, forced = override_margins({tag: values[name] for tag, name in zip(tags, names)})
    return {"override_mission_mv": mission * 1e3, "override_forced_mv": forced * 1e3,
            "force_high_v": min(values[name] for name in forces)}


def bare_cells(cells, folder):
    """Copy of the cell netlist whose cml_mux has no override pair, for the delay comparison."""
    text = Path(cells).read_text()
    start = text.lower().index(".subckt cml_mux ")
    end = text.lower().index(".ends", start)
    body = [line for line in text[start:end].splitlines()
            if not line.split() or line.split()[0].lower() not in ("xqfa", "xqfb")]
    if len(body) != len(text[start:end].splitlines()) - 2:
        raise RuntimeError("cml_mux has no override pair to take out")
    path = Path(folder) / "cells_bare.spice"
    path.write_text(text[:start] + "\n".join(body) + "\n" + text[end:])
    return path


def main(argv):
    header, cells, folder = spice.environment()
    mode = argv[1] if len(argv) > 1 else "case"
    usage = "usage: dfe.py [case STEP_PS | bare | pulse CTLE_CODE ECHO]"
    if mode not in ("case", "bare", "pulse") or len(argv) not in {"case": (1, 2, 3), "bare": (2,),
                                                                   "pulse": (2, 4)}[mode]:
        raise ValueError(usage)
    ctle, echo = (int(argv[2]), float(argv[3])) if mode == "pulse" and len(argv) == 4 else (CTLE_CODE, ECHO)

    # a step comparison sets its own largest step
    step = number("step", argv[2]) * 1e-12 if mode == "case" and len(argv) == 3 else STEP
    if not 0.5e-12 <= step <= 10e-12:
        raise ValueError(f"largest step {step:.3g} s outside 0.5 to 10 ps")
    started = time.process_time()
    figures = {}

    # the override at its settled levels; bare takes the override pair out to compare delays
    if mode == "bare":
        cells = bare_cells(cells, folder)
        figures["override_devices"] = 0
    else:
        figures.update(override_check(header, cells, folder))

    # pulse runs, same clocks, with and without a lone 1
    settings = {"ctle": ctle, "echo": echo, "h1": 8}
    zeros = [0] * PULSE_BITS
    lone = list(zeros)
    lone[PULSE_AT] = 1
    runs = {}
    for name, sequence in (("zero", zeros), ("one", lone)):
        runs[name] = simulate(header, cells, folder, f"pulse_{name}", settings, sequence, 1.55e-9,
                              PULSE_PROBES, step=step)
    (t1, w1), (t0, w0) = runs["one"], runs["zero"]
    launch = DATA_START + PULSE_AT * UI
    grid, pulse, peak = pulse_response(t1, differential(w1, "din"), t0, differential(w0, "din"), launch)
    chosen = sampling_phase(grid, pulse, peak)
    cursors, code = chosen["cursors"], chosen["code"]
    phase = chosen["time"] - launch
    insertion = clock_delay(t0, differential(w0, "sck_i"), differential(w0, "ckd"))
    figures.update({"h0_mv": cursors[0] * 1e3, "h1_mv": cursors[1] * 1e3, "hm1_mv": cursors[-1] * 1e3,
                    "h2_mv": cursors[2] * 1e3, "h1_code": code, "eye_estimate_mv": 2e3 * chosen["eye"],
                    "phase_ps": phase * 1e12, "peak_offset_ps": (chosen["time"] - peak) * 1e12,
                    "insertion_ps": insertion * 1e12})

    # PRBS7 with h1 at its code, then the code that gives the wrong sign
    if mode != "pulse":
        check_h1(cursors)
        settings.update({"h1": code, "h1_after": DAC_CODES - 1 - code if mode == "case" else code})
        settled, resettled = dac_settling(header, cells, folder, settings)
        first, change, wrong_first = schedule(phase, settled, resettled)
        progress(f"pulse runs and DAC deck done, the right sign from bit {first}, the wrong sign from bit "
                 f"{wrong_first}", started)
        figures.update({"first_bit": first, "wrong_first_bit": wrong_first, "change_ns": change * 1e9,
                        "predicted_settled_ns": settled * 1e9, "predicted_resettled_ns": resettled * 1e9})
        count = wrong_first + WRONG_BITS if mode == "case" else first + PATTERN
        sent = prbs7(count + tail_bits(phase))
        t, wave = simulate(header, cells, folder, "prbs", settings, sent, DATA_START + phase - insertion,
                           RUN_PROBES, change, step)
        figures.update(dict(zip(("errors", "bits"), run_errors(t, wave, sent, phase, first, PATTERN))))
        figures.update(loop_timing(t, wave, DATA_START + phase + (first - 4) * UI, change - UI))

        # DAC at every sampling instant, and the code lines at the compared bits
        instants = DATA_START + phase + np.arange(count) * UI
        h1 = np.interp(instants, t, differential(wave, "h1"))
        last = instants[first + PATTERN - 1]
        settled, level = settled_since(instants, h1, 0.0, last)
        slack = instants[first] - settled
        figures.update({"h1_dac_mv": level * 1e3, "dac_settled_ns": settled * 1e9})
        right = instants[first:first + PATTERN]
        figures["rail_error_mv"] = rail_error(t, wave, right, rail_levels(settings, settings["h1"])) * 1e3
        if mode == "case":
            figures.update(dict(zip(("wrong_sign_errors", "wrong_sign_bits"),
                                    run_errors(t, wave, sent, phase, wrong_first, WRONG_BITS))))
            resettled, level = settled_since(instants, h1, change, instants[-1])
            slack = min(slack, instants[wrong_first] - resettled)
            wrong = instants[wrong_first:]
            figures.update({"wrong_sign_h1_mv": level * 1e3, "dac_resettled_ns": (resettled - change) * 1e9})
            figures["rail_error_mv"] = max(figures["rail_error_mv"], 1e3 * rail_error(
                t, wave, wrong, rail_levels(settings, settings["h1_after"])))
        figures["dac_slack_ns"] = slack * 1e9
        write_samples(folder / "din_samples.txt", t, differential(wave, "din"), instants[first:])

    figures["cpu_s"] = time.process_time() - started + os.times().children_user
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def progress(text, started):
    print(f"dfe: {text} ({time.process_time() - started + os.times().children_user:.0f} CPU s)",
          file=sys.stderr, flush=True)


def write_samples(path, t, din, instants):
    """DFE input at the sampling instants, one line each, for comparing runs."""
    values = np.interp(instants, t, din)
    np.savetxt(path, np.column_stack([instants, values]), fmt="%.9e", header="time din")


def clock_delay(t, source, pins):
    """Delay from each rising crossing of the clock source to the next at the comparator pins."""
    starts = crossings(t, source, edge="rise")
    arrivals = crossings(t, pins, edge="rise")
    delays = [arrivals[arrivals > at][0] - at for at in starts[2:] if np.any(arrivals > at)]
    if not delays:
        raise ValueError("the clock does not reach the comparators")
    return float(np.median(delays))


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, ValueError) as failure:
        print(f"dfe: {failure}", file=sys.stderr)
        sys.exit(1)
