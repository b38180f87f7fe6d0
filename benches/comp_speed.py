#!/usr/bin/env python3
"""Monitor comparators at speed: decision against the input at the sampling instant."""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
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
SETTLED = 9e-9
SAMPLES = 260
SEED = 7
PI_CODE = 8
FIRST_RISE = 200e-12
# I source to the comparator clock pins at typical, modulo the clock period; it only centres
# the even bits, so a few ps off at another corner does no harm
INSERTION = 29.3e-12

# one comparator on each DAC: near the top, near zero and near the bottom
CODES = {"high": 14, "zero": 8, "low": 1}

# input at the comparator pins, relative to each even-bit sample: near, far or in between
NEAR_V = 0.03
FAR_V = (0.06, 0.16)

# The input is read at the clock crossing on the comparator pins. Each even bit is flat for
# about 18 ps either side of it, so the exact aperture does not matter.
READ_AFTER = 80e-12


def stop_time():
    return SETTLED + (SAMPLES + 2) * PERIOD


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


def bit_levels(count, rng):
    """Offsets from a threshold: even bits mostly near it, odd bits and the rest far on either side."""
    side = np.where(rng.random(count) < 0.5, -1.0, 1.0)
    far = side * rng.uniform(*FAR_V, count)
    near = rng.uniform(-NEAR_V, NEAR_V, count)
    even = (np.arange(count) % 2 == 0) & (rng.random(count) < 0.7)
    return np.where(even, near, far)


def data(stop, offset, rng):
    """Differential source EMF: 16 Gb/s bits whose even ones are centred on the sampling instants."""
    points = [(0.0, 0.0), (DATA_START, 0.0)]
    level = 0.0
    first = DATA_START + (offset - DATA_START) % PERIOD
    edges = np.arange(first, stop, UI)
    values = bit_levels(edges.size, rng)
    for edge, value in zip(edges, values):
        points += [(edge - EDGE / 2, level), (edge + EDGE / 2, value)]
        level = value
    return points


def deck(header, cells, insertion, control):
    """Three comparators on three DACs share the data and the early interpolator's clock.

    The data source sits on the DAC's nominal threshold for each comparator in turn, so the
    comparators see the same offsets from their own thresholds. insertion is the delay from
    the I source to the comparator clock pins, used only to centre the even bits.
    """
    stop = stop_time()
    rng = np.random.default_rng(SEED)
    wave = data(stop, FIRST_RISE + insertion - UI / 2, rng)
    ck_i = clock(FIRST_RISE, stop, CLOCK_PPD)
    ck_q = clock(FIRST_RISE + UI / 2, stop, CLOCK_PPD)

    def half(points, sign):
        return pwl([(t, sign * v / 2) for t, v in points])

    lines = [
        "* monitor comparator at speed",
        f".include {header}",
        f".include {cells}",
        f"Vcc vcc 0 PWL(0 0 {RAMP:.3e} {{vcc}})",
        f"Vdd vdd 0 PWL(0 0 {RAMP / 2:.3e} {{vdd}})",
        "Xbias vbt vcc 0 bias_gen",
        f"Vt_on t_on 0 PWL(0 0 {RAMP / 2:.3e} {{vdd}})",
        "Rt_off t_off 0 200",
        "",
        "* 8 GHz I and Q, 50 ohm per side, AC coupled",
        f"Vck_ip sck_ip 0 {half(ck_i, 1)}",
        f"Vck_in sck_in 0 {half(ck_i, -1)}",
        f"Vck_qp sck_qp 0 {half(ck_q, 1)}",
        f"Vck_qn sck_qn 0 {half(ck_q, -1)}",
        # The source side starts at the coupling capacitors' charge and ramps to zero with vcc, so
        # the clock pins rise from 0 V. Held at 0 V they started 2.25 V above an unpowered clk_rx,
        # and with a resized comparator the start stopped at 4 ps (timestep too small).
        *[f"Vst_{pin} stk_{pin} sck_{pin} PWL(0 {{0.25 - vcc}} {RAMP:.3e} 0)" for pin in ("ip", "in", "qp", "qn")],
        "Rck_ip stk_ip ack_ip 50",
        "Rck_in stk_in ack_in 50",
        "Rck_qp stk_qp ack_qp 50",
        "Rck_qn stk_qn ack_qn 50",
        "Cck_ip ack_ip ckip 10n IC={0.25 - vcc}",
        "Cck_in ack_in ckin 10n IC={0.25 - vcc}",
        "Cck_qp ack_qp ckqp 10n IC={0.25 - vcc}",
        "Cck_qn ack_qn ckqn 10n IC={0.25 - vcc}",
        "Xclk_i ckip ckin ip in vbt vcc 0 clk_rx",
        "Xclk_q ckqp ckqn qp qn vbt vcc 0 clk_rx",
        *[f"Vpi{k} pi{k} 0 {{{'vdd' if PI_CODE >> k & 1 else '0'}}}" for k in range(4)],
        "Xpi_early qn qp ip in pi0 pi1 pi2 pi3 ckep cken vbt vdd vcc 0 pi_early",
        "Cwire_ckep ckep 0 60f",
        "Cwire_cken cken 0 60f",
        "XCbal_ep ckep 0 cap_cmim w=10.1u l=10.1u",
        "XCbal_en cken 0 cap_cmim w=10.1u l=10.1u",
        "",
    ]
    for name, code in CODES.items():
        nominal = (2 * code - 15) * 5.5e-3
        lines += [
            f"* {name} threshold, code {code}",
            *[f"Vc{k}_{name} c{k}_{name} 0 {{{'vdd' if code >> k & 1 else '0'}}}" for k in range(4)],
            *[f"Xl{k}_{name} c{k}_{name} c{k}h_{name} c{k}hb_{name} vdd vcc 0 lshift" for k in range(4)],
            f"Xdac_{name} " + " ".join(f"c{k}_{name}" for k in range(4)) + " "
            + " ".join(f"c{k}h_{name} c{k}hb_{name}" for k in range(4))
            + f" calh calhb cal rp_{name} rn_{name} vbt vcc 0 ref_dac",
            f"Vcm_{name} cm_{name} 0 PWL(0 0 {RAMP:.3e} {{vcc-0.2}})",
            f"Vdp_{name} sp_{name} cm_{name} {half(wave, 1)}",
            f"Vdn_{name} sn_{name} cm_{name} {half(wave, -1)}",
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
    lines += [
        "* calibration off for every DAC",
        "Vcal cal 0 0",
        "Xlcal cal calh calhb vdd vcc 0 lshift",
        "",
        control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


VECTORS = ["v(ckep)", "v(cken)"] + [f"v({node}_{name})" for name in CODES
                                    for node in ("dp", "dn", "rp", "rn", "qp", "qn")]


def control(stop, out):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "option klu",
        f"tran 4p {stop:.6e} 0 4p uic",
        f"wrdata {out} {' '.join(VECTORS)}",
        "echo comp_speed_done = 1",
        ".endc",
    ])


def decisions(t, clock, outputs, settle, read_after):
    """Clock instants after settle and each comparator's decision read read_after later."""
    edges = crossings(t, clock, 0, "rise")
    edges = edges[(edges > settle) & (edges + read_after < t[-1])]
    if edges.size < 10:
        raise ValueError(f"only {edges.size} clock edges after {settle:.2e} s")
    return edges, {name: sample(t, out, edges + read_after) > 0 for name, out in outputs.items()}


def soft_band(values, decided, previous):
    """Offsets of the wrong decisions, split by the previous decision of the same comparator."""
    wrong = (values > 0) != decided
    return {"after_high": values[wrong & previous], "after_low": values[wrong & ~previous]}


def odd_share(values, odd, decided, shares=np.arange(0, 0.3, 0.0025)):
    """Share of the bit before that best explains the decisions, and the wrong ones left at it.

    A decision is modelled as the sign of value + share * (odd - value), where
    value and odd are the sample and the bit before it, both taken from the
    threshold. The smallest share with the fewest wrong decisions wins.
    """
    values = np.asarray(values, dtype=float)
    odd = np.asarray(odd, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if values.ndim != 1 or values.size == 0 or odd.shape != values.shape or decided.shape != values.shape:
        raise ValueError("odd_share needs three equal non-empty vectors")
    wrong = [int(np.count_nonzero((values + share * (odd - values) > 0) != decided)) for share in shares]
    best = int(np.argmin(wrong))
    return float(shares[best]), wrong[best]


def guard(misses, resolution=0.5e-3):
    """Distance from the threshold beyond which no decision was wrong, rounded up."""
    worst = max((float(np.max(np.abs(v))) for v in misses if v.size), default=0.0)
    return float(np.ceil(round(worst / resolution, 9)) * resolution)


def evaluate(folder):
    """Wrong decisions by the comparator's previous decision, the share of the bit before, and the guard."""
    figures = {}
    t, wave = spice.read_wrdata(Path(folder) / "comp.txt", VECTORS)
    clock = wave["v(ckep)"] - wave["v(cken)"]
    outputs = {name: wave[f"v(qp_{name})"] - wave[f"v(qn_{name})"] for name in CODES}
    edges, decided = decisions(t, clock, outputs, SETTLED, READ_AFTER)
    inputs = {}
    for name in CODES:
        difference = (wave[f"v(dp_{name})"] - wave[f"v(dn_{name})"]
                      - wave[f"v(rp_{name})"] + wave[f"v(rn_{name})"])
        inputs[name] = lambda times, d=difference: sample(t, d, times)
    misses = []
    for name in CODES:
        values = inputs[name](edges)
        previous = np.concatenate([[False], decided[name][:-1]])
        band = soft_band(values[1:], decided[name][1:], previous[1:])
        for key, offsets in band.items():
            worst = float(np.max(np.abs(offsets))) * 1e3 if offsets.size else 0.0
            figures[f"{name}_{key}_wrong"] = offsets.size
            figures[f"{name}_{key}_worst_mv"] = worst
            misses.append(offsets)
        near = np.abs(values) < NEAR_V
        figures[f"{name}_near_samples"] = int(near.sum())
        share, left = odd_share(values, inputs[name](edges - UI), decided[name])
        figures[f"{name}_odd_share"] = share
        figures[f"{name}_wrong_at_share"] = left
    figures["guard_mv"] = guard(misses) * 1e3

    return figures


def main():
    header, cells, folder = spice.environment()
    started = time.process_time()
    text = deck(header, cells, INSERTION, control(stop_time(), "comp.txt"))
    spice.run(text, folder, "comp_speed", outputs=("comp.txt",))
    for name, value in evaluate(folder).items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as failure:
        print(f"comp_speed: {failure}", file=sys.stderr)
        sys.exit(1)
