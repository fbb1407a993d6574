# ----------------------------------------------------------------------------
# test_schedule.py   sequencer steps in the windows, clock loss and return
# ----------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

PERIOD    = 2000        # clk, ps
BITS      = 2
STATES    = ("IDLE", "DIVIDER_RESET", "CLOCK_DETECT", "OFFSET", "DESKEW", "ALIGN", "MISSION", "FAILED",
             "STOP", "CLOCK_LOST")
ORDER     = ("IDLE", "STOP", "DIVIDER_RESET", "CLOCK_DETECT", "OFFSET", "DESKEW", "ALIGN", "MISSION")

# Unequal windows in units of 16 clk cycles, guard and STOP in clk cycles
WINDOWS   = {"window_cal": 12, "window_deskew": 16, "window_align": 14}
GUARD     = 16
STOP      = 60
DIVIDER   = 16          # clk cycles of divider reset
LOSS      = 8           # clk cycles without a pointer move that lose the clock
RETURN    = 8           # clk cycles of moves in a row that return it
LATENCY   = 3           # clk cycles from a running write clock to a moving synchronised pointer
JUDGED    = 2           # clk cycles of the sequencer's own registers on the way

# Engine lengths in clk cycles, each well inside its window
OFFSET    = 40
DESKEW    = 150
ALIGN     = 30


# ============================================================================
# Bench
# ============================================================================

class Bench:
    """The far end's clock, the FIFOs and the engines as the sequencer sees them, with a trace."""

    def __init__(self, dut):
        self.dut = dut
        self.far = True
        self.deskew_finishes = True
        self.cycle = 0
        self.trace = []
        self.running_write = [0] * LATENCY
        self.clocked = False

    async def reset(self, retry=0, retries=3):
        dut = self.dut
        for name in ("start", "code_override", "clock_moving", "data_seen", "scan_seen", "data_ready",
                     "scan_ready", "offset_done", "deskew_done", "deskew_failed", "align_done"):
            getattr(dut, name).value = 0
        for name, units in WINDOWS.items():
            getattr(dut, name).value = units
        dut.guard.value = GUARD
        dut.stop_cycles.value = STOP
        dut.retry.value = retry
        dut.retries.value = retries
        dut.reset_n.value = 0
        if not self.clocked:
            cocotb.start_soon(Clock(dut.clk, PERIOD, unit="ps").start())
            cocotb.start_soon(self.receive())
            self.clocked = True
        await ClockCycles(dut.clk, 2)
        await FallingEdge(dut.clk)
        self.trace = []
        dut.reset_n.value = 1

    async def receive(self):
        """Drives the receive side at every falling edge and records the cycle."""
        dut = self.dut
        seen = ready = False
        ready_in = None
        engines = {"offset": None, "deskew": None, "align": None}
        while True:
            await FallingEdge(dut.clk)
            self.cycle += 1
            divider_reset = int(dut.rx_divider_reset.value)
            self.running_write = self.running_write[1:] + [int(self.far and not divider_reset)]
            moving = self.running_write[0] and not divider_reset
            if divider_reset:
                seen = ready = False
                ready_in = None
            seen = seen or bool(moving)
            if int(dut.recentre.value):
                ready_in = 2
            elif ready_in is not None:
                ready_in -= 1
                ready = ready or ready_in <= 0
            dut.clock_moving.value = int(moving)
            full = (1 << BITS) - 1
            dut.data_seen.value = full if seen else 0
            dut.scan_seen.value = full if seen else 0
            dut.data_ready.value = full if ready else 0
            dut.scan_ready.value = full if ready else 0

            # Each engine is done a fixed number of cycles after its start
            for name, length in (("offset", OFFSET), ("deskew", DESKEW), ("align", ALIGN)):
                if int(getattr(dut, f"{name}_start").value):
                    engines[name] = length
                elif engines[name] is not None and engines[name] > 0:
                    engines[name] -= 1
                done = engines[name] == 0 and (name != "deskew" or self.deskew_finishes)
                getattr(dut, f"{name}_done").value = full if done else 0
                if int(getattr(dut, f"{name}_start").value):
                    getattr(dut, f"{name}_done").value = 0

            self.trace.append({
                "cycle": self.cycle, "state": STATES[int(dut.state.value)], "window": int(dut.window.value),
                "running": int(dut.running.value), "clock_enable": int(dut.clock_enable.value),
                "trained": int(dut.trained.value), "failed": int(dut.failed.value),
                "deskew_start": int(dut.deskew_start.value), "far": int(self.far)})

    async def start(self):
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.start.value = 0
        return self.cycle

    async def until(self, state, limit):
        """The recorded cycle in which the sequencer next enters a state."""
        after = self.trace[-1]["cycle"] + 1 if self.trace else 0
        for _ in range(limit):
            await FallingEdge(self.dut.clk)
            if STATES[int(self.dut.state.value)] == state:
                await FallingEdge(self.dut.clk)
                return self.first(lambda e: e["state"] == state, after)
        raise AssertionError(f"no {state} within {limit} cycles, now {STATES[int(self.dut.state.value)]}")

    def states(self, first=0):
        found = []
        for entry in self.trace[first:]:
            if not found or found[-1] != entry["state"]:
                found.append(entry["state"])
        return found

    def first(self, test, after=0):
        """First recorded cycle at or after a cycle that passes a test."""
        for entry in self.trace:
            if entry["cycle"] >= after and test(entry):
                return entry["cycle"]
        return None


TRAINING = STOP + 16 * sum(WINDOWS.values()) + GUARD + 40


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def steps_inside_their_windows(dut):
    """Every step in order, each from G after its window opens, and no loss at window 0's divider reset."""
    bench = Bench(dut)
    await bench.reset()
    await ClockCycles(dut.clk, 4)
    started = await bench.start()
    await bench.until("MISSION", TRAINING)
    await ClockCycles(dut.clk, 4)
    assert tuple(bench.states()) == ORDER, f"states {bench.states()}"

    stopped = bench.first(lambda e: e["clock_enable"] == 0, started - 1)
    restarted = bench.first(lambda e: e["clock_enable"] == 1, stopped)
    assert restarted - stopped == STOP, f"forwarded clock stopped {restarted - stopped} cycles"
    opened = bench.first(lambda e: e["running"] == 1, started)
    assert opened == restarted + 1, f"windows opened {opened - restarted} cycles after STOP"

    # Window openings, the deskew engines' start and mission mode
    opens = [bench.first(lambda e, w=w: e["running"] and e["window"] == w, opened) for w in range(4)]
    lengths = [16 * WINDOWS[name] for name in ("window_cal", "window_deskew", "window_align")]
    assert [b - a for a, b in zip(opens, opens[1:])] == lengths, f"windows open at {opens}"
    deskew = bench.first(lambda e: e["deskew_start"] == 1, opened)
    assert deskew - opens[1] == GUARD + 1, f"deskew started {deskew - opens[1]} cycles into its window"
    mission = bench.first(lambda e: e["state"] == "MISSION", opened)
    assert mission - opens[3] == GUARD + 1, f"mission mode {mission - opens[3]} cycles into window 3"


@cocotb.test()
async def loss_while_mission(dut):
    """A loss leaves mission mode, and the return restarts the schedule with the clock running."""
    bench = Bench(dut)
    await bench.reset()
    await bench.start()
    mission = await bench.until("MISSION", TRAINING)
    await ClockCycles(dut.clk, 20)
    await FallingEdge(dut.clk)
    bench.far = False
    left = await bench.until("CLOCK_LOST", 40)
    lost_at = bench.first(lambda e: not e["far"], mission)
    assert LOSS <= left - lost_at <= LOSS + LATENCY + JUDGED + 1, f"loss seen {left - lost_at} cycles late"
    assert int(dut.trained.value) == 0

    await ClockCycles(dut.clk, 100)
    await FallingEdge(dut.clk)
    bench.far = True
    restarted = await bench.until("DIVIDER_RESET", 40)
    returned_at = bench.first(lambda e: e["far"], left)
    assert RETURN <= restarted - returned_at <= RETURN + LATENCY + JUDGED + 1, \
        f"return seen {restarted - returned_at} cycles late"
    assert int(dut.running.value) == 1 and int(dut.window.value) == 0
    window_time = bench.first(lambda e: e["running"] and e["window"] == 0, returned_at)
    assert window_time == restarted, "the transmit schedule did not restart with the receive steps"
    await bench.until("MISSION", TRAINING)
    assert all(entry["clock_enable"] for entry in bench.trace if entry["cycle"] >= lost_at), \
        "the return stopped this end's own clock"


@cocotb.test()
async def return_during_own_stop(dut):
    """A return inside STOP is only recorded, the windows open at STOP's end, and after it at the return."""
    bench = Bench(dut)
    for returns_after in (30, STOP + 40):
        bench.far = False
        await bench.reset()
        started = await bench.start()
        await ClockCycles(dut.clk, returns_after - 1)
        await FallingEdge(dut.clk)
        bench.far = True
        await bench.until("DIVIDER_RESET", 2 * STOP + 40)
        returned_at = bench.first(lambda e: e["far"], started)
        stop_end = bench.first(lambda e: e["clock_enable"] == 1, started + 1)
        opened = bench.first(lambda e: e["running"] == 1, started)
        if returned_at + RETURN + LATENCY + JUDGED < stop_end:
            assert opened == stop_end + 1, f"return at {returned_at}: opened at {opened}, STOP ended {stop_end}"
            assert "CLOCK_LOST" not in bench.states(), f"states {bench.states()}"
        else:
            assert returned_at + RETURN <= opened <= returned_at + RETURN + LATENCY + JUDGED + 2, \
                f"return at {returned_at}: opened at {opened}"
            assert bench.states()[-3:] == ["STOP", "CLOCK_LOST", "DIVIDER_RESET"], f"states {bench.states()}"


@cocotb.test()
async def clock_detect_timeout(dut):
    """With no far clock the wait times out at WINDOW_CAL x 16 - G as a clock-detect time-out."""
    bench = Bench(dut)
    bench.far = False
    await bench.reset()
    started = await bench.start()
    failed = await bench.until("FAILED", STOP + 16 * WINDOWS["window_cal"] + 40)
    waited = bench.first(lambda e: e["state"] == "CLOCK_LOST", started)
    assert failed - waited == 16 * WINDOWS["window_cal"] - GUARD + 1, f"waited {failed - waited} cycles"
    assert int(dut.timeouts.value) == 1, f"time-out bits {int(dut.timeouts.value):04b}"

    # The transmitter still runs its schedule to the mission window
    await ClockCycles(dut.clk, 16 * sum(WINDOWS.values()) + 4)
    assert int(dut.running.value) == 1 and int(dut.window.value) == 3
    assert STATES[int(dut.state.value)] == "FAILED"


@cocotb.test()
async def retry_count(dut):
    """A deskew that never ends retries RETRIES times, each with a STOP, then stays FAILED."""
    bench = Bench(dut)
    for retries in (2, 0):
        bench.deskew_finishes = False
        await bench.reset(retry=1, retries=retries)
        await bench.start()
        await bench.until("FAILED", (retries + 1) * (TRAINING + 20))
        await ClockCycles(dut.clk, 4)
        states = bench.states()
        assert states.count("STOP") == retries + 1, f"RETRIES {retries}: states {states}"
        assert states.count("FAILED") == 1 and states[-1] == "FAILED", f"RETRIES {retries}: states {states}"
        assert int(dut.retries_made.value) == retries and int(dut.timeouts.value) == 1 << 2


@cocotb.test()
async def return_restarts_failed(dut):
    """FAILED with the clock present stays, and a loss and return restart it."""
    bench = Bench(dut)
    bench.deskew_finishes = False
    await bench.reset()
    await bench.start()
    await bench.until("FAILED", TRAINING)
    await ClockCycles(dut.clk, 60)
    assert STATES[int(dut.state.value)] == "FAILED", "a present clock restarted a failed end"
    bench.far = False
    await ClockCycles(dut.clk, 40)
    assert STATES[int(dut.state.value)] == "FAILED"
    bench.far = True
    await bench.until("DIVIDER_RESET", 40)
    assert int(dut.timeouts.value) == 0, "the restart kept the old time-out bits"
