# ----------------------------------------------------------------------------
# test_offsets.py   offset calibration of the 48 slicers
# ----------------------------------------------------------------------------

import cocotb
import numpy as np

import logic_cases
from cosim import harness, tables
from cosim.harness import Bench
from model import training

SPAN_CODES    = 28          # offsets drawn within this many trim codes of zero
BEYOND        = 0.120       # V, one slicer past the trim range
BEYOND_BIT    = 9
LIMIT_US      = 40
FLAGS         = {"even": harness.FLAG_EVEN, "odd": harness.FLAG_ODD, "scan": harness.FLAG_SCAN}


def expected(offset, lsb):
    return training.calibrate_offset(offset, lsb, first_code=0, last_code=63, zero_code=tables.TRIM_ZERO)


async def calibrate(dut, offsets):
    """Training up to the end of offset calibration, with these untrimmed offsets."""
    case = logic_cases.synthetic_case()
    bench = Bench(dut)
    await bench.load(case, np.zeros(tables.BITS), tables.Lane.draw(logic_cases.SEED), offsets)
    await bench.reset()
    await bench.start()
    state = await bench.wait_state(("DESKEW", "ALIGN", "MISSION", "FAILED"), LIMIT_US)
    flags = {name: await bench.read(address) for name, address in FLAGS.items()}
    bits = await bench.bit_results()
    return case, bench, state, flags, bits


@cocotb.test()
async def offset_calibration(dut):
    """Every slicer's code equal to the model's calibration within one code."""
    lsb = logic_cases.synthetic_case()["trim_lsb"]
    generator = np.random.default_rng(logic_cases.SEED)
    drawn = generator.uniform(-SPAN_CODES * lsb, SPAN_CODES * lsb, (tables.BITS, 3))
    offsets = [dict(zip(tables.SLICERS, row)) for row in drawn]
    case, bench, state, flags, bits = await calibrate(dut, offsets)
    assert state == "DESKEW", f"calibration ended in {state}"
    assert flags == {"even": 0, "odd": 0, "scan": 0}, f"flags {flags}"

    worst = 0
    for bit, (found, offset) in enumerate(zip(bits, offsets)):
        for slicer in tables.SLICERS:
            model = expected(offset[slicer], lsb)
            difference = abs(found[f"trim_{slicer}"] - model.code)
            worst = max(worst, difference)
            assert difference <= 1, (f"bit {bit} {slicer}: code {found[f'trim_{slicer}']}, model {model.code} "
                                     f"for {offset[slicer] * 1e3:+.2f} mV")
    dut._log.info(f"48 slicers, worst difference from the model {worst} codes")


@cocotb.test()
async def offset_beyond_range(dut):
    """+120 mV on one even slicer is flagged, and training goes on."""
    case = logic_cases.synthetic_case()
    offsets = [dict(case["offsets"]) for _ in range(tables.BITS)]
    offsets[BEYOND_BIT]["even"] = BEYOND
    _, bench, state, flags, bits = await calibrate(dut, offsets)
    model = expected(BEYOND, case["trim_lsb"])
    assert model.flagged
    assert state == "DESKEW", f"training stopped in {state}"
    assert flags == {"even": 1 << BEYOND_BIT, "odd": 0, "scan": 0}, f"flags {flags}"
    assert bits[BEYOND_BIT]["trim_even"] == model.code, \
        f"code {bits[BEYOND_BIT]['trim_even']}, the end of range is {model.code}"
