# ----------------------------------------------------------------------------
# test_picode.py   interpolator code map against the block runs' map
# ----------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Timer

from blockruns.pi import controls


def expected(code):
    levels = controls(code)
    select = sum(levels[f"sel{n}"] << n for n in range(4))
    weight = sum(levels[f"wt{j}"] << j for j in range(16))
    return select, weight


@cocotb.test()
async def all_codes_match_the_map(dut):
    for code in range(64):
        dut.code.value = code
        await Timer(1, "ns")
        assert (int(dut.select.value), int(dut.weight.value)) == expected(code), f"code {code}"


@cocotb.test()
async def quadrant_edges_and_midpoints(dut):
    # Known levels, independent of the map's own code
    cases = {
        0:  (0b0101, 0xFFFF),
        1:  (0b0101, 0x7FFF),
        15: (0b0101, 0x0001),
        16: (0b0110, 0x0000),
        24: (0b0110, 0xFF00),
        31: (0b0110, 0xFFFE),
        32: (0b1010, 0xFFFF),
        47: (0b1010, 0x0001),
        48: (0b1001, 0x0000),
        63: (0b1001, 0xFFFE),
    }
    for code, levels in cases.items():
        dut.code.value = code
        await Timer(1, "ns")
        assert (int(dut.select.value), int(dut.weight.value)) == levels, f"code {code}"
