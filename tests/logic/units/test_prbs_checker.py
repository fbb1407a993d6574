# ----------------------------------------------------------------------------
# test_prbs_checker.py   checker counts, lock, restart, clear and saturation
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import check_locked, extend, generate

ORDERS = {7: 0, 31: 1}
MIXED  = {7: 0x5D, 31: 0x2A3B4C5D}


# ============================================================================
# Stimulus
# ============================================================================

def width(dut):
    return int(dut.WIDTH.value)


def expected_errors(received, order):
    """Errors of a free-running reference seeded on the first bits, by the model."""
    received = np.asarray(received, dtype=np.int8)
    reference = extend(received[:order], received.size, order)
    return check_locked(received[order:], reference[order:])


async def start(dut, order):
    dut.order31.value = ORDERS[order]
    for name in ("restart", "valid", "clear", "word"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    for name in ("seeded", "locked", "errors"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"
    assert int(dut.errors.value) == 0 and not int(dut.seeded.value)


async def cycle(dut, bits=None, restart=0, clear=0):
    """One clock cycle, a valid word when bits are given; returns errors after it."""
    if bits is None:
        dut.valid.value = 0
        dut.word.value = 0x5A5A & ((1 << width(dut)) - 1)
    else:
        dut.valid.value = 1
        dut.word.value = sum(int(b) << i for i, b in enumerate(bits))
    dut.restart.value = restart
    dut.clear.value = clear
    await FallingEdge(dut.clk)
    dut.valid.value = dut.restart.value = dut.clear.value = 0
    return int(dut.errors.value)


async def send(dut, bits):
    """Whole words of bits, one a cycle; returns the lock state after each word."""
    step = width(dut)
    assert len(bits) % step == 0
    locks = []
    for first in range(0, len(bits), step):
        await cycle(dut, bits[first:first + step])
        locks.append(int(dut.locked.value))
    return locks


def stream(order, words, step, flips=()):
    bits = generate(words * step, order)
    for index in flips:
        bits[index] ^= 1
    return bits


# ============================================================================
# Counting
# ============================================================================

@cocotb.test()
async def clean_stream_seeds_and_locks(dut):
    step = width(dut)
    for order in (7, 31):
        await start(dut, order)
        seed_words = -(-order // step)
        locks = await send(dut, stream(order, seed_words + 6, step))
        assert int(dut.seeded.value) and int(dut.errors.value) == 0
        # Lock after four clean words, the seed-completing word counting
        assert locks == [0] * (seed_words + 2) + [1] * 4, f"PRBS{order}"


@cocotb.test()
async def seeding_word_waits_for_the_seed(dut):
    step = width(dut)
    await start(dut, 31)
    for index in range(31 // step):
        await cycle(dut, generate(31, 31)[index * step:(index + 1) * step])
        assert not int(dut.seeded.value)
    await cycle(dut, None)
    assert not int(dut.seeded.value)


@cocotb.test()
async def single_and_burst_errors_count_exactly(dut):
    step = width(dut)
    for order in (7, 31):
        cases = [(order,), (order + 1,), (5 * step + 3,),
                 tuple(range(6 * step + 2, 6 * step + 2 + 5)),
                 tuple(range(4 * step, 4 * step + 2 * step))]
        for flips in cases:
            await start(dut, order)
            bits = stream(order, 12, step, flips)
            await send(dut, bits)
            assert int(dut.errors.value) == len(flips) == expected_errors(bits, order), \
                f"PRBS{order} flips {flips}"


@cocotb.test()
async def error_in_seed_keeps_failing(dut):
    # A flipped seed bit gives a reference that never matches again
    step = width(dut)
    await start(dut, 7)
    bits = stream(7, 40, step, (3,))
    locks = await send(dut, bits)
    errors = int(dut.errors.value)
    assert errors == expected_errors(bits, 7) and errors > 40 * step // 4
    assert not any(locks)


@cocotb.test()
async def wrong_phase_keeps_failing(dut):
    step = width(dut)
    for order in (7, 31):
        await start(dut, order)
        # PRBS31 from the all-ones seed stays sparse for thousands of bits,
        # so the stream starts from a mixed state.
        good = generate(40 * step, order, seed=MIXED[order])
        # One bit dropped after the seed shifts the rest of the stream
        slip = order + step + 1
        bits = np.concatenate([good[:slip], good[slip + 1:slip + 1 + 30 * step]])
        bits = bits[:len(bits) // step * step]
        locks = await send(dut, bits)
        errors = int(dut.errors.value)
        assert errors == expected_errors(bits, order)
        assert errors > (len(bits) - slip) // 4, f"PRBS{order} only {errors} errors"
        assert not any(locks[-20:])


@cocotb.test()
async def invalid_words_are_ignored(dut):
    step = width(dut)
    await start(dut, 7)
    bits = stream(7, 10, step, (4 * step + 6,))
    for first in range(0, len(bits), step):
        await cycle(dut, bits[first:first + step])
        await cycle(dut, None)
    assert int(dut.errors.value) == 1 and int(dut.locked.value)


# ============================================================================
# Restart, clear and saturation
# ============================================================================

@cocotb.test()
async def restart_reseeds(dut):
    step = width(dut)
    await start(dut, 7)
    await send(dut, stream(7, 4, step))
    # A stream at another phase fails until the restart
    other = generate(60 * step, 7)[37:37 + 20 * step]
    await send(dut, other[:4 * step])
    failing = int(dut.errors.value)
    assert failing > 0 and not int(dut.locked.value)
    # The word of the restart's cycle seeds the reference
    await cycle(dut, other[4 * step:5 * step], restart=1)
    assert int(dut.errors.value) == failing
    locks = await send(dut, other[5 * step:])
    assert int(dut.errors.value) == failing and locks == [0, 0] + [1] * (len(locks) - 2)


@cocotb.test()
async def restart_without_a_word_clears_the_seed(dut):
    step = width(dut)
    await start(dut, 7)
    await send(dut, stream(7, 6, step))
    assert int(dut.seeded.value) and int(dut.locked.value)
    await cycle(dut, None, restart=1)
    assert not int(dut.seeded.value) and not int(dut.locked.value)
    other = generate(30 * step, 7)[11:11 + 8 * step]
    await send(dut, other)
    assert int(dut.errors.value) == 0 and int(dut.locked.value)


@cocotb.test()
async def clear_zeroes_and_keeps_its_own_cycle(dut):
    step = width(dut)
    await start(dut, 7)
    bits = stream(7, 12, step, (2 * step + 1, 2 * step + 2, 4 * step + 5, 4 * step + 6, 4 * step + 7))
    words = [bits[i:i + step] for i in range(0, len(bits), step)]
    for word in words[:3]:
        await cycle(dut, word)
    assert int(dut.errors.value) == 2
    # Clear alone
    assert await cycle(dut, None, clear=1) == 0
    await cycle(dut, words[3])
    assert int(dut.errors.value) == 0
    # Clear with three wrong bits in the same cycle
    assert await cycle(dut, words[4], clear=1) == 3
    for word in words[5:]:
        await cycle(dut, word)
    assert int(dut.errors.value) == 3


@cocotb.test()
async def counter_saturates(dut):
    step = width(dut)
    await start(dut, 7)
    words = 65535 // step + 3
    bits = generate(words * step, 7)
    # Every bit after the seed inverted, so each counts once
    bits[7:] ^= 1
    previous = 0
    for first in range(0, len(bits), step):
        errors = await cycle(dut, bits[first:first + step])
        assert errors >= previous
        previous = errors
    assert previous == 0xFFFF
    await cycle(dut, bits[:step] ^ 1)
    assert int(dut.errors.value) == 0xFFFF
    assert await cycle(dut, None, clear=1) == 0
