# ----------------------------------------------------------------------------
# test_rxfifo.py   receive FIFO order, phases, recentre and clock detect
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.prbs import generate

PERIOD = 2000          # clk, ps
WRITE  = PERIOD // 2   # write_clock, ps
AFTER  = 4000          # least time from the write of an entry to its read, ps
BEFORE = 2000          # least time from a read to the next write of its place, ps


# ============================================================================
# Bench
# ============================================================================

class Bench:
    """Clocks, written entries and read pairs of one rxfifo."""

    def __init__(self, dut):
        self.dut = dut
        self.width = int(dut.WIDTH.value)
        self.depth = int(dut.DEPTH.value)
        bits = generate(40000, 31, seed=0x1234567)
        self.data = [int("".join(str(b) for b in bits[n * self.width:(n + 1) * self.width][::-1]), 2)
                     for n in range(len(bits) // self.width)]
        self.written = []      # write time of entry n, ps
        self.reads = []        # (clk edge time, lower entry value, upper entry value)
        self.tasks = []
        self.skip = 0

    async def start(self, phase, reset_first):
        """Reset both sides in the given order, then run write_clock at phase after a clk edge."""
        dut = self.dut
        dut.write_reset.value = 1
        dut.reset_n.value = 0
        dut.recentre.value = 0
        dut.write_clock.value = 0
        dut.write_data.value = self.data[0]
        self.tasks.append(cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start()))
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)
        self.check_known()
        if reset_first:
            dut.reset_n.value = 1
            await ClockCycles(dut.clk, 5)
            assert not int(dut.write_seen.value)
        await RisingEdge(dut.clk)
        await Timer(phase + 1, "ps")
        dut.write_reset.value = 0
        self.tasks.append(cocotb.start_soon(self.write_clock()))
        if not reset_first:
            await ClockCycles(dut.clk, 7)
            await FallingEdge(dut.clk)
            dut.reset_n.value = 1
        self.tasks.append(cocotb.start_soon(self.read()))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def write_clock(self):
        """Rising edge every WRITE ps from a quarter period on, the next entry set after it."""
        dut = self.dut
        await Timer(WRITE // 4, "ps")
        while True:
            if self.skip:
                self.skip -= 1
                await Timer(WRITE, "ps")
                continue
            dut.write_clock.value = 1
            self.written.append(get_sim_time("ps"))
            await Timer(WRITE // 2, "ps")
            dut.write_clock.value = 0
            dut.write_data.value = self.data[len(self.written)]
            await Timer(WRITE // 2, "ps")

    async def read(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            edge = get_sim_time("ps")
            await Timer(1, "ps")
            self.check_known()
            if int(dut.read_valid.value):
                value = int(dut.read_data.value)
                mask = (1 << self.width) - 1
                self.reads.append((edge, value & mask, value >> self.width))

    def check_known(self):
        for name in ("read_data", "read_valid", "write_seen"):
            assert getattr(self.dut, name).value.is_resolvable, f"{name} unknown"

    async def recentre(self):
        await FallingEdge(self.dut.clk)
        self.dut.recentre.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.recentre.value = 0

    def check_reads(self, reads):
        """Reads are consecutive entries in order, each pair written and not yet overwritten."""
        assert len(reads) > 10
        entries = [value for _, low, high in reads for value in (low, high)]
        starts = [n for n in range(len(self.written)) if self.data[n:n + len(entries)] == entries]
        assert starts, "entries out of order, dropped or repeated"
        first = starts[0]
        for index, (edge, _, _) in enumerate(reads):
            lower = first + 2 * index
            assert self.written[lower + 1] <= edge - AFTER, f"entry {lower + 1} read too soon"
            overwrite = lower + self.depth
            if overwrite < len(self.written):
                assert self.written[overwrite] >= edge + BEFORE, f"entry {lower} read too late"
        return first


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def words_out_equal_words_in_at_every_phase(dut):
    for reset_first in (True, False):
        for phase in range(0, PERIOD, 250):
            bench = Bench(dut)
            await bench.start(phase, reset_first)
            await ClockCycles(dut.clk, 6)
            assert not int(dut.read_valid.value)
            await bench.recentre()
            await ClockCycles(dut.clk, 40)
            bench.check_reads(bench.reads)
            bench.stop()


@cocotb.test()
async def write_clock_at_a_clk_edge(dut):
    # Write edges at the clk edges leave the synchroniser either value
    for phase in (PERIOD - WRITE // 4 - 1, PERIOD // 2 - WRITE // 4 - 1):
        bench = Bench(dut)
        await bench.start(phase, True)
        await ClockCycles(dut.clk, 6)
        await bench.recentre()
        await ClockCycles(dut.clk, 30)
        bench.check_reads(bench.reads)
        bench.stop()


@cocotb.test()
async def recentre_in_steady_state_drops_nothing(dut):
    bench = Bench(dut)
    await bench.start(300, True)
    await ClockCycles(dut.clk, 6)
    await bench.recentre()
    await ClockCycles(dut.clk, 20)
    await bench.recentre()
    await ClockCycles(dut.clk, 20)
    bench.check_reads(bench.reads)


@cocotb.test()
async def recentre_recovers_after_lost_write_edges(dut):
    bench = Bench(dut)
    await bench.start(700, True)
    await ClockCycles(dut.clk, 6)
    await bench.recentre()
    await ClockCycles(dut.clk, 20)
    first = bench.check_reads(bench.reads)
    # Five lost write edges move the write side five entries back
    bench.skip = 5
    await ClockCycles(dut.clk, 20)
    broken = [value for _, low, high in bench.reads for value in (low, high)]
    assert broken != bench.data[first:first + len(broken)]
    await bench.recentre()
    await ClockCycles(dut.clk, 2)
    count = len(bench.reads)
    await ClockCycles(dut.clk, 30)
    bench.check_reads(bench.reads[count:])


@cocotb.test()
async def write_seen_only_while_the_write_clock_runs(dut):
    bench = Bench(dut)
    dut.write_reset.value = 1
    dut.reset_n.value = 0
    dut.recentre.value = 0
    dut.write_clock.value = 0
    dut.write_data.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start())
    await ClockCycles(dut.clk, 2)
    dut.reset_n.value = 1
    # Stopped in the divider reset
    for _ in range(20):
        await FallingEdge(dut.clk)
        bench.check_known()
        assert not int(dut.write_seen.value) and not int(dut.read_valid.value)
    # Running
    dut.write_reset.value = 0
    cocotb.start_soon(bench.write_clock())
    await ClockCycles(dut.clk, 5)
    await FallingEdge(dut.clk)
    assert int(dut.write_seen.value)
    # The divider reset again clears it
    dut.write_reset.value = 1
    await Timer(1, "ps")
    assert not int(dut.write_seen.value)
