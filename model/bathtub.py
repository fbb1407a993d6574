# ----------------------------------------------------------------------------
# model/bathtub.py   timing bathtub and margin at 1e-12, an estimate
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
from scipy import optimize, special

from measure import eye as eye_measure
from model import link as link_model

RANDOM_JITTER = 1.5e-12     # s rms
NOISE         = 2e-3        # V rms at the slicer input
TARGET        = 1e-12       # bit error ratio


def q_function(x):
    """Q(x) = P(N(0, 1) > x)."""
    return special.ndtr(-np.asarray(x, dtype=float))


# ============================================================================
# Bathtub from edges
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Edges:
    """Each sampled bit's last crossing before and first after its instant, relative to it.

    NaN marks a side with no crossing within one UI. sigma is the rms time
    spread of each edge.
    """
    before:       np.ndarray
    after:        np.ndarray
    sigma_before: np.ndarray
    sigma_after:  np.ndarray


def edge_sigma(slope, random_jitter=RANDOM_JITTER, noise=NOISE):
    """sigma_t = sqrt(RJ^2 + (noise / |dv/dt|)^2), a missing edge giving NaN."""
    slope = np.asarray(slope, dtype=float)
    with np.errstate(divide="ignore"):
        return np.sqrt(random_jitter ** 2 + (noise / np.abs(slope)) ** 2)


def error_rate(offset, edges):
    """BER(tau) = mean over bits of Q((tau - t_before) / sigma) + Q((t_after - tau) / sigma).

    A bit's error chance is that noise and jitter carry one of its own edges
    past the sample. Sides without an edge add nothing, so the transition
    density is taken from the pattern.
    """
    offset = np.atleast_1d(np.asarray(offset, dtype=float))[:, None]
    early = q_function((offset - edges.before) / edges.sigma_before)
    late = q_function((edges.after - offset) / edges.sigma_after)
    rate = np.nansum(early, axis=1) + np.nansum(late, axis=1)
    return rate / edges.before.size


def opening(edges, target=TARGET):
    """Left and right offsets where the bathtub meets target, about its lowest point.

    Returns (left, right) in seconds, equal at the lowest point when the eye
    does not reach the target.
    """
    lowest = 0.5 * (np.nanmax(edges.before) + np.nanmin(edges.after))
    if not np.isfinite(lowest):
        raise ValueError("no edge on one side of the eye, the bathtub has no wall")

    def excess(tau):
        return np.log(max(error_rate(tau, edges)[0], 1e-300)) - np.log(target)

    if excess(lowest) >= 0:
        return lowest, lowest
    span = 2 * max(np.nanmax(np.abs(edges.before)), np.nanmax(np.abs(edges.after))) + 1e-9
    left = optimize.brentq(excess, lowest - span, lowest, xtol=1e-16)
    right = optimize.brentq(excess, lowest, lowest + span, xtol=1e-16)
    return left, right


# ============================================================================
# Bathtub of the model
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Bathtub:
    offsets:      np.ndarray    # s, about the trained sample instants
    error_rates:  np.ndarray
    left:         float         # s, bathtub wall at the target, about the trained instant
    right:        float
    opening:      float         # s, right - left, an estimate
    opening_ui:   float
    margin:       float         # s, smaller distance from the trained instant to a wall, less clock jitter
    margin_ui:    float


def bathtub(link, sampler, bits, code, neighbour_bits=None, random_jitter=RANDOM_JITTER, noise=NOISE,
            clock_jitter=0.0, target=TARGET, points=251):
    """Bathtub of the even and odd slicers at their effective thresholds, an estimate.

    Edges are found on the model's waveform for the bits given, at vref plus
    each slicer's residual offset. clock_jitter is the sampling clock's peak
    deterministic jitter (the clock lane's crosstalk), taken off the margin
    about the trained instant on each side and left out of the opening.
    """
    bits = link_model.check_bits("bits", bits)
    time = link.grid(bits.size)
    volts = link.waveform(bits, neighbour_bits, time)
    ui = link.unit_interval

    sides = [[], [], [], []]
    for slicer in ("even", "odd"):
        index, times = link_model.sample_plan(link, sampler, code, bits.size, slicer)
        found = eye_measure.edges(time, volts, times, bits[index], sampler.threshold(slicer), ui)
        for side, values in zip(sides, found):
            side.append(values)
    before, after, slope_before, slope_after = (np.concatenate(side) for side in sides)

    # No crossing within one UI on a side means no edge there
    before = np.where(np.isnan(slope_before), np.nan, before)
    after = np.where(np.isnan(slope_after), np.nan, after)
    edges = Edges(before, after, edge_sigma(slope_before, random_jitter, noise),
                  edge_sigma(slope_after, random_jitter, noise))

    left, right = opening(edges, target)
    offsets = np.linspace(-ui, ui, points)
    margin = min(-left, right) - clock_jitter
    return Bathtub(offsets=offsets, error_rates=error_rate(offsets, edges), left=left, right=right,
                   opening=right - left, opening_ui=(right - left) / ui, margin=margin, margin_ui=margin / ui)
