#!/usr/bin/env python3
"""Monitor path: error words against the mask hits of the DFE input, at six interpolator codes."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from measure import bits as bitcheck  # noqa: E402
from measure.eye import sample  # noqa: E402
from measure.timing import crossings  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 25e-12
CLOCK_EDGE = 20e-12
CLOCK_PPD = 0.5
RAMP = 1e-9
CLOCK_START = 2e-9
DATA_START = 3e-9
SEED = 20261219

# thresholds, asymmetric so that swapped H and L references would show
VH_CODE = 14
VL_CODE = 2
CTLE_CODE = 8

# Samples this close to a threshold are left out of the comparison. The comparator bench at
# speed (benches/comp_speed.py) shows what is resolved beyond this distance.
GUARD_MV = 18.0

# segments: (name, error select, early code, late code), each long enough for 100 compared bits
SEGMENTS = [("early0", 0, 0, 0), ("early8", 0, 8, 0), ("early15", 0, 15, 0),
            ("late0", 1, 15, 0), ("late8", 1, 15, 8), ("late15", 1, 15, 15)]
FIRST_SEGMENT = 9e-9
SEGMENT = 24e-9
SEGMENT_SETTLE = 2e-9
MIN_BITS_PER_CODE = 100

# pad to DFE input gain at code 8, typical, used only to place the levels
CTLE_GAIN = 0.54
NEAR_V = (0.024, 0.05)
# far end to DFE input delay and I source to DFE clock pins (modulo the period), both at typical;
# they only centre the symbols on the samples, so a few ps off at another corner does no harm
FIRST_RISE = 200e-12
CTLE_DELAY = 6.5e-12
CLOCK_INSERTION = 41.6e-12

LATENCY_RANGE = 16
# inputs are read at the clock crossing on the comparator pins, as in benches/comp_speed.py
APERTURE = 0.0
DATA_GUARD_MV = 15.0

VECTORS = ["v(dinp)", "v(dinn)", "v(ckep)", "v(cken)", "v(cklp)", "v(ckln)", "v(ckdp)", "v(ckdn)",
           "v(vhp)", "v(vhn)", "v(vlp)", "v(vln)", "v(lep)", "v(len)", "v(emp)", "v(emn)",
           "v(er0)", "v(er1)", "v(er2)", "v(er3)", "v(de0)", "v(de1)", "v(de2)", "v(de3)", "v(ck2o)"]


def stop_time(segments=SEGMENTS):
    return FIRST_SEGMENT + len(segments) * SEGMENT


def segment_start(index):
    return FIRST_SEGMENT + index * SEGMENT


def code_pwl(values, vdd="{vdd}"):
    """1.2 V code bit, one value a segment, held from the supply ramp."""
    level = [vdd if value else "0" for value in values]
    points = [f"0 0 {RAMP / 2:.4e} {level[0]}"]
    for index in range(1, len(values)):
        start = segment_start(index)
        points.append(f"{start:.4e} {level[index - 1]} {start + 100e-12:.4e} {level[index]}")
    return "PWL(" + " ".join(points) + ")"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def clock(first_rise, stop, amplitude):
    """Differential 8 GHz clock from its common mode, rising crossings at first_rise + k * PERIOD."""
    points = [(0.0, 0.0), (CLOCK_START, 0.0)]
    rise = first_rise
    while rise - PERIOD / 2 - CLOCK_EDGE / 2 < CLOCK_START:
        rise += PERIOD
    level = 0.0
    fall = rise - PERIOD / 2
    while fall < stop:
        for crossing, target in ((fall, -amplitude), (fall + PERIOD / 2, amplitude)):
            points += [(crossing - CLOCK_EDGE / 2, level), (crossing + CLOCK_EDGE / 2, target)]
            level = target
        fall += PERIOD
    return points


def levels(count, vh, vl, rng):
    """DFE input level of each symbol: a fifth spread wide, the rest near one of the thresholds.

    The near ones keep NEAR_V[0] from the nominal threshold, so that few fall within the guard.
    """
    kind = rng.random(count)
    near = np.where(rng.random(count) < 0.5, vh, vl)
    side = np.where(rng.random(count) < 0.5, -1.0, 1.0)
    offset = side * rng.uniform(*NEAR_V, count)
    wide = rng.uniform(-0.12, 0.12, count)
    return np.where(kind < 0.2, wide, near + offset)


def symbol_phase(segment):
    """Far-end time of the first symbol edge in a segment, so that its samples land mid-symbol."""
    _, side, early, late = segment
    shift = (late * UI / 30) if side else (early - 15) * UI / 30
    # DFE clock rising at the comparators, then the monitor shift, then half a symbol back
    return FIRST_RISE + CLOCK_INSERTION + shift - CTLE_DELAY - UI


def far_end(stop, rng, segments):
    """Differential far-end EMF: 2-UI symbols of random level, centred on the monitor samples."""
    vh = (2 * VH_CODE - 15) * 5.5e-3
    vl = (2 * VL_CODE - 15) * 5.5e-3
    points = [(0.0, 0.0), (DATA_START, 0.0)]
    level = 0.0
    for index, segment in enumerate(segments):
        begin = DATA_START if index == 0 else segment_start(index)
        end = min(segment_start(index + 1), stop)
        first = begin + (symbol_phase(segment) - begin) % PERIOD
        edges = np.arange(first, end, PERIOD)
        values = levels(edges.size, vh, vl, rng) * 2 / CTLE_GAIN
        for edge, value in zip(edges, values):
            if edge - EDGE / 2 > points[-1][0]:
                points += [(edge - EDGE / 2, level), (edge + EDGE / 2, value)]
                level = value
    return points


def sides(points):
    return pwl([(t, v / 2) for t, v in points]), pwl([(t, -v / 2) for t, v in points])


def deck(header, cells, control, segments=SEGMENTS):
    stop = stop_time(segments)
    rng = np.random.default_rng(SEED)
    far_p, far_n = sides(far_end(stop, rng, segments))
    ck_i = sides(clock(FIRST_RISE, stop, CLOCK_PPD))
    ck_q = sides(clock(FIRST_RISE + UI / 2, stop, CLOCK_PPD))
    early = [segment[2] for segment in segments]
    late = [segment[3] for segment in segments]
    select = [segment[1] for segment in segments]

    lines = [
        "* cleom monitor path, reduced slice",
        f".include {header}",
        f".include {cells}",
        f"Vcc vcc 0 PWL(0 0 {RAMP:.3e} {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {RAMP / 2:.3e} {{vdd}})",
        "Xbias vbt vcc 0 bias_gen",
        "",
        "* code bits, 1.2 V through 200 ohm",
    ]
    bits = {"cal": [0], "calvh": [0], "calvl": [0], "err_late": select}
    for prefix, value in (("ctle", CTLE_CODE), ("vhc", VH_CODE), ("vlc", VL_CODE)):
        for k in range(4):
            bits[f"{prefix}{k}"] = [value >> k & 1]
    for k in range(4):
        bits[f"pie{k}"] = [code >> k & 1 for code in early]
        bits[f"pil{k}"] = [code >> k & 1 for code in late]
    bits["t_on"] = [1]
    for name, values in bits.items():
        values = values * len(segments) if len(values) == 1 else values
        lines.append(f"Vs_{name} s_{name} 0 {code_pwl(values)}")
        lines.append(f"Rs_{name} s_{name} {name} 200")
    lines += [
        "Rt_off t_off 0 200",
        "",
        "* level shifters as in rx_slice",
        "Xlcal cal calh calhb vdd vcc 0 lshift",
        "Xlcvh calvh cvhh cvhhb vdd vcc 0 lshift",
        "Xlcvl calvl cvlh cvlhb vdd vcc 0 lshift",
        *[f"Xlb{k} ctle{k} b{k}h b{k}hb vdd vcc 0 lshift" for k in range(4)],
        "Xlsel err_late selh selhb vdd vcc 0 lshift",
        *[f"Xlvh{k} vhc{k} vhc{k}h vhc{k}hb vdd vcc 0 lshift" for k in range(4)],
        *[f"Xlvl{k} vlc{k} vlc{k}h vlc{k}hb vdd vcc 0 lshift" for k in range(4)],
        "",
        "* far end through 50 ohm per side, AC coupled into the pads",
        f"Vfar_p far_p 0 {far_p}",
        f"Vfar_n far_n 0 {far_n}",
        "Rfar_p far_p lp 50",
        "Rfar_n far_n ln 50",
        "Cac_p lp padp 10n IC={-0.9 * vcc}",
        "Cac_n ln padn 10n IC={-0.9 * vcc}",
        "Xterm padp padn calh vcc 0 rx_term",
        "Xctle1 padp padn midp midn b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        "Xctle2 midp midn dinp dinn b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        "Cwire_dinp dinp 0 40f",
        "Cwire_dinn dinn 0 40f",
        "",
        "* threshold DACs",
        "Xdac_vh vhc0 vhc1 vhc2 vhc3 vhc0h vhc0hb vhc1h vhc1hb vhc2h vhc2hb vhc3h vhc3hb"
        " cvhh cvhhb calvh vhp vhn vbt vcc 0 ref_dac",
        "Xdac_vl vlc0 vlc1 vlc2 vlc3 vlc0h vlc0hb vlc1h vlc1hb vlc2h vlc2hb vlc3h vlc3hb"
        " cvlh cvlhb calvl vlp vln vbt vcc 0 ref_dac",
        "* h1 at zero for the DFE comparators, which are here as loads and for the data timing",
        "XRh1_top vcc h1z 0 rppd w=0.5u l=1.5u",
        "XRh1_bot h1z 0 0 rppd w=0.5u l=20u",
        "XCh1 h1z 0 cap_cmim w=18u l=18u",
        "",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        f"Vck_ip sck_ip 0 {ck_i[0]}",
        f"Vck_in sck_in 0 {ck_i[1]}",
        f"Vck_qp sck_qp 0 {ck_q[0]}",
        f"Vck_qn sck_qn 0 {ck_q[1]}",
        "Rck_ip sck_ip ack_ip 50",
        "Rck_in sck_in ack_in 50",
        "Rck_qp sck_qp ack_qp 50",
        "Rck_qn sck_qn ack_qn 50",
        "Cck_ip ack_ip ckip 10n IC={0.25 - vcc}",
        "Cck_in ack_in ckin 10n IC={0.25 - vcc}",
        "Cck_qp ack_qp ckqp 10n IC={0.25 - vcc}",
        "Cck_qn ack_qn ckqn 10n IC={0.25 - vcc}",
        "Xclk_i ckip ckin ip in vbt vcc 0 clk_rx",
        "Xclk_q ckqp ckqn qp qn vbt vcc 0 clk_rx",
        "Xpi_dfe ip in qp qn 0 0 0 0 ckdp ckdn vbt vdd vcc 0 pi_dfe",
        "Xpi_early qn qp ip in pie0 pie1 pie2 pie3 ckep cken vbt vdd vcc 0 pi_early",
        "Xpi_late ip in qp qn pil0 pil1 pil2 pil3 cklp ckln vbt vdd vcc 0 pi_late",
        "Cwire_ckdp ckdp 0 160f",
        "Cwire_ckdn ckdn 0 160f",
        "Cwire_ckep ckep 0 60f",
        "Cwire_cken cken 0 60f",
        "Cwire_cklp cklp 0 60f",
        "Cwire_ckln ckln 0 60f",
        "XCbal_ep ckep 0 cap_cmim w=10.1u l=10.1u",
        "XCbal_en cken 0 cap_cmim w=10.1u l=10.1u",
        "XCbal_lp cklp 0 cap_cmim w=10.1u l=10.1u",
        "XCbal_ln ckln 0 cap_cmim w=10.1u l=10.1u",
        "",
        "* DFE with both muxes held on their a inputs",
        "XRforce_top vcc forcea 0 rppd w=0.5u l=7.8u",
        "XRforce_bot forcea 0 0 rppd w=0.5u l=31.2u",
        "Cwire_forcea forcea 0 10f",
        "Xdep dinp dinn h1z h1z ckdp ckdn qepp qepn t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xdem dinp dinn h1z h1z ckdp ckdn qemp qemn t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xmux_e qepp qepn qemp qemn lop lon yep yen forcea 0 vbt vcc 0 cml_mux",
        "Xlat_e yep yen ckdp ckdn lep len vbt vcc 0 cml_latch",
        "Xdop dinp dinn h1z h1z ckdn ckdp qopp qopn t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xdom dinp dinn h1z h1z ckdn ckdp qomp qomn t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xmux_o qopp qopn qomp qomn lep len yop yon forcea 0 vbt vcc 0 cml_mux",
        "Xlat_o yop yon ckdn ckdp lop lon vbt vcc 0 cml_latch",
        "Xlat_r lop lon ckdp ckdn rop ron vbt vcc 0 cml_latch",
        "",
        "* monitor",
        "Xmhe dinp dinn vhp vhn ckep cken hep hen t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xmle dinp dinn vlp vln ckep cken mlowp mlown t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xmhl dinp dinn vhp vhn cklp ckln hlp hln t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xmll dinp dinn vlp vln cklp ckln llp lln t_off t_off t_off t_off t_on vbt vdd vcc 0 cml_comp",
        "Xxor_e hep hen mlowp mlown ckep cken eep een vbt vcc 0 err_xor",
        "Xxor_l hlp hln llp lln cklp ckln elp eln vbt vcc 0 err_xor",
        "XRsel_p vcc selp 0 rppd w=0.5u l=0.75u",
        "XRsel_pd selp selh 0 rppd w=0.5u l=7.9u",
        "XRsel_n vcc seln 0 rppd w=0.5u l=0.75u",
        "XRsel_nd seln selhb 0 rppd w=0.5u l=7.9u",
        "Xmux_err elp eln eep een selp seln emp emn 0 0 vbt vcc 0 cml_mux",
        "",
        "* divider chain and demultiplexers",
        "Xdiv4 ckdn ckdp ck4p ck4n m4p m4n vbt vcc 0 cml_div2",
        "Xdiv2 ck4n ck4p ck2p ck2n m2p m2n vbt vcc 0 cml_div2",
        "Xdmx_e lep len ck4p ck4n ck2p ck2n qe0p qe0n qe1p qe1n qe2p qe2n qe3p qe3n vbt vcc 0 demux_1to4",
        "Xdmx_o rop ron ck4p ck4n ck2p ck2n qo0p qo0n qo1p qo1n qo2p qo2n qo3p qo3n vbt vcc 0 demux_1to4",
        "Xdmx_r emp emn ck4p ck4n ck2p ck2n qr0p qr0n qr1p qr1n qr2p qr2n qr3p qr3n vbt vcc 0 demux_1to4",
        *[f"Xcv_de{k} qe{k}p qe{k}n de{k} vbt vdd vcc 0 cml2cmos" for k in range(4)],
        *[f"Xcv_er{k} qr{k}p qr{k}n er{k} vbt vdd vcc 0 cml2cmos" for k in range(4)],
        "Xcv_ck2 m2p m2n ck2o vbt vdd vcc 0 cml2cmos",
        *[f"Cload_{n} {n} 0 10f" for n in [f"de{k}" for k in range(4)] + [f"er{k}" for k in range(4)]
          + ["ck2o"]],
        "",
        control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(stop, out):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran 4p {stop:.6e} 0 4p uic",
        f"wrdata {out} {' '.join(VECTORS + ['v(ck4p)', 'v(ck4n)'])}",
        "echo monitor_done = 1",
        ".endc",
    ])


def mask_samples(values, high, low, guard):
    """Mask hit of each sample and whether it lies at least guard from both thresholds.

    A hit is low < value < high. Thresholds are given per sample, so a moving
    reference is followed, and a high threshold at or below the low one fails.
    """
    values = np.asarray(values, dtype=float)
    high = np.broadcast_to(np.asarray(high, dtype=float), values.shape)
    low = np.broadcast_to(np.asarray(low, dtype=float), values.shape)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("mask samples need a non-empty vector of values")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise ValueError("mask samples must be finite")
    if not guard >= 0:
        raise ValueError(f"guard must be zero or more, got {guard}")
    if np.any(high <= low):
        raise ValueError("the high threshold must lie above the low one")
    hits = (values > low) & (values < high)
    kept = (np.abs(values - high) >= guard) & (np.abs(values - low) >= guard)
    return hits, kept


def align(expected, kept, received, max_latency, margin=0.25):
    """Latency of a received bit stream against expected bits, and the mismatches there.

    received[j] is compared with expected[j + latency] wherever kept is true,
    for every latency from -max_latency to max_latency over the same span of
    received bits. The latency with the fewest mismatches wins. If any other
    latency also mismatches fewer than margin of its bits, the pattern cannot
    tell them apart and the alignment fails.
    """
    expected = np.asarray(expected)
    kept = np.asarray(kept, dtype=bool)
    received = np.asarray(received)
    for name, bits in (("expected", expected), ("received", received)):
        if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
            raise ValueError(f"{name} must be a non-empty vector of 0 and 1")
    if kept.shape != expected.shape:
        raise ValueError("kept must match expected")
    if max_latency < 0:
        raise ValueError("max_latency must be zero or more")

    span = received.size - 2 * max_latency
    if span <= 0:
        raise ValueError(f"{received.size} received bits leave nothing to compare at "
                         f"latencies up to {max_latency}")
    results = []
    for latency in range(-max_latency, max_latency + 1):
        index = np.arange(max_latency, max_latency + span) + latency
        inside = (index >= 0) & (index < expected.size)
        use = np.zeros(span, dtype=bool)
        use[inside] = kept[index[inside]]
        got = received[max_latency:max_latency + span][use]
        want = expected[index[use]]
        if use.any():
            results.append((np.count_nonzero(got != want) / use.sum(), latency,
                            int(np.count_nonzero(got != want)), int(use.sum())))
    if not results:
        raise ValueError("no kept sample lies within the received span")
    results.sort(key=lambda r: (r[0], abs(r[1])))
    rate, latency, mismatches, bits = results[0]
    if len(results) > 1 and results[1][0] < margin:
        raise ValueError(f"ambiguous alignment: latency {latency} gives {mismatches} of {bits}, "
                         f"latency {results[1][1]} gives {results[1][2]} of {results[1][3]}")
    return {"latency": latency, "mismatches": mismatches, "bits": bits}


def serial(t, wave, lanes, clock, vdd, after):
    """Bits of CMOS lanes read on the falling edge of the 2 GHz clock, with each bit's read time."""
    words = bitcheck.sample_lanes(t, np.array([wave[f"v({lane})"] for lane in lanes]), clock,
                                  vdd / 2, edge="fall", after=after)
    edges = crossings(t, clock, vdd / 2, "fall")
    edges = edges[edges >= after][:words.shape[1]]
    return bitcheck.interleave(words), np.repeat(edges, len(lanes))


def settled_after(t, value, stop, tolerance=1e-3):
    """First time after which the one-period mean of value stays within tolerance of its end."""
    grid = np.arange(t[0], stop, PERIOD / 8)
    mean = np.convolve(np.interp(grid, t, value), np.ones(8) / 8, mode="same")
    final = mean[(grid > stop - 2e-9) & (grid < stop - PERIOD)].mean()
    outside = np.flatnonzero(np.abs(mean[:-8] - final) > tolerance)
    return float(grid[outside[-1] + 1]) if outside.size else float(grid[0])


def change_times(t, stream, edges, begin, end):
    """Median time from each DFE rising edge to the next crossing of a differential stream."""
    crossing = crossings(t, stream, 0, "both")
    crossing = crossing[(crossing >= begin) & (crossing < end)]
    if crossing.size == 0:
        raise ValueError("the stream never changes in the window")
    before = edges[np.clip(np.searchsorted(edges, crossing) - 1, 0, edges.size - 1)]
    return float(np.median(crossing - before))


def analyse(path, vdd, stop, segments):
    path = Path(path)
    with open(path) as handle:
        names = handle.readline().lower().split()
    optional = [name for name in ("v(ck4p)", "v(ck4n)") if name in names]
    t, wave = spice.read_wrdata(path, VECTORS + optional)
    return evaluate(t, wave, vdd, stop, segments)


def evaluate(t, wave, vdd, stop, segments=SEGMENTS):
    """Figures of a monitor run from its waveforms."""
    if t[-1] < stop * 0.999:
        raise RuntimeError(f"the run stops at {t[-1]:.3e} s")
    v = wave["v(dinp)"] - wave["v(dinn)"]
    high = wave["v(vhp)"] - wave["v(vhn)"]
    low = wave["v(vlp)"] - wave["v(vln)"]
    dac_ready = max(settled_after(t, high, stop), settled_after(t, low, stop))

    # sample index: the DFE clock edge nearest each monitor edge
    dfe = crossings(t, wave["v(ckdp)"] - wave["v(ckdn)"], 0, "rise")
    dfe = dfe[(dfe > CLOCK_START + 1e-9) & (dfe < stop - PERIOD)]
    count = dfe.size
    hits = np.zeros(count, dtype=np.uint8)
    kept = np.zeros(count, dtype=bool)
    code_of = np.full(count, -1)
    instants = np.zeros(count)
    for index, (_, side, _, _) in enumerate(segments):
        phase = ("cklp", "ckln") if side else ("ckep", "cken")
        edges = crossings(t, wave[f"v({phase[0]})"] - wave[f"v({phase[1]})"], 0, "rise")
        begin = max(segment_start(index) + SEGMENT_SETTLE, dac_ready)
        edges = edges[(edges >= begin) & (edges < segment_start(index + 1)) & (edges < stop - PERIOD)]
        nearest = np.rint((edges - dfe[0]) / PERIOD).astype(int)
        if np.any(np.abs(dfe[np.clip(nearest, 0, count - 1)] - edges) > PERIOD / 2):
            raise RuntimeError("monitor edges do not follow the DFE clock")
        when = edges + APERTURE
        segment_hits, segment_kept = mask_samples(sample(t, v, when), sample(t, high, when),
                                                  sample(t, low, when), GUARD_MV * 1e-3)
        hits[nearest] = segment_hits
        kept[nearest] = segment_kept
        code_of[nearest] = index
        instants[nearest] = when

    # error words against the mask hits
    after = dfe[0]
    errors, read = serial(t, wave, [f"er{k}" for k in range(4)], wave["v(ck2o)"], vdd, after)
    result = align(hits, kept, errors, LATENCY_RANGE)
    latency = result["latency"]
    slots = np.arange(errors.size) + latency
    valid = (slots >= 0) & (slots < count)
    matched = valid.copy()
    matched[valid] = kept[slots[valid]]
    wrong = matched.copy()
    wrong[matched] = errors[matched] != hits[slots[matched]]
    per_code = {}
    for index, (name, _, _, _) in enumerate(segments):
        mine = matched.copy()
        mine[matched] = code_of[slots[matched]] == index
        per_code[name] = (int(mine.sum()), int((wrong & mine).sum()))
    # sample to the 2 GHz edge that reads its word, for the bits in lane 0
    first = matched & (np.arange(errors.size) % 4 == 0)
    delay = np.median(read[first] - instants[slots[first]])

    # DFE even decisions against the sign of the input at the DFE edges
    decisions = sample(t, v, dfe + APERTURE)
    data_kept = np.abs(decisions) >= DATA_GUARD_MV * 1e-3
    data_kept &= dfe > dac_ready
    data, data_read = serial(t, wave, [f"de{k}" for k in range(4)], wave["v(ck2o)"], vdd, after)
    data_result = align((decisions > 0).astype(np.uint8), data_kept, data, LATENCY_RANGE)
    data_slots = np.arange(data.size) + data_result["latency"]
    data_valid = (data_slots >= 0) & (data_slots < count) & (np.arange(data.size) % 4 == 0)
    data_delay = np.median(data_read[data_valid] - dfe[data_slots[data_valid]])

    # where each stream changes within the DFE period, and where the demux takes it
    timing = {}
    for index, (name, _, _, _) in enumerate(segments):
        begin = segment_start(index) + SEGMENT_SETTLE
        timing[f"error_change_ps_{name}"] = 1e12 * change_times(
            t, wave["v(emp)"] - wave["v(emn)"], dfe, begin, segment_start(index + 1))
    timing["data_change_ps"] = 1e12 * change_times(t, wave["v(lep)"] - wave["v(len)"], dfe,
                                                   dac_ready, stop - PERIOD)
    if "v(ck4p)" in wave:
        timing["demux_sample_ps"] = 1e12 * change_times(t, wave["v(ck4p)"] - wave["v(ck4n)"], dfe,
                                                        dac_ready, stop - PERIOD)

    figures = {"mismatches": int(wrong.sum()), "bits": int(matched.sum()), "guard_mv": GUARD_MV,
               "error_latency_ui": delay / UI, "data_latency_ui": data_delay / UI,
               "error_behind_data_ui": 2 * (data_result["latency"] - latency),
               "data_mismatches": data_result["mismatches"], "data_bits": data_result["bits"],
               "dac_settled_ns": dac_ready * 1e9}
    figures.update(timing)
    for name, (bits, wrongs) in per_code.items():
        figures[f"bits_{name}"] = bits
        figures[f"mismatches_{name}"] = wrongs
    short = [name for name, (bits, _) in per_code.items() if bits < MIN_BITS_PER_CODE]
    if short:
        raise RuntimeError(f"fewer than {MIN_BITS_PER_CODE} compared bits at {', '.join(short)}")
    return figures


def run_half(header, cells, folder, name, segments):
    stop = stop_time(segments)
    text = deck(header, cells, control(stop, f"{name}.txt"), segments)
    spice.run(text, folder, name, outputs=(f"{name}.txt",))
    return stop


def main():
    header, cells, folder = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    # The early and late codes run as two decks side by side, which halves the wall time. An
    # error bit must sit at the same place beside its data bit in both.
    halves = {"early": SEGMENTS[:3], "late": SEGMENTS[3:]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        stops = {name: pool.submit(run_half, header, cells, folder, f"monitor_{name}", segments)
                 for name, segments in halves.items()}
        stops = {name: future.result() for name, future in stops.items()}

    figures = {"mismatches": 0, "bits": 0, "guard_mv": GUARD_MV, "data_mismatches": 0,
               "data_bits": 0}
    places = set()
    for name, segments in halves.items():
        half = analyse(Path(folder) / f"monitor_{name}.txt", vdd, stops[name], segments)
        places.add(half.pop("error_behind_data_ui"))
        for key in ("mismatches", "bits", "data_mismatches", "data_bits"):
            figures[key] += half.pop(key)
        half.pop("guard_mv")
        for key, value in half.items():
            figures[key if key.endswith(tuple(n for n, *_ in segments)) else f"{key}_{name}"] = value
    if len(places) != 1:
        raise RuntimeError(f"the error bit sits at {sorted(places)} UI behind its data bit in the "
                           "early and late runs")
    figures["error_behind_data_ui"] = places.pop()

    children = os.times()
    figures["cpu_s"] = time.process_time() - started + children.children_user
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"monitor: {failure}", file=sys.stderr)
        sys.exit(1)
