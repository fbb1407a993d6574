# ----------------------------------------------------------------------------
# cosim/harness.py   cocotb access to link_logic and the lane emulation
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from cosim import tables

BITS = tables.BITS

# Register map, Logic datasheet section 4
CONTROL        = 0x00
STATUS         = 0x01
RETRY          = 0x02
CLOCKS_SEEN    = 0x03
FLAG_EVEN      = 0x04
FLAG_ODD       = 0x05
FLAG_SCAN      = 0x06
DESKEW_FAIL    = 0x07
ALIGN_FAIL     = 0x08
WINDOW_CAL     = 0x0A
WINDOW_DESKEW  = 0x0B
WINDOW_ALIGN   = 0x0C
GUARD          = 0x0D
STOP           = 0x0E
CODES          = 0x10
TRIM_DATA      = 0x20
TRIM_SCAN      = 0x30
ALIGN          = 0x40
PRBS_ERRORS    = 0x50
PRBS_SELECT    = 0x51
SCAN_CONTROL   = 0x60
SCAN_PHASE     = 0x61
SCAN_LEVEL     = 0x62
SCAN_WINDOW    = 0x63
SCAN_POINT     = 0x64
SCAN_RESULT    = 0x65
SCAN_FRAME     = 0x66

# CONTROL fields
START          = 1 << 0
PRBS_CHECK     = 1 << 1
RX_ORDER31     = 1 << 4
CODE_OVERRIDE  = 1 << 5
RETRY_ENABLE   = 1 << 6

# Transmit sources
CORE_WORDS     = 0
PRBS7          = 1
PRBS31         = 2
ALIGN_PATTERN  = 3

STATES = ("IDLE", "DIVIDER_RESET", "CLOCK_DETECT", "OFFSET", "DESKEW", "ALIGN", "MISSION", "FAILED",
          "STOP", "CLOCK_LOST")

# STATUS time-out bits 11:8
TIMEOUT_BITS   = {"CLOCK_DETECT": 1 << 8, "OFFSET": 1 << 9, "DESKEW": 1 << 10, "ALIGN": 1 << 11}

# Shortest windows that hold every step on the benches' eyes, in units of 16
# clk cycles, Logic datasheet section 3.10. A start writes them.
WINDOWS        = {WINDOW_CAL: 40, WINDOW_DESKEW: 376, WINDOW_ALIGN: 25}

POLL           = 1000       # ns of simulation between status reads
RESET_FIGURE   = "reset_unknowns.json"

# Output ports of link_logic and their widths, Logic datasheet section 2
OUTPUTS = {"rx_divider_reset": 1, "tx_divider_reset": 1, "cal": 16, "trim_even": 96, "trim_odd": 96,
           "trim_scan": 96, "scan_threshold": 112, "data_select": 64, "scan_select": 64,
           "data_weight": 256, "scan_weight": 256, "tx_data": 8, "tx_pattern": 2, "rx_word": 256,
           "rx_valid": 16, "trained": 1, "failed": 1, "reg_read_data": 16, "clock_enable": 1}
OUTPUT_BITS = sum(OUTPUTS.values())


def control(tx_source=CORE_WORDS, start=False, prbs_check=False, order31=False, override=False, retry=False):
    return ((START if start else 0) | (PRBS_CHECK if prbs_check else 0) | (tx_source << 2)
            | (RX_ORDER31 if order31 else 0) | (CODE_OVERRIDE if override else 0)
            | (RETRY_ENABLE if retry else 0))


def folder():
    """Folder of the emulation's tables, the build's own."""
    return Path(os.environ.get("COSIM_FOLDER", "."))


class BenchError(AssertionError):
    """The bench could not drive or read the design as it must."""


class Bench:
    """One end of a bench, its host side in dut and the lane emulation that feeds its receive bits."""

    def __init__(self, dut, lane=None, subfolder="."):
        self.dut = dut
        self.lane = dut.lane if lane is None else lane
        self.subfolder = subfolder
        self.tables = None

    # ------------------------------------------------------------------------
    # Reset and lane set-up
    # ------------------------------------------------------------------------

    async def reset(self, cycles=8):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reset_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.tx_word.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.clk)
        self.lane.inject.value = 0
        self.lane.corrupt.value = 0
        self.lane.forward_hold.value = 0
        self.lane.data_clock_stop.value = 0
        self.lane.scan_clock_stop.value = 0
        self.lane.code_errors.value = 0
        self.lane.control_errors.value = 0
        dut.reset_n.value = 1
        await FallingEdge(dut.clk)

    async def load(self, case, skews, lane, offsets=None, loopback=False):
        """Writes the emulation's files for a case and has the lane read them."""
        self.tables = tables.write(folder() / self.subfolder, case, skews, lane, offsets)
        before = int(self.lane.loads.value)
        self.lane.loopback.value = int(loopback)
        self.lane.load.value = 1
        await Timer(1, "ns")
        self.lane.load.value = 0
        await Timer(1, "ns")
        if int(self.lane.loads.value) != before + 1:
            raise BenchError("the lane emulation did not load its tables")
        if int(self.lane.windows_read.value) != 1:
            raise BenchError("the lane emulation did not read its window table")
        return self.tables

    def errors(self):
        """Interpolator codes and slicer controls that the lane could not read."""
        return int(self.lane.code_errors.value), int(self.lane.control_errors.value)

    # ------------------------------------------------------------------------
    # Registers
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        """Read data is registered, so it is taken one full cycle after the address."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        value = dut.reg_read_data.value
        if not value.is_resolvable:
            raise BenchError(f"register 0x{address:02x} reads {value}")
        return value.to_unsigned()

    async def state(self):
        return STATES[(await self.read(STATUS)) & 0xF]

    # ------------------------------------------------------------------------
    # Sequencer
    # ------------------------------------------------------------------------

    async def start(self, windows=None, **fields):
        """The benches' windows, any of them replaced by windows, then a start."""
        for address, units in {**WINDOWS, **(windows or {})}.items():
            await self.write(address, units)
        await self.write(CONTROL, control(start=True, **fields))

    async def wait_state(self, wanted, limit_us):
        """Polls STATUS until the state is one of wanted, for at most limit_us of simulation."""
        wanted = (wanted,) if isinstance(wanted, str) else tuple(wanted)
        state = None
        for _ in range(int(limit_us * 1000 / POLL) + 1):
            state = await self.state()
            if state in wanted:
                return state
            await Timer(POLL, "ns")
        return state

    async def wait_finish(self, limit_us):
        """Waits for trained or failed, for at most limit_us of simulation."""
        dut = self.dut
        if not (dut.trained.value.is_resolvable and dut.failed.value.is_resolvable):
            raise BenchError("trained or failed is unknown")
        if not (int(dut.trained.value) or int(dut.failed.value)):
            await First(RisingEdge(dut.trained), RisingEdge(dut.failed), Timer(limit_us, "us"))
        await ReadOnly()
        trained, failed = int(dut.trained.value), int(dut.failed.value)
        await FallingEdge(dut.clk)
        return "MISSION" if trained else "FAILED" if failed else None

    # ------------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------------

    async def bit_results(self):
        """Trim codes, flags, data and scan codes and alignment of every bit, from the registers."""
        flags = {name: await self.read(address)
                 for name, address in (("even", FLAG_EVEN), ("odd", FLAG_ODD), ("scan", FLAG_SCAN),
                                       ("deskew", DESKEW_FAIL), ("align", ALIGN_FAIL))}
        results = []
        for bit in range(BITS):
            codes = await self.read(CODES + bit)
            trims = await self.read(TRIM_DATA + bit)
            scan = await self.read(TRIM_SCAN + bit)
            offset = await self.read(ALIGN + bit)
            results.append({
                "trim_even": trims & 0x3F, "trim_odd": (trims >> 8) & 0x3F, "trim_scan": scan & 0x3F,
                "scan_threshold": (scan >> 8) & 0x7F,
                "flag_even": (flags["even"] >> bit) & 1, "flag_odd": (flags["odd"] >> bit) & 1,
                "flag_scan": (flags["scan"] >> bit) & 1, "deskew_fail": (flags["deskew"] >> bit) & 1,
                "align_fail": (flags["align"] >> bit) & 1,
                "data_code": codes & 0x3F, "scan_code": (codes >> 8) & 0x3F, "align": offset & 0xF})
        return results
