# ----------------------------------------------------------------------------
# test_ofscal.py   offset calibration of every slicer against the search rule
# ----------------------------------------------------------------------------

import math

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from measure.slicer import successive_approximation

COUNT      = 64         # decisions counted at each trial code, the engine's parameter
SLICERS    = ("even", "odd", "scan")
TRIAL      = 26         # clk cycles of one trial: settle, count and decide
SLICE_TICKS = 3 * (6 * TRIAL + 1)    # three slicers, each with its preset cycle
MOST_TICKS = SLICE_TICKS + 20
SEED       = 7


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
# Slicers and trim registers
# ============================================================================

class Slice:
    """Trim registers written by the engine's loads, and each slicer's decisions at its own code.

    A load seen before a rising edge lands in the register at that edge, as
    the register block's trim register takes it.
    """

    def __init__(self, dut, ones_at):
        self.dut, self.ones_at = dut, ones_at
        self.bits = len(ones_at)
        self.codes = [[32] * 3 for _ in range(self.bits)]
        self.trials = [[[] for _ in range(3)] for _ in range(self.bits)]
        self.sent = 0

    def word(self, bit, index):
        ones = self.ones_at[bit][index](self.codes[bit][index])
        high = {position * COUNT // ones for position in range(ones)} if ones else set()
        return [int(((self.sent + i) % COUNT) in high) for i in range(8)]

    def drive(self):
        data = scan = 0
        for bit in range(self.bits):
            even, odd, scanned = (self.word(bit, index) for index in range(3))
            for i in range(8):
                data |= (even[i] << (16 * bit + 2 * i)) | (odd[i] << (16 * bit + 2 * i + 1))
                scan |= scanned[i] << (8 * bit + i)
        self.dut.data_words.value = data
        self.dut.scan_words.value = scan
        for index, name in enumerate(("trim_even", "trim_odd", "trim_scan")):
            getattr(self.dut, name).value = sum(self.codes[bit][index] << (6 * bit) for bit in range(self.bits))
        self.sent += 8

    def loads(self):
        load = int(self.dut.load.value)
        if not load:
            return []
        index, code = int(self.dut.slicer.value), int(self.dut.code.value)
        assert index < 3, f"slicer {index} does not exist"
        return [(bit, index, (code >> (6 * bit)) & 0x3F) for bit in range(self.bits) if (load >> bit) & 1]

    def store(self, written):
        for bit, index, code in written:
            self.codes[bit][index] = code
            self.trials[bit][index].append(code)


async def reset(dut):
    bits = int(dut.BITS.value)
    for name in ("start", "data_words", "scan_words"):
        getattr(dut, name).value = 0
    # The register block's trim registers come out of reset at 32
    for name in ("trim_even", "trim_odd", "trim_scan"):
        getattr(dut, name).value = sum(32 << (6 * bit) for bit in range(bits))
    dut.enable.value = 1
    dut.data_valid.value = dut.scan_valid.value = (1 << bits) - 1
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2, "ns").start())
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    await FallingEdge(dut.clk)


async def calibrate(dut, ones_at, stop_after=None):
    """Codes, flags and trial codes of one calibration of every bit's three slicers."""
    bits = int(dut.BITS.value)
    ones_at = ones_at + [ones_at[-1]] * (bits - len(ones_at))
    state = Slice(dut, ones_at)
    state.drive()
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    ticks = 0
    for ticks in range(MOST_TICKS):
        state.drive()
        await ReadOnly()
        if int(dut.done.value):
            break
        written = state.loads()
        await FallingEdge(dut.clk)
        state.store(written)
        if stop_after is not None and ticks + 1 == stop_after:
            return state, ticks + 1
    assert int(dut.done.value), "calibration did not finish"
    await FallingEdge(dut.clk)
    flags = [[(int(getattr(dut, f"flag_{name}").value) >> bit) & 1 for name in SLICERS] for bit in range(bits)]
    return state, flags, ticks


async def agrees(dut, ones_at, label):
    """Every slicer's code and flag equal the search rule's for the same shares."""
    state, flags, ticks = await calibrate(dut, ones_at)
    assert ticks <= SLICE_TICKS + 2, f"{label}: {ticks} cycles"
    codes = []
    for bit, rules in enumerate(state.ones_at):
        row = []
        for index, rule in enumerate(rules):
            expected, expected_flag = successive_approximation(6, lambda trial: rule(trial) / COUNT)
            found = state.codes[bit][index]
            assert (found, flags[bit][index]) == (expected, int(expected_flag)), \
                f"{label}: bit {bit} {SLICERS[index]} code {found} flag {flags[bit][index]}, " \
                f"rule {expected} flag {expected_flag}"
            trials = state.trials[bit][index]
            assert trials[0] == 32 and len(trials) == 7, f"{label}: bit {bit} {SLICERS[index]} trials {trials}"
            row.append(found)
        codes.append(row)
    return codes, ticks


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def outputs_known_after_reset(dut):
    await reset(dut)
    for name in ("slicer", "load", "code", "done", "flag_even", "flag_odd", "flag_scan"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"
    assert int(dut.load.value) == 0 and int(dut.done.value) == 0


@cocotb.test()
async def offsets_of_either_sign(dut):
    await reset(dut)
    generator = np.random.default_rng(SEED)
    drawn = generator.uniform(-0.05, 0.05, (int(dut.BITS.value), 3))
    drawn[0] = (0.040, -0.040, 0.0)
    rules = [[slicer(offset, 2e-3, 0.0) for offset in row] for row in drawn]
    codes, ticks = await agrees(dut, rules, "drawn offsets")
    # A positive offset needs a lower threshold code, and the slicers run one after the other
    assert codes[0][:2] == [11, 51] and 11 < codes[0][2] < 51, f"bit 0 codes {codes[0]}"
    assert SLICE_TICKS - 2 <= ticks, f"three slicers in {ticks} cycles"


@cocotb.test()
async def noisy_slicer(dut):
    await reset(dut)
    offsets = (0.0105, -0.0231, 0.0302)
    rules = [[slicer(offsets[(bit + index) % 3], 2e-3, 2e-3) for index in range(3)]
             for bit in range(int(dut.BITS.value))]
    await agrees(dut, rules, "noisy offsets")


@cocotb.test()
async def half_ones_keeps_the_bit(dut):
    await reset(dut)
    rules = [[step_at(40, COUNT // 2), step_at(40, COUNT // 2 - 1), step_at(17, COUNT // 2)],
             [step_at(17, COUNT // 2), step_at(40, COUNT // 2), step_at(40, COUNT // 2 - 1)]]
    codes, _ = await agrees(dut, rules, "half ones")
    assert codes[0] == [40, 39, 17] and codes[1] == [17, 40, 39]


@cocotb.test()
async def beyond_range_is_flagged(dut):
    await reset(dut)
    rules = [[slicer(0.100, 2e-3, 0.0), slicer(0.002, 2e-3, 0.0), slicer(-0.100, 2e-3, 0.0)],
             [slicer(0.002, 2e-3, 0.0), slicer(-0.100, 2e-3, 0.0), slicer(0.100, 2e-3, 0.0)],
             [slicer(0.002, 2e-3, 0.0)] * 3]
    state, flags, _ = await calibrate(dut, rules)
    assert (state.codes[0][0], state.codes[0][2], flags[0]) == (0, 63, [1, 0, 1]), \
        f"bit 0 codes {state.codes[0]} flags {flags[0]}"
    assert (state.codes[1][1], state.codes[1][2], flags[1]) == (63, 0, [0, 1, 1]), \
        f"bit 1 codes {state.codes[1]} flags {flags[1]}"
    assert flags[2] == [0, 0, 0]


@cocotb.test()
async def disable_stops_the_writes(dut):
    await reset(dut)
    rules = [[slicer(0.02, 2e-3, 0.0)] * 3]
    state, _ = await calibrate(dut, rules, stop_after=40)
    dut.enable.value = 0
    for _ in range(3 * 6 * TRIAL):
        await ReadOnly()
        assert int(dut.load.value) == 0, "a trim load while the calibration step is off"
        await FallingEdge(dut.clk)
    assert not int(dut.done.value)
    dut.enable.value = 1
