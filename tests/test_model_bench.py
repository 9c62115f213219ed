import pytest

from model import loop
from model.loop import Codes
from rxlane import model_bench
from rxlane.prbs import prbs7


def fake_locks(failing):
    def locks_from(params, codes, offset, seed):
        return offset not in failing
    return locks_from


@pytest.mark.parametrize("failing, expected", [({-4.0}, 3.0), ({4.0}, 3.0), ({-4.0, 2.0}, 1.0), ({0.0}, 0.0),
                                               (set(), 12.0)])
def test_lock_range_is_the_largest_offset_with_every_offset_inside_locking(monkeypatch, failing, expected):
    monkeypatch.setattr(model_bench, "locks_from", fake_locks(failing))
    assert model_bench.lock_range(None, Codes(), lambda text: None) == expected


def words_from(bits):
    return [int("".join(str(bit) for bit in reversed(bits[k:k + 16])), 2) for k in range(0, len(bits) - 15, 16)]


def records(words, start_ns=0.0):
    return [{"time_ns": start_ns + k, "d": word, "clock": True} for k, word in enumerate(words)]


def test_error_free_from_finds_the_word_after_the_last_error():
    bits = list(prbs7(16 * 400))
    bits[16 * 100 + 3] ^= 1
    assert loop.error_free_from(records(words_from(bits)), 200) == pytest.approx(101.0)
    assert loop.error_free_from(records(words_from(list(prbs7(16 * 400)))), 200) == 0.0


def test_error_free_from_needs_the_whole_tail():
    bits = list(prbs7(16 * 400))
    bits[16 * 300] ^= 1
    assert loop.error_free_from(records(words_from(bits)), 200) is None
    assert loop.error_free_from([], 200) is None
