#!/usr/bin/env python3
"""Transistor lane: PRBS7 from the far end through channel, pads and rx_slice to the CMOS lanes."""
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import netlist, spice  # noqa: E402
from measure import bits as bitcheck  # noqa: E402
from measure import eye, timing  # noqa: E402

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EDGE = 25e-12
CLOCK_EDGE = 20e-12
FAR_END_PPD = 0.4          # differential swing into a matched load
CLOCK_PPD = 0.5
RAMP = 1e-9
CLOCK_START = 7e-9
SETTLED = 7.5e-9
START = 8e-9
RUN_BITS = 200
COMPARED_WORDS = 18
COMPARATORS = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")
TRIM_NAMES = {
    "dep": "dfe_even_plus", "dem": "dfe_even_minus", "dop": "dfe_odd_plus",
    "dom": "dfe_odd_minus", "mhe": "mon_high_early", "mle": "mon_low_early",
    "mhl": "mon_high_late", "mll": "mon_low_late",
}
LANES = [f"de{k}" for k in range(4)] + [f"do{k}" for k in range(4)]
ERRORS = [f"er{k}" for k in range(4)]
VECTORS = ([f"v(xdut.{n})" for n in ("dinp", "dinn", "ckdp", "ckdn", "cklp", "ckln")]
           + [f"v({n})" for n in LANES + ERRORS + ["ck2o"]])


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} out of range for {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def slice_ports(codes):
    """Top-level connection of rx_slice and the static code sources behind it."""
    static = {name: codes[name] for name in ("cal", "err_late", "calvh", "calvl", "dfe_open", "dfe_pick")}
    for prefix, key in (("ctle", "ctle"), ("h1c", "h1"), ("vhc", "vh"), ("vlc", "vl"),
                        ("pie", "pi_early"), ("pil", "pi_late")):
        for k, bit in enumerate(code_bits(codes[key], 4)):
            static[f"{prefix}{k}"] = bit
    for name in COMPARATORS:
        for k, bit in enumerate(code_bits(codes["trim"][TRIM_NAMES[name]], 5)):
            static[f"{name}_t{k}"] = bit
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


def pwl(points):
    kept = [points[0]]
    for t, v in points[1:]:
        if t > kept[-1][0]:
            kept.append((t, v))
        elif v != kept[-1][1]:
            raise ValueError(f"PWL steps at {t:.3e} s")
    body = " ".join(f"{t:.6e} {v:.6e}" for t, v in kept)
    return f"PWL({body})"


def nrz_points(sequence, amplitude):
    """Differential far-end waveform: 0 at the operating point, then the bits."""
    points = [(0.0, 0.0), (START, 0.0)]
    level = 0.0
    for n, bit in enumerate(sequence):
        target = amplitude if bit else -amplitude
        start = START + n * UI
        if target != level:
            points += [(start, level), (start + EDGE, target)]
            level = target
    points.append((START + len(sequence) * UI + EDGE, level))
    return points


def clock_points(first_rise, stop, amplitude):
    """Differential 8 GHz clock whose rising crossings fall at first_rise + k * period."""
    points = [(0.0, 0.0)]
    t = first_rise - CLOCK_PERIOD
    while t - CLOCK_PERIOD / 2 < CLOCK_START:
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


def deck(header, cells, codes, sequence, clock_rise, stop, extra=""):
    nodes, sources = slice_ports(codes)
    # EMF is twice the swing that a matched load sees
    far_p, far_n = sides(nrz_points(sequence, FAR_END_PPD))
    ck_ip, ck_in = sides(clock_points(clock_rise, stop, CLOCK_PPD))
    ck_qp, ck_qn = sides(clock_points(clock_rise + UI / 2, stop, CLOCK_PPD))
    lines = [
        "* cleom transistor lane",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'circuits' / 'rx_slice.sp'}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "* supplies ramp up: the lane starts from zero, not from an operating point",
        f"Vcc vcc 0 PWL(0 0 {RAMP:.3e} {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {RAMP / 2:.3e} {{vdd}})",
        *sources,
        "* far end: 50 ohm per side, channel, AC coupling at the pads",
        f"Vfar_p far_p 0 {far_p}",
        f"Vfar_n far_n 0 {far_n}",
        "Rfar_p far_p ch_p 50",
        "Rfar_n far_n ch_n 50",
        "Xch_p ch_p line_p channel",
        "Xch_n ch_n line_n channel",
        "Cac_p line_p padp 10n IC={-0.9 * vcc}",
        "Cac_n line_n padn 10n IC={-0.9 * vcc}",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        f"Vck_ip sck_ip 0 {ck_ip}",
        f"Vck_in sck_in 0 {ck_in}",
        f"Vck_qp sck_qp 0 {ck_qp}",
        f"Vck_qn sck_qn 0 {ck_qn}",
        "Rck_ip sck_ip ack_ip 50",
        "Rck_in sck_in ack_in 50",
        "Rck_qp sck_qp ack_qp 50",
        "Rck_qn sck_qn ack_qn 50",
        "Cck_ip ack_ip ckip 10n IC={0.25 - vcc}",
        "Cck_in ack_in ckin 10n IC={0.25 - vcc}",
        "Cck_qp ack_qp ckqp 10n IC={0.25 - vcc}",
        "Cck_qn ack_qn ckqn 10n IC={0.25 - vcc}",
        "* lane outputs into a flop input and its wire",
        *[f"Cload_{n} {n} 0 10f" for n in LANES + ERRORS + ["ck2o"]],
        "Xdut " + " ".join(nodes) + " rx_slice",
        extra,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(stop, vectors, out, after=()):
    names = " ".join(vectors)
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran 4p {stop:.6e} 0 2p uic",
        "echo",
        f"wrdata {out} {names}",
        "let pvcc = -i(vcc) * v(vcc)",
        "let pvdd = -i(vdd) * v(vdd)",
        f"meas tran power_vcc avg pvcc from={stop / 3:.6e} to={stop:.6e}",
        f"meas tran power_vdd avg pvdd from={stop / 3:.6e} to={stop:.6e}",
        *after,
        "echo lane_done = 1",
        ".endc",
    ])


def stress_lines(cells, codes):
    """Control lines for the highest npn13G2 Vce and widest sg13_lv terminal spread.

    ngspice allows few par() calls in .meas, so each device gets a vector
    maximum over a window mask on a linearized copy of the run.
    """
    tree = netlist.load([cells, ROOT / "circuits" / "rx_slice.sp"])
    top = [n.lower() for n in slice_ports(codes)[0]]
    lines, hbt, lv = ["linearize", f"let window = time gt {SETTLED:.3e}"], [], []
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
    lines += [f"print {name}" for name in hbt + lv]
    return lines, hbt, lv


def main():
    header, cells, folder = spice.environment()
    codes = tomllib.loads((ROOT / "benches" / "lane_codes.toml").read_text())
    started = time.process_time(), time.time()

    # overrides for the recorded code sweep (make lane-sweep); never set in CI
    if os.environ.get("LANE_CTLE"):
        codes["ctle"] = int(os.environ["LANE_CTLE"])
        print(f"ctle_override = {codes['ctle']}")

    # pulse run: sampling phase from the pulse response
    pulse = [0] * 16 + [1] + [0] * 40
    stop = START + len(pulse) * UI
    probe = ["v(xdut.dinp)", "v(xdut.dinn)", "v(xdut.ckdp)", "v(xdut.ckdn)", "v(sck_ip)", "v(sck_in)"]
    text = deck(header, cells, codes, pulse, 200e-12, stop,
                control(stop, probe, "pulse.txt"))
    spice.run(text, folder, "pulse")
    t, wave = spice.read_wrdata(folder / "pulse.txt", probe)
    response = eye.pulse_cursors(t, wave["v(xdut.dinp)"] - wave["v(xdut.dinn)"],
                                 START + 16 * UI, UI, before=2, after=4)
    peak_time, cursors = response["peak_time"], response["cursors"]
    insertion = timing.delay(t, wave["v(sck_ip)"] - wave["v(sck_in)"],
                             wave["v(xdut.ckdp)"] - wave["v(xdut.ckdn)"], after=START + 8 * UI)
    for k, value in cursors.items():
        print(f"cursor_{'m' if k < 0 else ''}{abs(k)}_mv = {value * 1e3:.2f}")
    if os.environ.get("LANE_PULSE_ONLY"):
        residual = sum(abs(c) for k, c in cursors.items() if k not in (0, 1))
        print(f"dfe_eye_estimate_mv = {2 * (cursors[0] - residual) * 1e3:.2f}")
        return 0

    # sampling phase: DFE edge at the comparator = bit start + peak + offset
    offset = codes["sample_offset_ps"] * 1e-12
    target = START + peak_time + offset - insertion
    clock_rise = target % UI + 4 * CLOCK_PERIOD

    # PRBS7 run
    sent = bitcheck.prbs7(RUN_BITS)
    stop = START + len(sent) * UI
    stress, hbt, lv = stress_lines(cells, codes)
    text = deck(header, cells, codes, sent, clock_rise, stop,
                control(stop, VECTORS, "lane.txt", stress))
    log = spice.run(text, folder, "lane")
    values = spice.measures(log, ["power_vcc", "power_vdd", "lane_done"] + hbt + lv)
    figures = analyse(folder, codes, peak_time + offset)
    figures["power_mw"] = (values["power_vcc"] + values["power_vdd"]) * 1e3
    figures["max_vce_v"] = max(values[n] for n in hbt)
    figures["max_lv_v"] = max(values[n] for n in lv) if lv else 0.0
    figures["sample_phase_ps"] = (peak_time + offset) * 1e12
    children = os.times()
    figures["cpu_s"] = time.process_time() - started[0] + children.children_user
    figures["wall_s"] = time.time() - started[1]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def analyse(folder, codes, phase):
    """Figures of a finished PRBS run: bits, eye after h1 and monitor skew."""
    t, wave = spice.read_wrdata(Path(folder) / "lane.txt", VECTORS)
    stop = START + RUN_BITS * UI
    if t[-1] < stop * 0.999:
        raise RuntimeError(f"the run stops at {t[-1]:.3e} s")

    # bits out of the CMOS lanes
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    settle = stop - (COMPARED_WORDS + 1) * 8 * UI
    captured = bitcheck.sample_lanes(t, np.array([wave[f"v({n})"] for n in LANES]),
                                     wave["v(ck2o)"], vdd / 2, edge="fall", after=settle)
    captured = captured[:, -COMPARED_WORDS:]
    result = bitcheck.compare_halves(bitcheck.prbs7(RUN_BITS + 127), captured[:4], captured[4:],
                                     max_slip=RUN_BITS - 8 * COMPARED_WORDS + 126)

    # eye after h1 at the DFE instants
    sent = bitcheck.prbs7(RUN_BITS)
    clock = wave["v(xdut.ckdp)"] - wave["v(xdut.ckdn)"]
    instants = timing.crossings(t, clock, edge="both")
    instants = instants[(instants > START + 40 * UI) & (instants < stop - 4 * UI)]
    index = np.rint((instants - phase - START) / UI).astype(int)
    keep = (index >= 1) & (index < len(sent))
    values_at = eye.sample(t, wave["v(xdut.dinp)"] - wave["v(xdut.dinn)"], instants[keep])
    h1 = dac_steps(codes)["h1"]
    height = eye.dfe_eye(values_at, sent[index[keep]], sent[index[keep] - 1], abs(h1))

    # monitor centre code against the DFE clock
    if codes["pi_late"] != 0:
        raise ValueError("the skew figure needs the late interpolator at its pure-I code 0")
    late = wave["v(xdut.cklp)"] - wave["v(xdut.ckln)"]
    skew = timing.delay(t, clock, late, after=settle)
    if skew > CLOCK_PERIOD / 2:
        skew -= CLOCK_PERIOD

    return {"errors": result["errors"], "bits": result["bits"], "slip": result["slip"],
            "eye_height_mv": height["height"] * 1e3, "dfe_monitor_skew_ps": skew * 1e12}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
