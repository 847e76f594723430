"""Known-answer tests of the demux testbench checks."""

from itertools import permutations

import numpy as np
import pytest

from rxbench import demuxcheck

PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7


def trapezoid(edges, stop, step=0.5 * PS, ramp=10 * PS, high=VDD):
    # Alternating rising and falling ramps centred on the given times, low at the start
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for index, centre in enumerate(edges):
        ramp_up = np.clip((time - centre) / ramp + 0.5, 0.0, 1.0)
        wave += ramp_up if index % 2 == 0 else -ramp_up
    return time, high * wave


# crossings

SQUARE_TIME = 2 * PS * np.arange(11)
SQUARE = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)


def test_square_wave_rising_and_falling_edges():
    rise = demuxcheck.crossings(SQUARE_TIME, SQUARE, 0.25, "rise")
    fall = demuxcheck.crossings(SQUARE_TIME, SQUARE, 0.25, "fall")
    assert rise == pytest.approx([2.5 * PS, 12.5 * PS], abs=1e-18)
    assert fall == pytest.approx([9.5 * PS, 17.5 * PS], abs=1e-18)


def test_both_directions_in_time_order():
    both = demuxcheck.crossings(SQUARE_TIME, SQUARE, 0.25, "both")
    assert both == pytest.approx([2.5 * PS, 9.5 * PS, 12.5 * PS, 17.5 * PS], abs=1e-18)


def test_trapezoid_edges_at_mid_supply():
    time, wave = trapezoid([100 * PS, 230 * PS, 350 * PS], 500 * PS)
    assert demuxcheck.crossings(time, wave, VDD / 2, "rise") == pytest.approx([100 * PS, 350 * PS], abs=1e-16)
    assert demuxcheck.crossings(time, wave, VDD / 2, "fall") == pytest.approx([230 * PS], abs=1e-16)


def test_sample_on_threshold_counts_once():
    time = np.arange(3.0)
    assert demuxcheck.crossings(time, [0.0, 0.5, 1.0], 0.5, "both") == pytest.approx([1.0])
    assert demuxcheck.crossings(time, [1.0, 0.5, 0.0], 0.5, "both") == pytest.approx([1.0])


def test_touch_from_below_is_a_rise_and_a_fall():
    time = np.arange(3.0)
    assert demuxcheck.crossings(time, [0.0, 0.5, 0.0], 0.5, "rise") == pytest.approx([1.0])
    assert demuxcheck.crossings(time, [0.0, 0.5, 0.0], 0.5, "fall") == pytest.approx([1.0])


def test_flat_wave_has_no_crossing():
    assert demuxcheck.crossings(np.arange(5.0), np.full(5, 0.2), 0.35, "both").size == 0


@pytest.mark.parametrize("time, values, threshold, direction", [
    (None, [0.0, 1.0], 0.5, "rise"),
    ([0.0, 1.0], None, 0.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    ([0.0], [0.0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0.0, 1.0], [0.0, np.nan], 0.5, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, "rise"),
    ([0.0, 1.0], ["low", "high"], 0.5, "rise"),
    ([0.0, 1.0], [0.0, 1.0], None, "rise"),
    ([0.0, 1.0], [0.0, 1.0], 0.5, "up"),
])
def test_crossings_reject_garbled_input(time, values, threshold, direction):
    with pytest.raises(ValueError):
        demuxcheck.crossings(time, values, threshold, direction)


# level

RAMP_TIME = np.linspace(0.0, 1.0, 11)


def test_level_on_rising_and_falling_ramps():
    rising = VDD * RAMP_TIME
    falling = VDD * (1 - RAMP_TIME)
    assert demuxcheck.level(RAMP_TIME, rising, 0.8, VDD) == 1
    assert demuxcheck.level(RAMP_TIME, rising, 0.2, VDD) == 0
    assert demuxcheck.level(RAMP_TIME, falling, 0.8, VDD) == 0
    assert demuxcheck.level(RAMP_TIME, falling, 0.2, VDD) == 1


def test_level_between_the_rails_is_undecided():
    rising = VDD * RAMP_TIME
    assert demuxcheck.level(RAMP_TIME, rising, 0.5, VDD) is None
    assert demuxcheck.level(RAMP_TIME, rising, 0.69, VDD) is None
    assert demuxcheck.level(RAMP_TIME, rising, 0.31, VDD) is None
    assert demuxcheck.level(RAMP_TIME, rising, 0.71, VDD) == 1
    assert demuxcheck.level(RAMP_TIME, rising, 0.29, VDD) == 0


def test_level_scales_with_supply():
    # 0.56 V is a one at 0.7 V but undecided at twice that supply
    rising = VDD * RAMP_TIME
    assert demuxcheck.level(RAMP_TIME, rising, 0.8, VDD) == 1
    assert demuxcheck.level(RAMP_TIME, rising, 0.8, 2 * VDD) is None


@pytest.mark.parametrize("values, instant, vdd", [
    (None, 0.5, VDD),
    (VDD * RAMP_TIME, 1.5, VDD),
    (VDD * RAMP_TIME, -0.1, VDD),
    (VDD * RAMP_TIME, np.nan, VDD),
    (VDD * RAMP_TIME, None, VDD),
    (VDD * RAMP_TIME, 0.5, 0.0),
    (VDD * RAMP_TIME[:5], 0.5, VDD),
])
def test_level_rejects_garbled_input(values, instant, vdd):
    with pytest.raises(ValueError):
        demuxcheck.level(RAMP_TIME, values, instant, vdd)


# margins

def test_margins_by_hand():
    setup, hold = demuxcheck.margins([10.0, 30.0], [4.0, 13.0, 27.0, 41.0])
    assert setup == pytest.approx([6.0, 3.0])
    assert hold == pytest.approx([3.0, 11.0])


def test_margins_sort_the_transitions():
    setup, hold = demuxcheck.margins([10.0, 30.0], [27.0, 4.0, 41.0, 13.0])
    assert setup == pytest.approx([6.0, 3.0])
    assert hold == pytest.approx([3.0, 11.0])


def test_transition_on_the_edge_is_zero_hold():
    setup, hold = demuxcheck.margins([13.0], [4.0, 13.0])
    assert setup == pytest.approx([9.0])
    assert hold == pytest.approx([0.0])


def test_margins_without_a_neighbouring_transition_are_infinite():
    setup, hold = demuxcheck.margins([2.0, 50.0], [4.0, 13.0])
    assert setup[0] == np.inf and hold[0] == pytest.approx(2.0)
    assert setup[1] == pytest.approx(37.0) and hold[1] == np.inf
    setup, hold = demuxcheck.margins([2.0], [])
    assert setup[0] == np.inf and hold[0] == np.inf


def test_margins_from_waveforms():
    # Clock rises at 100, 200 and 300 ps and the data line moves 30 ps after each
    clock_time, clock = trapezoid([100 * PS, 150 * PS, 200 * PS, 250 * PS, 300 * PS, 350 * PS], 400 * PS)
    data_time, data = trapezoid([130 * PS, 230 * PS, 330 * PS], 400 * PS)
    edges = demuxcheck.crossings(clock_time, clock, VDD / 2, "rise")
    changes = demuxcheck.crossings(data_time, data, VDD / 2, "both")
    setup, hold = demuxcheck.margins(edges, changes)
    assert setup == pytest.approx([np.inf, 70 * PS, 70 * PS], abs=1e-16)
    assert hold == pytest.approx([30 * PS, 30 * PS, 30 * PS], abs=1e-16)


@pytest.mark.parametrize("edges, transitions", [
    (None, [1.0]),
    ([1.0], None),
    ([np.nan], [1.0]),
    ([1.0], [np.inf]),
    ([[1.0]], [1.0]),
    (["late"], [1.0]),
])
def test_margins_reject_garbled_input(edges, transitions):
    with pytest.raises(ValueError):
        demuxcheck.margins(edges, transitions)


# worst margins

TIGHT_SETUP = ([10.0], [7.0, 19.0])   # setup 3, hold 9
TIGHT_HOLD = ([10.0], [2.0, 11.0])    # setup 8, hold 1
EVEN = ([10.0], [5.0, 15.0])          # setup 5, hold 5


@pytest.mark.parametrize("pairs", list(permutations([TIGHT_SETUP, TIGHT_HOLD, EVEN])))
def test_worst_margins_in_any_order(pairs):
    assert demuxcheck.worst_margins(pairs, 0.0) == pytest.approx((3.0, 1.0))


def test_worst_margins_within_one_pair_in_both_orders():
    transitions = [7.0, 12.0, 24.0, 29.0]
    assert demuxcheck.worst_margins([([10.0, 28.0], transitions)], 0.0) == pytest.approx((3.0, 1.0))
    assert demuxcheck.worst_margins([([28.0, 10.0], transitions)], 0.0) == pytest.approx((3.0, 1.0))


def test_worst_margins_skip_edges_before_the_first_frame():
    pair = ([1.0, 10.0], [0.5, 7.0, 19.0])
    assert demuxcheck.worst_margins([pair], 0.0) == pytest.approx((0.5, 6.0))
    assert demuxcheck.worst_margins([pair], 5.0) == pytest.approx((3.0, 9.0))
    assert demuxcheck.worst_margins([pair], 1.0) == pytest.approx((3.0, 9.0))


def test_worst_margins_of_a_quiet_node_are_infinite():
    assert demuxcheck.worst_margins([([10.0], [])], 0.0) == (np.inf, np.inf)


@pytest.mark.parametrize("pairs, after", [
    ([], 0.0),
    ([([1.0, 2.0], [1.5])], 5.0),
    ([([], [1.5])], 0.0),
    ([([10.0], [np.nan])], 0.0),
    ([([10.0], [5.0])], None),
])
def test_worst_margins_reject_empty_or_garbled_input(pairs, after):
    with pytest.raises(ValueError):
        demuxcheck.worst_margins(pairs, after)


# launch delay

LAUNCHES = [100.0, 300.0]
EARLY_LINE = [50.0, 120.0, 321.0]   # 20, 21 (50 precedes every launch)
LATE_LINE = [128.0, 335.0]          # 28, 35


def test_launch_window_by_hand():
    assert demuxcheck.launch_window([EARLY_LINE, LATE_LINE], LAUNCHES, 0.0) == pytest.approx((20.0, 35.0))
    assert demuxcheck.launch_window([LATE_LINE, EARLY_LINE], LAUNCHES, 0.0) == pytest.approx((20.0, 35.0))


def test_launch_window_uses_the_latest_launch():
    assert demuxcheck.launch_window([[310.0]], [100.0, 200.0, 300.0], 0.0) == pytest.approx((10.0, 10.0))


def test_launch_window_skips_changes_before_the_first_frame():
    assert demuxcheck.launch_window([EARLY_LINE, LATE_LINE], LAUNCHES, 125.0) == pytest.approx((21.0, 35.0))


def test_launch_window_without_changes_is_none():
    assert demuxcheck.launch_window([[], [50.0]], LAUNCHES, 0.0) is None
    assert demuxcheck.launch_window([EARLY_LINE], LAUNCHES, 400.0) is None


@pytest.mark.parametrize("changes, launches", [
    ([[np.nan]], LAUNCHES),
    ([None], LAUNCHES),
    ([EARLY_LINE], None),
    ([EARLY_LINE], [[100.0, 300.0]]),
])
def test_launch_window_rejects_garbled_input(changes, launches):
    with pytest.raises(ValueError):
        demuxcheck.launch_window(changes, launches, 0.0)


# phase buffers

def test_edge_delays_by_hand():
    delays = demuxcheck.edge_delays([100.0, 350.0], [40.0, 152.0, 405.0], 80.0)
    assert delays == pytest.approx([52.0, 55.0])


def test_edge_delays_of_a_buffer_from_waveforms():
    # Ring crossings every 125 ps and a clock that follows 50 ps later, half high
    crossings_at = [100 * PS, 225 * PS, 350 * PS, 475 * PS]
    time, clock = trapezoid([c + 50 * PS for c in crossings_at], 700 * PS, high=0.55)
    rises = demuxcheck.crossings(time, clock, 0.275, "rise")
    falls = demuxcheck.crossings(time, clock, 0.275, "fall")
    assert demuxcheck.edge_delays(crossings_at[0::2], rises, 100 * PS) == pytest.approx([50 * PS] * 2, abs=1e-16)
    assert demuxcheck.edge_delays(crossings_at[1::2], falls, 100 * PS) == pytest.approx([50 * PS] * 2, abs=1e-16)


def test_edge_delays_sort_the_outputs():
    assert demuxcheck.edge_delays([100.0], [405.0, 152.0, 40.0], 80.0) == pytest.approx([52.0])


def test_edge_delays_fail_on_a_missing_or_late_edge():
    with pytest.raises(ValueError):
        demuxcheck.edge_delays([100.0, 350.0], [152.0], 80.0)
    with pytest.raises(ValueError):
        demuxcheck.edge_delays([100.0, 350.0], [152.0, 440.0], 80.0)


@pytest.mark.parametrize("references, outputs, limit", [
    ([], [1.0], 1.0),
    (None, [1.0], 1.0),
    ([0.5], [[1.0]], 1.0),
    ([0.5], [np.nan], 1.0),
    ([0.5], [1.0], 0.0),
    ([0.5], [1.0], None),
])
def test_edge_delays_reject_garbled_input(references, outputs, limit):
    with pytest.raises(ValueError):
        demuxcheck.edge_delays(references, outputs, limit)


def test_duty_cycle_of_a_known_clock():
    # High for 30 of every 100
    assert demuxcheck.duty_cycles([0.0, 100.0, 200.0], [30.0, 130.0, 230.0]) == pytest.approx([0.3, 0.3])


def test_duty_cycle_with_rises_and_falls_swapped():
    assert demuxcheck.duty_cycles([30.0, 130.0, 230.0], [100.0, 200.0]) == pytest.approx([0.7, 0.7])


def test_duty_cycle_from_a_waveform():
    # Rises every 250 ps, each high for 120 ps
    edges = [e for start in (100, 350, 600) for e in (start * PS, (start + 120) * PS)]
    time, clock = trapezoid(edges, 900 * PS, high=0.55)
    rises = demuxcheck.crossings(time, clock, 0.275, "rise")
    falls = demuxcheck.crossings(time, clock, 0.275, "fall")
    assert demuxcheck.duty_cycles(rises, falls) == pytest.approx([0.48, 0.48], abs=1e-6)


def test_duty_cycle_fails_on_a_missing_or_doubled_fall():
    with pytest.raises(ValueError):
        demuxcheck.duty_cycles([0.0, 100.0, 200.0], [30.0])
    with pytest.raises(ValueError):
        demuxcheck.duty_cycles([0.0, 100.0], [30.0, 60.0])


@pytest.mark.parametrize("rises, falls", [
    ([0.0], [30.0]),
    ([], []),
    (None, [30.0]),
    ([0.0, 100.0], None),
    ([0.0, np.nan], [30.0]),
    ([[0.0, 100.0]], [30.0]),
])
def test_duty_cycle_rejects_garbled_input(rises, falls):
    with pytest.raises(ValueError):
        demuxcheck.duty_cycles(rises, falls)


@pytest.mark.parametrize("groups", list(permutations([[0.49, 0.51], [0.47], [0.5, 0.53, 0.5]])))
def test_extent_in_any_order(groups):
    assert demuxcheck.extent(groups) == pytest.approx((0.47, 0.53))


def test_extent_within_one_group_in_both_orders():
    assert demuxcheck.extent([[3.0, 1.0, 2.0]]) == (1.0, 3.0)
    assert demuxcheck.extent([[2.0, 1.0, 3.0]]) == (1.0, 3.0)


@pytest.mark.parametrize("groups", [[], [[]], [[1.0], []], [[np.nan]], [None], [["wide"]]])
def test_extent_rejects_empty_or_garbled_input(groups):
    with pytest.raises(ValueError):
        demuxcheck.extent(groups)


# word framing

CK0 = (100 + 250 * np.arange(16)) * PS


def test_frame_start_lies_three_periods_before_the_launch():
    assert demuxcheck.frame_start(1000 * PS, CK0, PERIOD) == pytest.approx(350 * PS, abs=1e-18)
    assert demuxcheck.frame_start(1200 * PS, CK0, PERIOD) == pytest.approx(350 * PS, abs=1e-18)


def test_frame_start_window_bounds():
    # The window is [launch - 3.5, launch - 2.5) periods
    assert demuxcheck.frame_start(974.9 * PS, CK0, PERIOD) == pytest.approx(100 * PS, abs=1e-18)
    assert demuxcheck.frame_start(975.1 * PS, CK0, PERIOD) == pytest.approx(350 * PS, abs=1e-18)
    assert demuxcheck.frame_start(1224.9 * PS, CK0, PERIOD) == pytest.approx(350 * PS, abs=1e-18)
    assert demuxcheck.frame_start(1225.1 * PS, CK0, PERIOD) == pytest.approx(600 * PS, abs=1e-18)


def test_frame_start_window_closed_below_open_above():
    # Exact in binary, unlike picoseconds
    assert demuxcheck.frame_start(14.0, [0.0, 4.0, 8.0], 4.0) == 0.0


def test_frame_start_needs_exactly_one_edge():
    assert demuxcheck.frame_start(1000 * PS, (100 + 125 * np.arange(32)) * PS, PERIOD) is None
    assert demuxcheck.frame_start(1000 * PS, CK0[np.arange(16) != 1], PERIOD) is None
    assert demuxcheck.frame_start(1000 * PS, [], PERIOD) is None


@pytest.mark.parametrize("launch, edges, period", [
    (np.nan, CK0, PERIOD),
    (None, CK0, PERIOD),
    (1000 * PS, None, PERIOD),
    (1000 * PS, CK0, 0.0),
    (1000 * PS, np.vstack([CK0, CK0]), PERIOD),
])
def test_frame_start_rejects_garbled_input(launch, edges, period):
    with pytest.raises(ValueError):
        demuxcheck.frame_start(launch, edges, period)


LINE_TABLE = {
    "d2g0": (0, 0.0), "d2g1": (2, 62.5), "d2g2": (4, 125.0), "d2g3": (6, 187.5),
    "d2g4": (0, 250.0), "d2g5": (2, 312.5), "d2g6": (4, 375.0), "d2g7": (6, 437.5),
    "e2g0": (1, 31.25), "e2g1": (3, 93.75), "e2g2": (5, 156.25), "e2g3": (7, 218.75),
    "e2g4": (1, 281.25), "e2g5": (3, 343.75), "e2g6": (5, 406.25), "e2g7": (7, 468.75),
}


@pytest.mark.parametrize("name", sorted(LINE_TABLE))
def test_line_slicer_table(name):
    k, offset = demuxcheck.line_slicer(name, PERIOD)
    assert k == LINE_TABLE[name][0]
    assert offset == pytest.approx(LINE_TABLE[name][1] * PS, abs=1e-18)


def test_lines_cover_two_periods_one_phase_apart():
    offsets = sorted(demuxcheck.line_slicer(name, PERIOD)[1] for name in LINE_TABLE)
    assert np.diff(offsets) == pytest.approx(np.full(15, PERIOD / 8), abs=1e-18)


@pytest.mark.parametrize("name", ["d2g8", "x2g0", "d2g", "d2g01", "D2G0", "q0", "", None, 3])
def test_line_slicer_rejects_unknown_lines(name):
    with pytest.raises(ValueError):
        demuxcheck.line_slicer(name, PERIOD)


# applied pattern

BITS = [1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("instant, bit", [
    (100 * PS, 1), (350 * PS, 0), (600 * PS, 1), (850 * PS, 0), (1350 * PS, 1),
    (720 * PS, 1), (730 * PS, 0), (-20 * PS, 1), (1470 * PS, 1),
])
def test_pattern_bit_by_hand(instant, bit):
    assert demuxcheck.pattern_bit(BITS, instant, 100 * PS, PERIOD) == bit


@pytest.mark.parametrize("bits, instant", [
    (BITS, -30 * PS),
    (BITS, 1480 * PS),
    ([], 100 * PS),
    (None, 100 * PS),
    ([0, 2, 1], 100 * PS),
    ([[1, 0], [0, 1]], 100 * PS),
    (BITS, np.nan),
])
def test_pattern_bit_rejects_samples_outside_or_garbled_bits(bits, instant):
    with pytest.raises(ValueError):
        demuxcheck.pattern_bit(bits, instant, 100 * PS, PERIOD)


# coverage of the checked bits

LINES = ["d2g0", "e2g0"]
KINDS = ("5 mV", "full-swing")
FULL_COVER = [
    ("d2g0", 0, "5 mV"), ("d2g0", 1, "full-swing"), ("d2g0", 0, "full-swing"),
    ("e2g0", 1, None), ("e2g0", 0, None), ("e2g0", 1, None),
]


def test_full_coverage_has_no_problem():
    assert demuxcheck.coverage_problems(FULL_COVER, LINES, 3, KINDS) == []
    assert demuxcheck.coverage_problems(FULL_COVER[::-1], LINES, 3, KINDS) == []


def test_a_line_checked_too_few_or_too_many_times():
    assert demuxcheck.coverage_problems(FULL_COVER[:5], LINES, 3, KINDS) == ["e2g0 checked 2 times, not 3"]
    more = FULL_COVER + [("d2g0", 1, "5 mV")]
    assert demuxcheck.coverage_problems(more, LINES, 3, KINDS) == ["d2g0 checked 4 times, not 3"]


def test_a_line_that_never_toggles():
    stuck = [(line, 1, kind) for line, _, kind in FULL_COVER]
    assert demuxcheck.coverage_problems(stuck, LINES, 3, KINDS) == ["d2g0 carried only [1]", "e2g0 carried only [1]"]


def test_a_data_line_without_one_amplitude():
    small_only = [("d2g0", 0, "5 mV"), ("d2g0", 1, "5 mV"), ("d2g0", 1, "5 mV")] + FULL_COVER[3:]
    assert demuxcheck.coverage_problems(small_only, LINES, 3, KINDS) == ["d2g0 never carried a full-swing bit"]


def test_a_listed_line_never_checked():
    problems = demuxcheck.coverage_problems(FULL_COVER, LINES + ["d2g1"], 3, KINDS)
    assert problems == ["d2g1 checked 0 times, not 3", "d2g1 carried only []"]


@pytest.mark.parametrize("checked, words", [
    ([("d2g9", 0, None)], 3),
    ([("d2g0", None, "5 mV")], 3),
    ([("d2g0", 2, "5 mV")], 3),
    ([("d2g0", 0)], 3),
    (FULL_COVER, 0),
    (FULL_COVER, 2.5),
    (FULL_COVER, None),
])
def test_coverage_rejects_garbled_input(checked, words):
    with pytest.raises(ValueError):
        demuxcheck.coverage_problems(checked, LINES, words, KINDS)
