# ----------------------------------------------------------------------------
# test_bits.py   bit comparison, latency and framing search
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.bits import compare, frame, serialise
from model.prbs import generate

SENT = generate(127)


def delayed(bits, latency, fill=0):
    return np.concatenate([np.full(latency, fill, dtype=np.int8), bits, np.zeros(40, dtype=np.int8)])


# ============================================================================
# Latency search
# ============================================================================

@pytest.mark.parametrize("latency", [0, 1, 13, 30])
def test_exact_copy_at_its_delay(latency):
    assert compare(SENT, delayed(SENT, latency), 30) == (0, 127, latency)


def test_one_flipped_bit_gives_one_error():
    received = delayed(SENT, 9)
    received[9 + 50] ^= 1
    assert compare(SENT, received, 30) == (1, 127, 9)


def test_inverted_stream_is_never_error_free():
    received = delayed(1 - SENT, 9, fill=1)
    assert compare(SENT, received, 9, 9) == (127, 127, 9)
    errors, count, _ = compare(SENT, received, 30)
    # Over one period every other shift of PRBS7 agrees with its complement in 63 bits
    assert count == 127 and errors >= 63


def test_swapped_order_gives_the_same_result():
    received = delayed(SENT, 11)
    received[40] ^= 1
    forward = compare(SENT, received[:150], 20)
    backward = compare(received[:150], SENT, 0, -20)
    assert forward[:2] == backward[:2] and forward[0] == 1
    assert forward[2] == 11 and backward[2] == -11


def test_fewer_errors_wins_whichever_latency_is_searched_first():
    early, late = delayed(SENT, 3), delayed(SENT, 7)
    early[20] ^= 1
    mixed = late.copy()
    for received, expected in ((early, 3), (late, 7)):
        assert compare(SENT, received, 10)[2] == expected
    assert compare(SENT, mixed, 10) == (0, 127, 7)


def test_bad_input_raises():
    with pytest.raises(ValueError):
        compare([], SENT, 4)
    with pytest.raises(ValueError):
        compare(SENT, [], 4)
    with pytest.raises(ValueError):
        compare(SENT[:10], SENT[:10], 0)
    with pytest.raises(ValueError):
        compare(SENT, SENT[:40], 30)
    with pytest.raises(ValueError):
        compare(SENT, SENT + 1, 4)
    with pytest.raises(ValueError):
        compare(SENT, SENT, 2, 3)


# ============================================================================
# Demux streams
# ============================================================================

def test_serialise_interleaves_in_time_order():
    streams = np.zeros((8, 3), dtype=np.int8)
    streams[2, 1] = 1
    serial = serialise(streams)
    assert serial.size == 24 and np.flatnonzero(serial).tolist() == [8 * 1 + 2]


@pytest.mark.parametrize("first, latency", [(0, 0), (3, 5), (7, 17)])
def test_frame_finds_the_first_stream(first, latency):
    sent = generate(600)
    serial = delayed(sent, latency)[:8 * 60]
    # Stream first carries the first bit at each index
    streams = np.roll(serial.reshape(-1, 8).T, first, axis=0)
    errors, count, found, found_latency = frame(sent, streams, 40)
    assert (errors, found, found_latency) == (0, first, latency)
    assert count == 8 * 60 - 40


def test_frame_counts_an_error():
    sent = generate(600)
    serial = delayed(sent, 6)[:8 * 60]
    serial[100] ^= 1
    streams = np.roll(serial.reshape(-1, 8).T, 2, axis=0)
    assert frame(sent, streams, 40)[:1] == (1,)


def test_bad_streams_raise():
    with pytest.raises(ValueError):
        serialise(np.zeros((7, 10)))
    with pytest.raises(ValueError):
        serialise(np.zeros((8, 0)))
    with pytest.raises(ValueError):
        serialise(np.full((8, 4), 2))
