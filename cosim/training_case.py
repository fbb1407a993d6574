# ----------------------------------------------------------------------------
# cosim/training_case.py   cocotb run of the logic's training on a case
# ----------------------------------------------------------------------------

import json

import cocotb

from cosim import harness, tables

TRAINING_US = 150       # simulation allowed for the whole training, every window at its length


@cocotb.test()
async def training(dut):
    folder = harness.folder()
    run = json.loads((folder / "run.json").read_text())
    case = json.loads((folder / "case.json").read_text())

    bench = harness.Bench(dut)
    await bench.load(case, run["skews"], tables.Lane.draw(run["seed"], noise=run["noise"]))
    await bench.reset()
    await bench.start()
    finished = await bench.wait_finish(TRAINING_US)
    status = await bench.read(harness.STATUS)
    bits = await bench.bit_results()
    code_errors, control_errors = bench.errors()
    (folder / "training.json").write_text(json.dumps({
        "state": harness.STATES[status & 0xF], "status": status, "bits": bits,
        "code_errors": code_errors, "control_errors": control_errors}))

    assert finished == "MISSION", f"training ended in {harness.STATES[status & 0xF]}, STATUS 0x{status:04x}"
    assert (code_errors, control_errors) == (0, 0), \
        f"{code_errors} unreadable interpolator codes, {control_errors} unknown slicer controls"
