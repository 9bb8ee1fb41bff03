import pytest

import prbs

# First 40 bits from the all-ones register, x^7 + x^6 + 1
ALL_ONES_START = "0000001000001100001010001111001000101100"


def test_period_is_127():
    bits = prbs.prbs7(3 * 127, prbs.VICTIM_SEED)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert len(set(bits)) == 2


def test_every_nonzero_state_once():
    bits = prbs.prbs7(127 + 6, 0x2A)
    states = [tuple(bits[k:k + 7]) for k in range(127)]
    assert len(set(states)) == 127
    assert (0,) * 7 not in states


def test_known_start_from_all_ones():
    assert "".join(map(str, prbs.prbs7(40, 0x7F))) == ALL_ONES_START


def test_count_and_balance():
    bits = prbs.prbs7(127, prbs.VICTIM_SEED)
    assert len(bits) == 127
    assert sum(bits) == 64


@pytest.mark.parametrize("seed", [0, 128, 255, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


def test_named_seeds_are_distinct_phases():
    seeds = [prbs.VICTIM_SEED, prbs.AGGRESSOR_A_SEED, prbs.AGGRESSOR_B_SEED, prbs.DRAM_READ_SEED]
    assert len(set(seeds)) == 4
    assert all(0 < seed < 128 for seed in seeds)

    victim = prbs.prbs7(2 * 127, prbs.VICTIM_SEED)
    for seed, offset in [(prbs.AGGRESSOR_A_SEED, 42), (prbs.AGGRESSOR_B_SEED, 85),
                         (prbs.DRAM_READ_SEED, 21)]:
        assert prbs.prbs7(100, seed) == victim[offset:offset + 100]


def test_word_bit_order():
    assert prbs.words([1, 0, 0, 0, 0, 0, 0, 0]) == [0x01]
    assert prbs.words([0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0]) == [0x80, 0x03]
    assert prbs.bits_of([0x01, 0x80]) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]


def test_words_round_trip():
    bits = prbs.prbs7(160, prbs.VICTIM_SEED)
    packed = prbs.words(bits)
    assert len(packed) == 20
    assert prbs.bits_of(packed) == bits
    assert prbs.words(prbs.bits_of(range(256))) == list(range(256))


def test_bad_words_raise():
    with pytest.raises(ValueError):
        prbs.words([1, 0, 1])
    with pytest.raises(ValueError):
        prbs.words([2, 0, 0, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        prbs.bits_of([256])
    with pytest.raises(ValueError):
        prbs.bits_of([-1])
