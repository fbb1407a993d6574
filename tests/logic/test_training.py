# ----------------------------------------------------------------------------
# test_training.py   training on the tt model, then mission mode
# ----------------------------------------------------------------------------

import dataclasses

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import logic_cases
from cosim import harness, run, tables
from cosim.harness import Bench
from model import link as link_model
from model import training

# Later cases run on the slice that the first one trained.
SESSION = {}

TRAINING_US     = 30            # a training takes about 10.3 us of simulation on the tt case
ORDER           = ("IDLE", "STOP", "DIVIDER_RESET", "CLOCK_DETECT", "OFFSET", "DESKEW", "ALIGN", "MISSION")
CENTRING_PS     = 12.0
WORDS           = 64            # core words sent in mission mode
MATCHED         = 32            # words in a row received as sent
LATENCY         = 64            # clk cycles searched for the loopback latency
INJECTED        = [bit % 4 for bit in range(tables.BITS)]
SETTLE_NS       = 200           # loopback and checker latency, about 60 clk cycles
MOVED_BITS      = 8             # bits held off centre, the first in bit order that have a held code
MIN_WRONG       = 4             # even and odd samples sure to be wrong at the held code
HOLD_BLOCKS     = 16            # PRBS7 periods of each slicer counted off centre
CLEAN_BLOCKS    = 4             # counted at the trained codes
PERIOD_NS       = 0.25          # a clock period, one even and one odd decision
SCAN_WINDOW     = 128           # a pattern period at every point
SCAN_MARGIN     = 1             # codes scanned either side of the code just below each model edge
SCAN_LEVELS     = (88, 118)     # thresholds of the vertical cut, 37 to 84 mV above Vref
SURE            = 3             # noise sigmas beyond which the model is sure of a decision
POLLS           = 400           # register polls without a new result before the scan counts as stuck
POLL_NS         = 200           # between polls of an empty result queue


async def trained_bench(dut):
    if SESSION.get("state") != "MISSION":
        raise AssertionError(f"needs the slice trained by sequence_order, which ended in {SESSION.get('state')}")
    return SESSION["bench"]


# ============================================================================
# Sequencer order and deskew
# ============================================================================

@cocotb.test()
async def sequence_order(dut):
    """Training from IDLE to MISSION through every state, on the tt case with 16 skews."""
    case = logic_cases.tt_case()
    skews = logic_cases.deskew_skews(case)
    bench = Bench(dut)
    built = await bench.load(case, skews, logic_cases.training_lane(tables.build(case, skews)))
    SESSION.update(bench=bench, case=case, skews=skews, tables=built)
    await bench.reset()

    seen = [await bench.state()]
    await bench.start()
    for _ in range(int(TRAINING_US * 1000 / 6)):
        state = await bench.state()
        if state != seen[-1]:
            seen.append(state)
        if state in ("MISSION", "FAILED"):
            break
    SESSION["state"] = seen[-1]
    status = await bench.read(harness.STATUS)
    SESSION["bits"] = await bench.bit_results()
    dut._log.info(f"states {' '.join(seen)}, STATUS 0x{status:04x}")

    assert tuple(seen) == ORDER, f"states {seen}"
    assert status & 0x0F30 == 0x0010, f"STATUS 0x{status:04x}: not trained, or a time-out bit set"
    assert int(dut.trained.value) == 1 and int(dut.cal.value) == 0
    assert bench.errors() == (0, 0), f"unreadable codes and controls {bench.errors()}"


@cocotb.test()
async def deskew_centring(dut):
    """Every bit centred within 12 ps on the model and within a code of the model's own deskew."""
    bench = await trained_bench(dut)
    built, bits = SESSION["tables"], SESSION["bits"]
    for bit, target in enumerate(logic_cases.TARGETS, start=2):
        nearest = min(abs(logic_cases.circular(np.array(logic_cases.centres(built, bit)) - target)))
        assert nearest < 0.5, f"bit {bit} has no eye centred at code {target}"
    assert SESSION["skews"].min() == -0.5 * logic_cases.UI and SESSION["skews"].max() == 0.5 * logic_cases.UI

    codes = [bit["data_code"] for bit in bits]
    errors = run.centring_errors(SESSION["case"], SESSION["skews"], codes)
    victim, neighbours = tables.patterns(built.link)
    model = []
    for sampler, bit in zip(built.samplers, bits):
        residual = scan_threshold(SESSION["case"], bit["trim_scan"], tables.SCAN_ZERO)
        trimmed = dataclasses.replace(sampler, scan_offset=residual)
        model.append(training.train(built.link, trimmed, victim, neighbours).data_code)
    for index, (bit, error) in enumerate(zip(bits, errors)):
        dut._log.info(f"bit {index:2d} skew {SESSION['skews'][index] / logic_cases.UI:+.3f} UI "
                      f"data {bit['data_code']:2d} scan {bit['scan_code']:2d} model {model[index]:2d} "
                      f"centring {error:5.2f} ps")
    assert await bench.read(harness.DESKEW_FAIL) == 0
    worst = int(np.argmax(errors))
    assert errors[worst] <= CENTRING_PS, f"bit {worst} centred {errors[worst]:.2f} ps off"
    apart = np.abs(logic_cases.circular(np.array(codes) - np.array(model)))
    assert apart.max() <= 1, f"data codes {codes} against the model's deskew {model}"


# ============================================================================
# Word alignment
# ============================================================================

@cocotb.test()
async def word_alignment(dut):
    """Core words received as sent through the lane at the trained codes, every bit at its own bit offset."""
    bench = await trained_bench(dut)
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.CORE_WORDS))
    offsets = [bit["align"] for bit in SESSION["bits"]]
    assert sorted(offsets) == list(range(16)), f"bit offsets {offsets} do not cover all 16"

    generator = np.random.default_rng(logic_cases.SEED)
    sent = [int(word) for word in generator.integers(0, 1 << 16, WORDS + LATENCY)]
    received = [[] for _ in range(tables.BITS)]
    for word in sent:
        await FallingEdge(dut.clk)
        dut.tx_word.value = word
        await RisingEdge(dut.clk)
        await ReadOnly()
        valid, words = dut.rx_valid.value, dut.rx_word.value
        for bit in range(tables.BITS):
            if valid.is_resolvable and (valid.to_unsigned() >> bit) & 1:
                received[bit].append((words.to_unsigned() >> (16 * bit)) & 0xFFFF)
            else:
                received[bit].append(None)

    for bit in range(tables.BITS):
        found = [latency for latency in range(LATENCY)
                 if all(received[bit][latency + k] == sent[k] for k in range(MATCHED))]
        assert found, f"bit {bit} (offset {offsets[bit]}) never received the words sent"


# ============================================================================
# PRBS through the lane
# ============================================================================

async def prbs_errors(bench, dut, order):
    """Injected errors against PRBS_ERRORS, each bit with its own count, at the trained codes."""
    bench.lane.loopback.value = 1
    source = harness.PRBS7 if order == 7 else harness.PRBS31
    await bench.write(harness.CONTROL, harness.control(tx_source=source, order31=order == 31))
    await Timer(SETTLE_NS, "ns")
    await bench.write(harness.CONTROL, harness.control(tx_source=source, order31=order == 31, prbs_check=True))
    await Timer(SETTLE_NS, "ns")
    for bit in range(tables.BITS):
        await bench.write(harness.PRBS_ERRORS + bit, 0)
    clean = [await bench.read(harness.PRBS_ERRORS + bit) for bit in range(tables.BITS)]

    bench.lane.inject.value = sum(count << (8 * bit) for bit, count in enumerate(INJECTED))
    for _ in range(100):
        await Timer(50, "ns")
        if int(bench.lane.inject.value) == 0:
            break
    await Timer(SETTLE_NS, "ns")
    counted = [await bench.read(harness.PRBS_ERRORS + bit) for bit in range(tables.BITS)]
    bench.lane.loopback.value = 0
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.PRBS7))
    assert clean == [0] * tables.BITS, f"PRBS{order} errors before injection {clean}"
    assert int(bench.lane.inject.value) == 0, "the lane did not inject every error"
    assert counted == INJECTED, f"PRBS{order} errors {counted}, injected {INJECTED}"


@cocotb.test()
async def prbs7_errors(dut):
    await prbs_errors(await trained_bench(dut), dut, 7)


@cocotb.test()
async def prbs31_errors(dut):
    await prbs_errors(await trained_bench(dut), dut, 31)


# ============================================================================
# Data code off centre
# ============================================================================

def sure_decisions(built, bit, code, trims, margin):
    """Even and odd samples of a PRBS7 period sure to be wrong and sure to be right at a data code."""
    case = built.case
    wrong = right = 0
    for slicer, trim in (("even", trims[0]), ("odd", trims[1])):
        index = tables.SLICERS.index(slicer)
        threshold = case["offsets"][slicer] + (trim - tables.TRIM_ZERO) * case["trim_lsb"]
        found = (built.volts[bit, index, code] - threshold) * (2.0 * built.bits[bit, index, code] - 1)
        wrong += int(np.count_nonzero(found < -margin))
        right += int(np.count_nonzero(found > margin))
    return wrong, right


def held_code(built, bit, trained, trims, margin):
    """Nearest code to the trained one that decides the same bits and closes the model's eye, else None.

    A bit whose eye closes only where one slicer has moved on to the next bit
    has none, since its checker would then count a slip and not the eye.
    """
    first = built.index[bit, :2, :, 0]
    for step in range(1, tables.CODES // 2):
        for code in ((trained + step) % tables.CODES, (trained - step) % tables.CODES):
            same = np.array_equal(first[:, code], first[:, trained])
            if same and sure_decisions(built, bit, code, trims, margin)[0] >= MIN_WRONG:
                return code
    return None


async def counts_over(bench, bits, blocks):
    """PRBS_ERRORS of each bit and the nanoseconds from its clear to its read."""
    cleared = {}
    for bit in bits:
        await bench.write(harness.PRBS_ERRORS + bit, 0)
        cleared[bit] = get_sim_time("ns")
    await Timer(blocks * tables.PATTERN * PERIOD_NS, "ns")
    found = {}
    for bit in bits:
        count = await bench.read(harness.PRBS_ERRORS + bit)
        found[bit] = (count, get_sim_time("ns") - cleared[bit])
    return found


@cocotb.test()
async def prbs7_off_centre(dut):
    """A data code held off centre gives the PRBS7 errors of the model's closed eye, and none once restored."""
    bench = await trained_bench(dut)
    built, bits = SESSION["tables"], SESSION["bits"]
    margin = SURE * run.NOISE
    held = {}
    for bit in range(tables.BITS):
        trims = (bits[bit]["trim_even"], bits[bit]["trim_odd"])
        code = held_code(built, bit, bits[bit]["data_code"], trims, margin)
        if code is not None and len(held) < MOVED_BITS:
            held[bit] = code
    assert len(held) == MOVED_BITS, f"only bits {sorted(held)} have a code that closes the model's eye"

    # Locked PRBS7 through the lane at the trained codes
    bench.lane.loopback.value = 1
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.PRBS7))
    await Timer(SETTLE_NS, "ns")
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.PRBS7, prbs_check=True))
    await Timer(SETTLE_NS, "ns")
    trained = await counts_over(bench, range(tables.BITS), CLEAN_BLOCKS)

    # Codes held off centre as a mis-trained slice would hold them
    for bit, code in held.items():
        await bench.write(harness.CODES + bit, code | (bits[bit]["scan_code"] << 8))
    await Timer(SETTLE_NS, "ns")
    moved = await counts_over(bench, range(tables.BITS), HOLD_BLOCKS)

    # Trained codes back
    for bit in held:
        await bench.write(harness.CODES + bit, bits[bit]["data_code"] | (bits[bit]["scan_code"] << 8))
    await Timer(SETTLE_NS, "ns")
    restored = await counts_over(bench, range(tables.BITS), CLEAN_BLOCKS)
    bench.lane.loopback.value = 0
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.PRBS7))

    faults = []
    for bit in range(tables.BITS):
        if trained[bit][0] or restored[bit][0]:
            faults.append(f"bit {bit}: {trained[bit][0]} errors trained, {restored[bit][0]} restored")
        if bit not in held:
            if moved[bit][0]:
                faults.append(f"bit {bit}: {moved[bit][0]} errors while other bits were held off centre")
            continue

        # Each slicer decides every window of the period once a PRBS7 period
        trims = (bits[bit]["trim_even"], bits[bit]["trim_odd"])
        wrong, right = sure_decisions(built, bit, held[bit], trims, margin)
        count, elapsed = moved[bit]
        blocks = elapsed / (tables.PATTERN * PERIOD_NS)
        low, high = wrong * int(np.floor(blocks - 1)), (2 * tables.PATTERN - right) * int(np.ceil(blocks + 1))
        dut._log.info(f"bit {bit} held at code {held[bit]} from {bits[bit]['data_code']}: {count} errors "
                      f"in {elapsed:.0f} ns, model {low} to {high}")
        if not low <= count <= high:
            faults.append(f"bit {bit} at code {held[bit]}: {count} errors, model {low} to {high}")
    assert not faults, "\n".join(faults)


# ============================================================================
# Margin scan
# ============================================================================

def scan_threshold(case, trim, level):
    return (case["offsets"]["scan"] + (trim - tables.TRIM_ZERO) * case["trim_lsb"]
            + (level - tables.SCAN_ZERO) * tables.scan_lsb(case))


def model_point(built, bit, code, threshold, margin):
    """'open' or 'closed' where the model is sure at this scan code and threshold, else None.

    Closed means that a sample is wrong by more than the margin against its
    own bit and against both neighbours, so that no frame offset can match.
    """
    volts = built.volts[bit, 2, code] - threshold
    index = built.index[bit, 2, code]
    margins = {shift: volts * (2.0 * built.pattern[index + shift] - 1) for shift in (-1, 0, 1)}
    if np.all(margins[0] > margin):
        return "open"
    return "closed" if all(np.any(found < -margin) for found in margins.values()) else None


async def margin_scan(bench, bit, first, last, levels):
    """Every point of a scan, read off the result queue as the engine fills it."""
    await bench.write(harness.SCAN_WINDOW, SCAN_WINDOW)
    await bench.write(harness.SCAN_PHASE, first | (last << 8))
    await bench.write(harness.SCAN_LEVEL, levels[0] | (levels[1] << 8))
    await bench.write(harness.SCAN_CONTROL, bit | (1 << 4))
    expected = ((last - first) % 64 + 1) * (levels[1] - levels[0] + 1)
    points, idle = [], 0
    while idle < POLLS:
        head = await bench.read(harness.SCAN_POINT)
        if head & 0x8000:
            frame = await bench.read(harness.SCAN_FRAME)
            count = await bench.read(harness.SCAN_RESULT)
            await bench.write(harness.SCAN_RESULT, 0)
            points.append((head & 0x3F, (head >> 8) & 0x7F, count, frame))
            if len(points) > expected:
                raise AssertionError(f"more than {expected} results: a write of SCAN_RESULT does not take the "
                                     f"head off the queue, SCAN_POINT still 0x{head:04x}")
            idle = 0
            continue
        control = await bench.read(harness.SCAN_CONTROL)
        if control & (1 << 5) and not control & (1 << 4):
            return points
        idle += 1
        await Timer(POLL_NS, "ns")
    raise AssertionError(f"the scan of bit {bit} gave no result for {POLLS} polls, {len(points)} read so far")


def edges(built, bit, code, threshold):
    """Left and right edges of the scan slicer's eye about a code, in codes unwrapped about it."""
    volts = built.volts[bit, 2] - threshold
    first = built.index[bit, 2, code]
    margins = [(volts * (2.0 * built.pattern[first + shift] - 1)).min(axis=1) for shift in (-2, -1, 0, 1, 2)]
    around = np.arange(code - 31, code + 32)
    height = []
    for unwrapped in around:
        turn = int(np.floor(unwrapped / 64))
        height.append(margins[2 - 2 * turn][unwrapped % 64] if abs(turn) <= 1 else -1.0)
    height = np.array(height)
    centre = 31
    assert height[centre] > 0, f"code {code} is not inside the model's scan eye"
    left = centre
    while height[left - 1] > 0:
        left -= 1
    right = centre
    while height[right + 1] > 0:
        right += 1
    left_edge = around[left] - height[left] / (height[left] - height[left - 1])
    right_edge = around[right] + height[right] / (height[right] - height[right + 1])
    return left_edge, right_edge


def width_codes(built, bit, home):
    """The model eye's width at vref for the scan slicer at a code, in codes of its own interpolator.

    The interpolator is not linear, so the eye's edges in time are taken
    back to codes through its delay curve rather than divided by a mean step.
    """
    sampler = dataclasses.replace(built.samplers[bit], data_delay=built.samplers[bit].scan_delay)
    eye = link_model.eye(built.link, sampler, built.pattern, home, tables.patterns(built.link)[1])
    first = tables.sample_times(sampler, "even")[:, 0]
    period = 2 * sampler.unit_interval
    codes = np.arange(-tables.CODES, 2 * tables.CODES)
    times = np.concatenate([first - period, first, first + period])
    middle = first[home] + eye.centre_even
    edges_at = np.interp([middle - eye.width_even / 2, middle + eye.width_even / 2], times, codes)
    return float(edges_at[1] - edges_at[0])


@cocotb.test()
async def margin_scan_across_wrap(dut):
    """Map of a trained bit across both eye edges, one of them on the code wrap, and a vertical cut."""
    bench = await trained_bench(dut)
    case, built, bits = SESSION["case"], SESSION["tables"], SESSION["bits"]
    bit = logic_cases.SCAN_BIT
    home, trim = bits[bit]["data_code"], bits[bit]["trim_scan"]

    # Windows about the model's edges at mid level, and its width at Vref
    threshold = scan_threshold(case, trim, tables.SCAN_ZERO)
    left, right = edges(built, bit, home, threshold)
    width = width_codes(built, bit, home)
    windows = [(int(np.floor(edge)) - SCAN_MARGIN, int(np.floor(edge)) + SCAN_MARGIN) for edge in (left, right)]
    crossing = [window for window in windows if window[0] // 64 != window[1] // 64]
    assert crossing, f"neither edge window {windows} crosses the code wrap"

    # Only the scanned bit's demux clocks run, which keeps the simulation short
    others = ((1 << tables.BITS) - 1) & ~(1 << bit)
    bench.lane.data_clock_stop.value = others
    bench.lane.scan_clock_stop.value = others
    await bench.write(harness.CONTROL, harness.control(tx_source=harness.PRBS7))
    scans = []
    for first, last in windows:
        points = await margin_scan(bench, bit, first % 64, last % 64, (tables.SCAN_ZERO, tables.SCAN_ZERO))
        expected = [code % 64 for code in range(first, last + 1)]
        assert [point[0] for point in points] == expected, f"phases {[point[0] for point in points]}"
        scans.append(points)
    levels = await margin_scan(bench, bit, home, home, SCAN_LEVELS)
    bench.lane.data_clock_stop.value = 0
    bench.lane.scan_clock_stop.value = 0
    assert [point[1] for point in levels] == list(range(SCAN_LEVELS[0], SCAN_LEVELS[1] + 1))

    # Every point where the model is sure
    margin = SURE * run.NOISE
    judged = {"open": 0, "closed": 0}
    for code, level, count, frame in scans[0] + scans[1] + levels:
        verdict = model_point(built, bit, code, scan_threshold(case, trim, level), margin)
        if verdict is None:
            continue
        judged[verdict] += 1
        assert (count == 0) == (verdict == "open"), \
            f"code {code} level {level}: {count} disagreements where the model is {verdict}, frame {frame}"
    dut._log.info(f"{judged['open']} points open and {judged['closed']} closed where the model is sure")
    assert judged["open"] and judged["closed"], f"model sure of {judged} points only"

    # Opening at mid level from the first open code on the left to the last on the right
    first_open = [windows[0][0] + k for k, point in enumerate(scans[0]) if point[2] == 0]
    last_open = [windows[1][0] + k for k, point in enumerate(scans[1]) if point[2] == 0]
    assert first_open and last_open, "an edge window holds no open code"
    opening = last_open[-1] - first_open[0] + 1
    dut._log.info(f"bit {bit} at code {home}: model edges {left:.2f} and {right:.2f}, opening {opening} codes, "
                  f"model width {width:.2f} codes")
    assert abs(opening - width) <= 2, f"opening {opening} codes against the model's {width:.2f}"
