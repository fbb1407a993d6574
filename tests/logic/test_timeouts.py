# ----------------------------------------------------------------------------
# test_timeouts.py   every training step's time-out
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.utils import get_sim_time

import logic_cases
from cosim import harness, tables
from cosim.harness import Bench

CLOSED_TAU    = 300e-12     # s, steps too slow for any eye at 8 Gb/s
NARROW_TAU    = 130e-12     # s, an eye of 16 codes, so that deskew is short
STUCK_BIT     = 5
LIMIT_US      = 60
STATE_READS   = 400         # back-to-back STATUS reads, 6 ns each
OFFSET_WINDOW = 16          # units of 16 clk cycles, clock detect ends before its step closes, calibration after
DESKEW_WINDOW = 128         # units of 16 clk cycles


async def failed_on(dut, bench, step, limit_us=LIMIT_US):
    """The sequencer stopped in FAILED with only this step's time-out bit, and cal low."""
    finished = await bench.wait_finish(limit_us)
    status = await bench.read(harness.STATUS)
    dut._log.info(f"{step}: ended {finished}, STATUS 0x{status:04x}")
    assert finished == "FAILED", f"{step}: sequencer ended in {harness.STATES[status & 0xF]}, not FAILED"
    assert status & 0x0F3F == harness.TIMEOUT_BITS[step] | 0x0020 | 7, \
        f"{step}: STATUS 0x{status:04x}, time-out bits {(status >> 8) & 0xF:04b}"
    assert int(dut.cal.value) == 0, "cal left high"


def closed_case():
    case = logic_cases.synthetic_case(tau=CLOSED_TAU)
    built = tables.build(case, np.zeros(tables.BITS))
    for bit in range(tables.BITS):
        assert all(np.all(height <= 0) for height in logic_cases.heights(built, bit)), "the eye is not closed"
    return case


@cocotb.test()
async def clock_detect_timeout(dut):
    bench = Bench(dut)
    await bench.load(logic_cases.synthetic_case(), np.zeros(tables.BITS), tables.Lane.draw(logic_cases.SEED))
    await bench.reset()
    bench.lane.scan_clock_stop.value = 1 << STUCK_BIT
    await bench.start()
    await failed_on(dut, bench, "CLOCK_DETECT")
    seen = await bench.read(harness.CLOCKS_SEEN)
    assert seen == 0xFFFF & ~(1 << STUCK_BIT), f"CLOCKS_SEEN 0x{seen:04x}"


@cocotb.test()
async def offset_timeout(dut):
    """A calibration window whose step closes before calibration ends."""
    bench = Bench(dut)
    await bench.load(logic_cases.synthetic_case(), np.zeros(tables.BITS), tables.Lane.draw(logic_cases.SEED))
    await bench.reset()
    await bench.start(windows={harness.WINDOW_CAL: OFFSET_WINDOW})

    # Calibration's length, from back-to-back STATUS reads
    entered = left = None
    for _ in range(STATE_READS):
        state = await bench.state()
        now = get_sim_time("ns")
        if state == "OFFSET" and entered is None:
            entered = now
        if state != "OFFSET" and entered is not None:
            left = now
            break
    if entered is not None and left is not None:
        dut._log.info(f"offset calibration took {(left - entered) / 2:.0f} clk cycles")
    await failed_on(dut, bench, "OFFSET")


@cocotb.test()
async def deskew_timeout(dut):
    """A closed eye at every code of every bit."""
    bench = Bench(dut)
    await bench.load(closed_case(), np.zeros(tables.BITS), tables.Lane.draw(logic_cases.SEED))
    await bench.reset()
    await bench.start(windows={harness.WINDOW_DESKEW: DESKEW_WINDOW})
    await failed_on(dut, bench, "DESKEW")
    failed = await bench.read(harness.DESKEW_FAIL)
    assert failed == 0xFFFF, f"DESKEW_FAIL 0x{failed:04x}"


@cocotb.test()
async def align_timeout(dut):
    """The alignment word corrupted in one bit of every 16, so no rotation of it arrives."""
    bench = Bench(dut)
    await bench.load(logic_cases.synthetic_case(tau=NARROW_TAU), np.zeros(tables.BITS),
                     tables.Lane.draw(logic_cases.SEED))
    await bench.reset()
    bench.lane.corrupt.value = 1
    await bench.start()

    state = await bench.wait_state(("ALIGN", "MISSION", "FAILED"), LIMIT_US)
    assert state == "ALIGN", f"training reached {state} instead of ALIGN"
    await failed_on(dut, bench, "ALIGN")
    failed = await bench.read(harness.ALIGN_FAIL)
    bench.lane.corrupt.value = 0
    assert failed == 0xFFFF, f"ALIGN_FAIL 0x{failed:04x}"
