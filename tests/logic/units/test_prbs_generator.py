# ----------------------------------------------------------------------------
# test_prbs_generator.py   PRBS7 and PRBS31 words against the model
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from model.prbs import generate

WORDS = 40


def word_bits(value):
    return [(int(value) >> i) & 1 for i in range(16)]


async def reset(dut, order31):
    dut.order31.value = order31
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1


async def collect(dut, count):
    """Words of count cycles from the first after reset, read between edges."""
    bits = []
    for _ in range(count):
        assert dut.word.value.is_resolvable, "word holds X or Z"
        bits += word_bits(dut.word.value)
        await FallingEdge(dut.clk)
    return bits


@cocotb.test()
async def prbs7_equals_the_model(dut):
    await reset(dut, 0)
    assert await collect(dut, WORDS) == generate(16 * WORDS, 7).tolist()


@cocotb.test()
async def prbs31_equals_the_model(dut):
    await reset(dut, 1)
    assert await collect(dut, WORDS) == generate(16 * WORDS, 31).tolist()


@cocotb.test()
async def first_prbs7_word_is_known(dut):
    # 0000001 0000011 00 from the all-ones seed, bit 0 first
    await reset(dut, 0)
    await Timer(1, "ps")
    assert int(dut.word.value) == 0b0011000001000000


@cocotb.test()
async def prbs7_repeats_after_127_words(dut):
    # 127 words of 16 bits is 16 periods, so word 127 equals word 0
    await reset(dut, 0)
    bits = await collect(dut, 128)
    assert bits[:16] == bits[-16:]
