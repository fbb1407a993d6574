# ----------------------------------------------------------------------------
# measure/lane.py   demux words, bit alignment and lane figures
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from measure import bits as bit_measure
from measure import eye as eye_measure

PAIR_SWAP = [1, 0, 3, 2, 5, 4, 7, 6]    # odd decision of each pair first


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


# ============================================================================
# Demux words
# ============================================================================

def rising_crossings(time, volts, level):
    """Times at which volts rises through level."""
    times, slopes = eye_measure.crossings(time, volts, level)
    return times[slopes > 0]


def demux_words(time, clock, outputs, level, after):
    """Outputs read at each rising edge of their write clock later than after, one row a word.

    Returns (rows of 0 and 1, edge times). A clock that never rises after the
    given time gives no word, which fails.
    """
    time = np.asarray(time, dtype=float)
    outputs = [np.asarray(output, dtype=float) for output in outputs]
    if not outputs or any(output.shape != time.shape for output in outputs):
        raise ValueError("every output must be sampled on the clock's time axis")
    edges = rising_crossings(time, clock, _finite("level", level))
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError(f"the write clock has no rising edge after {after:.6g} s")
    rows = np.array([[np.interp(edge, time, output) > level for output in outputs] for edge in edges])
    return rows.astype(np.int8), edges


# ============================================================================
# Framing of even and odd pairs
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Framing:
    errors:  int
    bits:    int           # bits compared
    first:   int           # stream that carries the first bit of each word
    latency: int           # serial[k + latency] carries sent[k]
    swapped: bool          # odd decision of each pair taken as the earlier one
    serial:  np.ndarray    # received bits in the order that the framing found


def frame_pairs(sent, words, max_latency, min_latency=0):
    """Framing of words of four even and four odd decisions, e0 o0 e1 o1 ..., in either pair order.

    Each order is framed by bits.frame, and the one with fewer errors is kept,
    the order as read on a tie.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != bit_measure.STREAMS:
        raise ValueError(f"words must be rows of {bit_measure.STREAMS} decisions, got shape {words.shape}")
    best = None
    for swapped in (False, True):
        streams = (words[:, PAIR_SWAP] if swapped else words).T
        errors, count, first, latency = bit_measure.frame(sent, streams, max_latency, min_latency)
        if best is None or errors < best.errors:
            serial = bit_measure.serialise(np.roll(streams, -first, axis=0))
            best = Framing(errors, count, first, latency, swapped, serial)
    return best


# ============================================================================
# Samples and the bits they decide
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Samples:
    times:     np.ndarray    # s, sample instants in time order
    odd:       np.ndarray    # True for samples of the odd slicer
    decisions: np.ndarray    # level against vref at each instant, 0 or 1


def samples(time, even_clock, odd_clock, even_input, odd_input, clock_level, sampling, vref, window):
    """Instants of both slicers, sampling after their clock's rising crossing, with the level each sees.

    Each slicer's sample is read on its own input. Only instants inside the
    window (start, stop) are kept, and the two slicers must alternate there.
    """
    sampling, vref = _finite("sampling", sampling), _finite("vref", vref)
    even = rising_crossings(time, even_clock, clock_level) + sampling
    odd = rising_crossings(time, odd_clock, clock_level) + sampling
    times = np.concatenate([even, odd])
    is_odd = np.concatenate([np.zeros(even.size, bool), np.ones(odd.size, bool)])
    order = np.argsort(times, kind="stable")
    times, is_odd = times[order], is_odd[order]
    keep = (times > window[0]) & (times < window[1])
    times, is_odd = times[keep], is_odd[keep]
    if times.size < 2 * bit_measure.MINIMUM_BITS:
        raise ValueError(f"only {times.size} samples inside the window")
    if np.any(is_odd[1:] == is_odd[:-1]):
        raise ValueError("even and odd samples do not alternate")
    level = np.where(is_odd, np.interp(times, time, odd_input), np.interp(times, time, even_input))
    return Samples(times, is_odd, (level > vref).astype(np.int8))


def sample_latency(found, framing, max_latency, min_latency):
    """Offset R with serial[i + R] the demux decision of sample i, from the sampled levels.

    Returns (R, disagreements, compared). The slicers decide on those levels,
    so more than one disagreement in four means the samples are not the
    demux's, which fails.
    """
    errors, count, latency = bit_measure.compare(found.decisions, framing.serial, max_latency, min_latency)
    if 4 * errors > count:
        raise ValueError(f"sampled levels disagree with the demux in {errors} of {count} decisions at best")
    return latency, errors, count


@dataclasses.dataclass(frozen=True)
class EyeBits:
    times:  np.ndarray    # s, instants of the kept samples
    odd:    np.ndarray    # True for the odd slicer's
    index:  np.ndarray    # bit of the sent pattern that each decides
    slot:   np.ndarray    # launch slot of that bit, UI after the first launch slot
    shift:  int           # slot less index, the transmit latency in UI


def eye_bits(found, framing, latency, sent_count, first, last, launch_zero, delay, unit_interval):
    """Sent bit and launch slot of each sample, from the comparison's latency.

    Sample i decides serial bit i + latency, which carries sent bit
    i + latency - framing.latency. Bits first to last - 1 are kept. The launch
    slot is the one whose middle, launch_zero + slot UI + delay + UI / 2,
    lies nearest the sample, and slot less index must be the same for every
    kept sample.
    """
    unit_interval = _finite("unit_interval", unit_interval)
    index = np.arange(found.times.size) + latency - framing.latency
    keep = (index >= first) & (index < min(last, sent_count))
    if np.count_nonzero(keep) < bit_measure.MINIMUM_BITS:
        raise ValueError(f"only {np.count_nonzero(keep)} samples decide bits {first} to {last - 1}")
    times, index = found.times[keep], index[keep]
    slot = np.rint((times - launch_zero - delay - unit_interval / 2) / unit_interval).astype(int)
    shifts = np.unique(slot - index)
    if shifts.size != 1:
        raise ValueError(f"samples give transmit latencies {shifts.tolist()} UI, not one")
    return EyeBits(times, found.odd[keep], index, slot, int(shifts[0]))


def slot_pattern(sent, shift, slots, word=8):
    """Bit on the line in each launch slot, slot n carrying sent bit n - shift.

    Before the first sent bit the line repeats the first word, and after the
    last one the last word, as a serialiser holding its input does.
    """
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size < word or sent.size % word or not np.all((sent == 0) | (sent == 1)):
        raise ValueError(f"sent must be whole words of {word} bits of 0 and 1, got shape {sent.shape}")
    index = np.arange(int(slots)) - int(shift)
    index = np.where(index < 0, index % word, index)
    index = np.where(index >= sent.size, sent.size - word + index % word, index)
    return sent[index].astype(np.int8)


# ============================================================================
# Eyes of the two slicers
# ============================================================================

@dataclasses.dataclass(frozen=True)
class SlicerEyes:
    height:      float    # V, worse of even and odd
    width:       float    # s, worse of even and odd
    height_even: float
    height_odd:  float
    width_even:  float
    width_odd:   float


def slicer_eyes(time, even_input, odd_input, chosen, bits, vref, unit_interval):
    """Eye of each slicer on its own input at its own instants, and the worse of the two."""
    figures = {}
    for name, volts, mask in (("even", even_input, ~chosen.odd), ("odd", odd_input, chosen.odd)):
        times, sent = chosen.times[mask], np.asarray(bits)[chosen.index[mask]]
        figures[name] = (eye_measure.eye_height(time, volts, times, sent),
                         eye_measure.eye_width(time, volts, times, sent, vref, unit_interval))
    return SlicerEyes(height=min(figures["even"][0], figures["odd"][0]),
                      width=min(figures["even"][1], figures["odd"][1]),
                      height_even=figures["even"][0], height_odd=figures["odd"][0],
                      width_even=figures["even"][1], width_odd=figures["odd"][1])


# ============================================================================
# Figures
# ============================================================================

def step_delay(time, rise, fall, level):
    """Mean time of the rising and falling steps' first crossings of level."""
    rise_at, _ = eye_measure.crossings(time, rise, _finite("level", level))
    fall_at, _ = eye_measure.crossings(time, fall, level)
    if rise_at.size == 0 or fall_at.size == 0:
        raise ValueError("a step response never crosses the level")
    return float(0.5 * (rise_at[0] + fall_at[0]))


def bit_count(start, stop, unit_interval):
    """Whole bits between the first and last sample instants, which lie a whole number of UI apart."""
    start, stop, unit_interval = _finite("start", start), _finite("stop", stop), _finite("unit_interval",
                                                                                            unit_interval)
    if not (stop > start and unit_interval > 0):
        raise ValueError(f"no bits from {start:.6g} to {stop:.6g} s")
    count = (stop - start) / unit_interval
    if abs(count - round(count)) > 0.25:
        raise ValueError(f"{count:.3f} UI between the samples is not a whole number of bits")
    return int(round(count))


def agreement_pct(model, transistors):
    """|model - transistors| / |transistors| in percent."""
    model, transistors = _finite("model", model), _finite("transistors", transistors)
    if transistors == 0:
        raise ValueError("the transistor figure is zero, so no agreement can be formed")
    return abs(model - transistors) / abs(transistors) * 100


@dataclasses.dataclass(frozen=True)
class PhaseAgreement:
    even:  float           # %, model's even eye against the lane's even eye
    odd:   float           # %, odd against odd
    worse: float           # %, the larger of the two


def phase_agreement_pct(model_even, model_odd, transistors_even, transistors_odd):
    """Agreement of each phase with the same phase of the transistors, the worse reported.

    Each side's worse phase is not compared with the other's, because two
    sides whose phases differ can share the same worse figure.
    """
    even = agreement_pct(model_even, transistors_even)
    odd = agreement_pct(model_odd, transistors_odd)
    return PhaseAgreement(even=even, odd=odd, worse=max(even, odd))
