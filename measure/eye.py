# ----------------------------------------------------------------------------
# measure/eye.py   eye height and width at given sample instants
# ----------------------------------------------------------------------------

import numpy as np


# ============================================================================
# Input checks
# ============================================================================

def _waveform(time, volts):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.ndim != 1 or time.size < 2 or time.size != volts.size:
        raise ValueError(f"time and volts must be 1-D of equal length, at least 2, got {time.shape} and {volts.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("time or volts holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, volts


def _samples(time, sample_times, bits, margin=0.0):
    sample_times, bits = np.asarray(sample_times, dtype=float), np.asarray(bits)
    if sample_times.ndim != 1 or sample_times.size == 0 or sample_times.shape != bits.shape:
        raise ValueError(f"sample_times and bits must be 1-D of equal, non-zero length, "
                         f"got {sample_times.shape} and {bits.shape}")
    if not np.all(np.isfinite(sample_times)):
        raise ValueError("sample_times holds NaN or infinity")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if sample_times.min() - margin < time[0] or sample_times.max() + margin > time[-1]:
        raise ValueError(f"sample instants (with {margin:.3g} s either side) leave the waveform "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    return sample_times, bits.astype(int)


# ============================================================================
# Crossings
# ============================================================================

def crossings(time, volts, level):
    """Times at which volts crosses level, linearly interpolated, with the slope there."""
    time, volts = _waveform(time, volts)
    above = volts >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    slope = (v1 - v0) / (t1 - t0)
    return t0 + (level - v0) / slope, slope


def edges(time, volts, sample_times, bits, vref, unit_interval):
    """Each bit's last vref crossing before its instant and first after, relative to the instant.

    A side with no crossing within one UI is set to one UI. For a bit sampled on
    the wrong side of vref the two are swapped, so that the bit's opening
    (after less before) is negative.
    """
    time, volts = _waveform(time, volts)
    if not (np.isfinite(vref) and np.isfinite(unit_interval) and unit_interval > 0):
        raise ValueError("vref and unit_interval must be finite, unit_interval positive")
    sample_times, bits = _samples(time, sample_times, bits, margin=unit_interval)
    times, slopes = crossings(time, volts, vref)

    before = np.full(bits.size, -unit_interval)
    after = np.full(bits.size, unit_interval)
    slope_before = np.full(bits.size, np.nan)
    slope_after = np.full(bits.size, np.nan)
    if times.size:
        last = np.searchsorted(times, sample_times, side="right") - 1
        first = last + 1
        has_before = last >= 0
        has_after = first < times.size
        last_time = np.where(has_before, times[np.clip(last, 0, None)] - sample_times, -np.inf)
        first_time = np.where(has_after, times[np.clip(first, None, times.size - 1)] - sample_times, np.inf)
        near_before = last_time >= -unit_interval
        near_after = first_time <= unit_interval
        before[near_before] = last_time[near_before]
        after[near_after] = first_time[near_after]
        slope_before[near_before] = slopes[last[near_before]]
        slope_after[near_after] = slopes[first[near_after]]

    # Wrong side: the crossings bound the error region, so swap them
    level = np.interp(sample_times, time, volts)
    wrong = np.where(bits == 1, level <= vref, level >= vref)
    before[wrong], after[wrong] = after[wrong].copy(), before[wrong].copy()
    slope_before[wrong], slope_after[wrong] = slope_after[wrong].copy(), slope_before[wrong].copy()
    return before, after, slope_before, slope_after


# ============================================================================
# Eye figures
# ============================================================================

def eye_height(time, volts, sample_times, bits):
    """Lowest one less highest zero at the sample instants, in volts, negative when closed."""
    time, volts = _waveform(time, volts)
    sample_times, bits = _samples(time, sample_times, bits)
    if bits.min() == bits.max():
        raise ValueError("eye height needs both ones and zeros among the sampled bits")
    level = np.interp(sample_times, time, volts)
    return float(level[bits == 1].min() - level[bits == 0].max())


def eye_width(time, volts, sample_times, bits, vref, unit_interval):
    """Opening at vref about the sample instants, in seconds, negative when closed.

    width = min(first crossing after) - max(last crossing before), each relative
    to its own bit's instant and looked for within one UI.
    """
    before, after, _, _ = edges(time, volts, sample_times, bits, vref, unit_interval)
    return float(after.min() - before.max())


def eye_centre(time, volts, sample_times, bits, vref, unit_interval):
    """Middle of the opening at vref, in seconds after the sample instants."""
    before, after, _, _ = edges(time, volts, sample_times, bits, vref, unit_interval)
    return float(0.5 * (after.min() + before.max()))
