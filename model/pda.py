# ----------------------------------------------------------------------------
# model/pda.py   worst-case eye by peak-distortion analysis
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

PHASE_STEPS = 125       # neighbour phases tried over one UI, 1 ps apart at 8 Gb/s


@dataclasses.dataclass(frozen=True)
class PeakDistortion:
    height:          float      # V, worst one less worst zero
    worst_one:       float      # V, lowest level of a sampled one
    worst_zero:      float      # V, highest level of a sampled zero
    neighbour_delay: float      # s, neighbours' launch after the victim's


# ============================================================================
# Cursors
# ============================================================================

def elapsed(link, sample_offset, parity=0):
    """Time from the launch of bit j (relative to the sampled bit) to the sample, for every j that matters.

    Bits launched after the sample add nothing, and bits launched more than the
    step's length before it have settled, so j runs between those two.
    """
    ui = link.unit_interval
    first = -int(np.ceil((link.time[-1] - sample_offset) / ui)) - 1
    last = int(np.ceil(sample_offset / ui)) + 1
    j = np.arange(first, last + 1)
    launch = link.launch(parity + j) - link.launch(parity)
    return j, sample_offset - launch


def pulse_cursors(link, sample_offset, parity=0):
    """Cursors of the rising step's one-bit pulse, p_j = s(t_j) - s(t_j - UI), for bit j."""
    j, times = elapsed(link, sample_offset, parity)
    cursors = link.step(link.rise, times) - link.step(link.rise, times - link.unit_interval)
    return j, cursors


# ============================================================================
# Worst case
# ============================================================================

def extreme(link, rise, fall, times, main=None, minimise=True):
    """Lowest (or highest) level one line adds at the sample over every bit sequence.

    The level is v(b_first) plus a rising or falling step at each transition,
    a sum over neighbouring bit pairs, so the extreme over all sequences is
    found exactly by dynamic programming on the last bit. main = (position,
    bit) holds the sampled bit. With equal rising and falling steps this is
    the classic sum of the worst cursors.
    """
    pick = np.minimum if minimise else np.maximum
    barred = np.inf if minimise else -np.inf
    up, down = link.step(rise, times), link.step(fall, times)

    best = np.array([rise[0], fall[0]], dtype=float)
    for j in range(len(times)):
        if j > 0:
            best = np.array([pick(best[0], best[1] + down[j]), pick(best[1], best[0] + up[j])])
        if main is not None and j == main[0]:
            best[1 - main[1]] = barred
    return float(pick(best[0], best[1]))


def worst_eye(link, sample_offset, parity=0, neighbour_delay=0.0):
    """Worst-case eye height at a sample offset, neighbours launched neighbour_delay after the victim."""
    j, times = elapsed(link, sample_offset, parity)
    main = int(np.flatnonzero(j == 0)[0])
    one = extreme(link, link.rise, link.fall, times, (main, 1), minimise=True)
    zero = extreme(link, link.rise, link.fall, times, (main, 0), minimise=False)
    for rise, fall in zip(link.neighbour_rise, link.neighbour_fall):
        one += extreme(link, rise, fall, times - neighbour_delay, minimise=True)
        zero += extreme(link, rise, fall, times - neighbour_delay, minimise=False)
    return PeakDistortion(height=one - zero, worst_one=one, worst_zero=zero, neighbour_delay=neighbour_delay)


def worst_neighbour_phase(link, sample_offset, parity=0, steps=PHASE_STEPS):
    """Lowest worst-case eye over neighbour delays of 0 to one UI, both neighbours together."""
    delays = np.arange(steps) * link.unit_interval / steps
    results = [worst_eye(link, sample_offset, parity, delay) for delay in delays]
    return min(results, key=lambda result: result.height)


def figures(link, sample_offset, parity=0, steps=PHASE_STEPS):
    """Worst-case eye with aligned neighbours, and at their worst phase as a stated limit."""
    aligned = worst_eye(link, sample_offset, parity)
    worst = worst_neighbour_phase(link, sample_offset, parity, steps)
    return {"pda_height_mv":      aligned.height * 1e3,
            "pda_worst_phase_mv": worst.height * 1e3,
            "pda_worst_phase_ps": worst.neighbour_delay * 1e12}
