# ----------------------------------------------------------------------------
# model/training.py   offset calibration and deskew on the model
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from model import case as model_case
from model import link as link_model
from model import prbs

CODES         = 64                            # interpolator codes, two UI
LOCK_STEP     = 8                             # codes between lock attempts, narrower than any open eye
REACH         = 31                            # furthest code from the lock that the edge search visits
SECOND_EYE    = (0, -4, 4, -8, 8, -12, 12)    # lock attempts about 32 codes from the first eye
QUARTERS      = 4 * CODES                     # quarter codes a clock period
OFF_GRID      = 128                           # skews drawn between the grid's points
OFF_GRID_SEED = 1                             # of that draw
GRID_GUARD    = 1e-3                          # quarter codes, least distance of a drawn skew from the grid


class TrainingError(RuntimeError):
    """A training step that could not finish, as the sequencer's time-out would report it."""


# ============================================================================
# Offset calibration
# ============================================================================

@dataclasses.dataclass(frozen=True)
class OffsetTrim:
    code:     int
    residual: float     # V, input-referred offset left at the code
    flagged:  bool      # search ended at an end of the code range


def calibrate_offset(offset, volts_per_code, first_code=-32, last_code=31, zero_code=0,
                     noise=0.0, decisions=64, seed=1):
    """Trim code at the slicer's 50 % point with both inputs on vref.

    The residual is offset + (code - zero_code) volts_per_code, and the slicer
    gives a one when -(residual + noise) > 0. A bisection on the majority of
    ones closes on the two codes where it changes, and the one whose share of
    ones is nearer a half is kept, the lower on a tie. When both ends of the
    range give the same majority the end that moves the residual toward zero
    is kept and flagged.
    """
    if not (np.isfinite(offset) and np.isfinite(volts_per_code) and volts_per_code != 0):
        raise ValueError("offset and volts_per_code must be finite, volts_per_code non-zero")
    if not first_code < last_code:
        raise ValueError(f"code range {first_code} to {last_code} is empty")
    generator = np.random.default_rng(seed)

    def residual(code):
        return offset + (code - zero_code) * volts_per_code

    def share_of_ones(code):
        samples = noise * generator.standard_normal(decisions)
        return np.mean(-(residual(code) + samples) > 0)

    low, high = first_code, last_code
    share_low, share_high = share_of_ones(low), share_of_ones(high)
    if (share_low > 0.5) == (share_high > 0.5):
        lowers_residual = first_code if volts_per_code > 0 else last_code
        raises_residual = last_code if volts_per_code > 0 else first_code
        code = lowers_residual if share_low <= 0.5 else raises_residual
        return OffsetTrim(code=code, residual=residual(code), flagged=True)

    while high - low > 1:
        middle = (low + high) // 2
        share = share_of_ones(middle)
        if (share > 0.5) == (share_low > 0.5):
            low, share_low = middle, share
        else:
            high, share_high = middle, share
    code = low if abs(share_low - 0.5) <= abs(share_high - 0.5) else high
    return OffsetTrim(code=code, residual=residual(code), flagged=code in (first_code, last_code))


# ============================================================================
# Deskew
# ============================================================================

@dataclasses.dataclass(frozen=True)
class ScanEye:
    lock:   int         # code at which the checker locked
    left:   float       # quarter codes, unwrapped about the lock
    right:  float
    centre: float       # quarter codes, 0 to 64


@dataclasses.dataclass(frozen=True)
class Deskew:
    data_code: int
    scan_code: int
    centre:    float    # mean of the two eyes' centres before rounding, codes
    eyes:      tuple    # ScanEye locked first, then the one 32 codes on


def edge(passing, failing, beyond, errors_failing, errors_beyond):
    """Edge between the last passing and the first failing code, to a quarter code.

    Errors grow with the distance past the edge, so the line through the counts
    at the first failing code and the one beyond it is taken back to zero
    errors, x = failing - E1 (beyond - failing) / (E2 - E1), held between the
    passing and failing codes. When the count does not grow, or the code
    beyond was not visited, the edge is put halfway.
    """
    if errors_beyond is None or errors_beyond <= errors_failing:
        estimate = 0.5 * (passing + failing)
    else:
        estimate = failing - errors_failing * (beyond - failing) / (errors_beyond - errors_failing)
        estimate = min(max(estimate, min(passing, failing)), max(passing, failing))
    return np.floor(4 * estimate + 0.5) / 4


def scan_eye(errors_at, lock):
    """Both edges of the eye about a locked code, stepping out one code at a time.

    Each side starts from the lock. A failing code whose next code out counts
    no error lies inside the eye, and the search goes on from that next code.
    A side with no failing code within 31 codes has its edge put at 31.5,
    since the code 32 on samples the neighbouring bit. An eye open on both
    sides is refused.
    """
    found, unbounded = [], 0
    for direction in (-1, 1):
        previous, distance = lock, 1
        while distance <= REACH:
            code = lock + direction * distance
            errors = errors_at(code % CODES, previous % CODES)
            if errors == 0:
                previous, distance = code, distance + 1
                continue
            beyond = code + direction
            errors_beyond = errors_at(beyond % CODES, code % CODES) if distance < REACH else None

            # A clean code beyond continues the search, since this code's errors were noise in the eye
            if errors_beyond == 0:
                previous, distance = beyond, distance + 2
                continue
            found.append(edge(code - direction, code, beyond, errors, errors_beyond))
            break
        else:
            # The code 32 on samples the neighbouring bit, so it fails without a visit
            found.append(lock + direction * (REACH + 0.5))
            unbounded += 1
    if unbounded == 2:
        raise TrainingError(f"no failing code on either side within {REACH} codes of the lock at {lock}")
    left, right = found
    return ScanEye(lock=lock, left=left, right=right, centre=(0.5 * (left + right)) % CODES)


def find_lock(errors_at, candidates):
    for code in candidates:
        if errors_at(code % CODES, None) == 0:
            return code % CODES
    raise TrainingError(f"the checker locked at none of codes {sorted(c % CODES for c in candidates)}")


def deskew(errors_at):
    """Data code at the mean of the even and odd eyes' centres, rounded once.

    errors_at(code, previous) is the PRBS7 checker's error count on the scan
    slicer's decisions at a code, reached by one step from previous. With
    previous None it is a lock attempt, which seeds the checker from the
    decisions themselves. The first eye is locked on codes 0,
    8, ..., 56, the second about 32 codes from the first one's centre. The
    data code is found to within 32 codes, since a code 32 on puts the even
    and odd slicers on each other's bits.
    """
    first = scan_eye(errors_at, find_lock(errors_at, range(0, CODES, LOCK_STEP)))
    opposite = int(np.floor(first.centre + 0.5)) + CODES // 2
    second = scan_eye(errors_at, find_lock(errors_at, [opposite + step for step in SECOND_EYE]))

    # Circular mean of the first centre and the second less 32 codes
    difference = (second.centre - first.centre) % CODES - CODES // 2
    centre = (first.centre + 0.5 * difference) % CODES
    code = int(np.floor(centre + 0.5)) % CODES
    return Deskew(data_code=code, scan_code=code, centre=centre, eyes=(first, second))


# ============================================================================
# Deskew on the model
# ============================================================================

def scan_stream(link, sampler, bits, start, neighbour_bits=None, scan_threshold=0.0, noise=0.0, seed=1):
    """Scan slicer decisions one a clock period, the first period's sample at start.

    Every start between minus one and two periods gives decisions in the same
    periods, so that streams of neighbouring codes line up.
    """
    period = 2 * link.unit_interval
    first = int(np.ceil((link.delay + link.unit_interval) / period)) + 1
    last = int(np.floor((float(link.launch(len(bits) - 1)) + link.delay) / period)) - 2
    if last - first < 2 * prbs.PRBS7[0]:
        raise ValueError(f"a pattern of {len(bits)} bits gives too few scan decisions")
    if not -period <= start <= 2 * period:
        raise ValueError(f"scan sample start {start:.4g} s is outside -1 to 2 clock periods")
    times = start + period * np.arange(first, last + 1)
    volts = link.waveform(bits, neighbour_bits, times)
    volts = volts + noise * np.random.default_rng(seed).standard_normal(times.size)
    return (volts - sampler.threshold("scan", scan_threshold) > 0).astype(np.int8)


def scan_table(link, sampler, bits, neighbour_bits=None):
    """Scan slicer input less vref at every code's samples, one row a code, in one waveform.

    Row c holds the samples of scan_stream at first_sample(c) modulo a period,
    from one period before scan_stream's first decision to two periods after
    its last, so that a row shifted by m periods gives the stream of a start
    m periods later. Returns the table and the decisions a stream holds.
    """
    period = 2 * link.unit_interval
    first = int(np.ceil((link.delay + link.unit_interval) / period)) + 1
    last = int(np.floor((float(link.launch(len(bits) - 1)) + link.delay) / period)) - 2
    if last - first < 2 * prbs.PRBS7[0]:
        raise ValueError(f"a pattern of {len(bits)} bits gives too few scan decisions")
    starts = np.array([sampler.first_sample(code, "scan") % period for code in range(CODES)])
    times = starts[:, None] + period * np.arange(first - 1, last + 3)[None, :]

    # One waveform on the sorted unique instants, which the model sums fastest
    unique, inverse = np.unique(times.ravel(), return_inverse=True)
    volts = link.waveform(bits, neighbour_bits, unique)[inverse].reshape(times.shape)
    return volts, last - first + 1


def scan_errors(link, sampler, bits, neighbour_bits=None, scan_threshold=0.0, noise=0.0, seed=1):
    """errors_at(code, previous) for the model: the PRBS7 checker on the scan slicer's decisions.

    The scan slicer samples on its own ck only, so it sees every second bit,
    which is PRBS7 again. At a lock attempt the checker seeds its register
    from seven decisions and counts the errors of the rest. It then runs
    free while the code steps, so that a sample on the neighbouring bit
    keeps failing. The interpolator moves its edge by one code step and never
    skips a clock edge, so each code's sample is taken within half a period
    of the previous code's, across the wrap too.
    """
    order = prbs.PRBS7[0]
    period = 2 * link.unit_interval
    threshold = sampler.threshold("scan", scan_threshold)
    state = {}

    # Every code's samples in one waveform, read a row at a time
    table, size = scan_table(link, sampler, bits, neighbour_bits)
    jitter = noise * np.random.default_rng(seed).standard_normal(size)

    def stream(code, start):
        if not -period <= start <= 2 * period:
            raise ValueError(f"scan sample start {start:.4g} s is outside -1 to 2 clock periods")
        shift = int(np.rint((start - sampler.first_sample(code, "scan") % period) / period))
        return (table[code, 1 + shift:1 + shift + size] + jitter - threshold > 0).astype(np.int8)

    def errors_at(code, previous=None):
        start = sampler.first_sample(code, "scan") % period
        if previous is None:
            decided = stream(code, start)
            if not decided[:order].any():
                return decided.size - order
            state["reference"] = prbs.extend(decided[:order], decided.size, order)
            state["starts"] = {code: start}
            return prbs.check_locked(decided[order:], state["reference"][order:])
        if "reference" not in state or previous not in state["starts"]:
            raise TrainingError(f"code {code} stepped from {previous}, which was not visited since the lock")
        before = state["starts"][previous]
        start = before + (start - before + period / 2) % period - period / 2
        state["starts"][code] = start
        return prbs.check_locked(stream(code, start)[order:], state["reference"][order:])
    return errors_at


def train(link, sampler, bits, neighbour_bits=None, noise=0.0, seed=1):
    """Deskew of one bit on the model."""
    return deskew(scan_errors(link, sampler, bits, neighbour_bits, noise=noise, seed=seed))


def centring_error(link, sampler, code, bits, neighbour_bits=None):
    """Distance of the even and odd samples from the middle of their eyes at vref, in seconds."""
    even, odd = centring_errors(link, [sampler], [code], bits, neighbour_bits)[0]
    return even, odd


def centring_errors(link, samplers, codes, bits, neighbour_bits=None):
    """Distance of the even and odd samples from their eyes' middle, one row a sampler and code."""
    return np.abs(link_model.eye_centres(link, samplers, codes, bits, neighbour_bits))


# ============================================================================
# Training of the bits of one corner
# ============================================================================

def calibrate_case(case):
    """Trim code and residual offset of each slicer from the case's untrimmed offsets."""
    top = (1 << model_case.TRIM_BITS) - 1
    return {slicer: calibrate_offset(offset, case["trim_lsb"], first_code=0, last_code=top,
                                     zero_code=1 << (model_case.TRIM_BITS - 1))
            for slicer, offset in model_case.check(case)["offsets"].items()}


def train_bits(case, skews):
    """Offset calibration and deskew of one bit at each skew, as the logic trains 16 bits.

    skews are in seconds, data later for a positive skew. Returns one dict a
    skew, in order, with the data code, the scan code and the trim codes.
    """
    return trained_skews(case, skews)[0]


def trained_skews(case, skews):
    """train_bits' entries with each skew's sampler, link and patterns built once for every skew."""
    link = model_case.link_of(case)
    bits = model_case.patterns()
    neighbours = model_case.neighbour_patterns(link, bits)
    trims = calibrate_case(case)
    residuals = {slicer: trim.residual for slicer, trim in trims.items()}
    codes = {slicer: trim.code for slicer, trim in trims.items()}
    trained, samplers = [], []
    for skew in skews:
        sampler = model_case.sampler_of(case, residuals, skew)
        result = train(link, sampler, bits["victim"], neighbours)
        trained.append({"skew": float(skew), "data_code": result.data_code, "scan_code": result.scan_code,
                        "trim": dict(codes)})
        samplers.append(sampler)
    return trained, samplers, link, bits["victim"], neighbours


# ============================================================================
# Skews on and off the grid
# ============================================================================

def quarter_code(unit_interval):
    return 2 * unit_interval / QUARTERS


def off_grid_skews(unit_interval, count=OFF_GRID, seed=OFF_GRID_SEED):
    """Skews drawn uniformly between -0.5 and +0.5 UI, each strictly between two quarter-code points.

    A draw nearer a grid point than GRID_GUARD is dropped, so the next draw
    takes its place and the same seed always gives the same skews.
    """
    if count < 1:
        raise ValueError(f"need at least one skew, got {count}")
    step = quarter_code(unit_interval)
    drawn = np.random.default_rng(seed).uniform(-0.5, 0.5, 2 * count + 16) * unit_interval
    distance = np.abs(drawn / step - np.rint(drawn / step))
    kept = drawn[distance > GRID_GUARD]
    if kept.size < count:
        raise ValueError(f"only {kept.size} of {drawn.size} draws lie off the grid")
    return kept[:count]


def sweep(case, skews):
    """The model's own training at each skew, and the worse of the even and odd centring errors in s."""
    trained, samplers, link, victim, neighbours = trained_skews(case, skews)
    errors = centring_errors(link, samplers, [entry["data_code"] for entry in trained], victim, neighbours)
    return trained, errors.max(axis=1)


# ============================================================================
# Worst centring
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Worst:
    part:  str
    error: float    # s, centring error, a magnitude
    skew:  float    # s, skew at which it occurs
    count: int      # skews in the part


def worst_of(part, errors, skews):
    """Largest centring error of one part and its skew."""
    errors, skews = np.asarray(errors, dtype=float), np.asarray(skews, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or errors.shape != skews.shape:
        raise ValueError(f"{part}: {errors.shape} errors for {skews.shape} skews")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(skews))):
        raise ValueError(f"{part}: an error or a skew is not finite")
    if np.any(errors < 0):
        raise ValueError(f"{part}: a centring error is negative, not a magnitude")
    index = int(np.argmax(errors))
    return Worst(part=part, error=float(errors[index]), skew=float(skews[index]), count=errors.size)


def worst_of_parts(parts):
    """The part whose worst centring error is largest, the first on a tie."""
    parts = list(parts)
    if not parts:
        raise ValueError("no part to take the worst of")
    return max(parts, key=lambda part: part.error)
