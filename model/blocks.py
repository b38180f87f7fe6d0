"""Block runs that feed the statistical model, all at the corner of the sign-off header."""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import pi_sweep, spice  # noqa: E402
from channel import model as channel  # noqa: E402
from measure import timing  # noqa: E402
from measure.validate import axis  # noqa: E402

UI = 62.5e-12
EDGE = 25e-12
CODES = range(16)
TRIMS = range(32)

# far end of the lane: 400 mVppd into a matched load, so a cursor is 0.2 V times the unit pulse
CURSOR_SCALE = 0.2

# pulse records: 0.5 ps samples from 4 UI before the peak to 60 UI after it
PULSE_STEP = 0.5e-12
PULSE_BEFORE = 4 * UI
PULSE_AFTER = 60 * UI
FFT_STEP = 0.5e-12
FFT_POINTS = 1 << 17

AC_SWEEP = "dec 100 1e6 50e9"
NOISE_SWEEP = "dec 20 1e6 50e9"
NOISE_CODES = (0, 5, 10, 15)

# transient pulse check: lone 1 at PULSE_START, record to PULSE_STOP
PULSE_START = 0.3e-9
PULSE_STOP = 7e-9
TRAN_STEP = 1e-12

# slow tail: a step through the chain at one code from its operating point, against the AC step
TAIL_CODE = 8
TAIL_EMF = 0.2
TAIL_START = 0.2e-9
TAIL_STOP = 16e-9
TAIL_TRAN_STEP = 10e-12
TAIL_FIT_AFTER = 8 * UI
TAIL_FFT_POINTS = 1 << 18


def code_bits(code, width=4):
    return [(code >> bit) & 1 for bit in range(width)]


def chain_lines(prefix, padp, padn, comparators=8):
    """Pads, both CTLE stages and the comparator load of one chain, as in rx_slice.

    The comparators of the chain are identical and see the same nets, so one comparator stands
    for all of them: current-controlled sources draw its pin currents again for the others. At
    the slow corner ngspice needs true gmin stepping for the chain with eight comparators (about
    two minutes a code) and converges in a tenth of that with one. The AC response is the same to
    1e-9, and .noise counts the copies' noise as coherent, which reads the noise density at the
    DFE input about 1% high.
    """
    p = prefix
    lines = [
        f"Xterm{p} {padp} {padn} 0 vcc 0 rx_term",
        f"Xctle1{p} {padp} {padn} mid{p}p mid{p}n b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        f"Xctle2{p} mid{p}p mid{p}n din{p}p din{p}n b0h b1h b2h b3h vbt vcc 0 ctle_stage",
        f"Cwire_din{p}p din{p}p 0 40f",
        f"Cwire_din{p}n din{p}n 0 40f",
    ]
    if comparators == 0:
        return lines

    # pin currents of the one comparator, drawn again for the others
    pins = [f"din{p}p", f"din{p}n", "refp", "refn", "ckhp", "ckhn", "vbt"]
    for net in pins:
        lines += [f"Vsense_{net}{p} {net} {net}_c{p} 0",
                  f"Fcopy_{net}{p} {net} 0 Vsense_{net}{p} {comparators - 1}"]

    # Every comparator holds its clock high (master latched), because with the master tracking
    # ngspice finds no operating point for the chain.
    sensed = " ".join(f"{net}_c{p}" for net in pins[:6])
    lines.append(f"Xcomp{p}0 {sensed} q{p}0p q{p}0n 0 0 0 0 t4 vbt_c{p} vdd vcc 0 cml_comp")
    return lines


def common_lines(title, header, cells):
    lines = spice.block_preamble(title, header, cells)
    lines += [
        ".param code=8",
        "* boost code bits from the logic, shifted to 2.5 V as in rx_slice",
    ]
    for bit in range(4):
        lines += [f"Vb{bit} b{bit}s 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}",
                  f"Rb{bit} b{bit}s b{bit}l 200",
                  f"Xls{bit} b{bit}l b{bit}h b{bit}hb vdd vcc 0 lshift"]
    lines += [
        "",
        "* comparator references and clocks, static, through 50 ohm",
        "Vref refs 0 {vcc-0.2}",
        "Rrefp refs refp 50",
        "Rrefn refs refn 50",
        "Vckh_p ckhps 0 {vcc-0.875}",
        "Vckh_n ckhns 0 {vcc-1.125}",
        "Rckh_p ckhps ckhp 50",
        "Rckh_n ckhns ckhn 50",
        "Vt4 t4s 0 {vdd}",
        "Rt4 t4s t4 1k",
        "",
    ]
    return lines


def chain_deck(header, cells, comparators=8, code=8, step=False):
    lines = common_lines(f"CTLE at code {code} from the pads to the DFE comparator inputs", header, cells)
    lines[lines.index(".param code=8")] = f".param code={code}"
    source = "Vsrc srcp srcn dc 0 ac 1"
    if step:
        source += f" pwl(0 0 {TAIL_START:.4g} 0 {TAIL_START + EDGE:.4g} {TAIL_EMF:.4g})"
    lines += [
        "* far end as a floating 50 ohm differential source, noiseless so that .noise sees the slice",
        source,
        "Rsp srcp padp 50 noisy=0",
        "Rsn srcn padn 50 noisy=0",
        *chain_lines("", "padp", "padn", comparators),
        "",
    ]
    return lines


def read_raw(path):
    """Last point of every node voltage in an ASCII rawfile."""
    text = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables")).split(":")[1])
        names = [line.split()[1] for line in text[text.index("Variables:") + 1:][:count]]
        values = " ".join(text[text.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as failure:
        raise RuntimeError(f"garbled rawfile {path}") from failure
    if len(values) < count + 1:
        raise RuntimeError(f"rawfile {path} holds no point")
    last = [float(value) for value in values[-count:]]
    return {name.lower(): value for name, value in zip(names, last) if not name.startswith("i(")}


def nodesets(point, comparators=1):
    """Nodesets for the full chain, the node voltages of xcomp0 copied to every comparator.

    Without them ngspice finds no operating point for the chain at the slow corner (gmin and
    source stepping fail). Every comparator sits at the same point, so one comparator's voltages
    start Newton close to home for all of them.
    """
    lines = []
    for name, value in sorted(point.items()):
        node = name[2:-1] if name.startswith("v(") else name
        if node == "time" or "#" in node:
            continue
        targets = [node]
        if node.startswith("xcomp0."):
            targets = [f"xcomp{k}." + node.split(".", 1)[1] for k in range(comparators)]
        lines += [f".nodeset v({target})={value:.9g}" for target in targets]
    return lines


def operating_point(lines, folder, name):
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = [".control", "set num_threads=1", "set filetype=ascii", "op", f"write {name}.raw", ".endc", ".end"]
    spice.run("\n".join(lines + control) + "\n", folder, name)
    return read_raw(raw)


def comparator_point(header, cells, folder):
    """Node voltages of one comparator alone at the chain's common mode, the same for every code."""
    return operating_point(comparator_circuit(header, cells), folder, "comparator_alone")


def seeded_deck(folder, body, name, alone):
    """Deck lines of the full chain with nodesets from two smaller operating points.

    The chain without comparators and one comparator alone at the same common mode (alone,
    from comparator_point()) both converge, so their node voltages seed the full chain, the
    comparator's for every copy.
    """
    point = operating_point(body(0), folder, f"{name}_bare")
    point.update({name.replace("xcomp.", "xcomp0.", 1): value for name, value in alone.items()
                  if name.startswith("v(xcomp.")})
    return body(8) + nodesets(point)


def ctle_ac_lines(code, noise, step=False):
    # every analysis repeats the operating point, which costs more than the sweep itself
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=9",
        f"ac {AC_SWEEP}",
        f"wrdata ac_{code}.txt real(v(dinp)-v(dinn)) imag(v(dinp)-v(dinn))"
        " real(v(padp)-v(padn)) imag(v(padp)-v(padn))",
    ]
    if noise:
        lines += [f"noise v(dinp,dinn) vsrc {NOISE_SWEEP}", "setplot previous",
                  f"wrdata noise_{code}.txt onoise_spectrum"]
    if step:
        lines += [f"tran {TAIL_TRAN_STEP:.3g} {TAIL_STOP:.4g} 0 {TAIL_TRAN_STEP:.3g}",
                  f"wrdata step_{code}.txt v(dinp)-v(dinn)"]
    return lines + [".endc", ".end"]


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled data in {path.name}: shape {data.shape}")
    return data


def ac_response(folder, code):
    """Frequencies, DFE input over source and pad over source, at one code."""
    data = read_columns(Path(folder) / f"ac_{code}.txt", 5)
    f = data[:, 0]
    axis("AC frequencies", f)
    return f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def interpolate(f_new, f, h):
    """Complex response on a new grid from magnitude and unwrapped phase, held flat below f[0]."""
    magnitude = np.interp(f_new, f, np.log(np.abs(h)))
    phase = np.interp(f_new, f, np.unwrap(np.angle(h)))
    result = np.exp(magnitude + 1j * phase)
    result[np.asarray(f_new) > f[-1]] = 0
    return result


def slice_transfer(f_ac, dfe, pad, length=channel.TRACE_LENGTH):
    """Far-end incident wave to the DFE input, with the channel's S21 and S22 and the pads' reflection.

    The AC run gives the DFE input and the pad voltage for a 50 ohm source. The pad ratio gives the
    input reflection, and the channel is cascaded onto it as a two-port.
    """
    def transfer(f):
        pad_ratio = interpolate(f, f_ac, pad)
        ctle = interpolate(f, f_ac, dfe / pad)
        reflection = 2 * pad_ratio - 1
        network = channel.channel_network(f, length)
        s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
        return s21 * (1 + reflection) / (1 - s22 * reflection) * ctle

    return transfer


def pulse_record(transfer):
    """Cursor pulse at the DFE input on the standard record, timed from the far-end bit start."""
    t, v = channel.pulse_from_transfer(transfer, UI, EDGE, CURSOR_SCALE, FFT_STEP, FFT_POINTS)
    # the trapezoid's 50% points sit at 0 and 1 UI, the lane's bit starts half an edge earlier
    t = t + EDGE / 2
    peak_time, _ = channel.peak(t, v)
    grid = peak_time + np.arange(-PULSE_BEFORE, PULSE_AFTER + PULSE_STEP / 2, PULSE_STEP)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise RuntimeError("the pulse record does not fit the FFT window")
    # level of a long run of ones, which scales the slow tail
    level = CURSOR_SCALE * abs(transfer(np.zeros(1))[0])
    return {"start": float(grid[0]), "step": PULSE_STEP, "values": np.interp(grid, t, v),
            "peak_time": float(peak_time), "level": float(level)}


def noise_density_file(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def noise_density(folder, code):
    return noise_density_file(Path(folder) / f"noise_{code}.txt")


def filtered_rms(f, density, bandwidth):
    """rms of a noise density (V/sqrt(Hz)) behind a single pole at bandwidth."""
    weight = 1 / (1 + (np.asarray(f) / bandwidth) ** 2)
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, f)))


def ctle_responses(header, cells, folder, codes=CODES, lengths=(channel.TRACE_LENGTH,), tail_code=None):
    """Pulse records at the DFE input for each code and channel length, noise densities, and
    the slow tail fitted at tail_code (None when no code is given).

    Noise is run at NOISE_CODES only, because each noise run repeats the operating point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        for name in (f"ac_{code}.txt", f"noise_{code}.txt", f"step_{code}.txt"):
            (folder / name).unlink(missing_ok=True)

    # one run a code, each seeded from its own bare chain and the one comparator
    alone = comparator_point(header, cells, folder)
    for code in codes:
        step = code == tail_code
        lines = seeded_deck(folder, lambda count: chain_deck(header, cells, count, code, step), f"ctle_{code}",
                            alone)
        spice.run("\n".join(lines + ctle_ac_lines(code, code in NOISE_CODES, step)) + "\n", folder,
                  f"ctle_ac_{code}")

    pulses = {length: {} for length in lengths}
    noise = {}
    for code in codes:
        f, dfe, pad = ac_response(folder, code)
        for length in lengths:
            pulses[length][code] = pulse_record(slice_transfer(f, dfe, pad, length))
        if code in NOISE_CODES:
            noise[code] = noise_density(folder, code)

    tail = None
    if tail_code is not None:
        f, dfe, _ = ac_response(folder, tail_code)
        data = read_columns(folder / f"step_{tail_code}.txt", 2)
        x, difference, level = step_difference(data[:, 0], data[:, 1], f, dfe)
        tail = fit_tail(x, difference)
        tail.update({"code": tail_code, "ratio": tail["amplitude"] / level, "level": level})
    return pulses, noise, tail


def ac_step(f, dfe, times, emf=TAIL_EMF, start=TAIL_START, edge=EDGE):
    """Step response at the DFE input that the AC run gives for the source of the step deck."""
    # a pulse twice the run's length keeps the ringing of its falling edge out of the run
    t, v = channel.pulse_from_transfer(lambda grid: interpolate(grid, f, dfe), 2 * TAIL_STOP, edge, emf,
                                       FFT_STEP, TAIL_FFT_POINTS)
    # the FFT puts the ramp's 50% point at 0
    return np.interp(times, t + start + edge / 2, v)


def step_difference(t, v, f, dfe, emf=TAIL_EMF, start=TAIL_START):
    """Transient step less the AC step, timed from the step's 50% point at the DFE input.

    Returns the times from that point, the difference and the AC run's level of the step.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 100 or not np.all(np.isfinite(v)):
        raise RuntimeError("garbled step run")
    if np.any(np.diff(t) <= 0) or t[0] > 0 or t[-1] < TAIL_STOP * 0.999:
        raise RuntimeError(f"the step run covers {t[0]:.3g} to {t[-1]:.3g} s, not 0 to {TAIL_STOP:.3g} s")
    before = t < start
    if np.count_nonzero(before) < 2:
        raise RuntimeError("the step run holds no point before the step")
    # the operating point's own offset
    v = v - v[before].mean()
    sign = np.sign(emf)
    level = emf * abs(dfe[0])
    crossed = np.flatnonzero((t > start) & (sign * v >= abs(level) / 2))
    if crossed.size == 0:
        raise RuntimeError("the step never reaches half its level at the DFE input")
    k = crossed[0]
    edge = np.interp(abs(level) / 2, sign * v[[k - 1, k]], t[[k - 1, k]])
    return t - edge, v - ac_step(f, dfe, t, emf, start), level


def settling(x, amplitude, tau):
    return amplitude * (1 - np.exp(-np.clip(x, 0, None) / tau)) * (np.asarray(x) > 0)


def fit_tail(x, difference, after=TAIL_FIT_AFTER):
    """Amplitude and time constant of amplitude (1 - exp(-x / tau)) fitted to a step difference.

    Only x beyond after is fitted, where the fast part of the step has settled. A fit that
    leaves more than a tenth of the difference unexplained fails.
    """
    x, difference = np.asarray(x, dtype=float), np.asarray(difference, dtype=float)
    if x.ndim != 1 or x.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise RuntimeError("garbled step difference")
    keep = x > after
    if np.count_nonzero(keep) < 20 or x[-1] < after + 20 * UI:
        raise RuntimeError("the step difference is too short to fit a slow tail")
    x, difference = x[keep], difference[keep]
    guess = (difference[-1] / (1 - np.exp(-1)), x[-1])
    try:
        (amplitude, tau), _ = curve_fit(settling, x, difference, p0=guess, maxfev=2000)
    except (RuntimeError, ValueError) as failure:
        raise RuntimeError(f"no slow tail fits the step difference: {failure}") from failure
    residual = float(np.sqrt(np.mean((difference - settling(x, amplitude, tau)) ** 2)))
    if not (np.isfinite(amplitude) and 0 < tau < 1e-6) or residual > 0.1 * np.sqrt(np.mean(difference ** 2)):
        raise RuntimeError(f"no slow tail fits the step difference (amplitude {amplitude:.3g} V, "
                           f"tau {tau:.3g} s, residual {residual:.3g} V)")
    return {"amplitude": float(amplitude), "tau": float(tau), "residual": residual}


def tail_values(times, edge, ratio, tau, level):
    """Slow tail of one bit, from the step fit: the bit's rise at edge less its fall one UI later."""
    x = np.asarray(times, dtype=float) - edge
    return ratio * level * (settling(x, 1.0, tau) - settling(x - UI, 1.0, tau))


def tran_pulse_deck(header, cells, code):
    """Two identical chains behind the channel, one sent a lone 1, for the pulse as a difference."""
    lines = common_lines(f"lone-1 pulse through channel, pads and CTLE at code {code}", header, cells)
    low, high = -0.2, 0.2
    start, edge = PULSE_START, EDGE
    lone = (f"PWL(0 {low} {start:.4e} {low} {start + edge:.4e} {high} "
            f"{start + UI:.4e} {high} {start + UI + edge:.4e} {low})")
    lines[lines.index(".param code=8")] = f".param code={code}"
    lines += ["* far end, EMF of 0.4 V differential behind 50 ohm per side"]
    for name, source in (("a", f"DC {low}"), ("b", lone)):
        lines += [
            f"Vfar{name}p far{name}p 0 {source}",
            f"Efar{name}n far{name}n 0 far{name}p 0 -1",
            f"Rfar{name}p far{name}p ch{name}p 50",
            f"Rfar{name}n far{name}n ch{name}n 50",
            f"Xch{name}p ch{name}p line{name}p channel",
            f"Xch{name}n ch{name}n line{name}n channel",
            f"Cac{name}p line{name}p pad{name}p 10n",
            f"Cac{name}n line{name}n pad{name}n 10n",
            *chain_lines(name, f"pad{name}p", f"pad{name}n"),
        ]
    lines += [
        f".include {ROOT / 'channel' / 'channel.sp'}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=9",
        f"tran {TRAN_STEP:.3g} {PULSE_STOP:.4g} 0 {TRAN_STEP:.3g}",
        "wrdata pulse.txt (v(dinbp)-v(dinbn)-v(dinap)+v(dinan))/2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tran_pulse(header, cells, folder, code):
    """Cursor pulse from the difference of two transient chains, timed from the far-end bit start."""
    folder = Path(folder)
    (folder / "pulse.txt").unlink(missing_ok=True)
    spice.run(tran_pulse_deck(header, cells, code), folder, "tran_pulse")
    data = read_columns(folder / "pulse.txt", 2)
    if data[-1, 0] < PULSE_STOP * 0.999:
        raise RuntimeError(f"the pulse run stops at {data[-1, 0]:.3e} s")
    return data[:, 0] - PULSE_START, data[:, 1]


def clock_deck(header, cells, code, data):
    """clk_rx pair, pi_dfe at pure I and both monitor interpolators at one code, lane clock loads."""
    lines = spice.block_preamble(f"DFE clock insertion and monitor phases at code {code}", header, cells)
    lines.append("* 8 GHz I and Q, 50 ohm sources, 25 ps edges")
    for name, start in (("i", 50e-12), ("q", 50e-12 + pi_sweep.HALF_UI)):
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"V{name}{side} s{name}{side} 0 {pi_sweep.clock_pwl(start, sign)}")
            lines.append(f"Rsrc_{name}{side} s{name}{side} pad{name}{side} 50")
        lines.append(f"Xrx{name} pad{name}p pad{name}n {name}p {name}n vbt vcc 0 clk_rx")
    lines += [
        *pi_sweep.code_sources("e", code),
        *pi_sweep.code_sources("l", code),
        "Xearly qn qp ip in ec0 ec1 ec2 ec3 earlyp earlyn vbt vdd vcc 0 pi_early",
        "Xlate ip in qp qn lc0 lc1 lc2 lc3 latep laten vbt vdd vcc 0 pi_late",
        "Xdfe ip in qp qn 0 0 0 0 dfep dfen vbt vdd vcc 0 pi_dfe",
        *pi_sweep.load_lines("dfe", "dfe"),
        *pi_sweep.load_lines("early", "early"),
        *pi_sweep.load_lines("late", "late"),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {pi_sweep.STEP:.3g} {pi_sweep.STOP:.4g} 0 {pi_sweep.STEP:.3g}",
        f"wrdata {data} v(sip)-v(sin) v(dfep)-v(dfen) v(earlyp)-v(earlyn) v(latep)-v(laten)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_run(header, cells, folder, code):
    """DFE clock insertion from the source, and the early and late delays from the DFE clock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"clock_{code}.txt"
    data.unlink(missing_ok=True)
    spice.run(clock_deck(header, cells, code, data.name), folder, f"clock_{code}")
    table = read_columns(data, 5)
    if table[-1, 0] < pi_sweep.STOP * 0.999:
        raise RuntimeError(f"clock run of code {code} stops at {table[-1, 0]:.3e} s")
    t, source, dfe, early, late = table.T
    return {
        "insertion": timing.delay(t, source, dfe, after=pi_sweep.SETTLE),
        "early": pi_sweep.code_delay(t, dfe, early, pi_sweep.expected_delay("early", code),
                                     after=pi_sweep.SETTLE),
        "late": pi_sweep.code_delay(t, dfe, late, pi_sweep.expected_delay("late", code),
                                    after=pi_sweep.SETTLE),
    }


def sampling_phase(header, cells, folder, ctle):
    """Far-end bit start to the DFE clock source edge that samples that bit at the pulse peak.

    Returns the pulse peak at the DFE inputs and the DFE clock insertion, both from the
    bit start and the clock source crossing, and phase = peak - insertion.
    """
    folder = Path(folder)
    pulses, _, _ = ctle_responses(header, cells, folder / "ctle", [ctle])
    peak = pulses[channel.TRACE_LENGTH][ctle]["peak_time"]
    insertion = clock_run(header, cells, folder / "clock", 0)["insertion"]
    return {"peak_s": peak, "insertion_s": insertion, "phase_s": peak - insertion}


def comparator_circuit(header, cells):
    lines = spice.block_preamble("cml_comp gain, bandwidth, noise and trim steps", header, cells)
    lines += [
        "* data and reference at the CTLE output common mode, 50 ohm and noiseless",
        "Vcm cm 0 {vcc-0.21}",
        "Vdp sdp cm dc 0 ac 0.5",
        "Vdn sdn cm dc 0 ac 0.5 180",
        "Rdp sdp dp 50 noisy=0",
        "Rdn sdn dn 50 noisy=0",
        "Rrp cm rp 50 noisy=0",
        "Rrn cm rn 50 noisy=0",
        "* clock held high through 50 ohm, master latched as in the chain",
        "Vckp sckp 0 {vcc-0.875}",
        "Vckn sckn 0 {vcc-1.125}",
        "Rckp sckp ckp 50",
        "Rckn sckn ckn 50",
        "* trim bits from the logic",
    ]
    for bit in range(5):
        level = "{vdd}" if bit == 4 else "0"
        lines += [f"Vt{bit} st{bit} 0 {level}", f"Rt{bit} st{bit} t{bit} 1k"]
    lines += [
        "Xcomp dp dn rp rn ckp ckn qp qn t0 t1 t2 t3 t4 vbt vdd vcc 0 cml_comp",
        "Xload qp qn ckp ckn yp yn vbt vcc 0 cml_latch",
        "",
    ]
    return lines


def comparator_deck(header, cells):
    lines = comparator_circuit(header, cells) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option numdgt=9",
        "ac dec 50 1e7 100e9",
        "wrdata comp_ac.txt real(v(xcomp.prep)-v(xcomp.pren)) imag(v(xcomp.prep)-v(xcomp.pren))",
        "noise v(xcomp.prep,xcomp.pren) vdp dec 20 1e6 100e9",
        "setplot previous",
        "wrdata comp_noise.txt onoise_spectrum",
        "op",
        "let level = v(vdd)",
        'set high = "$&level"',
    ]
    # preamp output at every trim code with equal inputs
    for code in TRIMS:
        for bit, value in enumerate(code_bits(code, 5)):
            lines.append(f"alter vt{bit} dc = {'$high' if value else 0}")
        lines += ["op", "let out = v(xcomp.prep) - v(xcomp.pren)", f"echo trim_out_{code} = $&out"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator(header, cells, folder):
    """Preamp gain and bandwidth, input-referred noise, and the threshold shift of every trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("comp_ac.txt", "comp_noise.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run(comparator_deck(header, cells), folder, "comparator")

    data = read_columns(folder / "comp_ac.txt", 3)
    f, gain = data[:, 0], np.abs(data[:, 1] + 1j * data[:, 2])
    low = float(np.interp(100e6, f, gain))
    below = np.flatnonzero(gain < low / np.sqrt(2))
    below = below[f[below] > 100e6]
    if below.size == 0:
        raise RuntimeError("the comparator preamp never falls 3 dB within the sweep")
    k = below[0]
    bandwidth = float(np.exp(np.interp(np.log(low / np.sqrt(2)), np.log(gain[[k, k - 1]]),
                                       np.log(f[[k, k - 1]]))))

    nf, density = noise_density_file(folder / "comp_noise.txt")
    output_rms = float(np.sqrt(np.trapezoid(density ** 2, nf)))

    outputs = spice.measures(log, [f"trim_out_{code}" for code in TRIMS])
    # a trim that raises the preamp output lowers the threshold
    shifts = np.array([-outputs[f"trim_out_{code}"] / low for code in TRIMS])
    return {"gain": low, "bandwidth": bandwidth, "noise": output_rms / low,
            "trim_shift": shifts - shifts[16]}
