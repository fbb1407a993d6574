# ----------------------------------------------------------------------------
# test_deskew.py   deskew engine against the model on synthetic eyes
# ----------------------------------------------------------------------------

import json
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model import case as model_case
from model.prbs import generate
from model.training import CODES, TrainingError, calibrate_case, deskew, off_grid_skews, scan_errors, train_bits

WINDOW     = 128        # decisions counted at each code, the engine's parameter
PATTERN    = generate(127)
DROPPED    = 5          # decisions a recentre drops
MOST_TICKS = 60000      # clk cycles a deskew may take
CASE       = Path(__file__).resolve().parents[2] / "cases" / "model_tt.json"
FF_CASE    = Path(__file__).resolve().parents[2] / "cases" / "model_ff.json"
FF_SKEW    = -3.90625e-12   # s, bit 7 of the model bench at ff
FF_READ    = {0: 0, 1: 1}   # counts read there at the first lock and one code right of it
OFF_GRID   = 6          # skews of the model bench's off-grid draw replayed on the engine
PAST_END   = 60         # errors shown once the model's counts run out

# Engine states that read a count, deskew.sv
LOCK_CHECK   = 9
STEP_CHECK   = 10
BEYOND_CHECK = 11


def eyes(first_centre, second_centre, first_half=10.0, second_half=10.0, slope=6, cap=60):
    """Checker errors growing with the distance past each eye's edge, in codes."""
    def errors_at(code, previous=None):
        assert 0 <= code < CODES
        counts = []
        for centre, half in ((first_centre, first_half), (second_centre, second_half)):
            distance = abs((code - centre + CODES / 2) % CODES - CODES / 2)
            counts.append(min(cap, int(round(slope * max(0.0, distance - half)))))
        return min(counts)
    return errors_at


def arcs(*spans, slope=6, cap=60):
    """No error on each span of codes, first to last upward, errors growing outside."""
    def errors_at(code, previous=None):
        distances = []
        for first, last in spans:
            inside = (code - first) % CODES <= (last - first) % CODES
            distances.append(0 if inside else min((first - code) % CODES, (code - last) % CODES))
        return min(cap, slope * min(distances))
    return errors_at


def flips(errors):
    """Decisions to flip in every run of WINDOW, so that any window holds exactly errors of them."""
    return {position * WINDOW // errors for position in range(errors)} if errors else set()


# ============================================================================
# Scan stream
# ============================================================================

class ScanStream:
    """PRBS7 scan decisions, 8 a cycle, with the errors of the engine's code flipped in."""

    def __init__(self, dut, errors_at):
        self.dut, self.errors_at, self.sent = dut, errors_at, 0
        self.recentres = 0

    def observe(self):
        """Called on every falling edge before the next word is formed."""

    async def drive(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.observe()
            if int(self.dut.recentre.value):
                self.sent += DROPPED
                self.recentres += 1
            flipped = flips(self.errors_at(int(self.dut.scan_code.value)))
            word = 0
            for i in range(8):
                n = self.sent + i
                word |= (int(PATTERN[n % PATTERN.size]) ^ ((n % WINDOW) in flipped)) << i
            self.dut.scan_word.value = word
            self.dut.scan_valid.value = 1
            self.sent += 8


async def reset(dut):
    dut.start.value = 0
    dut.scan_word.value = 0
    dut.scan_valid.value = 0
    dut.reset_n.value = 0
    cocotb.start_soon(Clock(dut.clk, 2, "ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.reset_n.value = 1
    await RisingEdge(dut.clk)


class Replay(ScanStream):
    """Scan decisions whose errors are the model's counts, one a measurement, in the model's order.

    Each count that the engine reads is kept with its code and kind, so that
    the engine's walk can be held against the model's.
    """

    def __init__(self, dut, visits):
        super().__init__(dut, self.count)
        self.visits, self.read = visits, []

    def count(self, code, previous=None):
        index = len(self.read)
        return self.visits[index][2] if index < len(self.visits) else PAST_END

    def observe(self):
        state = int(self.dut.state.value)
        if state in (LOCK_CHECK, STEP_CHECK, BEYOND_CHECK):
            self.read.append((int(self.dut.scan_code.value), state == LOCK_CHECK, int(self.dut.measured.value)))


def with_noise(errors_at, noisy):
    """Counts of errors_at with the codes in noisy reading one error instead of none."""
    def counted(code, previous=None):
        errors = errors_at(code, previous)
        return 1 if code in noisy and errors == 0 else errors
    return counted


def model_visits(case, skew, read=None):
    """The model's own deskew of a case at a skew, with every code, kind and count that it read.

    read replaces the count of a code at its first visit, the lock attempt
    or a step, with a count seen under noise.
    """
    link = model_case.link_of(case)
    bits = model_case.patterns()
    residuals = {slicer: trim.residual for slicer, trim in calibrate_case(case).items()}
    sampler = model_case.sampler_of(case, residuals, skew)
    counted = scan_errors(link, sampler, bits["victim"], model_case.neighbour_patterns(link, bits))
    visits = []

    replaced = dict(read or {})

    def errors_at(code, previous=None):
        errors = int(counted(code, previous))
        errors = replaced.pop(code, errors)
        visits.append((code, previous is None, errors))
        return errors
    return deskew(errors_at), visits


async def replayed(dut, case, skew, label, read=None):
    """The engine on the model's counts in the model's order, its reads and codes held to the model's."""
    expected, visits = model_visits(case, skew, read)
    stream = Replay(dut, visits)
    failed, data_code, scan_code, first_centre = await run(dut, stream.count, stream)
    assert not failed, f"{label}: the engine failed, the model found code {expected.data_code}"
    read, wanted = compared(stream.read), compared(visits)
    apart = next((k for k, (mine, theirs) in enumerate(zip(read, wanted)) if mine != theirs),
                 min(len(read), len(wanted)))
    assert read == wanted, (f"{label}: {len(read)} counts read against the model's {len(wanted)}, from "
                            f"read {apart} on {read[apart:apart + 2]} against {wanted[apart:apart + 2]}")
    assert data_code == expected.data_code, f"{label}: code {data_code}, model {expected.data_code}"
    assert scan_code == data_code, f"{label}: scan code {scan_code} left off the data code"
    assert first_centre == round(8 * expected.eyes[0].centre), \
        f"{label}: first centre {first_centre / 8}, model {expected.eyes[0].centre}"
    return expected


def compared(visits):
    """A lock attempt's count compared as pass or fail, since the engine seeds on the flipped stream."""
    return [(code, lock, min(errors, 1) if lock else min(errors, WINDOW)) for code, lock, errors in visits]


async def run(dut, errors_at, stream=None):
    """Done, failed, data code, scan code and first centre in eighth codes after one deskew."""
    stream = ScanStream(dut, errors_at) if stream is None else stream
    driver = cocotb.start_soon(stream.drive())
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(MOST_TICKS):
        await RisingEdge(dut.clk)
        if int(dut.done.value):
            break
    driver.cancel()
    assert int(dut.done.value), "deskew did not finish"
    assert stream.recentres > 0
    return (int(dut.failed.value), int(dut.data_code.value), int(dut.scan_code.value),
            int(dut.first_centre.value))


async def agrees(dut, errors_at, label):
    """The engine's codes equal the model's for the same error counts."""
    failed, data_code, scan_code, first_centre = await run(dut, errors_at)
    try:
        expected = deskew(errors_at)
    except TrainingError:
        assert failed, f"{label}: the model found no eye, the engine found code {data_code}"
        return
    assert not failed, f"{label}: the engine failed, the model found code {expected.data_code}"
    assert data_code == expected.data_code, f"{label}: code {data_code}, model {expected.data_code}"
    assert scan_code == data_code, f"{label}: scan code {scan_code} left off the data code"
    assert first_centre == round(8 * expected.eyes[0].centre), \
        f"{label}: first centre {first_centre / 8}, model {expected.eyes[0].centre}"


# ============================================================================
# Tests
# ============================================================================

@cocotb.test()
async def outputs_known_after_reset(dut):
    await reset(dut)
    for name in ("scan_code", "recentre", "done", "failed", "data_code"):
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown after reset"
    assert int(dut.done.value) == 0 and int(dut.failed.value) == 0


@cocotb.test()
async def eyes_across_the_wrap(dut):
    await reset(dut)
    for centre in (62, 63, 0, 1, 62.5, 0.25):
        await agrees(dut, eyes(centre, (centre + 32) % CODES), f"centre {centre}")


@cocotb.test()
async def skews_to_half_the_circle(dut):
    await reset(dut)
    for skew in (-32, -16, -8.25, 8.25, 16, 31.75):
        centre = (20 + skew) % CODES
        await agrees(dut, eyes(centre, (centre + 32) % CODES), f"skew {skew}")


@cocotb.test()
async def lock_after_failed_tries(dut):
    await reset(dut)
    await agrees(dut, eyes(21, 53, 5, 5), "narrow eyes")
    await agrees(dut, eyes(30, 62, 3, 3), "narrow eyes far from the first try")


@cocotb.test()
async def duty_error_and_unequal_eyes(dut):
    await reset(dut)
    await agrees(dut, eyes(10, 45), "duty error")
    failed, data_code, _, _ = await run(dut, eyes(10, 45))
    assert (failed, data_code) == (0, 12)
    await agrees(dut, eyes(5, 39, 12, 6), "wide first eye")
    await agrees(dut, eyes(5, 39, 6, 12), "wide second eye")
    await agrees(dut, eyes(2, 36, 9, 5), "wide eye locked first")
    await agrees(dut, eyes(36, 2, 5, 9), "narrow eye locked first")


@cocotb.test()
async def quarter_code_edges(dut):
    # Shallow slopes give every ratio of the counts at and beyond the edge
    await reset(dut)
    generator = random.Random(7)
    for _ in range(8):
        centre = generator.uniform(0, CODES)
        skew = generator.uniform(-3, 3)
        halves = generator.uniform(5, 13), generator.uniform(5, 13)
        slope = generator.choice([1, 2, 3, 5])
        errors_at = eyes(centre, (centre + 32 + skew) % CODES, *halves, slope=slope)
        await agrees(dut, errors_at, f"centre {centre:.3f} skew {skew:.3f} slope {slope}")


@cocotb.test()
async def quarter_code_ties(dut):
    # E1 of 1, 3 or 2 with E2 - E1 of 8 or 16 puts the edge on an eighth code
    await reset(dut)
    for centre, half, slope in ((20, 9.875, 8), (43, 8.625, 8), (7, 10.875, 16), (58, 9.375, 8)):
        await agrees(dut, eyes(centre, (centre + 32) % CODES, half, half, slope=slope),
                     f"centre {centre} half {half} slope {slope}")


@cocotb.test()
async def edges_at_the_reach(dut):
    # Open for 31 codes left of the lock at 0, or failing exactly 31 out
    await reset(dut)
    await agrees(dut, arcs((30, 5), (14, 27)), "no failing code on the left")
    await agrees(dut, arcs((34, 5), (14, 27)), "first failing code 31 out on the left")
    await agrees(dut, arcs((60, 30), (34, 45)), "first failing code 31 out on the right")


@cocotb.test()
async def closed_and_open_eyes_fail(dut):
    await reset(dut)
    failed, *_ = await run(dut, lambda code, previous=None: 5)
    assert failed, "a closed eye was taken as locked"
    failed, *_ = await run(dut, lambda code, previous=None: 0)
    assert failed, "an eye open at every code was accepted"
    await agrees(dut, eyes(40, 8), "a good eye after the failures")


@cocotb.test()
async def model_counts_off_the_grid(dut):
    # The model bench's own off-grid skews on the committed tt case. The engine
    # reads the model's counts in the model's order, so any other walk, edge or
    # rounding than the model's training shows as a different read or code.
    await reset(dut)
    case = json.loads(CASE.read_text())
    for skew in off_grid_skews(case["unit_interval"])[:OFF_GRID]:
        label = f"skew {skew * 1e12:+.3f} ps"
        expected = await replayed(dut, case, skew, label)
        assert expected.data_code == train_bits(case, [skew])[0]["data_code"], f"{label}: replay is not the sweep"


@cocotb.test()
async def noise_next_to_a_lock_at_the_edge(dut):
    # The lock at 0 is the first eye's left edge, then its right edge, and one
    # error on the eye's side of the lock must not end that side.
    await reset(dut)
    for centre, noisy, code in ((12.5, {1}, 13), (51.5, {63}, 52)):
        errors_at = with_noise(eyes(centre, (centre + 32) % CODES, 12.5, 12.5), noisy)
        await agrees(dut, errors_at, f"centre {centre}, an error at {noisy}")
        failed, data_code, _, first_centre = await run(dut, errors_at)
        assert (failed, data_code, first_centre) == (0, code, 8 * centre), \
            f"centre {centre}: code {data_code}, first centre {first_centre / 8}"
    await agrees(dut, with_noise(arcs((30, 5), (14, 27)), {34}), "an error 30 codes out, none at 31")


@cocotb.test()
async def noise_read_at_ff_in_the_model_bench(dut):
    # The model's counts of the ff case at bit 7's skew, with the two counts
    # that the RTL read under noise in the model bench, a clean lock at code 0
    # and one error at code 1, where the model counts one error and none.
    await reset(dut)
    case = json.loads(FF_CASE.read_text())
    expected = await replayed(dut, case, FF_SKEW, "ff bit 7", FF_READ)
    clean = train_bits(case, [FF_SKEW])[0]["data_code"]
    assert expected.eyes[0].lock == 0 and abs(expected.data_code - clean) <= 1, \
        f"code {expected.data_code} under noise, {clean} without"
