# ----------------------------------------------------------------------------
# model/prbs.py   PRBS7 and PRBS31 generators and self-seeding checker
# ----------------------------------------------------------------------------

import numpy as np

# Taps (a, b) of x^a + x^b + 1: x[n] = x[n - a] xor x[n - b]
PRBS7  = (7, 6)
PRBS31 = (31, 28)


def _taps(order):
    if order == 7:
        return PRBS7
    if order == 31:
        return PRBS31
    raise ValueError(f"no PRBS of order {order}, only 7 and 31")


def generate(length, order=7, seed=None):
    """Bits x[0 .. length-1] of x[n] = x[n - a] xor x[n - b].

    The seed is the state before x[0], bit i holding x[-1 - i]; it defaults to
    all ones. With the all-ones seed PRBS7 begins 0000001 0000011.
    """
    a, b = _taps(order)
    seed = (1 << a) - 1 if seed is None else int(seed)
    if not 0 < seed < (1 << a):
        raise ValueError(f"seed {seed} is not a non-zero {a}-bit state")
    if length < 0:
        raise ValueError(f"length {length} is negative")

    # History x[-a .. -1] then the sequence, a - b bits a block
    x = np.zeros(a + int(length), dtype=np.int8)
    x[:a] = [(seed >> (a - 1 - i)) & 1 for i in range(a)]
    block = a - b
    for n in range(a, x.size, block):
        stop = min(n + block, x.size)
        x[n:stop] = x[n - a:stop - a] ^ x[n - b:stop - b]
    return x[a:]


def check(received, order=7):
    """Self-seeding check: seed on the first a bits, count mispredicted bits after.

    Each bit after the seed is predicted from the received bits a and b before
    it, so one flipped bit gives up to three errors (itself and the two
    predictions that use it). Returns (errors, bits checked).
    """
    a, b = _taps(order)
    received = np.asarray(received)
    if received.ndim != 1 or received.size <= a:
        raise ValueError(f"the checker needs more than {a} bits, got shape {received.shape}")
    if not np.all((received == 0) | (received == 1)):
        raise ValueError("received holds values other than 0 and 1")
    received = received.astype(np.int8)
    predicted = received[:-a] ^ received[a - b:-b]
    return int(np.count_nonzero(predicted != received[a:])), received.size - a


def extend(start, length, order=7):
    """A sequence whose first a bits are start and whose rest follow the recurrence."""
    a, b = _taps(order)
    start = np.asarray(start)
    if start.shape != (a,) or not np.all((start == 0) | (start == 1)) or not start.any():
        raise ValueError(f"start must be {a} bits, not all zero")
    x = np.zeros(max(int(length), a), dtype=np.int8)
    x[:a] = start
    block = a - b
    for n in range(a, x.size, block):
        stop = min(n + block, x.size)
        x[n:stop] = x[n - a:stop - a] ^ x[n - b:stop - b]
    return x[:int(length)]


def check_locked(received, reference):
    """Errors of received against a free-running reference, one a wrong bit.

    Unlike check, the reference does not follow the received bits, so a stream
    of the right sequence at the wrong phase keeps failing.
    """
    received, reference = np.asarray(received), np.asarray(reference)
    if received.shape != reference.shape or received.ndim != 1:
        raise ValueError(f"received {received.shape} and reference {reference.shape} differ in shape")
    if not np.all((received == 0) | (received == 1)):
        raise ValueError("received holds values other than 0 and 1")
    return int(np.count_nonzero(received != reference))
