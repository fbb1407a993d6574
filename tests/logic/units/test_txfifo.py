# ----------------------------------------------------------------------------
# test_txfifo.py   transmit FIFO serial order at every start phase
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.prbs import generate

PERIOD = 2000          # clk, ps
TX     = PERIOD // 2   # tx_clock, ps
AFTER  = 3000          # least time from the write of a word to a read of it, ps
BEFORE = 2000          # least time from a read to the next write of its place, ps
START  = 3             # tx_clock edges before the first byte is launched


# ============================================================================
# Bench
# ============================================================================

class Bench:
    """clk words in, tx_clock bytes out, with the time of every write and read."""

    def __init__(self, dut):
        self.dut = dut
        self.depth = int(dut.DEPTH.value)
        bits = generate(16 * 400, 31, seed=0x7654321)
        self.words = [sum(int(b) << i for i, b in enumerate(bits[16 * n:16 * n + 16])) for n in range(400)]
        self.written = []      # clk edge of word n, ps
        self.reads = []        # (tx_clock edge, byte)
        self.tasks = []

    async def start(self, phase):
        """Reset, run clk, then release tx_reset at phase after a clk edge and start tx_clock."""
        dut = self.dut
        dut.reset_n.value = 0
        dut.tx_reset.value = 1
        dut.tx_clock.value = 0
        dut.word.value = self.words[0]
        self.tasks.append(cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start()))
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)
        self.check_known()
        dut.reset_n.value = 1
        self.tasks.append(cocotb.start_soon(self.write()))
        await ClockCycles(dut.clk, 4)
        self.check_known()
        await Timer(phase + 1, "ps")
        dut.tx_reset.value = 0
        self.tasks.append(cocotb.start_soon(self.tx_clock()))

    async def divider_reset(self, phase):
        dut = self.dut
        self.tasks.pop().cancel()
        dut.tx_clock.value = 0
        dut.tx_reset.value = 1
        await Timer(1, "ps")
        assert int(dut.tx_data.value) == 0
        await ClockCycles(dut.clk, 3)
        self.reads = []
        await RisingEdge(dut.clk)
        await Timer(phase + 1, "ps")
        dut.tx_reset.value = 0
        self.tasks.append(cocotb.start_soon(self.tx_clock()))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def write(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.written.append(get_sim_time("ps"))
            await Timer(1, "ps")
            dut.word.value = self.words[len(self.written)]

    async def tx_clock(self):
        """ck1 starts half a period after the divider reset falls."""
        dut = self.dut
        await Timer(TX // 2, "ps")
        while True:
            dut.tx_clock.value = 1
            edge = get_sim_time("ps")
            await Timer(1, "ps")
            self.check_known()
            self.reads.append((edge, int(dut.tx_data.value)))
            await Timer(TX // 2 - 1, "ps")
            dut.tx_clock.value = 0
            await Timer(TX // 2, "ps")

    def check_known(self):
        assert self.dut.tx_data.value.is_resolvable, "tx_data unknown"

    def check_stream(self):
        """Bytes from the start are whole words in order, bits 7:0 first, read between writes."""
        assert [value for _, value in self.reads[:START]] == [0] * START
        reads = self.reads[START:]
        assert len(reads) >= 40
        serial = [(value >> i) & 1 for _, value in reads for i in range(8)]
        stream = [(word >> i) & 1 for word in self.words for i in range(16)]
        starts = [w for w in range(len(self.written)) if stream[16 * w:16 * w + len(serial)] == serial]
        assert starts, "serial stream is not the written words in order"
        first = starts[0]
        for index, (edge, _) in enumerate(reads):
            word = first + index // 2
            assert self.written[word] <= edge - AFTER, f"word {word} read too soon"
            if word + self.depth < len(self.written):
                assert self.written[word + self.depth] >= edge + BEFORE, f"word {word} read too late"


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def serial_stream_equals_words_at_every_start_phase(dut):
    # Sixteen start phases, every 125 ps across a clk period, which holds the
    # eight 250 ps start states of ser8 and the phases between them
    for phase in range(0, PERIOD, PERIOD // 16):
        bench = Bench(dut)
        await bench.start(phase)
        await ClockCycles(dut.clk, 25)
        bench.check_stream()
        bench.stop()


@cocotb.test()
async def tx_clock_edges_at_clk_edges(dut):
    # ck1 rising edges on the clk edges leave the synchroniser either value
    for phase in (PERIOD - TX // 2 - 1, TX // 2 - 1):
        bench = Bench(dut)
        await bench.start(phase)
        await ClockCycles(dut.clk, 25)
        bench.check_stream()
        bench.stop()


@cocotb.test()
async def restart_after_a_second_divider_reset(dut):
    bench = Bench(dut)
    await bench.start(400)
    await ClockCycles(dut.clk, 25)
    bench.check_stream()
    # A second divider reset stops ck1 and clears tx_data, clk runs on
    await bench.divider_reset(1300)
    await ClockCycles(dut.clk, 25)
    bench.check_stream()
    bench.stop()
