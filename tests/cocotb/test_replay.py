# Replay through rx_gearbox and rx_prbs on words with known answers

import numpy as np
import pytest

from benches import logic
from model import bitwise
from model.blocks import Blocks

PHASE = 4.104e-9
WORDS = 40
LOCK_BITS = 64 - 7


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(logic.BLOCKS)


@pytest.fixture(scope="module")
def words(blocks):
    codes = bitwise.Codes(h1_even=10, h1_odd=10, h1_error=10, dlev=29)
    return bitwise.words(blocks, PHASE, codes, WORDS, pattern=7, seed=0x41, noise=False)


def summary(result):
    return {name: result[name] for name in ("locked", "bits", "errors", "words", "lock_word", "first_slot",
                                            "last_slot")}


def test_clean_words_lock_on_the_first_word_and_count_their_own_bits(words, tmp_path):
    print("replay: 40 clean words build 20 words of 64 bits; the first gives lock with its 57 predicted bits")
    result = summary(logic.replay_run(words, 0, folder=tmp_path))
    print(result)
    assert result == {"locked": True, "bits": LOCK_BITS + 19 * 64, "errors": 0, "words": 20, "lock_word": 0,
                      "first_slot": 7, "last_slot": 32 * WORDS - 1}


def test_flipped_data_bits_count_once_and_error_bits_not(words, tmp_path):
    print("replay: two flipped data bits are two errors; a flipped error bit is none")
    flipped = words.copy()
    flipped[20, 3] ^= 1
    flipped[25, 20] ^= 1
    flipped[26, 40] ^= 1
    assert logic.replay(flipped, 0, folder=tmp_path) == (True, LOCK_BITS + 19 * 64, 2)


def test_a_word_with_an_error_does_not_lock(words, tmp_path):
    print("replay: one flipped bit in the first word moves the lock to the second 64-bit word")
    for bit in (0, 17, 31):
        flipped = words.copy()
        flipped[0, bit] ^= 1
        result = summary(logic.replay_run(flipped, 0, folder=tmp_path))
        print(f"q{bit} of word 0 flipped: {result}")
        assert (result["lock_word"], result["bits"], result["errors"]) == (2, LOCK_BITS + 18 * 64, 0)


def test_lane_words_give_an_exact_count(tmp_path):
    print("replay: the six tt lane words lock on their second 64-bit word, because the first holds 12 unsent slots")
    result = summary(logic.replay_run(logic.read_words(logic.LANE_WORDS), 0, folder=tmp_path))
    print(result)
    assert result == {"locked": True, "bits": LOCK_BITS + 64, "errors": 0, "words": 3, "lock_word": 2,
                      "first_slot": 71, "last_slot": 191}


def test_odd_group_late_counts_only_whole_words_at_slip_1(blocks, tmp_path):
    print("replay: odd streams 3 bits late, read at slip 1, count 19 words; the first takes its data[1] from idle")
    codes = bitwise.Codes(h1_even=10, h1_odd=10, h1_error=10, dlev=29)
    late = bitwise.words(blocks, PHASE, codes, WORDS, pattern=7, seed=0x41, group_step=3, noise=False)
    result = summary(logic.replay_run(late, 1, folder=tmp_path))
    print(result)

    # The idle zero in data[1] of the first word equals the sent bit, so the checker locks on that uncounted word.
    assert result == {"locked": True, "bits": 19 * 64, "errors": 0, "words": 19, "lock_word": None,
                      "first_slot": 64, "last_slot": 32 * WORDS - 1}


def test_swapped_groups_and_a_wrong_slip_fail(words, tmp_path):
    print("replay: even and odd groups swapped, or read at slip 1, never lock")
    locked, bits, _ = logic.replay(logic.swap_groups(words), 0, folder=tmp_path)
    assert not locked and bits == 0
    locked, bits, _ = logic.replay(words, 1, folder=tmp_path)
    assert not locked and bits == 0


def test_a_record_too_short_to_lock_counts_nothing(words, tmp_path):
    print("replay: one word builds no 64-bit word and compares nothing; two compare the lock word's 57 bits")
    assert logic.replay(words[:1], 0, folder=tmp_path) == (False, 0, 0)
    assert logic.replay(words[:2], 0, folder=tmp_path) == (True, LOCK_BITS, 0)


def test_word_files_round_trip_and_garbled_ones_fail(words, tmp_path):
    print("words: 12 hex digits a line read back exactly, past # comments; a wider, non-hex or empty file fails")
    path = tmp_path / "words.txt"
    logic.write_words(words, path)
    assert path.read_text().splitlines()[0] == f"{sum(int(b) << q for q, b in enumerate(words[0])):012x}"
    assert np.array_equal(logic.read_words(path), words)
    path.write_text("# a comment line\n" + path.read_text())
    assert np.array_equal(logic.read_words(path), words)
    path.write_text("1000000000000\n")
    with pytest.raises(logic.BenchError):
        logic.read_words(path)
    path.write_text("12345678xyz0\n")
    with pytest.raises(logic.BenchError):
        logic.read_words(path)
    path.write_text("")
    with pytest.raises(logic.BenchError):
        logic.read_words(path)
