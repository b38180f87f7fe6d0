"""ngspice plumbing shared by the command benches."""
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROGRESS_S = 60


def environment():
    """Corner header, cell netlist and run folder given by the signoff tool."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"missing environment: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"missing file: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def ramp(value, time=1e-9):
    """PWL from zero to a value, for decks that start with uic instead of an operating point."""
    return f"PWL(0 0 {time:.3e} {{{value}}})"


def block_preamble(title, header, netlist, ramped=False):
    """Title, corner and cells, supplies and the bias line of a block bench deck."""
    vcc, vdd = (ramp("vcc"), ramp("vdd", 0.5e-9)) if ramped else ("{vcc}", "{vdd}")
    return [f"* {title}", f".include {header}", f".include {netlist}", "",
            f"Vcc vcc 0 {vcc}", f"Vdd vdd 0 {vdd}", "Xbias vbt vcc 0 bias_gen", ""]


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / 'osdi' / name}.osdi" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulated_time(log):
    """Last transient time point that ngspice reported in a log, or None."""
    try:
        text = Path(log).read_text(errors="replace")[-4000:]
    except OSError:
        return None
    found = re.findall(rf"Reference value\s*:\s*({NUMBER})", text)
    return float(found[-1]) if found else None


class Progress:
    """A line on stderr every minute while a bench runs ngspice: runs done, the current run and
    how far it has simulated."""

    def __init__(self, every=PROGRESS_S, stream=None):
        self.every = every
        self.stream = stream
        self.started = time.monotonic()
        self.done = 0
        self.name = None
        self.log = None
        self.thread = None
        self.lock = threading.Lock()

    def begin(self, name, log):
        with self.lock:
            self.name, self.log = name, log
        if self.thread is None:
            self.thread = threading.Thread(target=self.loop, daemon=True)
            self.thread.start()

    def end(self):
        with self.lock:
            self.done += 1
            self.name = self.log = None

    def line(self):
        with self.lock:
            name, log, done = self.name, self.log, self.done
        elapsed = time.monotonic() - self.started
        text = f"ngspice: {done} runs done after {elapsed:.0f} s"
        if name is not None:
            reached = simulated_time(log)
            text += f", {name} " + ("starting" if reached is None else f"at {reached * 1e9:.2f} ns")
        return text

    def loop(self):
        while True:
            time.sleep(self.every)
            print(self.line(), file=self.stream or sys.stderr, flush=True)


PROGRESS = Progress()


def run(deck, folder, name, outputs=()):
    """Run one deck in batch mode; returns the log text, raises on any ngspice error.

    The files named in outputs are deleted first and must exist afterwards, so
    a file left by an earlier run is never read as this one's.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for stale in [log, *(folder / output for output in outputs)]:
        stale.unlink(missing_ok=True)
    path.write_text(deck)
    with open(log, "w") as out:
        PROGRESS.begin(name, log)
        try:
            process = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                     stdout=out, stderr=subprocess.STDOUT)
        finally:
            PROGRESS.end()
    # batch runs print a progress line with no newline, which would swallow the next figure
    text = re.sub(r"(?:\s*Reference value\s*:\s*\S+)+\s*", "\n", log.read_text(errors="replace"))
    failed = process.returncode != 0 or re.search(
        r"^\s*error\b|fatal error|aborted|transient op failed|timestep too small|"
        r"iteration limit", text, re.MULTILINE | re.IGNORECASE)
    if failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed on {path} (exit {process.returncode}):\n{tail}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)} for {path}")
    return text


def figures(text):
    """Every 'name = number' line of a log, last value wins."""
    found = re.findall(rf"^[ \t]*([A-Za-z_][\w.]*)[ \t]*=[ \t]*({NUMBER})(?:[ \t]+\w+[ \t]*=.*)?[ \t]*$",
                       text, re.MULTILINE)
    return {name.lower(): float(value) for name, value in found}


def measures(text, names):
    """Values of .meas results by name; a missing or failed measure raises."""
    table = figures(text)
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise RuntimeError(f"measures missing from the log: {missing[:5]} ({len(missing)} in all)")
    return {name: table[name.lower()] for name in names}


def read_wrdata(path, names):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or header[0].lower() != "time":
        raise RuntimeError(f"garbled wrdata file {path}")
    columns = {key.lower(): data[:, k] for k, key in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise RuntimeError(f"vectors missing from {path}: {missing}")
    return columns["time"], {name: columns[name.lower()] for name in names}
