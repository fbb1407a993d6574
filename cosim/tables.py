# ----------------------------------------------------------------------------
# cosim/tables.py   slicer input tables of the lane emulation
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy as np

from model import case as model_case
from model import link as link_model
from model import prbs

BITS             = 16
CODES            = link_model.CODES
PATTERN          = 127              # PRBS7 period, bits and clock periods alike
SLICERS          = ("even", "odd", "scan")
REPEATS          = 4                # pattern periods of the far-end waveform
FIRST_PERIOD     = 64               # N0, clock periods before sample 0, past the first pattern period
SCAN_LSB         = 100e-3 / 64      # V a code, scan DAC at its least span
TRIM_ZERO        = 32
SCAN_ZERO        = 64
NOISE_SAMPLES    = 4096
TABLE_UNIT       = 1e-4             # V, 0.1 mV a count of the tables
SETTING_UNIT     = 1e-6             # V, offsets and LSBs in uV
VICTIM_SEED      = 0b1111111
NEIGHBOUR_SEEDS  = (0b1010110, 0b0110011)
CASE_KEYS        = ("unit_interval", "time", "rise", "fall", "neighbour_rise", "neighbour_fall", "vref",
                    "data_delay", "duty_error", "sampling_instant", "path_offset", "trim_lsb", "offsets")

# Layout of lane.hex
GLOBAL_WORDS     = 8
BIT_WORDS        = 8

# Windows of the transmitted stream, bits k - 5 to k + 1 about the decided bit k
WINDOW_BEFORE    = 5
WINDOW_BITS      = 7
NO_POSITION      = -1               # the window of seven zeros, which PRBS7 never sends


class CaseError(ValueError):
    """A model case that is missing a field or holds one that cannot be used."""


# ============================================================================
# Model of a case
# ============================================================================

def check_case(case):
    if not isinstance(case, dict):
        raise CaseError(f"a case is a dict, got {type(case).__name__}")
    missing = [key for key in CASE_KEYS if key not in case]
    if missing:
        raise CaseError(f"case lacks {', '.join(missing)}")
    if set(case["offsets"]) != set(SLICERS):
        raise CaseError(f"case offsets name {sorted(case['offsets'])}, not even, odd and scan")
    for key in ("vref", "trim_lsb", "sampling_instant", "path_offset", "unit_interval"):
        if not np.isfinite(float(case[key])):
            raise CaseError(f"case {key} is not finite")
    if not float(case["trim_lsb"]) > 0:
        raise CaseError(f"trim LSB {case['trim_lsb']} V does not raise the threshold with the code")
    if not float(scan_lsb(case)) > 0:
        raise CaseError(f"scan LSB {scan_lsb(case)} V does not raise the threshold with the code")
    return case


def scan_lsb(case):
    """Scan DAC volts a code, the least that spans 100 mV either side when the case gives none."""
    return float(case.get("scan_lsb", SCAN_LSB))


def link_of(case):
    check_case(case)
    try:
        return link_model.Link(np.asarray(case["time"]), np.asarray(case["rise"]), np.asarray(case["fall"]),
                               neighbour_rise=tuple(np.asarray(r) for r in case["neighbour_rise"]),
                               neighbour_fall=tuple(np.asarray(f) for f in case["neighbour_fall"]),
                               unit_interval=float(case["unit_interval"]))
    except ValueError as error:
        raise CaseError(f"case step responses: {error}") from error


def sampler_of(case, skew=0.0, offsets=None):
    """Sampler of a bit whose data arrive skew seconds late, so its samples fall earlier on the data."""
    check_case(case)
    offsets = case["offsets"] if offsets is None else offsets
    try:
        return link_model.Sampler(data_delay=np.asarray(case["data_delay"]),
                                  sampling_instant=float(case["sampling_instant"]),
                                  scan_sampling_instant=case.get("scan_sampling_instant"),
                                  path_offset=float(case["path_offset"]) - float(skew),
                                  vref=float(case["vref"]),
                                  duty_error=model_case.odd_duty(case),
                                  scan_delay=None if case.get("scan_delay") is None
                                  else np.asarray(case["scan_delay"]),
                                  even_offset=float(offsets["even"]), odd_offset=float(offsets["odd"]),
                                  scan_offset=float(offsets["scan"]),
                                  unit_interval=float(case["unit_interval"]))
    except ValueError as error:
        raise CaseError(f"case sampling: {error}") from error


def patterns(link):
    """Periodic PRBS7 of the victim and of each neighbour of the link, aligned at the far end."""
    if len(link.neighbour_rise) > len(NEIGHBOUR_SEEDS):
        raise CaseError(f"{len(link.neighbour_rise)} neighbours, patterns for {len(NEIGHBOUR_SEEDS)}")
    victim = np.tile(prbs.generate(PATTERN, 7, VICTIM_SEED), REPEATS)
    neighbours = tuple(np.tile(prbs.generate(PATTERN, 7, seed), REPEATS)
                       for seed in NEIGHBOUR_SEEDS[:len(link.neighbour_rise)])
    return victim, neighbours


# ============================================================================
# Tables
# ============================================================================

def sample_times(sampler, slicer):
    """Sample n of code c at first_sample(c) + (n + N0) periods, one row a code.

    A case may give t(code) modulo the period with its wrap at any code. The
    first samples are unwrapped from code 0 on, so that the table's only
    jump of a period lies between codes 63 and 0, where the lane emulation
    counts the interpolator's turns.
    """
    period = 2 * sampler.unit_interval
    first = np.array([sampler.first_sample(code, slicer) for code in range(CODES)])
    steps = (np.diff(first) + period / 2) % period - period / 2
    first = first[0] + np.concatenate([[0.0], np.cumsum(steps)])
    return first[:, None] + (np.arange(PATTERN)[None, :] + FIRST_PERIOD) * period


@dataclasses.dataclass(frozen=True)
class Tables:
    volts:    np.ndarray    # V, v - vref, [bit, slicer, code, sample]
    index:    np.ndarray    # pattern index of the bit each sample decides, same shape
    bits:     np.ndarray    # that bit's value
    pattern:  np.ndarray    # victim bits
    samplers: tuple         # model Sampler of each bit
    link:     object
    case:     dict


def build(case, skews, offsets=None):
    """v(T) - vref at every sample of every code, slicer and bit, with the bit each sample decides.

    offsets is one dict of even, odd and scan offsets for each bit, the case's
    when absent.
    """
    link = link_of(case)
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (BITS,) or not np.all(np.isfinite(skews)):
        raise CaseError(f"need {BITS} finite skews, got shape {skews.shape}")
    offsets = [case["offsets"]] * BITS if offsets is None else list(offsets)
    if len(offsets) != BITS:
        raise CaseError(f"need {BITS} offset sets, got {len(offsets)}")
    samplers = tuple(sampler_of(case, skew, offset) for skew, offset in zip(skews, offsets))
    victim, neighbours = patterns(link)

    # Steps of the bits before the pattern start are settled from the first sample on
    ui = link.unit_interval
    times = np.stack([np.stack([sample_times(sampler, slicer) for slicer in SLICERS]) for sampler in samplers])
    if link.time[-1] > times.min():
        raise CaseError(f"step responses of {link.time[-1] * 1e9:.2f} ns outlast the samples' start")
    if times.max() + ui > (victim.size - 1) * ui:
        raise CaseError("samples run past the end of the pattern")

    # One waveform on the sorted unique instants, which the model sums fastest
    unique, inverse = np.unique(times.ravel(), return_inverse=True)
    volts = link.waveform(victim, neighbours, unique)[inverse].reshape(times.shape) - float(case["vref"])
    middle = link.delay + 0.5 * ui
    index = np.rint((times - middle) / ui).astype(int)
    return Tables(volts=volts, index=index, bits=victim[index], pattern=victim, samplers=samplers, link=link,
                  case=case)


def table_counts(tables):
    """Table values in counts of 0.1 mV, refused beyond the 16-bit range."""
    counts = np.rint(tables.volts / TABLE_UNIT).astype(np.int64)
    if np.abs(counts).max() >= 1 << 15:
        raise CaseError("a slicer input exceeds the table range of 3.27 V")
    return counts


# ============================================================================
# Lane settings
# ============================================================================

@dataclasses.dataclass
class Lane:
    """Clock phases, divider start states and sources of the emulated bits, drawn from a seed."""
    phases:          np.ndarray     # ps, 4 GHz grid of each bit, 0 to 249
    data_starts:     np.ndarray     # wd divider start state, 0 to 3
    scan_starts:     np.ndarray     # ws divider start state
    pattern_starts:  np.ndarray     # far-end pattern phase, 0 to 126
    loop_delays:     np.ndarray     # bits, loopback delay of each bit, 0 to 15
    tx_phase:        int            # ps, ck1 grid
    tx_start:        int            # 4 GHz periods added to ck1's restart, 0 to 7
    noise:           float          # V rms at every slicer
    seed:            int

    @classmethod
    def draw(cls, seed, noise=2e-3):
        generator = np.random.default_rng(seed)
        return cls(phases=generator.integers(0, 250, BITS), data_starts=generator.integers(0, 4, BITS),
                   scan_starts=generator.integers(0, 4, BITS),
                   pattern_starts=generator.integers(0, PATTERN, BITS),
                   loop_delays=generator.integers(0, 16, BITS), tx_phase=int(generator.integers(0, 250)),
                   tx_start=int(generator.integers(0, 8)), noise=float(noise), seed=int(seed))

    def check(self):
        for name, low, high in (("phases", 0, 249), ("data_starts", 0, 3), ("scan_starts", 0, 3),
                                ("pattern_starts", 0, PATTERN - 1), ("loop_delays", 0, 15)):
            values = np.asarray(getattr(self, name))
            if values.shape != (BITS,) or values.min() < low or values.max() > high:
                raise CaseError(f"lane {name} must be {BITS} integers from {low} to {high}")
        if not (0 <= self.tx_phase <= 249 and 0 <= self.tx_start <= 7 and self.noise >= 0):
            raise CaseError("lane tx_phase, tx_start or noise out of range")


def noise_samples(lane):
    generator = np.random.default_rng(lane.seed + 1)
    return np.rint(lane.noise * generator.standard_normal(NOISE_SAMPLES) / SETTING_UNIT).astype(np.int64)


def settings_words(case, tables, lane):
    """lane.hex: LSBs, TX clock, noise and the settled low level, then eight words a bit."""
    lane.check()
    words = np.zeros(GLOBAL_WORDS + BIT_WORDS * BITS, dtype=np.int64)
    words[:6] = [round(float(case["trim_lsb"]) / SETTING_UNIT), round(scan_lsb(case) / SETTING_UNIT),
                 lane.tx_phase, lane.tx_start, round(lane.noise / SETTING_UNIT),
                 round((tables.link.low - float(case["vref"])) / SETTING_UNIT)]
    for bit, sampler in enumerate(tables.samplers):
        first = GLOBAL_WORDS + BIT_WORDS * bit
        words[first:first + BIT_WORDS] = [
            round(sampler.even_offset / SETTING_UNIT), round(sampler.odd_offset / SETTING_UNIT),
            round(sampler.scan_offset / SETTING_UNIT), lane.phases[bit], lane.data_starts[bit],
            lane.scan_starts[bit], lane.pattern_starts[bit], lane.loop_delays[bit]]
    return words


# ============================================================================
# Windows of the transmitted stream
# ============================================================================

def window_of(bits, index):
    """Window value of the bits about each decided bit, the earliest bit in bit 0."""
    index = np.asarray(index)
    return sum(np.asarray(bits)[(index - WINDOW_BEFORE + j) % len(bits)].astype(np.int64) << j
               for j in range(WINDOW_BITS))


def window_positions(pattern):
    """Pattern position of the decided bit for each window, NO_POSITION for the window absent from it.

    Every window of seven bits but the one of seven zeros occurs once in a
    PRBS7 period, so a table column of the pattern gives the slicer input for
    any transmitted stream about its decided bit.
    """
    pattern = np.asarray(pattern[:PATTERN])
    positions = np.full(1 << WINDOW_BITS, NO_POSITION, dtype=np.int64)
    windows = window_of(pattern, np.arange(PATTERN))
    if np.unique(windows).size != PATTERN or np.any(windows == 0):
        raise CaseError("the pattern does not hold each non-zero window of seven bits once")
    positions[windows] = np.arange(PATTERN)
    return positions


def first_indices(tables):
    """Pattern index of the bit that sample 0 decides, [bit, slicer, code]."""
    steps = tables.index - tables.index[..., :1]
    if not np.array_equal(steps, np.broadcast_to(2 * np.arange(PATTERN), steps.shape)):
        raise CaseError("table samples are not two bits apart")
    if tables.index.min() < WINDOW_BEFORE:
        raise CaseError("a sample decides a bit with less than a window of pattern before it")
    return tables.index[..., 0]


def window_words(tables):
    """window.hex: the pattern position of each window, then the first indices of every bit, slicer and code."""
    return np.concatenate([window_positions(tables.pattern), first_indices(tables).ravel()])


def write_hex(path, values, width):
    mask = (1 << (4 * width)) - 1
    path.write_text("".join(f"{int(value) & mask:0{width}x}\n" for value in np.ravel(values)))


def write(folder, case, skews, lane, offsets=None):
    """Tables, settings and noise of the emulation in $readmemh files, and the tables built."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tables = build(case, skews, offsets)
    write_hex(folder / "table.hex", table_counts(tables), 4)
    write_hex(folder / "lane.hex", settings_words(case, tables, lane), 8)
    write_hex(folder / "noise.hex", noise_samples(lane), 8)
    write_hex(folder / "window.hex", window_words(tables), 8)
    return tables
