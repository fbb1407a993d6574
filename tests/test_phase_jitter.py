# ----------------------------------------------------------------------------
# test_phase_jitter.py   jittered quadrature sources of the pi jitter deck
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import phase_jitter  # noqa: E402

PERIOD = phase_jitter.PERIOD


# ============================================================================
# Edge offsets
# ============================================================================

def test_offsets_have_the_stated_rms():
    offsets = phase_jitter.edge_offsets(periods=2000)
    assert offsets.shape == (4, 4000)
    assert np.std(offsets) == pytest.approx(phase_jitter.JITTER, rel=0.05)
    assert abs(np.mean(offsets)) < 0.05 * phase_jitter.JITTER


def test_offsets_repeat_with_the_seed_and_differ_without():
    first = phase_jitter.edge_offsets(seed=3)
    assert np.array_equal(first, phase_jitter.edge_offsets(seed=3))
    assert not np.array_equal(first, phase_jitter.edge_offsets(seed=4))


@pytest.mark.parametrize("periods, jitter", [(0, 1e-12), (10, -1e-12)])
def test_offsets_refuse_a_garbled_request(periods, jitter):
    with pytest.raises(ValueError):
        phase_jitter.edge_offsets(periods=periods, jitter=jitter)


# ============================================================================
# Corners of one phase
# ============================================================================

def test_corners_without_jitter_lie_on_the_pulse_grid():
    start = 62.5e-12
    corners = phase_jitter.points(start, np.zeros(4))
    times = [time for time, _, _ in corners]
    levels = [level for _, _, level in corners]
    first = phase_jitter.START + start
    assert times == pytest.approx([0.0, first, first + 15e-12, first + PERIOD / 2, first + PERIOD / 2 + 15e-12,
                                   first + PERIOD, first + PERIOD + 15e-12, first + 1.5 * PERIOD,
                                   first + 1.5 * PERIOD + 15e-12])
    assert levels == [0, 0, 1, 1, 0, 0, 1, 1, 0]


def test_corners_refuse_edges_out_of_order():
    with pytest.raises(ValueError):
        phase_jitter.points(0.0, np.array([0.0, -200e-12]))


# ============================================================================
# Include file
# ============================================================================

def test_committed_include_is_the_generators_output():
    assert phase_jitter.OUTPUT.read_text() == phase_jitter.sources()


def test_include_holds_four_sources_whose_edges_follow_the_offsets():
    text = phase_jitter.sources(periods=3)
    names = re.findall(r"(?m)^V(\w+)\s+s(\w+)\s+0\s+PWL\(", text)
    assert names == [("i", "i"), ("q", "q"), ("ib", "ib"), ("qb", "qb")]
    offsets = phase_jitter.edge_offsets(periods=3)
    pairs = re.findall(r"\{([-+.e\d]+)\+jitterscale\*\(([-+.e\d]+)\)\}", text)
    assert len(pairs) == 4 * (1 + 2 * 2 * 3)
    # Second corner of q is its first rise at 312.5 ps plus its first offset.
    second = pairs[(1 + 4 * 3) + 1]
    assert float(second[0]) == pytest.approx(phase_jitter.START + 62.5e-12)
    assert float(second[1]) == pytest.approx(offsets[1][0], rel=1e-3)
