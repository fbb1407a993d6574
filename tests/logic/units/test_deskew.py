# ----------------------------------------------------------------------------
# test_deskew.py   lock-step deskew against the model on synthetic eyes
# ----------------------------------------------------------------------------

import dataclasses
import functools
import json
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model import case as model_case
from model.prbs import generate
from model.training import CODES, TrainingError, calibrate_case, deskew, off_grid_skews, scan_errors, train_bits

WINDOW      = 128       # decisions counted at each code
PATTERN     = [int(bit) for bit in generate(127)]
DROPPED     = 5         # decisions a recentre drops
MOST_TICKS  = 60000     # clk cycles a deskew may take
CODE_CYCLES = 40        # clk cycles a code of an edge search: 16 settle, 4 FIFO, 16 words and 4 of control
CASE        = Path(__file__).resolve().parents[2] / "cases" / "model_tt.json"
FF_CASE     = Path(__file__).resolve().parents[2] / "cases" / "model_ff.json"
FF_SKEW     = -3.90625e-12  # s, bit 7 of the model bench at ff
FF_READ     = {0: 0, 1: 1}  # counts read there at the first lock and one code right of it
OFF_GRID    = 6         # skews of the model bench's off-grid draw replayed on the engine
PAST_END    = 60        # errors shown once the model's counts run out

# Controller state that judges a count, deskew.sv
JUDGE = 9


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


def with_noise(errors_at, noisy):
    """Counts of errors_at with the codes in noisy reading one error instead of none."""
    def counted(code, previous=None):
        errors = errors_at(code, previous)
        return 1 if code in noisy and errors == 0 else errors
    return counted


@functools.lru_cache(maxsize=None)
def flips(errors):
    """Decisions to flip in every run of WINDOW, so that any window holds exactly errors of them."""
    return frozenset(position * WINDOW // errors for position in range(errors)) if errors else frozenset()


def part(dut, bit):
    return dut.bits[bit].part


# ============================================================================
# Scan streams
# ============================================================================

class ScanStreams:
    """PRBS7 scan decisions of every bit, 8 a cycle, with the errors of each bit's code flipped in."""

    def __init__(self, dut, errors_at):
        self.dut, self.errors_at = dut, list(errors_at)
        self.sent = [0] * len(self.errors_at)
        self.recentres = [0] * len(self.errors_at)

    def observe(self):
        """Called on every falling edge before the next words are formed."""

    async def drive(self):
        every = (1 << len(self.errors_at)) - 1
        while True:
            await FallingEdge(self.dut.clk)
            self.observe()
            recentre = int(self.dut.recentre.value)
            codes = int(self.dut.scan_code.value)
            words = 0
            for bit, errors_at in enumerate(self.errors_at):
                if (recentre >> bit) & 1:
                    self.sent[bit] += DROPPED
                    self.recentres[bit] += 1
                flipped = flips(errors_at((codes >> (6 * bit)) & 0x3F))
                sent, word = self.sent[bit], 0
                for i in range(8):
                    n = sent + i
                    word |= (PATTERN[n % 127] ^ ((n % WINDOW) in flipped)) << i
                words |= word << (8 * bit)
                self.sent[bit] = sent + 8
            self.dut.scan_word.value = words
            self.dut.scan_valid.value = every


class Replay(ScanStreams):
    """Scan decisions whose errors are the model's counts, one a measurement, in the model's order.

    Each count that a bit reads is kept with its code and kind, so that the
    bit's walk can be held against the model's.
    """

    def __init__(self, dut, visits):
        self.visits = list(visits)
        self.read = [[] for _ in self.visits]
        super().__init__(dut, [functools.partial(self.count, bit) for bit in range(len(self.visits))])

    def count(self, bit, code, previous=None):
        index = len(self.read[bit])
        return self.visits[bit][index][2] if index < len(self.visits[bit]) else PAST_END

    def observe(self):
        if int(self.dut.state.value) != JUDGE:
            return
        locking = bool(int(self.dut.locking.value))
        attending = int(self.dut.attending.value)
        codes = int(self.dut.scan_code.value)
        for bit in range(len(self.visits)):
            if (attending >> bit) & 1:
                self.read[bit].append(((codes >> (6 * bit)) & 0x3F, locking, int(part(self.dut, bit).errors.value)))


class Judged(ScanStreams):
    """Scan streams that also keep every judged count with its cycle, code and kind, bit by bit."""

    def __init__(self, dut, errors_at):
        super().__init__(dut, errors_at)
        self.cycle, self.judged = 0, []

    def observe(self):
        self.cycle += 1
        if int(self.dut.state.value) != JUDGE:
            return
        locking = bool(int(self.dut.locking.value))
        attending = int(self.dut.attending.value)
        codes = int(self.dut.scan_code.value)
        found = {bit: ((codes >> (6 * bit)) & 0x3F, int(part(self.dut, bit).errors.value))
                 for bit in range(len(self.errors_at)) if (attending >> bit) & 1}
        self.judged.append((self.cycle, locking, found))


# ============================================================================
# One deskew
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Result:
    failed:       int
    data_code:    int
    scan_code:    int
    first_centre: int   # eighth codes
    recentres:    int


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


async def run(dut, errors_at=None, streams=None):
    """Each bit's result and the clk cycles from start to the last done, after one deskew."""
    streams = ScanStreams(dut, errors_at) if streams is None else streams
    width = len(streams.errors_at)
    assert width == len(dut.done.value), f"{width} streams for {len(dut.done.value)} bits"
    every = (1 << width) - 1
    driver = cocotb.start_soon(streams.drive())
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    cycles = 0
    while cycles < MOST_TICKS and int(dut.done.value) != every:
        await RisingEdge(dut.clk)
        cycles += 1
    driver.cancel()
    assert int(dut.done.value) == every, f"deskew did not finish, done 0x{int(dut.done.value):x}"
    failed, data, scan = int(dut.failed.value), int(dut.data_code.value), int(dut.scan_code.value)
    results = [Result(failed=(failed >> bit) & 1, data_code=(data >> (6 * bit)) & 0x3F,
                      scan_code=(scan >> (6 * bit)) & 0x3F,
                      first_centre=int(part(dut, bit).first_centre.value), recentres=streams.recentres[bit])
               for bit in range(width)]
    assert all(result.recentres > 0 for result in results), "a bit was never recentred"
    return results, cycles


def filled(items, width):
    """items BITS at a time, the last group filled up with its own items again."""
    for first in range(0, len(items), width):
        group = list(items[first:first + width])
        yield group + [group[k % len(group)] for k in range(width - len(group))]


def check(result, errors_at, label):
    """A bit's codes equal the model's for the same error counts."""
    try:
        expected = deskew(errors_at)
    except TrainingError:
        assert result.failed, f"{label}: the model found no eye, the engine found code {result.data_code}"
        return
    assert not result.failed, f"{label}: the engine failed, the model found code {expected.data_code}"
    assert result.data_code == expected.data_code, f"{label}: code {result.data_code}, model {expected.data_code}"
    assert result.scan_code == result.data_code, f"{label}: scan code {result.scan_code} left off the data code"
    assert result.first_centre == round(8 * expected.eyes[0].centre), \
        f"{label}: first centre {result.first_centre / 8}, model {expected.eyes[0].centre}"


async def agrees(dut, scenarios):
    """Every bit's codes equal the model's, the scenarios of errors_at and label run BITS at a time."""
    results = []
    for group in filled(scenarios, len(dut.done.value)):
        found, _ = await run(dut, [errors_at for errors_at, _ in group])
        for (errors_at, label), result in zip(group, found):
            check(result, errors_at, label)
        results += found
    return results[:len(scenarios)]


# ============================================================================
# The model's own counts
# ============================================================================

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


def compared(visits):
    """A lock attempt's count compared as pass or fail, since the checker seeds on the flipped stream."""
    return [(code, lock, min(errors, 1) if lock else min(errors, WINDOW)) for code, lock, errors in visits]


async def replayed(dut, case, skews, read=None):
    """Each bit on the model's counts at its skew in the model's order, its reads and codes held to the model's."""
    models = []
    for group in filled(list(skews), len(dut.done.value)):
        expected, visits = zip(*(model_visits(case, skew, read) for skew in group))
        stream = Replay(dut, visits)
        found, _ = await run(dut, streams=stream)
        for bit, (skew, model, result) in enumerate(zip(group, expected, found)):
            label = f"skew {skew * 1e12:+.3f} ps"
            assert not result.failed, f"{label}: the engine failed, the model found code {model.data_code}"
            read_here, wanted = compared(stream.read[bit]), compared(visits[bit])
            apart = next((k for k, (mine, theirs) in enumerate(zip(read_here, wanted)) if mine != theirs),
                         min(len(read_here), len(wanted)))
            assert read_here == wanted, (f"{label}: {len(read_here)} counts read against the model's "
                                         f"{len(wanted)}, from read {apart} on {read_here[apart:apart + 2]} "
                                         f"against {wanted[apart:apart + 2]}")
            assert result.data_code == model.data_code, f"{label}: code {result.data_code}, model {model.data_code}"
            assert result.scan_code == result.data_code, f"{label}: scan code {result.scan_code} left off"
            assert result.first_centre == round(8 * model.eyes[0].centre), \
                f"{label}: first centre {result.first_centre / 8}, model {model.eyes[0].centre}"
            models.append((skew, model))
    return models[:len(skews)]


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
async def known_answer_locked_apart(dut):
    # Each bit locks at its own code and finds its edges at its own distance.
    # Every count is slope 6 past an edge, so each edge lies on a whole code:
    # bit 0 locks at 16 after two failed tries, its edges 10 and 30 give 20,
    # the second eye 43 and 63 gives 53, and the mean 20.5 rounds to 21. Bit 1
    # locks at 0 with centres 3 and 35, bit 2 at 24 after three tries with
    # centres 23.5 and 55.5. Bit 3 has no eye that holds a code of 0, 8, ...
    # 56, so it fails and the others go on.
    await reset(dut)
    assert len(dut.done.value) == 4, "the known answer is written for the unit's 4 bits"
    spans = [((10, 30), (43, 63)), ((56, 14), (24, 46)), ((17, 30), (49, 62)), ((25, 31), (57, 63))]
    streams = Judged(dut, [arcs(*pair) for pair in spans])
    results, cycles = await run(dut, streams=streams)
    dut._log.info(f"deskew of the known answer took {cycles} clk cycles")

    assert [result.failed for result in results] == [0, 0, 0, 1]
    assert [result.data_code for result in results[:3]] == [21, 3, 24]
    assert [result.first_centre for result in results[:3]] == [160, 24, 188]
    for bit, result in enumerate(results[:3]):
        assert result.scan_code == result.data_code, f"bit {bit}: scan code {result.scan_code}"

    # Locks, first eye then second, and a recentre for every attempt of a bit not yet locked
    locks = {bit: [code for _, locking, found in streams.judged if locking and bit in found
                   for code, errors in [found[bit]] if errors == 0] for bit in range(4)}
    assert locks == {0: [16, 52], 1: [0, 35], 2: [24, 56], 3: []}, f"locks {locks}"
    assert [result.recentres for result in results] == [4, 2, 5, 8]

    # A side lasts as long as its furthest bit, 10, 16, 13 and 13 codes
    edges = [(cycle, found) for cycle, locking, found in streams.judged if not locking]
    assert len(edges) == 10 + 16 + 13 + 13, f"{len(edges)} edge codes judged"
    sides, last = [], None
    for cycle, _ in edges:
        if last is None or cycle - last != CODE_CYCLES:
            sides.append(0)
        sides[-1] += 1
        last = cycle
    assert sides == [10, 16, 13, 13], f"codes of each side {sides}, or a code not {CODE_CYCLES} cycles long"
    for bit in range(3):
        assert results[bit].data_code == deskew(arcs(*spans[bit])).data_code


@cocotb.test()
async def eyes_across_the_wrap(dut):
    await reset(dut)
    await agrees(dut, [(eyes(centre, (centre + 32) % CODES), f"centre {centre}")
                       for centre in (62, 63, 0, 1, 62.5, 0.25)])


@cocotb.test()
async def skews_to_half_the_circle(dut):
    await reset(dut)
    scenarios = []
    for skew in (-32, -16, -8.25, 8.25, 16, 31.75):
        centre = (20 + skew) % CODES
        scenarios.append((eyes(centre, (centre + 32) % CODES), f"skew {skew}"))
    await agrees(dut, scenarios)


@cocotb.test()
async def lock_after_failed_tries(dut):
    await reset(dut)
    await agrees(dut, [(eyes(21, 53, 5, 5), "narrow eyes"),
                       (eyes(30, 62, 3, 3), "narrow eyes far from the first try"),
                       (eyes(40, 8), "a wide eye locked at once")])


@cocotb.test()
async def duty_error_and_unequal_eyes(dut):
    await reset(dut)
    results = await agrees(dut, [(eyes(10, 45), "duty error"),
                                 (eyes(5, 39, 12, 6), "wide first eye"),
                                 (eyes(5, 39, 6, 12), "wide second eye"),
                                 (eyes(2, 36, 9, 5), "wide eye locked first"),
                                 (eyes(36, 2, 5, 9), "narrow eye locked first")])
    assert (results[0].failed, results[0].data_code) == (0, 12)


@cocotb.test()
async def quarter_code_edges(dut):
    # Shallow slopes give every ratio of the counts at and beyond the edge
    await reset(dut)
    generator = random.Random(7)
    scenarios = []
    for _ in range(8):
        centre = generator.uniform(0, CODES)
        skew = generator.uniform(-3, 3)
        halves = generator.uniform(5, 13), generator.uniform(5, 13)
        slope = generator.choice([1, 2, 3, 5])
        scenarios.append((eyes(centre, (centre + 32 + skew) % CODES, *halves, slope=slope),
                          f"centre {centre:.3f} skew {skew:.3f} slope {slope}"))
    await agrees(dut, scenarios)


@cocotb.test()
async def quarter_code_ties(dut):
    # E1 of 1, 3 or 2 with E2 - E1 of 8 or 16 puts the edge on an eighth code
    await reset(dut)
    await agrees(dut, [(eyes(centre, (centre + 32) % CODES, half, half, slope=slope),
                        f"centre {centre} half {half} slope {slope}")
                       for centre, half, slope in ((20, 9.875, 8), (43, 8.625, 8), (7, 10.875, 16),
                                                   (58, 9.375, 8))])


@cocotb.test()
async def edges_at_the_reach(dut):
    # Open for 31 codes left of the lock at 0, or failing exactly 31 out
    await reset(dut)
    await agrees(dut, [(arcs((30, 5), (14, 27)), "no failing code on the left"),
                       (arcs((34, 5), (14, 27)), "first failing code 31 out on the left"),
                       (arcs((60, 30), (34, 45)), "first failing code 31 out on the right")])


@cocotb.test()
async def closed_and_open_eyes_fail(dut):
    # A closed and an open bit fail while the bits beside them finish
    await reset(dut)
    results = await agrees(dut, [(lambda code, previous=None: 5, "closed"),
                                 (lambda code, previous=None: 0, "open at every code"),
                                 (eyes(40, 8), "a good eye beside them"),
                                 (eyes(13, 45), "another good eye")])
    assert [result.failed for result in results] == [1, 1, 0, 0]


@cocotb.test()
async def model_counts_off_the_grid(dut):
    # The model bench's own off-grid skews on the committed tt case. Each bit
    # reads the model's counts in the model's order, so any other walk, edge
    # or rounding than the model's training shows as a different read or code.
    await reset(dut)
    case = json.loads(CASE.read_text())
    skews = off_grid_skews(case["unit_interval"])[:OFF_GRID]
    models = await replayed(dut, case, skews)
    for (skew, model), trained in zip(models, train_bits(case, list(skews))):
        assert model.data_code == trained["data_code"], f"skew {skew * 1e12:+.3f} ps: replay is not the sweep"


@cocotb.test()
async def noise_next_to_a_lock_at_the_edge(dut):
    # The lock at 0 is the first eye's left edge, then its right edge, and one
    # error on the eye's side of the lock must not end that side.
    await reset(dut)
    cases = ((12.5, {1}, 13), (51.5, {63}, 52))
    scenarios = [(with_noise(eyes(centre, (centre + 32) % CODES, 12.5, 12.5), noisy),
                  f"centre {centre}, an error at {noisy}") for centre, noisy, _ in cases]
    scenarios.append((with_noise(arcs((30, 5), (14, 27)), {34}), "an error 30 codes out, none at 31"))
    results = await agrees(dut, scenarios)
    for (centre, _, code), result in zip(cases, results):
        assert (result.failed, result.data_code, result.first_centre) == (0, code, 8 * centre), \
            f"centre {centre}: code {result.data_code}, first centre {result.first_centre / 8}"


@cocotb.test()
async def noise_read_at_ff_in_the_model_bench(dut):
    # The model's counts of the ff case at bit 7's skew, with the two counts
    # that the RTL read under noise in the model bench, a clean lock at code 0
    # and one error at code 1, where the model counts one error and none.
    await reset(dut)
    case = json.loads(FF_CASE.read_text())
    (_, expected), = await replayed(dut, case, [FF_SKEW], FF_READ)
    clean = train_bits(case, [FF_SKEW])[0]["data_code"]
    assert expected.eyes[0].lock == 0 and abs(expected.data_code - clean) <= 1, \
        f"code {expected.data_code} under noise, {clean} without"
