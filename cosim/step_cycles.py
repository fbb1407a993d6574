# ----------------------------------------------------------------------------
# cosim/step_cycles.py   cocotb run of a training, every step's clk cycles
# ----------------------------------------------------------------------------

import json

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

from cosim import harness, tables

TRAINING_US = 150       # simulation allowed for the whole training
EVENTS      = ("rx_divider_reset", "load_trims", "deskew_start", "load_codes", "data_recentre", "align_start",
               "load_align")


async def watch(dut, found):
    """The clk cycle of every state change and of every rise of the sequencer's events."""
    design = dut.logic_under_test
    cycle, state, before = 0, None, {name: 0 for name in EVENTS}
    while True:
        await FallingEdge(dut.clk)
        cycle += 1
        value = int(design.state.value)
        if value != state:
            found["states"].append((cycle, harness.STATES[value]))
            state = value
        for name in EVENTS:
            now = int(getattr(design, name).value)
            if now and not before[name]:
                found["events"].append((cycle, name))
            before[name] = now
        done = int(design.deskew_done.value)
        for bit in range(tables.BITS):
            if (done >> bit) & 1 and bit not in found["deskew_done"]:
                found["deskew_done"][bit] = cycle
        if int(design.deskew_start.value):
            found["deskew_done"].clear()


@cocotb.test()
async def step_cycles(dut):
    folder = harness.folder()
    run = json.loads((folder / "run.json").read_text())
    case = json.loads((folder / "case.json").read_text())
    lane = tables.Lane.draw(run["seed"], noise=run["noise"])
    if run.get("lane"):
        for name, values in run["lane"].items():
            setattr(lane, name, np.asarray(values))

    bench = harness.Bench(dut)
    await bench.load(case, run["skews"], lane)
    await bench.reset()
    for address, units in run.get("registers", {}).items():
        await bench.write(int(address), units)
    found = {"states": [], "events": [], "deskew_done": {}}
    cocotb.start_soon(watch(dut, found))
    await Timer(1, "ns")
    await bench.write(harness.CONTROL, harness.control(start=True))
    finished = await bench.wait_finish(TRAINING_US)
    found["finished"] = finished
    (folder / "steps.json").write_text(json.dumps(found))
    assert finished == "MISSION", f"training ended in {finished}"
