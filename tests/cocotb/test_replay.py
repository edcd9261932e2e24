# Replay through rx_gearbox and rx_prbs on words with known answers

import numpy as np
import pytest

from benches import logic
from model import bitwise
from model.blocks import Blocks

PHASE = 4.104e-9


@pytest.fixture(scope="module")
def words():
    blocks = Blocks.load(logic.BLOCKS)
    codes = bitwise.Codes(h1_even=10, h1_odd=10, h1_error=10, dlev=29)
    return bitwise.words(blocks, PHASE, codes, 40, pattern=7, seed=0x41, noise=False)


def test_clean_words_lock_and_count_their_own_bits(words, tmp_path):
    print("replay: 40 clean words lock and compare 17 words of 64 bits, the first three taken by the lock")
    assert logic.replay(words, 0, folder=tmp_path) == (True, 17 * 64, 0)


def test_flipped_data_bits_count_once_and_error_bits_not(words, tmp_path):
    print("replay: two flipped data bits are two errors; a flipped error bit is none")
    flipped = words.copy()
    flipped[20, 3] ^= 1
    flipped[25, 20] ^= 1
    flipped[26, 40] ^= 1
    assert logic.replay(flipped, 0, folder=tmp_path) == (True, 17 * 64, 2)


def test_swapped_groups_and_a_wrong_slip_fail(words, tmp_path):
    print("replay: even and odd groups swapped, or read at slip 1, never lock")
    locked, bits, _ = logic.replay(logic.swap_groups(words), 0, folder=tmp_path)
    assert not locked and bits == 0
    locked, bits, _ = logic.replay(words, 1, folder=tmp_path)
    assert not locked and bits == 0


def test_a_record_too_short_to_lock_counts_nothing(words, tmp_path):
    print("replay: six words leave the checker unlocked with no bit compared; seven compare one word")
    assert logic.replay(words[:6], 0, folder=tmp_path) == (False, 0, 0)
    assert logic.replay(words[:7], 0, folder=tmp_path) == (True, 64, 0)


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
