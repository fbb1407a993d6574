# ----------------------------------------------------------------------------
# logic_cases.py   model cases and lane settings of the logic bench
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from cosim import tables
from model import training

ROOT       = Path(__file__).resolve().parents[2]
TT_CASE    = ROOT / "tests" / "cases" / "model_tt.json"
UI         = 125e-12
CODE       = 2 * UI / tables.CODES
QUARTER    = CODE / 4
TARGETS    = (62, 63, 0, 1)         # eye centres across the code wrap
EDGE_TARGET = 63.5                  # left eye edge of the margin scan's bit, on the wrap
SCAN_BIT   = 6
SEED       = 7


def tt_case():
    if not TT_CASE.is_file():
        raise AssertionError(f"the tt model case {TT_CASE.relative_to(ROOT)} is missing")
    return json.loads(TT_CASE.read_text())


def synthetic_case(tau=40e-12, delay=150e-12, swing=0.236, offsets=(0.04, -0.04, 0.0)):
    """First-order steps, an ideal interpolator and the lane's slicer offsets."""
    time = np.arange(0.0, 3e-9, 0.25e-12)
    moved = 1 - np.exp(-np.clip(time - delay, 0, None) / tau)
    return {"corner": "synthetic", "vdd": 0.7, "unit_interval": UI, "time": time.tolist(),
            "rise": (swing * moved).tolist(), "fall": (swing * (1 - moved)).tolist(),
            "neighbour_rise": [], "neighbour_fall": [], "low": 0.0, "high": swing, "vref": swing / 2,
            "data_delay": (np.arange(tables.CODES) * CODE).tolist(), "duty_error": 0.0,
            "sampling_instant": 10e-12, "path_offset": -UI, "trim_lsb": 2.84e-3,
            "offsets": dict(zip(tables.SLICERS, offsets))}


# ============================================================================
# Eyes of the tables
# ============================================================================

def heights(built, bit, slicer="even"):
    """Worst margin of a slicer's samples, V a code, for each of its two eyes 32 codes apart.

    The bits are those nearest the samples at code 0, so that an eye keeps its
    bit as the code moves. Codes near 63 see the bit two on, the same eye one
    clock period later.
    """
    slicer = tables.SLICERS.index(slicer)
    volts = built.volts[bit, slicer]
    first = built.index[bit, slicer, 0]
    margins = {frame: (volts * (2.0 * built.pattern[first + frame] - 1)).min(axis=1) for frame in (-1, 0, 1, 2)}
    return np.maximum(margins[0], margins[2]), np.maximum(margins[-1], margins[1])


def open_runs(height):
    """Open stretches of the code circle, each (first edge, last edge) in codes, edges interpolated."""
    is_open = height > 0
    if is_open.all() or not is_open.any():
        return []
    runs = []
    codes = tables.CODES
    for start in range(codes):
        if is_open[start] and not is_open[start - 1]:
            stop = start
            while is_open[(stop + 1) % codes]:
                stop += 1
            first, last = height[start], height[stop % codes]
            left = start - first / (first - height[start - 1])
            right = stop + last / (last - height[(stop + 1) % codes])
            runs.append((left, right))
    return runs


def centres(built, bit, slicer="even"):
    """Middle of each eye's open stretch, codes modulo 64."""
    found = []
    for height in heights(built, bit, slicer):
        found += [((left + right) / 2) % tables.CODES for left, right in open_runs(height)]
    return found


def circular(codes, period=tables.CODES):
    """Distance on the code circle, signed, within half the period."""
    return (np.asarray(codes) + period / 2) % period - period / 2


# ============================================================================
# Skews and lanes
# ============================================================================

def deskew_skews(case):
    """Skews of the 16 bits.

    Bits 0 and 1 are at -0.5 and +0.5 UI, bits 2 to 5 have eyes centred at
    codes 62, 63, 0 and 1, and bit 6 has an eye whose left edge lies on the
    code wrap for the margin scan. Deskew locks first at code 0 or 8, so it
    trains bit 6 into that eye. The rest are drawn in quarter codes. The
    interpolator is not linear, so the placed bits are corrected on the
    tables three times.
    """
    def placed(built, bit, target):
        if target == EDGE_TARGET:
            found = [left for height in heights(built, bit) for left, _ in open_runs(height)]
        else:
            found = centres(built, bit)
        return min(found, key=lambda code: abs(circular(code - target)))

    generator = np.random.default_rng(SEED)
    steps = generator.choice(np.arange(-63, 64), tables.BITS - 7, replace=False)
    skews = np.array([-0.5 * UI, 0.5 * UI] + [0.0] * 5 + [float(step) * QUARTER for step in steps])
    targets = dict(zip(range(2, 7), TARGETS + (EDGE_TARGET,)))
    for _ in range(3):
        built = tables.build(case, skews)
        for bit, target in targets.items():
            skews[bit] += float(circular(target - placed(built, bit, target), tables.CODES / 2)) * CODE
    return skews


def trained_shifts(built):
    """Bits by which the model's trained data code moves each bit's decisions from those of code 0.

    A code at or past 32 is reached from code 0 the short way down, a turn
    that moves the decisions one clock period earlier.
    """
    victim, neighbours = tables.patterns(built.link)
    shifts = np.zeros(tables.BITS, dtype=int)
    for bit, sampler in enumerate(built.samplers):
        code = training.train(built.link, sampler, victim, neighbours).data_code
        first = built.index[bit, 0, :, 0]
        shifts[bit] = first[code] - first[0] - (2 if code >= tables.CODES // 2 else 0)
    return shifts


def training_lane(built=None, seed=SEED):
    """Every divider start state, both FIFO halves and both eye parities, one combination a bit.

    The FIFO pairs its writes by time, so the other half is reached by 8 bits
    more loopback delay, one write clock period, and the other parity by one
    bit more. With one clock phase for all bits the 16 combinations give the
    16 bit offsets. The trained data code moves a bit's decisions through the
    eye, so with the tables given each loop delay takes up that move.
    """
    lane = tables.Lane.draw(seed)
    bits = np.arange(tables.BITS)
    lane.phases = np.full(tables.BITS, lane.phases[0])
    lane.data_starts = bits % 4
    lane.loop_delays = (bits // 4) % 2 + 8 * (bits // 8)
    if built is not None:
        lane.loop_delays = (lane.loop_delays + trained_shifts(built)) % 16
    return lane
