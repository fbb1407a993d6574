# ----------------------------------------------------------------------------
# test_align.py   word alignment at every offset and false alignments
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import generate

ALIGN_WORD = 0x0F35
RUN_WORDS  = 8


# ============================================================================
# Stimulus
# ============================================================================

def bits_of(words):
    return [(word >> i) & 1 for word in words for i in range(16)]


def words_of(bits):
    return [sum(b << i for i, b in enumerate(bits[n:n + 16])) for n in range(0, len(bits) - 15, 16)]


def received(sent_words, delay):
    """Words framed delay bits late, so that the sent words sit at offset delay."""
    return words_of([0] * delay + bits_of(sent_words))


async def start_bench(dut):
    for name in ("start", "word", "valid", "override", "override_offset"):
        getattr(dut, name).value = 0
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    check_known(dut)


def check_known(dut):
    for name in ("done", "offset", "aligned_word", "aligned_valid"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown"


async def cycle(dut, word=None, start=0):
    dut.valid.value = word is not None
    dut.word.value = 0 if word is None else word
    dut.start.value = start
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.valid.value = 0
    check_known(dut)


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def alignment_word_has_distinct_rotations(dut):
    rotations = {((ALIGN_WORD >> r) | (ALIGN_WORD << (16 - r))) & 0xFFFF for r in range(16)}
    assert len(rotations) == 16
    # Nor does it overlap a shift of itself, so one window holds one match
    bits = bits_of([ALIGN_WORD])
    for shift in range(1, 16):
        assert bits[shift:] != bits[:16 - shift], f"overlaps itself at {shift}"


@cocotb.test()
async def every_offset_aligns_after_eight_words(dut):
    await start_bench(dut)
    payload = words_of(generate(16 * 12, 7).tolist())
    for delay in range(16):
        sent = [ALIGN_WORD] * 12 + payload
        words = received(sent, delay)
        # One word before the start fills P
        await cycle(dut, words[0])
        await cycle(dut, None, start=1)
        assert not int(dut.done.value)
        for index in range(1, RUN_WORDS):
            await cycle(dut, words[index])
            await cycle(dut, None)
            assert not int(dut.done.value), f"delay {delay} done after {index} words"
        await cycle(dut, words[RUN_WORDS])
        assert int(dut.done.value)
        assert int(dut.offset.value) == delay
        # Aligned words are the sent words, one cycle after their valid
        out = []
        for index in range(RUN_WORDS + 1, len(words)):
            await cycle(dut, words[index])
            assert int(dut.aligned_valid.value)
            out.append(int(dut.aligned_word.value))
        assert out == sent[RUN_WORDS:len(words) - 1], f"delay {delay}"
        await cycle(dut, None)
        assert not int(dut.aligned_valid.value)


@cocotb.test()
async def prbs7_never_aligns(dut):
    await start_bench(dut)
    for delay in (0, 5, 11):
        words = received(words_of(generate(16 * 300, 7).tolist()), delay)
        await cycle(dut, None, start=1)
        for word in words:
            await cycle(dut, word)
            assert not int(dut.done.value) and not int(dut.aligned_valid.value)


@cocotb.test()
async def seven_words_then_a_break_do_not_align(dut):
    await start_bench(dut)
    words = received([ALIGN_WORD] * 40, 3)
    # A flipped bit in the eighth window, words 9 to 15 make seven more
    broken = list(words)
    broken[8] ^= 1 << 1
    await cycle(dut, broken[0])
    await cycle(dut, None, start=1)
    for word in broken[1:16]:
        await cycle(dut, word)
        assert not int(dut.done.value)
    # An offset change after seven matches, the window across it matching neither
    other = received([ALIGN_WORD] * 40, 6)
    await cycle(dut, None, start=1)
    for word in words[16:23] + other[23:31]:
        await cycle(dut, word)
        assert not int(dut.done.value)
    await cycle(dut, other[31])
    assert int(dut.done.value) and int(dut.offset.value) == 6


@cocotb.test()
async def start_clears_and_searches_again(dut):
    await start_bench(dut)
    assert not int(dut.done.value)
    words = received([ALIGN_WORD] * 30, 2)
    for word in words[:8]:
        await cycle(dut, word)
    assert not int(dut.done.value), "searched before a start"
    await cycle(dut, None, start=1)
    for word in words[8:16]:
        await cycle(dut, word)
    assert int(dut.done.value) and int(dut.offset.value) == 2
    await cycle(dut, None, start=1)
    assert not int(dut.done.value)
    for word in words[16:24]:
        await cycle(dut, word)
    assert int(dut.done.value) and int(dut.offset.value) == 2


@cocotb.test()
async def override_sets_the_offset(dut):
    await start_bench(dut)
    sent = words_of(generate(16 * 20, 7).tolist())
    words = received(sent, 9)
    dut.override.value = 1
    dut.override_offset.value = 9
    await cycle(dut, words[0])
    assert int(dut.done.value) and int(dut.offset.value) == 9
    out = []
    for word in words[1:10]:
        await cycle(dut, word)
        assert int(dut.aligned_valid.value)
        out.append(int(dut.aligned_word.value))
    assert out == sent[0:9]
    dut.override.value = 0
    await cycle(dut, None)
    assert not int(dut.done.value)
