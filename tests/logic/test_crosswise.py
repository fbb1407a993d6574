# ----------------------------------------------------------------------------
# test_crosswise.py   two ends trained crosswise through two lanes
# ----------------------------------------------------------------------------

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, Combine, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import logic_cases
from cosim import harness, run, tables
from cosim.harness import Bench

# Later cases of a process run on the link that its first case trained, and
# every link of a process on the same skews and lanes.
SESSION  = {}
PREPARED = {}

START_APART   = 16          # clk cycles between the two starts, S of the logic datasheet
TRAINING_US   = 60          # simulation allowed for both ends to finish after a start
RETRY_US      = 90          # a time-out, the retry and a whole training
POLL_US       = 0.25        # between reads of trained and failed
STEADY_POLLS  = 2           # polls in a row with both ends finished and unchanged, well past LOSS and RETURN
CENTRING_PS   = 12.0
WORDS         = 64          # core words sent each way in mission mode
MATCHED       = 32          # words in a row received as sent
LATENCY       = 64          # clk cycles searched for the link's latency
LANE_SEEDS    = {"ab": logic_cases.SEED, "ba": logic_cases.SEED + 1}
HOLD_BEYOND   = 32          # clk cycles beyond G that the skew case holds A's clock from B
SHORT_DESKEW  = 16          # units of 16 clk cycles, a deskew window too short for any bit
TIMEOUT_FIELD = 0x0F00      # STATUS time-out bits


# ============================================================================
# Link of two ends
# ============================================================================

class Link:
    """Ends A and B, each fed by the lane emulation from the other end's transmitter."""

    def __init__(self, dut):
        self.dut = dut
        self.ends = {"A": Bench(dut.end_a, lane=dut.lane_ba, subfolder="ba"),
                     "B": Bench(dut.end_b, lane=dut.lane_ab, subfolder="ab")}
        if not PREPARED:
            case = logic_cases.tt_case()
            skews = logic_cases.deskew_skews(case)
            built = tables.build(case, skews)
            PREPARED.update(case=case, skews=skews,
                            lanes={name: logic_cases.training_lane(built, seed) for name, seed in LANE_SEEDS.items()})
        self.case, self.skews, self.lanes = PREPARED["case"], PREPARED["skews"], PREPARED["lanes"]
        self.watch()

    def watch(self):
        """Records each end's forwarded clock stops, mission exits and sequencer states from now.

        cocotb ends a case's coroutines with the case, so every case watches anew.
        """
        self.clock_stops = {"A": [], "B": []}
        self.mission_exits = {"A": [], "B": []}
        self.states = {"A": [], "B": []}
        for name, bench in self.ends.items():
            cocotb.start_soon(times_of(FallingEdge, bench.dut.clock_enable, self.clock_stops[name]))
            cocotb.start_soon(times_of(FallingEdge, bench.dut.trained, self.mission_exits[name]))
            cocotb.start_soon(changes_of(bench.dut.logic_under_test.sequencer.state, self.states[name]))

    def schedule_starts(self, name):
        """Times at which an end's schedule opened, where its sequencer entered DIVIDER_RESET."""
        return [time for time, state in self.states[name] if state == "DIVIDER_RESET"]

    @property
    def a(self):
        return self.ends["A"]

    @property
    def b(self):
        return self.ends["B"]

    async def load(self):
        """Tables of both lanes on the tt case, the same skews at both ends' bits."""
        for bench in self.ends.values():
            await bench.load(self.case, self.skews, self.lanes[bench.subfolder], loopback=True)

    async def reset(self):
        await both(bench.reset() for bench in self.ends.values())

    def log(self):
        """Forwarded clock stops, schedule starts and sequencer states of each end since the watch began.

        Times are in clk cycles from the first forwarded clock stop of either end.
        """
        begun = min(min(self.clock_stops[name] or [np.inf]) for name in self.ends)
        for name, bench in self.ends.items():
            def cycles(time):
                return f"{(time - begun) / 2:.0f}"
            stops = " ".join(cycles(time) for time in self.clock_stops[name])
            starts = " ".join(cycles(time) for time in self.schedule_starts(name))
            states = " ".join(f"{state}@{cycles(time)}" for time, state in self.states[name])
            bench.dut._log.info(f"end {name}: clock stops at {stops}, schedule starts at {starts}, states {states}")
        self.dut._log.info(f"start skew {self.start_skew()} clk cycles")

    def start_skew(self):
        """clk cycles from one end's last schedule start to the other's, None unless both started."""
        last = [self.schedule_starts(name)[-1] for name in self.ends if self.schedule_starts(name)]
        return (max(last) - min(last)) / 2 if len(last) == 2 else None


async def times_of(edge, signal, times):
    while True:
        await edge(signal)
        times.append(get_sim_time("ns"))


async def changes_of(signal, changes):
    """Each new value of a state register with its time, for the log."""
    while True:
        await signal.value_change
        if signal.value.is_resolvable:
            value = signal.value.to_unsigned()
            changes.append((get_sim_time("ns"), harness.STATES[value] if value < len(harness.STATES) else str(value)))


async def both(coroutines):
    await Combine(*[cocotb.start_soon(coroutine) for coroutine in coroutines])


def final_state(bench):
    trained, failed = bench.dut.trained.value, bench.dut.failed.value
    if not (trained.is_resolvable and failed.is_resolvable):
        raise harness.BenchError("trained or failed is unknown")
    return "MISSION" if int(trained) else "FAILED" if int(failed) else "TRAINING"


async def finish(link, limit_us):
    """Both ends' final states once both have held MISSION or FAILED for a few polls, else at the limit."""
    states, steady = None, 0
    for _ in range(int(limit_us / POLL_US)):
        await Timer(POLL_US, "us")
        found = {name: final_state(bench) for name, bench in link.ends.items()}
        steady = steady + 1 if found == states and "TRAINING" not in found.values() else 0
        states = found
        if steady >= STEADY_POLLS:
            break
    return states


async def start_apart(first, second, cycles, **fields):
    """Starts the first end, and the second when the first's clk has run the given cycles on."""
    async def later():
        await ClockCycles(first.dut.clk, cycles)
        await second.start(**fields)

    task = cocotb.start_soon(later())
    await first.start(**fields)
    await task


# ============================================================================
# Checks
# ============================================================================

async def end_faults(link, name, state):
    """State, status, deskew flags, centring and lane errors of one end, as a list of faults."""
    bench = link.ends[name]
    status = await bench.read(harness.STATUS)
    faults = []
    if state != "MISSION" or status & TIMEOUT_FIELD:
        faults.append(f"end {name} ended in {state}, STATUS 0x{status:04x}")
        return faults
    codes = [await bench.read(harness.CODES + bit) & 0x3F for bit in range(tables.BITS)]
    errors = run.centring_errors(link.case, link.skews, codes)
    worst = int(np.argmax(errors))
    bench.dut._log.info(f"end {name}: data codes {codes}, worst centring {errors[worst]:.2f} ps at bit {worst}")
    if errors[worst] > CENTRING_PS:
        faults.append(f"end {name}: bit {worst} centred {errors[worst]:.2f} ps off")
    if await bench.read(harness.DESKEW_FAIL):
        faults.append(f"end {name}: DESKEW_FAIL 0x{await bench.read(harness.DESKEW_FAIL):04x}")
    if bench.errors() != (0, 0):
        faults.append(f"end {name}: unreadable codes and controls {bench.errors()}")
    return faults


async def send(bench, words):
    for word in words:
        await FallingEdge(bench.dut.clk)
        bench.dut.tx_word.value = word


async def receive(bench, cycles):
    """Each bit's aligned word at every rising clk edge, None where rx_valid is low."""
    received = [[] for _ in range(tables.BITS)]
    for _ in range(cycles):
        await RisingEdge(bench.dut.clk)
        await ReadOnly()
        valid, words = bench.dut.rx_valid.value, bench.dut.rx_word.value
        for bit in range(tables.BITS):
            if valid.is_resolvable and words.is_resolvable and (valid.to_unsigned() >> bit) & 1:
                received[bit].append((words.to_unsigned() >> (16 * bit)) & 0xFFFF)
            else:
                received[bit].append(None)
    return received


def word_faults(name, sent, received):
    faults = []
    for bit in range(tables.BITS):
        found = [latency for latency in range(LATENCY)
                 if all(received[bit][latency + k] == sent[k] for k in range(MATCHED))]
        if not found:
            faults.append(f"end {name}: bit {bit} never received the far end's words")
    return faults


async def words_faults(link, receivers):
    """Core words sent from each far end of the given receiving ends, against each bit's aligned words."""
    generator = np.random.default_rng(logic_cases.SEED)
    far = {"A": "B", "B": "A"}
    sent = {name: [int(word) for word in generator.integers(0, 1 << 16, WORDS + LATENCY)] for name in link.ends}
    tasks = {}
    for name in receivers:
        tasks[name] = cocotb.start_soon(receive(link.ends[name], WORDS + LATENCY))
        cocotb.start_soon(send(link.ends[far[name]], sent[far[name]]))
    faults = []
    for name, task in tasks.items():
        faults += word_faults(name, sent[far[name]], await task)
    return faults


async def link_faults(link, states):
    tasks = [cocotb.start_soon(end_faults(link, name, states[name])) for name in link.ends]
    faults = []
    for task in tasks:
        faults += await task
    if not faults:
        faults += await words_faults(link, link.ends)
    return faults


# ============================================================================
# Trainings
# ============================================================================

async def fresh_link(dut):
    """Both ends reset, the lanes' tables read at the first link of the process."""
    link = Link(dut)
    if not PREPARED.get("loaded"):
        await link.load()
        PREPARED["loaded"] = True
    await link.reset()
    SESSION.update(link=link, states=None)
    return link


async def trained_link(dut):
    """The link of the earlier case when both ends are in mission mode, else one trained here."""
    link = SESSION.get("link")
    if link is not None and all(final_state(bench) == "MISSION" for bench in link.ends.values()):
        return link
    link = await fresh_link(dut)
    await both((link.a.start(), link.b.start()))
    states = await finish(link, TRAINING_US)
    SESSION["states"] = states
    if states != {"A": "MISSION", "B": "MISSION"}:
        raise AssertionError(f"needs both ends in mission mode, a training of both ended in {states}")
    return link


async def started_apart(dut, first):
    """Both ends started S apart, the given end first, both in mission mode with every bit centred."""
    link = await fresh_link(dut)
    second = "B" if first == "A" else "A"
    link.watch()
    await start_apart(link.ends[first], link.ends[second], START_APART)
    states = await finish(link, TRAINING_US)
    SESSION["states"] = states
    link.log()
    faults = await link_faults(link, states)
    assert not faults, "\n".join(faults)


# ============================================================================
# Cases
# ============================================================================

@cocotb.test()
async def started_a_first(dut):
    await started_apart(dut, "A")


@cocotb.test()
async def started_b_first(dut):
    await started_apart(dut, "B")


@cocotb.test()
async def restart_in_mission(dut):
    """End A started again while B is in mission mode, and both back in mission mode."""
    link = await trained_link(dut)
    link.watch()
    await link.a.start()
    states = await finish(link, TRAINING_US)
    link.log()
    faults = []
    if not link.mission_exits["B"]:
        faults.append("end B never left mission mode")
    faults += await link_faults(link, states)
    assert not faults, "\n".join(faults)


@cocotb.test()
async def retry_after_timeout(dut):
    """End A's deskew window too short at its start, lengthened before its automatic retry."""
    link = await trained_link(dut)
    link.watch()
    await link.a.write(harness.RETRY, 1)
    await link.a.start(windows={harness.WINDOW_DESKEW: SHORT_DESKEW}, retry=True)

    # The windows are latched at the start and again where the schedule opens
    # after the stop, so the lengthened window goes in once the first attempt
    # runs and serves the retry alone.
    await RisingEdge(link.a.dut.logic_under_test.transmit_schedule.running)
    await link.a.write(harness.WINDOW_DESKEW, harness.WINDOWS[harness.WINDOW_DESKEW])
    states = await finish(link, RETRY_US)
    link.log()
    faults = []
    stops = len(link.clock_stops["A"])
    if stops != 2:
        faults.append(f"end A stopped its forwarded clock {stops} times, not once at the start and once "
                      f"at the retry after its time-out")
    faults += await link_faults(link, states)
    assert not faults, "\n".join(faults)


@cocotb.test()
async def skew_beyond_guard(dut):
    """A's clock held from B for G + 32 cycles after A's stop, a start skew beyond G, times out and is flagged."""
    link = await trained_link(dut)
    guard = await link.a.read(harness.GUARD)
    hold = link.b.lane.forward_hold

    async def held():
        await FallingEdge(link.a.dut.clock_enable)
        hold.value = 1
        await RisingEdge(link.a.dut.clock_enable)
        await ClockCycles(link.a.dut.clk, guard + HOLD_BEYOND)
        hold.value = 0

    link.watch()
    task = cocotb.start_soon(held())
    await both((link.a.start(), link.b.start()))
    states = await finish(link, TRAINING_US)
    task.cancel()
    hold.value = 0
    link.log()

    # A start skew beyond G, at least one end flagged, and an end in mission mode receives the words sent
    skew = link.start_skew()
    if skew is None or skew <= guard:
        raise AssertionError(f"the held clock made a start skew of {skew} clk cycles, not beyond G = {guard}")
    flagged = []
    for name, bench in link.ends.items():
        status = await bench.read(harness.STATUS)
        dut._log.info(f"end {name} ended in {states[name]}, STATUS 0x{status:04x}")
        if states[name] == "FAILED" and status & TIMEOUT_FIELD:
            flagged.append(name)
    faults = [] if flagged else [f"no end timed out and was flagged, states {states}"]
    faults += await words_faults(link, [name for name in link.ends if states[name] == "MISSION"])
    assert not faults, "\n".join(faults)
