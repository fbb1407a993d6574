# ----------------------------------------------------------------------------
# test_align.py   word alignment of two bits by one search
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly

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


def noise(count, seed):
    return words_of(generate(16 * (count + 1), 7).tolist())[seed % 7:][:count]


class Bench:
    """Two bits and their ALIGN registers, which the search's loads write at the clock edge."""

    def __init__(self, dut):
        self.dut = dut
        self.bits = int(dut.BITS.value)
        self.offsets = [0] * self.bits
        self.loads = []

    async def start(self):
        dut = self.dut
        for name in ("start", "word", "valid", "override", "offset"):
            getattr(dut, name).value = 0
        dut.reset_n.value = 0
        cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)
        dut.reset_n.value = 1
        self.check_known()

    def check_known(self):
        for name in ("done", "load", "found_offset", "aligned_word", "aligned_valid"):
            assert getattr(self.dut, name).value.is_resolvable, f"{name} unknown"

    async def cycle(self, words=None, start=0):
        """One cycle; words is one word or None for each bit. Returns done, aligned_valid and aligned words."""
        dut = self.dut
        words = words or [None] * self.bits
        dut.valid.value = sum(1 << bit for bit, word in enumerate(words) if word is not None)
        dut.word.value = sum((word or 0) << (16 * bit) for bit, word in enumerate(words))
        dut.offset.value = sum(offset << (4 * bit) for bit, offset in enumerate(self.offsets))
        dut.start.value = start
        await ReadOnly()
        load, found = int(dut.load.value), int(dut.found_offset.value)
        await FallingEdge(dut.clk)
        for bit in range(self.bits):
            if (load >> bit) & 1:
                self.offsets[bit] = found
                self.loads.append((bit, found))
        dut.start.value = 0
        dut.valid.value = 0
        self.check_known()
        done, valid = int(dut.done.value), int(dut.aligned_valid.value)
        aligned = int(dut.aligned_word.value)
        return ([(done >> bit) & 1 for bit in range(self.bits)], [(valid >> bit) & 1 for bit in range(self.bits)],
                [(aligned >> (16 * bit)) & 0xFFFF for bit in range(self.bits)])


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
    """Bit 0 at every offset, bit 1 at another, served one after the other in 8 words each."""
    bench = Bench(dut)
    await bench.start()
    payload = words_of(generate(16 * 12, 7).tolist())
    for delay in range(16):
        other = (delay + 5) % 16
        sent = [ALIGN_WORD] * 20 + payload
        words = [received(sent, delay), received(sent, other)]
        bench.loads = []
        # One word before the start fills P
        await bench.cycle([words[0][0], words[1][0]])
        await bench.cycle(None, start=1)
        for index in range(1, RUN_WORDS):
            done, _, _ = await bench.cycle([words[0][index], words[1][index]])
            assert done == [0, 0], f"delay {delay} done after {index} words"
        done, _, _ = await bench.cycle([words[0][RUN_WORDS], words[1][RUN_WORDS]])
        assert done == [1, 0] and bench.loads == [(0, delay)], f"delay {delay}: {done} {bench.loads}"
        # Bit 1 in turn, with 8 words of its own
        for index in range(RUN_WORDS + 1, 2 * RUN_WORDS):
            done, _, _ = await bench.cycle([words[0][index], words[1][index]])
            assert done == [1, 0], f"bit 1 done after {index - RUN_WORDS} words"
        done, _, _ = await bench.cycle([words[0][2 * RUN_WORDS], words[1][2 * RUN_WORDS]])
        assert done == [1, 1] and bench.offsets == [delay, other], f"offsets {bench.offsets}"
        # Aligned words are the sent words, one cycle after their valid
        out = [[], []]
        for index in range(2 * RUN_WORDS + 1, len(words[0])):
            _, valid, aligned = await bench.cycle([words[0][index], words[1][index]])
            assert valid == [1, 1]
            for bit in range(2):
                out[bit].append(aligned[bit])
        for bit in range(2):
            assert out[bit] == sent[2 * RUN_WORDS:len(words[0]) - 1], f"delay {delay} bit {bit}"
        _, valid, _ = await bench.cycle(None)
        assert valid == [0, 0]


@cocotb.test()
async def prbs7_never_aligns(dut):
    bench = Bench(dut)
    await bench.start()
    for delay in (0, 5, 11):
        words = [received(words_of(generate(16 * 300, 7).tolist()), delay),
                 received(words_of(generate(16 * 300, 7).tolist()), delay + 3)]
        await bench.cycle(None, start=1)
        for pair in zip(*words):
            done, valid, _ = await bench.cycle(list(pair))
            assert done == [0, 0] and valid == [0, 0]
    assert bench.loads == []


@cocotb.test()
async def a_break_hands_the_search_on(dut):
    """Seven matches and a break do not align, the next bit takes the search, and the first comes back."""
    bench = Bench(dut)
    await bench.start()
    first = received([ALIGN_WORD] * 60, 3)
    broken = list(first)
    broken[8] ^= 1 << 1
    second = received([ALIGN_WORD] * 60, 12)
    await bench.cycle([broken[0], second[0]])
    await bench.cycle(None, start=1)
    # Bit 0 matches words 1 to 7 and breaks at word 8, bit 1 then aligns on words 9 to 16
    for index in range(1, 16):
        done, _, _ = await bench.cycle([broken[index], second[index]])
        assert done == [0, 0], f"done {done} after word {index}"
    done, _, _ = await bench.cycle([broken[16], second[16]])
    assert done == [0, 1] and bench.offsets[1] == 12
    # Bit 0 again, from word 17, eight words
    for index in range(17, 24):
        done, _, _ = await bench.cycle([broken[index], second[index]])
        assert done == [0, 1], f"bit 0 done after word {index}"
    done, _, _ = await bench.cycle([broken[24], second[24]])
    assert done == [1, 1] and bench.offsets == [3, 12] and bench.loads == [(1, 12), (0, 3)]


@cocotb.test()
async def an_offset_change_breaks_the_run(dut):
    """Seven matches at one offset and then another offset take the search to the next bit."""
    bench = Bench(dut)
    await bench.start()
    words = received([ALIGN_WORD] * 40, 3)
    other = received([ALIGN_WORD] * 40, 6)
    silent = noise(40, 1)
    await bench.cycle([words[0], silent[0]])
    await bench.cycle(None, start=1)
    # Seven at offset 3, one window across the change, then offset 6 from word 9
    sequence = words[1:8] + [other[8]] + other[9:30]
    for index, word in enumerate(sequence, start=1):
        done, _, _ = await bench.cycle([word, silent[index]])
        if done[0]:
            break
    # The window across the change and the hop to bit 1 cost two words, so
    # eight matches at offset 6 end at word 17 at the earliest.
    assert done == [1, 0] and bench.offsets[0] == 6 and index >= 17, f"done {done} at word {index}"


@cocotb.test()
async def start_clears_and_searches_again(dut):
    bench = Bench(dut)
    await bench.start()
    words = received([ALIGN_WORD] * 40, 2)
    others = received([ALIGN_WORD] * 40, 7)
    for index in range(8):
        done, _, _ = await bench.cycle([words[index], others[index]])
    assert done == [0, 0], "searched before a start"
    await bench.cycle(None, start=1)
    for index in range(8, 24):
        done, _, _ = await bench.cycle([words[index], others[index]])
    assert done == [1, 1] and bench.offsets == [2, 7]
    done, _, _ = await bench.cycle(None, start=1)
    assert done == [0, 0]
    for index in range(24, 40):
        done, _, _ = await bench.cycle([words[index], others[index]])
    assert done == [1, 1] and bench.offsets == [2, 7]


@cocotb.test()
async def register_offset_drives_the_words(dut):
    """With override the ALIGN register's offset frames the words at once, and done follows override."""
    bench = Bench(dut)
    await bench.start()
    sent = words_of(generate(16 * 20, 7).tolist())
    words = received(sent, 9)
    dut.override.value = 1
    bench.offsets = [9, 0]
    done, _, _ = await bench.cycle([words[0], sent[0]])
    assert done == [1, 1]
    out = []
    for index in range(1, 10):
        _, valid, aligned = await bench.cycle([words[index], sent[index]])
        assert valid == [1, 1]
        out.append(aligned[0])
    assert out == sent[0:9]
    dut.override.value = 0
    done, _, _ = await bench.cycle(None)
    assert done == [0, 0]
