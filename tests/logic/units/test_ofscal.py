# ----------------------------------------------------------------------------
# test_ofscal.py   offset calibration engine against the search rule
# ----------------------------------------------------------------------------

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from measure.slicer import successive_approximation

COUNT      = 64         # decisions counted at each trial code, the engine's parameter
MOST_TICKS = 2000       # clk cycles a calibration may take


def slicer(offset, volts_per_code, noise):
    """Ones in COUNT decisions at each code with both inputs on vref.

    The threshold is offset + (code - 32) volts_per_code, so a higher code
    decides high less often.
    """
    def ones_at(code):
        threshold = offset + (code - 32) * volts_per_code
        if noise == 0:
            return COUNT if threshold < 0 else 0
        share = 0.5 * math.erfc(threshold / (noise * math.sqrt(2)))
        return int(round(COUNT * share))
    return ones_at


def step_at(edge, ones_at_edge):
    """All ones below the edge code, ones_at_edge at it, none above."""
    return lambda code: COUNT if code < edge else (ones_at_edge if code == edge else 0)


# ============================================================================
# Slicer decisions
# ============================================================================

class Decisions:
    """Eight decisions a cycle, any COUNT in a row holding the ones of the engine's code."""

    def __init__(self, dut, ones_at):
        self.dut, self.ones_at, self.sent = dut, ones_at, 0
        self.trials, self.armed = [], False

    async def drive(self):
        while True:
            await FallingEdge(self.dut.clk)
            code = int(self.dut.code.value)
            if self.armed and (not self.trials or self.trials[-1] != code):
                self.trials.append(code)
            ones = self.ones_at(code)
            high = {position * COUNT // ones for position in range(ones)} if ones else set()
            word = 0
            for i in range(8):
                word |= (((self.sent + i) % COUNT) in high) << i
            self.dut.decisions.value = word
            self.dut.valid.value = 1
            self.sent += 8


async def reset(dut):
    dut.start.value = 0
    dut.decisions.value = 0
    dut.valid.value = 0
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2, "ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.reset_n.value = 1
    await RisingEdge(dut.clk)


async def calibrate(dut, ones_at):
    """Code, flag and trial codes of one calibration."""
    decisions = Decisions(dut, ones_at)
    driver = cocotb.start_soon(decisions.drive())
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    # Trial codes from here, the code stays at 32 for a settle time
    decisions.armed = True
    for _ in range(MOST_TICKS):
        await RisingEdge(dut.clk)
        if int(dut.done.value):
            break
    driver.cancel()
    assert int(dut.done.value), "calibration did not finish"
    return int(dut.code.value), int(dut.flagged.value), decisions.trials


async def agrees(dut, ones_at, label):
    """The engine's code and flag equal the search rule's for the same shares."""
    code, flagged, trials = await calibrate(dut, ones_at)
    expected, expected_flag = successive_approximation(6, lambda trial: ones_at(trial) / COUNT)
    assert (code, flagged) == (expected, int(expected_flag)), \
        f"{label}: code {code} flag {flagged}, rule {expected} flag {expected_flag}"
    assert trials[0] == 32 and len(trials) <= 6 + 1, f"{label}: trial codes {trials}"
    return code


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def outputs_known_after_reset(dut):
    await reset(dut)
    for name in ("code", "done", "flagged"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"
    assert int(dut.code.value) == 32 and int(dut.done.value) == 0


@cocotb.test()
async def offsets_of_either_sign(dut):
    await reset(dut)
    codes = {}
    for offset in (0.040, -0.040, 0.0123, -0.0371, 0.0):
        codes[offset] = await agrees(dut, slicer(offset, 2e-3, 0.0), f"offset {offset}")
    # A positive offset needs a lower threshold code
    assert codes[0.040] == 11 and codes[-0.040] == 51
    assert codes[0.040] < codes[0.0] < codes[-0.040]


@cocotb.test()
async def noisy_slicer(dut):
    await reset(dut)
    for offset in (0.0105, -0.0231, 0.0302):
        await agrees(dut, slicer(offset, 2e-3, 2e-3), f"noisy offset {offset}")


@cocotb.test()
async def half_ones_keeps_the_bit(dut):
    await reset(dut)
    assert await agrees(dut, step_at(40, COUNT // 2), "half at 40") == 40
    assert await agrees(dut, step_at(40, COUNT // 2 - 1), "just under half at 40") == 39
    assert await agrees(dut, step_at(17, COUNT // 2), "half at 17") == 17


@cocotb.test()
async def beyond_range_is_flagged(dut):
    await reset(dut)
    code, flagged, _ = await calibrate(dut, slicer(0.100, 2e-3, 0.0))
    assert (code, flagged) == (0, 1)
    code, flagged, _ = await calibrate(dut, slicer(-0.100, 2e-3, 0.0))
    assert (code, flagged) == (63, 1)
    code, flagged, _ = await calibrate(dut, slicer(0.002, 2e-3, 0.0))
    assert flagged == 0
