# ----------------------------------------------------------------------------
# test_scan.py   margin scan engine on known scan and data streams
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from model.prbs import generate

BITS       = 2              # the engine's parameter in this bench
MID_EYE    = 64
SETTLE     = 17             # clk cycles from a step to the next, the engine's SETTLE + 1
STREAM     = generate(16 * 40000, 31)
PERIODIC   = 0x0F35         # a 16-bit period whose decisions match only at offsets 16 apart
HOME       = (40, 10)       # scan codes of bits 0 and 1 in CODES
MOST       = 30000          # clk cycles a scan of these tests may take


# ============================================================================
# Stimulus and host
# ============================================================================

def bits_at(stream, first, count, step=1):
    return [int(stream[(first + step * i) % len(stream)]) for i in range(count)]


def word_of(bits):
    return sum(bit << i for i, bit in enumerate(bits))


class Streams:
    """Data and scan words of one serial stream, the scan word lead bits ahead of the data word.

    Scan decision i of cycle t is serial bit 16 t + 2 i + lead, and the first
    flips(threshold) decisions of every scan word are wrong. Only bit 1
    carries the stream, and every other bit's scan decisions disagree with
    its data decisions at every offset.
    """

    def __init__(self, dut, lead=lambda code: 0, flips=lambda level: 0, stream=STREAM):
        self.dut, self.lead, self.flips, self.stream = dut, lead, flips, stream
        self.cycle = 0
        self.data_on = True
        self.scan_on = True
        self.codes = []             # (cycle, scan code) at every change
        self.recentres = []         # scan code at every recentre

    async def drive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            code, level = int(dut.scan_code.value), int(dut.threshold.value)
            if not self.codes or self.codes[-1][1] != code:
                self.codes.append((self.cycle, code))
            if int(dut.recentre.value):
                self.recentres.append(code)
            first = 16 * self.cycle
            data = word_of(bits_at(self.stream, first, 16))
            scan = word_of(bits_at(self.stream, first + self.lead(code), 8, 2))
            scan ^= (1 << min(self.flips(level), 8)) - 1
            dut.data_words.value = data << 16
            dut.scan_words.value = (scan << 8) | 0xFF
            dut.data_valid.value = (1 << BITS) - 1 if self.data_on else 0
            dut.scan_valid.value = (1 << BITS) - 1 if self.scan_on else 0
            self.cycle += 1


class Host:
    """Takes the head of the result queue off gap cycles after it appears."""

    def __init__(self, dut, gap=0):
        self.dut, self.gap = dut, gap
        self.points = []            # (code, level, count, frame)
        self.reading = True

    async def read(self):
        dut = self.dut
        waited = 0
        while True:
            await FallingEdge(dut.clk)
            dut.pop.value = 0
            if not self.reading or not int(dut.head_valid.value):
                continue
            if waited < self.gap:
                waited += 1
                continue
            self.points.append((int(dut.head_code.value), int(dut.head_level.value),
                                int(dut.head_count.value), int(dut.head_frame.value)))
            dut.pop.value = 1
            waited = 0


async def start_bench(dut, streams, host):
    for name in ("start", "abort", "bit_select", "first_code", "last_code", "first_level", "last_level",
                 "window", "data_words", "data_valid", "scan_words", "scan_valid", "pop"):
        getattr(dut, name).value = 0
    dut.home_code.value = HOME[0] | (HOME[1] << 6)
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2000, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    cocotb.start_soon(streams.drive())
    cocotb.start_soon(host.read())
    await FallingEdge(dut.clk)
    for name in ("busy", "done", "head_valid", "head_count", "head_frame", "scan_code", "threshold"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"


async def scan(dut, bit, codes, levels, window, limit=MOST):
    """One scan from start to done, or the cycles it ran when it did not finish."""
    dut.bit_select.value = bit
    dut.first_code.value, dut.last_code.value = codes
    dut.first_level.value, dut.last_level.value = levels
    dut.window.value = window
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycles in range(limit):
        await FallingEdge(dut.clk)
        if int(dut.done.value) and not int(dut.busy.value):
            return cycles
    return None


async def drain(dut, host, cycles=16):
    for _ in range(cycles):
        await FallingEdge(dut.clk)
    assert not int(dut.head_valid.value), "results left in the queue"


# ============================================================================
# Tests
# ============================================================================

LEADS = {0: -32, 1: -16, 2: 0, 3: 1, 4: 16, 5: 31}


@cocotb.test()
async def frame_follows_the_scan_lead(dut):
    """Offset 32 pairs the words of one cycle, and a lead of n bits moves the frame to 32 + n."""
    streams = Streams(dut, lead=lambda code: LEADS.get(code, 0))
    host = Host(dut)
    await start_bench(dut, streams, host)
    assert await scan(dut, 1, (0, 5), (MID_EYE, MID_EYE), 64) is not None, "the scan did not finish"
    await drain(dut, host)
    assert [(code, level, count) for code, level, count, _ in host.points] == \
        [(code, MID_EYE, 0) for code in LEADS], f"points {host.points}"
    assert [frame for *_, frame in host.points] == [32 + lead for lead in LEADS.values()], \
        f"frames {[frame for *_, frame in host.points]} for leads {list(LEADS.values())}"
    assert streams.recentres == list(LEADS), f"recentres at codes {streams.recentres}"
    assert int(dut.scan_code.value) == HOME[1] and int(dut.threshold.value) == MID_EYE


@cocotb.test()
async def tie_goes_to_the_lower_offset(dut):
    """A stream of period 16 bits matches at four offsets, 16 apart, and the lowest is taken."""
    periodic = [(PERIODIC >> i) & 1 for i in range(16)]
    streams = Streams(dut, lead=lambda code: 5 if code == 21 else 0, stream=periodic)
    host = Host(dut)
    await start_bench(dut, streams, host)
    assert await scan(dut, 1, (20, 21), (MID_EYE, MID_EYE), 64) is not None
    await drain(dut, host)
    assert [(code, frame, count) for code, _, count, frame in host.points] == [(20, 0, 0), (21, 5, 0)], \
        f"points {host.points}"


@cocotb.test()
async def counts_at_every_threshold(dut):
    """Disagreements of a slow host's queue in order, one per flipped decision, windows rounded up to words."""
    streams = Streams(dut, lead=lambda code: 3, flips=lambda level: max(level - MID_EYE, 0))
    host = Host(dut, gap=40)
    await start_bench(dut, streams, host)
    for window, words in ((20, 3), (0, 1), (8, 1), (9, 2)):
        host.points.clear()
        assert await scan(dut, 1, (9, 11), (MID_EYE, MID_EYE + 8), window) is not None, f"window {window}"
        await drain(dut, host, 400)
        expected = [(code, level, words * (level - MID_EYE), 35) for code in (9, 10, 11)
                    for level in range(MID_EYE, MID_EYE + 9)]
        assert host.points == expected, f"window {window}: points {host.points}"


@cocotb.test()
async def count_saturates(dut):
    """65,536 disagreements read 0xFFFF, and 65,528 read as counted."""
    streams = Streams(dut, flips=lambda level: 8 if level == 100 else 0)
    host = Host(dut)
    await start_bench(dut, streams, host)
    for window, count in ((0xFFFF, 0xFFFF), (0xFFF8, 0xFFF8)):
        host.points.clear()
        assert await scan(dut, 1, (10, 10), (100, 100), window) is not None, f"window {window}"
        await drain(dut, host)
        assert host.points == [(10, 100, count, 32)], f"window {window}: points {host.points}"


@cocotb.test()
async def walks_one_code_a_step_across_the_wrap(dut):
    """From bit 1's code down across the wrap, up through the phases and back, one code a settled step."""
    streams = Streams(dut)
    host = Host(dut)
    await start_bench(dut, streams, host)
    assert await scan(dut, 1, (62, 1), (70, 69), 8) is not None
    await drain(dut, host)
    assert [(code, level) for code, level, _, _ in host.points] == [(62, 70), (63, 70), (0, 70), (1, 70)], \
        f"a last level below the first gives the first alone, points {host.points}"
    codes = [code for _, code in streams.codes]
    expected = [0, 10] + list(range(9, -1, -1)) + [63, 62, 63, 0, 1] + list(range(2, 11))
    assert codes == expected, f"codes {codes}"
    steps = [later - earlier for (earlier, _), (later, _) in zip(streams.codes[2:], streams.codes[3:])]
    assert min(steps) >= SETTLE, f"a code held {min(steps)} cycles"


@cocotb.test()
async def next_phase_waits_for_an_empty_queue(dut):
    """A host that stops reading holds the engine at the next phase's first point, never mixing phases."""
    streams = Streams(dut, lead=lambda code: 2 * code, flips=lambda level: max(level - 60, 0) if level < MID_EYE else 0)
    host = Host(dut)
    host.reading = False
    await start_bench(dut, streams, host)
    dut.bit_select.value = 1
    dut.first_code.value, dut.last_code.value = 4, 5
    dut.first_level.value, dut.last_level.value = 61, 63
    dut.window.value = 8
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await ClockCycles(dut.clk, 3000)
    assert int(dut.busy.value), "the scan ended with the host not reading"
    assert int(dut.head_code.value) == 4 and int(dut.head_level.value) == 61
    assert int(dut.scan_code.value) == 5, "the engine did not go on to the next phase"
    host.reading = True
    for _ in range(MOST):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
    await drain(dut, host)
    assert host.points == [(code, level, level - 60, 32 + 2 * code) for code in (4, 5) for level in (61, 62, 63)], \
        f"points {host.points}"


@cocotb.test()
async def missing_words_give_no_result(dut):
    """Without data words the engine gives no point, and an abort ends the scan."""
    streams = Streams(dut)
    host = Host(dut)
    await start_bench(dut, streams, host)
    streams.data_on = False
    assert await scan(dut, 1, (10, 10), (MID_EYE, MID_EYE), 8, limit=3000) is None
    assert not host.points and int(dut.busy.value)
    dut.abort.value = 1
    await FallingEdge(dut.clk)
    dut.abort.value = 0
    await FallingEdge(dut.clk)
    assert not int(dut.busy.value) and not int(dut.done.value)

    # Scan words missing, then both back
    streams.data_on, streams.scan_on = True, False
    assert await scan(dut, 1, (10, 10), (MID_EYE, MID_EYE), 8, limit=3000) is None
    assert not host.points
    streams.scan_on = True
    for _ in range(MOST):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
    await drain(dut, host)
    assert host.points == [(10, MID_EYE, 0, 32)], f"points {host.points}"


@cocotb.test()
async def other_bit_disagrees(dut):
    """The engine takes the selected bit's words and code: bit 0 carries the inverted stream."""
    streams = Streams(dut)
    host = Host(dut)
    await start_bench(dut, streams, host)
    assert await scan(dut, 0, (40, 40), (MID_EYE, MID_EYE), 64) is not None
    await drain(dut, host)
    assert host.points == [(40, MID_EYE, 64, 0)], f"points {host.points}"
    assert streams.codes[-1][1] == HOME[0]
