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
BEYOND        = 0.120       # V, past the trim range on either side
LIMIT_US      = 40
FLAGS         = {"even": harness.FLAG_EVEN, "odd": harness.FLAG_ODD, "scan": harness.FLAG_SCAN}

# Slicers past the trim range, bit and offset, a different pair of bits for each flag register
UNTRIMMABLE   = {"even": ((9, +BEYOND), (4, -BEYOND)),
                 "odd":  ((3, -BEYOND), (12, +BEYOND)),
                 "scan": ((5, +BEYOND), (14, -BEYOND))}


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
    """Slicers of both signs past the trim range flagged in their own register at code 0 or 63, training going on."""
    case = logic_cases.synthetic_case()
    lsb = case["trim_lsb"]
    offsets = [dict(case["offsets"]) for _ in range(tables.BITS)]
    for slicer, placed in UNTRIMMABLE.items():
        for bit, offset in placed:
            offsets[bit][slicer] = offset
    _, bench, state, flags, bits = await calibrate(dut, offsets)
    assert state == "DESKEW", f"training stopped in {state}"

    wanted = {slicer: sum(1 << bit for bit, _ in placed) for slicer, placed in UNTRIMMABLE.items()}
    faults = [f"{slicer} flags 0x{flags[slicer]:04x}, expected 0x{wanted[slicer]:04x}"
              for slicer in tables.SLICERS if flags[slicer] != wanted[slicer]]
    for bit, found in enumerate(bits):
        for slicer in tables.SLICERS:
            model = expected(offsets[bit][slicer], lsb)
            code = found[f"trim_{slicer}"]
            if model.flagged:
                # A higher code raises the threshold, so a positive offset ends at code 0
                end = 0 if offsets[bit][slicer] > 0 else 63
                if model.code != end:
                    faults.append(f"bit {bit} {slicer}: the model ends at code {model.code}, not {end}")
                if code != end:
                    faults.append(f"bit {bit} {slicer}: code {code} for {offsets[bit][slicer] * 1e3:+.0f} mV, "
                                  f"the end of range is {end}")
            elif abs(code - model.code) > 1:
                faults.append(f"bit {bit} {slicer}: code {code}, model {model.code}")
    assert not faults, "\n".join(faults)
