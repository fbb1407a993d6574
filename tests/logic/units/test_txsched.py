# ----------------------------------------------------------------------------
# test_txsched.py   transmit schedule: STOP, windows, sources and latching
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

PERIOD   = 2000         # clk, ps
DIVIDER  = 16           # clk cycles of ser8 divider reset
CORE     = 0
PRBS7    = 1
PRBS31   = 2
ALIGN    = 3

# Unequal lengths in units of 16 clk cycles, so that a swap of two windows shows
LENGTHS  = {"window_cal": 3, "window_deskew": 5, "window_align": 2}
GUARD    = 7
STOP     = 23


# ============================================================================
# Bench
# ============================================================================

async def clock(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start())


async def reset(dut, lengths=LENGTHS, guard=GUARD, stop=STOP, source=PRBS31):
    dut.start.value = 0
    dut.schedule.value = 0
    dut.code_override.value = 0
    for name, units in lengths.items():
        getattr(dut, name).value = units
    dut.guard.value = guard
    dut.stop_cycles.value = stop
    dut.tx_source_control.value = source
    dut.reset_n.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.reset_n.value = 1
    await FallingEdge(dut.clk)


async def pulse(dut, name):
    """One clk cycle high, then the state of the first cycle after it."""
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


def sample(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("clock_enable", "tx_divider_reset", "stopping", "running", "window", "step_open",
                         "step_closed", "tx_source")}


async def record(dut, cycles):
    """The outputs in each of the next cycles, the first one now."""
    found = []
    for _ in range(cycles):
        found.append(sample(dut))
        await FallingEdge(dut.clk)
    return found


def runs(values):
    """Runs of equal values, each (value, length)."""
    found = []
    for value in values:
        if found and found[-1][0] == value:
            found[-1][1] += 1
        else:
            found.append([value, 1])
    return [tuple(run) for run in found]


async def windows_of(dut, cycles):
    """Each window's cycles, first open and first closed cycle and sources, after a schedule."""
    await pulse(dut, "schedule")
    trace = await record(dut, cycles)
    found = {}
    for index, entry in enumerate(trace):
        if not entry["running"]:
            raise AssertionError(f"schedule stopped running in cycle {index}")
        window = found.setdefault(entry["window"], {"first": index, "cycles": 0, "open": None, "closed": None,
                                                     "sources": set()})
        time = window["cycles"]
        window["cycles"] += 1
        window["sources"].add(entry["tx_source"])
        if entry["step_open"] and window["open"] is None:
            window["open"] = time
        if entry["step_closed"] and window["closed"] is None:
            window["closed"] = time
    return found


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def reset_state(dut):
    """After reset the clock runs, ser8 is held, CONTROL's source goes out and no window runs."""
    await clock(dut)
    await reset(dut)
    entry = sample(dut)
    assert entry["clock_enable"] == 1 and entry["tx_divider_reset"] == 1, entry
    assert entry["running"] == 0 and entry["stopping"] == 0 and entry["window"] == 0, entry
    assert entry["tx_source"] == PRBS31 and entry["step_open"] == 0 and entry["step_closed"] == 0, entry
    await ClockCycles(dut.clk, 40)
    assert int(dut.tx_divider_reset.value) == 1, "ser8 left reset before any start"


@cocotb.test()
async def stop_length(dut):
    """A start holds the forwarded clock low for STOP cycles and ser8 in reset for 16, then holds PRBS7."""
    await clock(dut)
    for stop in (STOP, 1, 200):
        await reset(dut, stop=stop)
        await pulse(dut, "start")
        trace = await record(dut, stop + DIVIDER + 40)
        enable = runs(entry["clock_enable"] for entry in trace)
        assert enable[0] == (0, stop) and enable[1][0] == 1 and len(enable) == 2, f"STOP {stop}: {enable}"
        divider = runs(entry["tx_divider_reset"] for entry in trace)
        assert divider[0] == (1, DIVIDER) and len(divider) == 2, f"STOP {stop}: ser8 reset {divider}"
        stopping = runs(entry["stopping"] for entry in trace)
        assert stopping[0] == (1, stop), f"STOP {stop}: stopping {stopping}"
        assert all(entry["tx_source"] == PRBS7 for entry in trace), "PRBS7 not sent from the start"
        assert not any(entry["running"] for entry in trace), "windows opened without a schedule"


@cocotb.test()
async def window_boundaries_and_sources(dut):
    """Each window lasts its length, the step opens G in and closes G before its end, sources by window."""
    await clock(dut)
    await reset(dut)
    await pulse(dut, "start")
    await ClockCycles(dut.clk, STOP + 4)
    await FallingEdge(dut.clk)
    total = 16 * sum(LENGTHS.values())
    found = await windows_of(dut, total + 40)
    expected_sources = {0: {PRBS7}, 1: {PRBS7}, 2: {ALIGN}, 3: {PRBS31}}
    first = 0
    for window, name in enumerate(("window_cal", "window_deskew", "window_align")):
        length = 16 * LENGTHS[name]
        entry = found[window]
        assert entry["first"] == first and entry["cycles"] == length, f"window {window}: {entry}, {length} cycles"
        assert entry["open"] == GUARD, f"window {window} opens its step at {entry['open']}, G {GUARD}"
        assert entry["closed"] == length - GUARD, f"window {window} closes at {entry['closed']}"
        assert entry["sources"] == expected_sources[window], f"window {window} sends {entry['sources']}"
        first += length
    assert found[3]["first"] == total and found[3]["closed"] is None and found[3]["open"] == GUARD
    assert found[3]["sources"] == expected_sources[3]
    assert int(dut.wait_limit.value) == 16 * LENGTHS["window_cal"] - GUARD


@cocotb.test()
async def latched_at_start(dut):
    """Lengths and guard written during a schedule take effect at the next start only."""
    await clock(dut)
    await reset(dut)
    await pulse(dut, "schedule")
    longer = {"window_cal": 4, "window_deskew": 2, "window_align": 6}
    for name, units in longer.items():
        getattr(dut, name).value = units
    dut.guard.value = 11
    trace = await record(dut, 16 * sum(LENGTHS.values()) + 4)
    windows = runs(entry["window"] for entry in trace)
    assert windows[:3] == [(0, 16 * 3), (1, 16 * 5), (2, 16 * 2)], f"first schedule {windows}"
    assert [entry["step_open"] for entry in trace[:GUARD + 1]] == [0] * GUARD + [1], "guard not latched"

    # The new values at the next schedule and the next start
    found = await windows_of(dut, 16 * sum(longer.values()) + 4)
    assert [found[w]["cycles"] for w in range(3)] == [64, 32, 96], found
    assert [found[w]["open"] for w in range(3)] == [11, 11, 11], found
    assert int(dut.wait_limit.value) == 64 - 11
    dut.guard.value = 5
    await pulse(dut, "start")
    await ClockCycles(dut.clk, STOP + 2)
    await FallingEdge(dut.clk)
    assert int(dut.wait_limit.value) == 64 - 5, "the guard was not latched at the start"


@cocotb.test()
async def override_sends_control_source(dut):
    """With code_override set, CONTROL's source goes out in STOP and in every window."""
    await clock(dut)
    await reset(dut, source=CORE)
    dut.code_override.value = 1
    await pulse(dut, "start")
    trace = await record(dut, STOP + 4)
    found = await windows_of(dut, 16 * sum(LENGTHS.values()) + 8)
    assert {entry["tx_source"] for entry in trace} == {CORE}
    assert all(window["sources"] == {CORE} for window in found.values()), found
