"""One training on a plant file, for benches/train.py."""

import json
import os

import cocotb

from loop import STATUS, TRAIN_CYCLES, STATES, codes_found, load_plant, ber_estimate, read, start, wait_rest


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def train_on_plant(dut):
    plant = load_plant(os.environ["LOGIC_PLANT"], os.environ.get("LOGIC_PLANT_CLASS"))
    loop = await start(dut, plant, int(os.environ["LOGIC_SEED"]))
    await wait_rest(dut, 5_000_000)
    cycles = await read(dut, TRAIN_CYCLES)
    status = await read(dut, STATUS)
    codes = codes_found(dut)
    timeout = int(dut.timeout.value)
    ber = ber_estimate(dut, plant)
    result = {
        "plant": plant.name,
        "state": STATES[int(dut.state.value)],
        "ctle": codes["ctle"], "h1": codes["h1"], "vh": codes["vh"], "vl": codes["vl"],
        "pi_early": codes["pi_early"], "pi_late": codes["pi_late"],
        "trims": codes["trim"],
        "cycles": cycles,
        "train_ms": cycles / 250e6 * 1e3,
        "timeout": timeout,
        "timeout_state": STATES[(status >> 24) & 15] if timeout else None,
        "cal_fail": int(dut.cal_fail.value),
        "harness_cycles": loop.clock.cycles,
        "ber_estimate": ber,
        "trace": loop.dwell_trace(),
    }
    with open(os.environ["LOGIC_RESULT"], "w") as handle:
        json.dump(result, handle)
