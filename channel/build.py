#!/usr/bin/env python3
"""Vector fits of the 15 dB and 22 dB channels, written out as SPICE subcircuits with loss plots."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

# One BLAS thread is faster at this size and leaves the shared cores alone. It only takes
# effect when numpy is not loaded yet.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from channel import model

HERE = Path(__file__).resolve().parent
FIT_STEP = 50e6
FIT_LIMIT = 50e9
COMPLEX_POLES = 10
DIGITS = 7
DELAY_GRID = 1e-13

# states run STATE_RATE times faster than a unit integrator, so they swing about as far as the input
STATE_CAP = 1e-12
STATE_RATE = 1e11


# Every coefficient is rounded to the digits written, so that the netlist does not follow the last
# bits of the BLAS build and the Python model is exactly the one that SPICE gets.
def rounded(values):
    return np.array([float(f"{x:.{DIGITS - 1}e}") for x in np.ravel(values)]).reshape(np.shape(values))


def rational(f, poles, residues, constant):
    """d + sum of r/(s - p), with each complex pole standing for its conjugate pair."""
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    terms = residues / (s - poles)
    pairs = poles.imag > 0
    terms[:, pairs] += np.conj(residues[pairs]) / (s - np.conj(poles[pairs]))
    return constant + terms.sum(axis=1)


@dataclass
class Macromodel:
    """Fitted block behind a lossless delay line. Only S21 and S22 are non-zero."""

    poles: np.ndarray
    residues: dict
    constant: dict
    delay: float

    def s(self, f):
        f = np.asarray(f, dtype=float)
        s = np.zeros((len(f), 2, 2), dtype=complex)
        for (i, j), residues in self.residues.items():
            s[:, i, j] = rational(f, self.poles, residues, self.constant[i, j])
        s[:, 1, 0] *= np.exp(-2j * np.pi * f * self.delay)
        return s

    def network(self, f):
        return skrf.Network(frequency=model.frequency(f), s=self.s(f), z0=model.Z0)

    @property
    def order(self):
        return int(np.sum(np.where(self.poles.imag > 0, 2, 1)))


def fit(f=None, length=model.TRACE_LENGTH):
    if f is None:
        f = np.arange(0, FIT_LIMIT + FIT_STEP / 2, FIT_STEP)
    network = model.channel_network(f, length)
    if network.s.shape[0] < 4 * COMPLEX_POLES:
        raise ValueError("too few frequencies for the fit")
    delay = np.round(model.front_delay(length) / DELAY_GRID) * DELAY_GRID

    # take out the trace's wavefront delay, which the T line puts back
    s = network.s.copy()
    s[:, 1, 0] *= np.exp(2j * np.pi * network.f * delay)
    vector_fit = VectorFitting(skrf.Network(frequency=network.frequency, s=s, z0=model.Z0))
    vector_fit.vector_fit(n_poles_real=0, n_poles_cmplx=COMPLEX_POLES, init_pole_spacing="lin",
                          fit_constant=True, fit_proportional=False)
    vector_fit.passivity_enforce()

    # one-way block, so S11 and S12 are set to exactly zero, then the written model is tested
    poles = rounded(vector_fit.poles.real) + 1j * rounded(vector_fit.poles.imag)
    residues = rounded(vector_fit.residues.real) + 1j * rounded(vector_fit.residues.imag)
    constant = rounded(vector_fit.constant_coeff)
    residues[:2] = 0
    constant[:2] = 0
    vector_fit.poles, vector_fit.residues, vector_fit.constant_coeff = poles, residues, constant
    if np.any(poles.real >= 0):
        raise RuntimeError("fitted channel has an unstable pole")
    if not vector_fit.is_passive():
        raise RuntimeError(f"fitted channel is not passive in {vector_fit.passivity_test()} Hz")

    return Macromodel(poles=poles,
                      residues={(1, 0): residues[2], (1, 1): residues[3]},
                      constant={(1, 0): constant[2], (1, 1): constant[3]},
                      delay=float(delay))


def number(x):
    return f"{x:.{DIGITS - 1}e}"


def state_lines(macromodel, column, inputs):
    """State nodes of one input column. inputs holds (element, controlling nodes or source, gain per unit)."""
    lines = []
    states = []
    for k, pole in enumerate(macromodel.poles, 1):
        real = f"{column}x{k}r"
        lines += [f"C{real} {real} 0 {number(STATE_CAP)}",
                  f"R{real} {real} 0 {number(-1 / (pole.real * STATE_CAP))}"]
        for n, (kind, control, gain) in enumerate(inputs):
            lines.append(f"{kind}{real}u{n} 0 {real} {control} {number(gain * STATE_CAP * STATE_RATE)}")
        if pole.imag == 0:
            states.append((real, 1.0, None))
            continue
        imaginary = f"{column}x{k}i"
        lines += [f"G{real}i 0 {real} {imaginary} 0 {number(-pole.imag * STATE_CAP)}",
                  f"C{imaginary} {imaginary} 0 {number(STATE_CAP)}",
                  f"R{imaginary} {imaginary} 0 {number(-1 / (pole.real * STATE_CAP))}",
                  f"G{imaginary}r 0 {imaginary} {real} 0 {number(pole.imag * STATE_CAP)}"]
        states.append((real, 2.0, imaginary))
    return lines, states


def output_lines(column, states, residues, scale):
    lines = []
    for (real, weight, imaginary), residue in zip(states, residues):
        lines.append(f"G{real}o 0 port {real} 0 {number(weight * residue.real * scale / STATE_RATE)}")
        if imaginary:
            lines.append(f"G{imaginary}o 0 port {imaginary} 0 {number(-weight * residue.imag * scale / STATE_RATE)}")
    return lines


def netlist(macromodel, name="channel", about="far-end pole, fibre and module trace"):
    # The port is a Norton source, 50 ohm from node port with a current of (2 S21 v(mid) + S22 u) / 50,
    # where u = v(out) + 50 i(vout) is twice the incident wave in volts.
    s21 = 2 / model.Z0
    s22 = 1 / model.Z0
    z0 = f"{model.Z0:g}"
    lines21, states21 = state_lines(macromodel, "a", [("G", "mid 0", 1.0)])
    lines22, states22 = state_lines(macromodel, "b", [("G", "out 0", 1.0), ("F", "vout", model.Z0)])

    text = [
        "* generated by channel/build.py from channel/model.py, do not edit",
        f"* one side of the line-side channel: {about}, without the pads",
        "",
        f".subckt {name} in out",
        "",
        "* wavefront delay",
        "* The line sits in front of the fit because the fitted input is a matched one-way port, so",
        "* no wave runs back along it. Behind the fit it would need S22 advanced by twice its delay.",
        f"T1 in 0 mid 0 Z0={z0} TD={number(macromodel.delay)} rel=10",
        f"R1 mid 0 {z0}",
        "",
        "* output port",
        "vout out port 0",
        f"R2 port 0 {z0}",
        f"Ga0 0 port mid 0 {number(macromodel.constant[1, 0] * s21)}",
        f"Gb0 0 port out 0 {number(macromodel.constant[1, 1] * s22)}",
        f"Fb0 0 port vout {number(macromodel.constant[1, 1] * s22 * model.Z0)}",
        "",
        "* S21 states",
        *lines21,
        *output_lines("a", states21, macromodel.residues[1, 0], s21),
        "",
        "* S22 states",
        *lines22,
        *output_lines("b", states22, macromodel.residues[1, 1], s22),
        "",
        f".ends {name}",
    ]
    return "\n".join(text) + "\n"


def plot(macromodel, path, length=model.TRACE_LENGTH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0, 20e9, 401)
    total = model.loss_db(model.s21_with_pads(f, length))
    fitted = model.loss_db(model.with_pads(macromodel.network(f)).s[:, 1, 0])
    parts = {
        "far-end pole": model.loss_db(model.source_pole(f)),
        "fibre": model.loss_db(model.fibre(f)),
        "trace": model.loss_db(model.trace_network(f, length).s[:, 1, 0]),
        "pads": model.loss_db(model.pad_network(f).s[:, 1, 0]),
    }
    at_8g = model.loss_db(model.s21_with_pads([0.0, model.LOSS_FREQUENCY], length))[1]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for (name, loss), style in zip(parts.items(), [":", "--", "-.", (0, (1, 3))]):
        axes.plot(f / 1e9, -loss, color="0.45", linestyle=style, linewidth=1, label=name)
    axes.plot(f / 1e9, -total, color="C0", linewidth=2.5, label="channel with pads")
    axes.plot(f / 1e9, -fitted, color="C3", linewidth=1, label="fitted model with pads")
    axes.plot([8], [-at_8g], "ko", markersize=4)
    axes.annotate(f"{at_8g:.1f} dB at 8 GHz", (8, -at_8g), xytext=(9, -at_8g + 4))
    axes.set(xlim=(0, 20), ylim=(-60, 1), xlabel="frequency (GHz)", ylabel="|S21| (dB)")
    axes.grid(color="0.9")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(folder=HERE):
    folder = Path(folder)
    macromodel = fit()
    (folder / "channel.sp").write_text(netlist(macromodel))
    plot(macromodel, folder / "loss.png")

    length = model.long_trace_length()
    long_model = fit(length=length)
    about = f"far-end pole, fibre and {100 * length:.1f} cm of module trace (22 dB case)"
    (folder / "channel_22db.sp").write_text(netlist(long_model, "channel_22db", about))
    plot(long_model, folder / "loss_22db.png", length)
    return macromodel, long_model


if __name__ == "__main__":
    main()
