import numpy as np
import pytest

from rxlane import prbs


def test_known_first_bits():
    bits = prbs.prbs7(21)
    assert "".join(map(str, bits)) == "111111100000010000011"


def test_seed_sets_first_bits():
    assert list(prbs.prbs7(7, seed=0b1000000)) == [1, 0, 0, 0, 0, 0, 0]
    assert list(prbs.prbs7(7, seed=0b0000001)) == [0, 0, 0, 0, 0, 0, 1]


def test_period_127():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.count_nonzero(bits[:127]) == 64
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127


def test_bad_seed_and_length():
    with pytest.raises(ValueError, match="seed"):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError, match="seed"):
        prbs.prbs7(10, seed=128)
    with pytest.raises(ValueError, match="length"):
        prbs.prbs7(-1)


def test_self_sync_predicts_from_any_phase():
    stream = prbs.prbs7(300, seed=0x35)
    for start in (0, 5, 90):
        received = stream[start:start + 150]
        assert np.array_equal(prbs.self_sync_reference(received), received)
        assert prbs.count_errors(received) == 0


def test_self_sync_counts_errors():
    received = prbs.prbs7(140).copy()
    received[[20, 100]] ^= 1
    assert prbs.count_errors(received) == 2


def test_self_sync_rejects_bad_input():
    with pytest.raises(ValueError, match="at least 7"):
        prbs.self_sync_reference([1, 0, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        prbs.self_sync_reference([1, 0, 2, 1, 1, 0, 1, 1])
    with pytest.raises(ValueError, match="seven zeros"):
        prbs.self_sync_reference([0] * 10)
