import pytest

from rxbench import trimsearch

ALL_ONES = [1] * 8
ALL_ZEROS = [0] * 8
TIE = [1, 0, 1, 0, 1, 0, 1, 0]


def linear(raw_mv, step_mv=1.0):
    """Thresholds in volts of a slicer with raw offset raw_mv and a trim falling step_mv a count."""
    return [(raw_mv - step_mv * (code - 63.5)) * 1e-3 for code in range(128)]


def strobe(counter, words):
    for word in words:
        counter.step(word)
    return counter.state()


# searches with a known answer

def test_positive_offset_ends_above_mid_code():
    # threshold 0.7 mV at code 73 and -0.3 mV at code 74: ten steps up a word
    # each, the first turn a word, three more turns and 32 steps of dither
    # between 74 and 73 four words each, whose mean 73.5 rounds down
    code, fault, words = trimsearch.search(trimsearch.threshold_decisions(linear(10.2)))
    assert (code, fault, words) == (73, False, 10 + 1 + 3 * 4 + 32 * 4)


def test_negative_offset_ends_below_mid_code():
    # threshold 0.3 mV at code 58 and -0.7 mV at code 59: six steps down
    code, fault, words = trimsearch.search(trimsearch.threshold_decisions(linear(-5.2)))
    assert (code, fault, words) == (58, False, 6 + 1 + 3 * 4 + 32 * 4)


def test_residual_within_one_step():
    for raw in (-40.3, -12.7, -0.2, 0.2, 3.3, 27.9, 55.1):
        thresholds = linear(raw, 0.9)
        code, fault, _ = trimsearch.search(trimsearch.threshold_decisions(thresholds))
        assert not fault
        assert 0 < thresholds[code] <= 0.9e-3


def test_offset_past_the_range_is_a_rail_fault():
    # 63 steps up to code 127, then 16 strobes held there, a word each since the code never turns
    assert trimsearch.search(trimsearch.threshold_decisions(linear(80.0))) == (127, True, 79)
    assert trimsearch.search(trimsearch.threshold_decisions(linear(-80.0))) == (0, True, 80)


def test_level_above_threshold_is_a_one():
    decide = trimsearch.threshold_decisions(linear(0.0), level=0.0)
    assert decide(63) == ALL_ZEROS and decide(64) == ALL_ONES
    decide = trimsearch.threshold_decisions(linear(0.0), level=2e-3)
    assert decide(62) == ALL_ONES and decide(61) == ALL_ZEROS


# strobe by strobe

def test_majority_of_the_word():
    counter = trimsearch.OffsetCounter()
    assert strobe(counter, [[1, 1, 1, 1, 1, 0, 0, 0]]) == (63, 0, False, False)
    assert strobe(counter, [0b00010011]) == (64, 0, False, False)
    assert (counter.reversals, counter.turned) == (1, True)


def test_tie_holds_code_and_direction():
    counter = trimsearch.OffsetCounter()
    assert strobe(counter, [TIE] * 10) == (64, 0, False, False)
    strobe(counter, [ALL_ZEROS, TIE, ALL_ZEROS])
    assert (counter.code, counter.reversals) == (66, 0)
    strobe(counter, [TIE, ALL_ONES])
    assert (counter.code, counter.reversals) == (65, 1)


def four_turns(counter):
    # up to 70, down to 66, up to 69, down to 67, up to 68
    strobe(counter, [ALL_ZEROS] * 6 + [ALL_ONES] * 4 + [ALL_ZEROS] * 3 + [ALL_ONES] * 2 + [ALL_ZEROS])
    assert (counter.code, counter.reversals, counter.dithered) == (68, 4, False)


def test_mean_of_the_dither_rounds_a_tie_down():
    counter = trimsearch.OffsetCounter()
    four_turns(counter)
    # sixteen codes of 68 and sixteen of 67
    assert strobe(counter, [ALL_ONES, ALL_ZEROS] * 16) == (68, 67, True, False)


def test_mean_of_the_dither_rounds_to_nearest():
    counter = trimsearch.OffsetCounter()
    four_turns(counter)
    # 25 codes of 68 and 7 of 67, a mean of 67.78
    assert strobe(counter, [TIE] * 24 + [ALL_ONES] + [TIE] * 7) == (67, 68, True, False)


def test_counter_holds_once_the_mean_is_taken():
    counter = trimsearch.OffsetCounter()
    strobe(counter, [ALL_ZEROS, ALL_ONES] * 2 + [ALL_ZEROS])
    assert counter.state() == (65, 0, False, False)
    # codes 65 to 96, a mean of 80.5
    assert strobe(counter, [ALL_ZEROS] * 32) == (97, 80, True, False)
    assert strobe(counter, [ALL_ONES] * 3) == (97, 80, True, False)


def test_tie_at_the_rail_counts_as_held():
    counter = trimsearch.OffsetCounter()
    strobe(counter, [ALL_ZEROS] * (63 + 15))
    assert counter.state() == (127, 0, False, False)
    strobe(counter, [TIE])
    assert counter.rail_fault


def test_leaving_the_rail_clears_the_count():
    counter = trimsearch.OffsetCounter()
    strobe(counter, [ALL_ZEROS] * (63 + 15) + [ALL_ONES] + [ALL_ZEROS] * 15)
    assert (counter.code, counter.rail_steps, counter.rail_fault) == (127, 14, False)
    strobe(counter, [ALL_ZEROS, ALL_ZEROS])
    assert counter.rail_fault
    strobe(counter, [ALL_ONES] * 5)
    assert counter.state() == (127, 0, False, True)


def test_clear_restarts_the_counter():
    counter = trimsearch.OffsetCounter()
    strobe(counter, [ALL_ONES] * 100)
    assert counter.rail_fault
    counter.clear()
    assert counter.state() == (64, 0, False, False)


def test_search_that_never_settles_fails():
    with pytest.raises(trimsearch.SearchError, match="settle"):
        trimsearch.search(lambda code: TIE, max_steps=100)


# garbled input

@pytest.mark.parametrize("word", [[1] * 7, [1] * 9, [0, 1, 2, 0, 1, 0, 1, 0], 256, -1, "11110000"])
def test_garbled_word_fails(word):
    with pytest.raises(trimsearch.SearchError):
        trimsearch.OffsetCounter().step(word)


def test_threshold_table_of_wrong_length_fails():
    with pytest.raises(trimsearch.SearchError):
        trimsearch.threshold_decisions([0.0] * 127)
