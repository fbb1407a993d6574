# ----------------------------------------------------------------------------
# measure/bits.py   bit comparison, latency and word framing search
# ----------------------------------------------------------------------------

import numpy as np

MINIMUM_BITS = 16       # fewer compared bits cannot tell PRBS7 shifts apart
STREAMS      = 8        # 1 Gb/s demux streams of one 8 Gb/s bit


def _bits(name, values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits, got shape {values.shape}")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return values.astype(np.int8)


# ============================================================================
# Latency search
# ============================================================================

def compare(sent, received, max_latency, min_latency=0):
    """Fewest errors of received[k + latency] against sent[k] over the latency range.

    Every latency compares the same number of bits, the shortest overlap in the
    range, taken from the start of each overlap, so that a short overlap never
    wins by comparing less. Ties go to the latency of least magnitude, then to
    the positive one. Returns (errors, bits compared, latency).
    """
    sent, received = _bits("sent", sent), _bits("received", received)
    if int(min_latency) != min_latency or int(max_latency) != max_latency or min_latency > max_latency:
        raise ValueError(f"latency range {min_latency} to {max_latency} is not a range of integers")
    latencies = np.arange(int(min_latency), int(max_latency) + 1)

    starts = np.maximum(0, -latencies)
    overlaps = np.minimum(sent.size - starts, received.size - starts - latencies)
    count = int(overlaps.min())
    if count < MINIMUM_BITS:
        raise ValueError(f"only {count} bits overlap at some latency in {min_latency} to {max_latency}, "
                         f"at least {MINIMUM_BITS} are needed")

    errors = np.array([np.count_nonzero(sent[start:start + count] != received[start + latency:start + latency + count])
                       for start, latency in zip(starts, latencies)])
    order = np.lexsort((-latencies, np.abs(latencies), errors))
    best = order[0]
    return int(errors[best]), count, int(latencies[best])


# ============================================================================
# Demux streams
# ============================================================================

def serialise(streams):
    """Serial stream from eight streams in time order: serial[8 n + j] = streams[j][n]."""
    streams = np.asarray(streams)
    if streams.ndim != 2 or streams.shape[0] != STREAMS or streams.shape[1] == 0:
        raise ValueError(f"streams must be {STREAMS} equal rows of bits, got shape {streams.shape}")
    for j, row in enumerate(streams):
        _bits(f"stream {j}", row)
    return streams.T.reshape(-1).astype(np.int8)


def frame(sent, streams, max_latency, min_latency=0):
    """Word framing and latency: which stream carries the first bit at each index, and the shift.

    The streams are in cyclic time order. For first stream f the serial stream
    is streams f to 7 then 0 to f-1, all at index n, before index n + 1. Returns
    (errors, bits compared, first stream, latency in bits of the reordered serial stream).
    """
    streams = np.asarray(streams)
    best = None
    for first in range(STREAMS):
        serial = serialise(np.roll(streams, -first, axis=0))
        errors, count, latency = compare(sent, serial, max_latency, min_latency)
        if best is None or (errors, abs(latency)) < (best[0], abs(best[3])):
            best = (errors, count, first, latency)
    return best
