import pytest

from hakmatchcells import encoder

CLEAN = range(encoder.WIDTH + 1)


def bits(value):
    return [(value >> b) & 1 for b in range(encoder.BITS - 1, -1, -1)]


# CLEAN WORDS
@pytest.mark.parametrize('ones', CLEAN)
def test_a_clean_word_gives_its_number_of_ones(ones):
    word = encoder.clean(ones)
    assert encoder.code(word) == ones
    assert encoder.corrected(word) == word


def test_gray_steps_one_bit_at_a_time():
    codes = [encoder.gray(encoder.clean(ones)) for ones in CLEAN]
    assert len(set(codes)) == 16
    assert all(sum(a != b for a, b in zip(low, high)) == 1 for low, high in zip(codes, codes[1:]))


# SINGLE FLIPPED BITS
def flip_code(ones, k):
    """What the majority leaves of a single flip: flipping either of the two highest ones (Q_n or Q_(n-1)) leaves
    n - 1 ones, either of the two lowest zeros (Q_(n+1) or Q_(n+2)) n + 1, and any other flip is removed."""
    if k in (ones, ones - 1):
        return ones - 1
    if k in (ones + 1, ones + 2):
        return ones + 1
    return ones


@pytest.mark.parametrize('ones', CLEAN)
def test_a_single_flip_costs_a_code_only_beside_the_transition(ones):
    for k in range(1, encoder.WIDTH + 1):
        found = encoder.code(encoder.flipped(encoder.clean(ones), k))
        assert found == flip_code(ones, k), f'{ones} ones, Q{k:02d} flipped'
        assert abs(found - ones) <= 1


def test_the_second_highest_one_flipped_moves_the_code():
    # 1 1 1 0 1 0 ...: C04 = maj(1, 0, 1) restores Q04, but C05 = maj(0, 1, 0) drops Q05
    assert encoder.corrected(encoder.flipped(encoder.clean(5), 4)) == encoder.clean(4)
    assert encoder.code(encoder.flipped(encoder.clean(5), 3)) == 5


@pytest.mark.parametrize('ones', range(1, encoder.WIDTH))
def test_a_swap_at_the_transition_gives_the_clean_code(ones):
    word = list(encoder.clean(ones))
    word[ones - 1], word[ones] = 0, 1
    assert encoder.code(word) == ones


# REFUSALS
@pytest.mark.parametrize('word', [(0,) * 14, (0,) * 16, ()])
def test_a_word_of_the_wrong_length_is_refused(word):
    with pytest.raises(ValueError, match='15 bits'):
        encoder.code(word)


@pytest.mark.parametrize('word', ['0' * 15, 7])
def test_a_string_or_a_number_is_refused(word):
    with pytest.raises(ValueError):
        encoder.code(word)


@pytest.mark.parametrize('value', [2, -1, 0.5, '1', None, 1.01])
def test_a_value_other_than_0_or_1_is_refused(value):
    word = list(encoder.clean(3))
    word[9] = value
    with pytest.raises(ValueError, match='Q10'):
        encoder.code(word)


@pytest.mark.parametrize('ones', [-1, 16])
def test_a_clean_word_out_of_range_is_refused(ones):
    with pytest.raises(ValueError):
        encoder.clean(ones)


# RECORD
def toggles(sequence):
    """For each position, the set of directions in which it changes between neighbouring entries."""
    found = [set() for _ in sequence[0]]
    for before, after in zip(sequence, sequence[1:]):
        for i, (a, b) in enumerate(zip(before, after)):
            if a != b:
                found[i].add('rise' if b else 'fall')
    return found


def test_the_record_holds_both_ramps_then_every_single_flip():
    words = encoder.record()
    assert len(words) == 31 + 16 * 15
    assert [encoder.code(word) for word in words[:31]] == list(range(16)) + list(range(14, -1, -1))
    flips = {(ones, k) for ones in CLEAN for k in range(1, 16)}
    assert {(ones, k) for ones in CLEAN for k in range(1, 16)
            if encoder.flipped(encoder.clean(ones), k) in words[31:]} == flips


def test_every_clean_word_is_entered_from_below_and_from_above():
    codes = [encoder.code(word) for word in encoder.record()[:31]]
    entries = {(before < after, after) for before, after in zip(codes, codes[1:])}
    assert {(True, n) for n in range(1, 16)} <= entries
    assert {(False, n) for n in range(0, 15)} <= entries


def test_every_input_and_output_bit_toggles_both_ways():
    words = encoder.record()
    assert toggles(words) == [{'rise', 'fall'}] * encoder.WIDTH
    assert toggles([bits(encoder.code(word)) for word in words]) == [{'rise', 'fall'}] * encoder.BITS


def test_the_expected_strobes_start_cleared():
    words = [encoder.clean(3), encoder.clean(12)]
    assert encoder.expected(words) == [0, 0, 3, 12]
