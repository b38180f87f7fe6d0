"""Closes the logic's loops on a plant, with one plant query for every change of the slice codes."""

import importlib
import os
import sys
from functools import lru_cache
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ValueChange

CLOCK_NS = 4
STATES = {0: "idle", 1: "cal_dfe", 2: "cal_monitor", 3: "search", 4: "mission",
          5: "scan", 6: "cal_fail", 7: "timeout"}
RESTING = (4, 6, 7)
IDLE_STATE, CAL_DFE_STATE, SEARCH_STATE, MISSION_STATE, TIMEOUT_STATE = 0, 1, 3, 4, 7
BER_LIMIT = 1e-12
# The logic stores its timer on the edge that ends training, one behind the harness's count
# of edges from the start, and the harness reads the state on the falling edge after each
# change. A timer that is wrong in earnest (a lost enable, a wrong unit) is off by thousands.
CYCLE_SLACK = 4
TRIM_ORDER = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")

# register addresses
CONTROL, STATUS, CODES, TRIM_DFE, TRIM_MONITOR, STATICS, ALIGN = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06
DWELL, MIN_AREA, CAL_LIMIT, SEARCH_LIMIT, TRAIN_LIMIT, SCAN_LIMIT = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D
RESULT, TRAIN_CYCLES, SCAN_POINT = 0x10, 0x11, 0x14
DWELL_MASK0, DWELL_MASK1, DWELL_SAMPLES0, DWELL_SAMPLES1 = 0x15, 0x16, 0x17, 0x18
PRBS, PRBS_ERRORS, PRBS_WORDS, BAD_WRITE = 0x20, 0x21, 0x22, 0x30

# The cocotb runner sets the simulator's PYTHONPATH from the caller's sys.path and drops the
# harness's own, so the project root goes in here for the model's plant.
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))


def load_plant(path, spec=None):
    """Plant from its JSON file; spec is 'module:Class', by default the model's plant."""
    spec = spec or os.environ.get("LOGIC_PLANT_CLASS", "model.plant:Plant")
    module_name, class_name = spec.split(":")
    return getattr(importlib.import_module(module_name), class_name).from_json(path)


def threshold(probability):
    """32-bit compare level of the harness for a probability."""
    # rounding in a plant may overshoot 0 or 1 by a few ulps
    if not -1e-12 <= probability <= 1.0 + 1e-12 or probability != probability:
        raise ValueError(f"plant gave probability {probability}")
    return min(max(int(round(probability * 2**32)), 0), 2**32 - 1)


def decode(controls):
    value = int(controls)
    fields = {}
    for name in ("err_late", "dfe_pick", "dfe_open", "calvl", "calvh", "cal"):
        fields[name] = value & 1
        value >>= 1
    trims = {}
    for name in TRIM_ORDER:
        trims[name] = value & 31
        value >>= 5
    fields["trim"] = trims
    for name in ("pi_late", "pi_early", "vl", "vh", "h1", "ctle"):
        fields[name] = value & 15
        value >>= 4
    return fields


class Loop:
    """Drives the harness probabilities from the plant and keeps a dwell trace."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.trace = []
        self.updates = 0
        self.clock = TrainingClock()
        self.ones = lru_cache(maxsize=None)(plant.ones_probability)
        self.mask = lru_cache(maxsize=None)(plant.mask_error_probability)
        self.flips = lru_cache(maxsize=None)(plant.bit_error_probability)

    def probabilities(self, codes):
        trim = codes["trim"]
        if codes["cal"]:
            late = "l" if codes["err_late"] else "e"
            high = self.ones("mh" + late, trim["mh" + late]) if codes["calvh"] else float(codes["vh"] <= 7)
            low = self.ones("ml" + late, trim["ml" + late]) if codes["calvl"] else float(codes["vl"] <= 7)
            error = high * (1 - low) + low * (1 - high)
            return {"p_dep": self.ones("dep", trim["dep"]), "p_dem": self.ones("dem", trim["dem"]),
                    "p_dop": self.ones("dop", trim["dop"]), "p_dom": self.ones("dom", trim["dom"]),
                    "p_err_cal": error, "p_mask0": 0.0, "p_mask1": 0.0, "p_flip": 0.0}
        late = bool(codes["err_late"])
        code = codes["pi_late"] if late else codes["pi_early"]
        args = (codes["ctle"], codes["h1"], codes["vh"], codes["vl"], code, late)
        return {"p_dep": 0.0, "p_dem": 0.0, "p_dop": 0.0, "p_dom": 0.0, "p_err_cal": 0.0,
                "p_mask0": self.mask(*args, 0), "p_mask1": self.mask(*args, 1),
                "p_flip": self.flips(codes["ctle"], codes["h1"])}

    def apply(self):
        codes = decode(self.dut.controls.value)
        for name, probability in self.probabilities(codes).items():
            getattr(self.dut, name).value = threshold(probability)
        counter = self.dut.slice_logic.counter
        self.trace.append({
            "cycle": int(self.dut.bits_sent.value) // 64,
            "state": STATES.get(int(self.dut.state.value), "unknown"),
            "codes": codes,
            "last_dwell": {name: int(getattr(counter, name).value)
                           for name in ("mask0", "mask1", "samples0", "samples1", "ones_even", "ones_odd")},
        })
        self.updates += 1

    async def run(self):
        self.apply()
        while True:
            await ValueChange(self.dut.controls)
            await FallingEdge(self.dut.clk)
            self.apply()

    def dwell_trace(self):
        """Trace entries with the counts of the dwell that each code setting produced."""
        rows = []
        for entry, following in zip(self.trace, self.trace[1:] + [None]):
            row = {key: entry[key] for key in ("cycle", "state", "codes")}
            if following is not None:
                row["dwell"] = following["last_dwell"]
            rows.append(row)
        return rows


class TrainingClock:
    """Clocks of the last training as the harness counts them, from bits_sent, apart from
    the logic's own timer."""

    def __init__(self):
        self.started = None
        self.rested = None

    def note(self, state, cycle):
        if state == CAL_DFE_STATE and (self.started is None or self.rested is not None):
            self.started, self.rested = cycle, None
        elif state in RESTING and self.started is not None and self.rested is None:
            self.rested = cycle
        elif state == IDLE_STATE and self.rested is None:
            self.started = None

    @property
    def cycles(self):
        if self.started is None or self.rested is None:
            raise ValueError("the harness saw no training from its start to a rest")
        return self.rested - self.started

    async def watch(self, dut):
        while True:
            await ValueChange(dut.state)
            await FallingEdge(dut.clk)
            self.note(int(dut.state.value), int(dut.bits_sent.value) // 64)


def ber_estimate(dut, plant):
    """The plant's BER estimate at the CTLE and h1 codes that the logic holds, logged."""
    codes = decode(dut.controls.value)
    estimate = plant.bit_error_probability(codes["ctle"], codes["h1"])
    if not 0.0 <= estimate <= 1.0:
        raise ValueError(f"plant gave BER {estimate}")
    dut._log.info("BER estimate %.3g at CTLE %d, h1 %d", estimate, codes["ctle"], codes["h1"])
    return estimate


def cycles_agree(register, counted):
    """TRAIN_CYCLES against the harness's count, within CYCLE_SLACK clocks."""
    for value in (register, counted):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"clock count {value!r}")
    return abs(register - counted) <= CYCLE_SLACK


def expected_count(probability, samples):
    """Mean count of a dwell and the spread allowed around it, 5 sigma and two counts."""
    if not 0.0 <= probability <= 1.0 or samples < 0:
        raise ValueError(f"probability {probability} over {samples} samples")
    mean = probability * samples
    return mean, 5 * (mean * (1 - probability)) ** 0.5 + 2


def check_end(state, timeout, cal_fail, status, ber):
    """A training ends in mission mode below BER_LIMIT or in a search time-out with its flag;
    returns the end's name and raises AssertionError on any other."""
    if state == MISSION_STATE:
        assert timeout == 0 and cal_fail == 0, f"mission with timeout {timeout}, cal_fail {cal_fail}"
        assert ber < BER_LIMIT, f"mission with the plant's BER estimate at {ber:.3g}"
        return "mission"
    if state == TIMEOUT_STATE:
        assert timeout == 1 and cal_fail == 0, f"time-out state with timeout {timeout}, cal_fail {cal_fail}"
        timed_out = (status >> 24) & 15
        assert timed_out == SEARCH_STATE, f"timed out in {STATES.get(timed_out, timed_out)}"
        return "search time-out"
    raise AssertionError(f"training ended in {STATES.get(state, state)}")


async def start(dut, plant, seed, source=0):
    """Clock, seed and reset; returns the running loop, whose clock holds the training count."""
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
    for name in ("p_dep", "p_dem", "p_dop", "p_dom", "p_err_cal", "p_mask0", "p_mask1", "p_flip"):
        getattr(dut, name).value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.source.value = source
    dut.burst_at.value = 2**64 - 1
    dut.burst_length.value = 0
    dut.seed.value = seed
    dut.seed_load.value = 1
    dut.rst_n.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk)
    dut.seed_load.value = 0
    await FallingEdge(dut.clk)
    loop = Loop(dut, plant)
    cocotb.start_soon(loop.clock.watch(dut))
    dut.rst_n.value = 1
    cocotb.start_soon(loop.run())
    # the logic leaves reset two clocks after rst_n
    for _ in range(3):
        await RisingEdge(dut.clk)
    return loop


async def write(dut, address, value):
    """Returns once the write has taken effect, two edges after it is driven."""
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0
    await FallingEdge(dut.clk)


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_we.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_rdata.value)


async def wait_rest(dut, limit_cycles):
    """Waits until the sequencer rests after training; returns the clock count at that point."""
    start_cycle = int(dut.bits_sent.value) // 64
    while True:
        await ValueChange(dut.state)
        await FallingEdge(dut.clk)
        cycle = int(dut.bits_sent.value) // 64
        if int(dut.state.value) in RESTING:
            return cycle
        if cycle - start_cycle > limit_cycles:
            raise AssertionError(f"no rest within {limit_cycles} clocks")


def codes_found(dut):
    return decode(dut.controls.value)
