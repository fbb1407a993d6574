# ----------------------------------------------------------------------------
# test_model_prbs.py   PRBS generators and self-seeding checker
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model.prbs import check, check_locked, extend, generate


def test_prbs7_period_is_127():
    bits = generate(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    for period in (1, 7, 63, 126):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_from_all_ones():
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert generate(16).tolist() == expected


def test_prbs31_first_bits_from_all_ones():
    bits = generate(60, order=31)
    assert bits[:28].tolist() == [0] * 28
    assert bits[28:31].tolist() == [1, 1, 1]
    assert bits[31:56].tolist() == [0] * 25
    assert bits[56:59].tolist() == [1, 1, 1]


def test_seed_sets_the_state():
    # Seed 1 holds x[-1] = 1 and zeros before it, so x[6] = x[0] xor x[-1] = 1 first
    assert generate(8, seed=1).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]


def test_every_second_bit_of_prbs7_is_prbs7():
    bits = generate(4 * 127)
    decimated = bits[::2]
    assert check(decimated, 7) == (0, decimated.size - 7)
    shifts = [s for s in range(127) if np.array_equal(decimated[:127], np.roll(bits[:127], -s))]
    assert len(shifts) == 1


def test_clean_streams_check_without_error():
    assert check(generate(500, 7, seed=37), 7) == (0, 493)
    assert check(generate(500, 31, seed=12345), 31) == (0, 469)


@pytest.mark.parametrize("order, errors", [(7, 3), (31, 3)])
def test_one_flipped_bit_counts_three(order, errors):
    bits = generate(300, order)
    bits[100] ^= 1
    assert check(bits, order)[0] == errors


def test_flip_in_the_seed_counts_two():
    bits = generate(100)
    bits[3] ^= 1
    assert check(bits, 7)[0] == 2


def test_inverted_stream_fails():
    assert check(1 - generate(200), 7)[0] > 50


def test_bad_input_raises():
    with pytest.raises(ValueError):
        generate(10, order=9)
    with pytest.raises(ValueError):
        generate(10, seed=0)
    with pytest.raises(ValueError):
        generate(10, seed=1 << 7)
    with pytest.raises(ValueError):
        check(generate(7), 7)
    with pytest.raises(ValueError):
        check([], 7)
    with pytest.raises(ValueError):
        check(generate(20) * 2, 7)


# ============================================================================
# Free-running reference
# ============================================================================

def test_extend_continues_the_sequence():
    bits = generate(200)
    assert np.array_equal(extend(bits[20:27], 100), bits[20:120])


def test_locked_reference_counts_one_a_flip_and_keeps_failing_off_phase():
    bits = generate(300)
    reference = extend(bits[:7], 300)
    received = bits.copy()
    received[100] ^= 1
    assert check_locked(received[7:], reference[7:]) == 1
    # One bit late is PRBS7 again, so the self-seeding check passes it and the reference does not
    late = generate(301)[1:]
    assert check(late, 7)[0] == 0
    assert check_locked(late[7:], reference[7:]) > 100


def test_locked_reference_bad_input_raises():
    with pytest.raises(ValueError):
        extend(np.zeros(7, dtype=int), 20)
    with pytest.raises(ValueError):
        extend(np.ones(6, dtype=int), 20)
    with pytest.raises(ValueError):
        check_locked(np.ones(5), np.ones(6))
