# ----------------------------------------------------------------------------
# phase_jitter.py   seeded jittered quadrature sources for the pi jitter deck
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD   = 250e-12
EDGE     = 15e-12
PERIODS  = 80
JITTER   = 1.7e-12          # rms of each edge at a scale of 1
SCALE    = 4                # largest jitter scale that keeps every edge in order
SEED     = 20
PHASES   = (("i", 0.0), ("q", 62.5e-12), ("ib", 125e-12), ("qb", 187.5e-12))
START    = PERIOD           # first rise of i, so that no jittered edge comes before 0
OUTPUT   = Path(__file__).resolve().parent / "pi_jitter_sources.inc"


# ============================================================================
# Edges
# ============================================================================

def edge_offsets(periods=PERIODS, jitter=JITTER, seed=SEED):
    """Offsets in s of every rising and falling edge, one row a phase, rise and fall alternating."""
    if periods < 1 or jitter < 0:
        raise ValueError(f"periods {periods} and jitter {jitter} must be at least 1 and 0")
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, jitter, size=(len(PHASES), 2 * periods))
    # Keep each edge inside its half period at the largest scale, so that no
    # two edges of a phase cross.
    limit = (PERIOD / 2 - 2 * EDGE) / 2 / SCALE
    return np.clip(offsets, -limit, limit)


def points(start, offsets, scale=1.0):
    """PWL corners of one phase as (grid time, offset, level): low until its first rise, each edge over EDGE."""
    corners = [(0.0, 0.0, 0)]
    for index, offset in enumerate(offsets):
        time = START + start + index * PERIOD / 2
        before, after = (0, 1) if index % 2 == 0 else (1, 0)
        corners += [(time, offset, before), (time + EDGE, offset, after)]
    times = [time + scale * offset for time, offset, _ in corners]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("edges out of order")
    return corners


# ============================================================================
# Include file
# ============================================================================

def sources(periods=PERIODS, jitter=JITTER, seed=SEED):
    """Text of the four PWL sources, named V<phase> into s<phase>, swinging to {vdd}.

    Each edge sits at its grid time plus jitterscale times its offset, so the
    deck sets the rms with .param jitterscale, from 0 to SCALE.
    """
    offsets = edge_offsets(periods, jitter, seed)
    rule = "* " + "-" * 76
    lines = [rule, "* pi_jitter_sources.inc   jittered quadrature sources of the pi jitter deck", rule, "",
             "* Written by benches/blocks/phase_jitter.py, do not edit.",
             f"* {periods} periods, {jitter * 1e12:g} ps rms on every edge times jitterscale, seed {seed}."]
    for (phase, start), row in zip(PHASES, offsets):
        for scale in (0.0, SCALE):
            points(start, row, scale)
        corners = points(start, row)
        values = [f"{{{time:.6e}+jitterscale*({offset:.4e})}} {'{vdd}' if level else '0'}"
                  for time, offset, level in corners]
        lines.append(f"V{phase:<3}s{phase:<3}0  PWL(")
        lines += ["+ " + " ".join(values[first:first + 8]) for first in range(0, len(values), 8)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pi jitter deck's phase sources")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    arguments.output.write_text(sources())
    return 0


if __name__ == "__main__":
    sys.exit(main())
