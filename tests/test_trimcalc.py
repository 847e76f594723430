import numpy as np
import pytest

from rxbench import trimcalc


def linear_thresholds(slope=-1e-3, offset=2e-3):
    """Threshold falling by -slope a count, zero trim at code 63.5."""
    return offset + slope * (np.arange(128) - 63.5)


# code mapping

def test_code_fields_known_codes():
    assert trimcalc.code_fields(0) == (0, 63, 7, 7)
    assert trimcalc.code_fields(63) == (0, 0, 0, 0)
    assert trimcalc.code_fields(64) == (1, 0, 0, 0)
    assert trimcalc.code_fields(70) == (1, 6, 0, 6)
    assert trimcalc.code_fields(72) == (1, 8, 1, 0)
    assert trimcalc.code_fields(127) == (1, 63, 7, 7)


def test_trim_steps_rise_one_a_count_through_zero():
    values = [trimcalc.trim_steps(code) for code in range(128)]
    assert values[0] == -63.5 and values[63] == -0.5 and values[64] == 0.5 and values[127] == 63.5
    assert np.all(np.diff(values) == 1)


@pytest.mark.parametrize("code", [-1, 128, 3.5])
def test_code_outside_range_fails(code):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.code_fields(code)


# flip point of a staircase

def test_flip_clean():
    levels = np.arange(10) * 1e-3
    decisions = [0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert trimcalc.flip_threshold(levels, decisions) == pytest.approx(5.5e-3)


def test_flip_dither_takes_middle_of_zone():
    levels = np.arange(10) * 1e-4
    decisions = [0, 0, 0, 1, 0, 1, 0, 1, 1, 1]
    # first 1 between levels 2 and 3, last 0 between levels 6 and 7
    assert trimcalc.flip_threshold(levels, decisions) == pytest.approx(4.5e-4)


def test_flip_dither_wider_than_allowed_fails():
    levels = np.arange(10) * 1e-4
    decisions = [0, 1, 0, 1, 0, 1, 0, 1, 1, 1]
    with pytest.raises(trimcalc.TrimError):
        trimcalc.flip_threshold(levels, decisions, max_zone=3e-4)


@pytest.mark.parametrize("decisions", [
    [1, 1, 1, 1, 1, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 1, 1, 1, 1, 1],
])
def test_flip_unbracketed_or_reversed_fails(decisions):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.flip_threshold(np.arange(10) * 1e-3, decisions)


@pytest.mark.parametrize("levels, decisions", [
    (np.arange(10) * 1e-3, [0, 0, 0, 1, 1]),
    (np.arange(10)[::-1] * 1e-3, [0] * 5 + [1] * 5),
    (np.array([0, 1, 2, np.nan, 4, 5]) * 1e-3, [0, 0, 0, 1, 1, 1]),
    (np.arange(6) * 1e-3, [0, 0, 2, 1, 1, 1]),
])
def test_flip_garbled_input_fails(levels, decisions):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.flip_threshold(levels, decisions)


# steps and range

def test_steps_sign_and_size():
    assert np.allclose(trimcalc.steps(linear_thresholds(-1e-3)), 1e-3)
    assert np.allclose(trimcalc.steps(linear_thresholds(-2e-3)), 2e-3)
    assert np.allclose(trimcalc.steps(linear_thresholds(+1e-3)), -1e-3)


def test_range_is_the_smaller_side_either_way():
    values = linear_thresholds()
    values[:64] += np.linspace(20e-3, 0, 64)  # plus side 83.5 mV, minus side 63.5 mV
    assert trimcalc.trim_range(values) == pytest.approx(63.5e-3)
    values = linear_thresholds()
    values[:64] -= np.linspace(10e-3, 0, 64)  # plus side 53.5 mV
    values[64:] -= np.linspace(0, 20e-3, 64)  # minus side 83.5 mV
    assert trimcalc.trim_range(values) == pytest.approx(53.5e-3)


def test_range_centre_follows_the_untrimmed_offset():
    assert trimcalc.trim_range(linear_thresholds(offset=10e-3)) == pytest.approx(63.5e-3)


def test_summary_picks_worst_steps_in_both_orders():
    values = linear_thresholds()
    values[11:] -= 0.5e-3  # step 10 is 1.5 mV
    values[101:] += 0.8e-3  # step 100 is 0.2 mV
    result = trimcalc.summary(values)
    assert result["step_max"] == pytest.approx(1.5e-3) and result["step_max_code"] == 10
    assert result["step_min"] == pytest.approx(0.2e-3) and result["step_min_code"] == 100

    values = linear_thresholds()
    values[11:] += 0.8e-3
    values[101:] -= 0.5e-3
    result = trimcalc.summary(values)
    assert result["step_min"] == pytest.approx(0.2e-3) and result["step_min_code"] == 10
    assert result["step_max"] == pytest.approx(1.5e-3) and result["step_max_code"] == 100


def test_summary_reports_a_reversed_step():
    values = linear_thresholds()
    values[40:] += 1.3e-3
    assert trimcalc.summary(values)["step_min"] == pytest.approx(-0.3e-3)


@pytest.mark.parametrize("values", [
    np.zeros(127),
    np.zeros((2, 128)),
    np.concatenate([np.zeros(127), [np.nan]]),
])
def test_wrong_or_garbled_thresholds_fail(values):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.summary(values)


# filling the groups

def test_group_ends_are_every_carry_and_zero():
    ends = trimcalc.group_ends()
    assert len(ends) == 32
    assert {0, 7, 8, 55, 56, 63, 64, 71, 72, 119, 120, 127} <= set(ends)


def test_fill_groups_follows_the_trim_voltage():
    voltage = 4.5e-3 * np.array([trimcalc.trim_steps(code) for code in range(128)])
    voltage[72:] += 2e-3  # a ladder error inside no group
    truth = 5e-3 - 0.25 * voltage
    measured = {code: truth[code] for code in trimcalc.group_ends()}
    assert np.allclose(trimcalc.fill_groups(measured, voltage), truth)


def test_carry_pairs_start_at_mid_code_and_cover_every_carry():
    pairs = trimcalc.carry_pairs()
    assert pairs[0] == (63, 64)
    assert pairs[1:3] == [(55, 56), (71, 72)]
    assert sorted(pairs) == [(8 * k - 1, 8 * k) for k in range(1, 16)]
    distances = [abs(high - 64) for _, high in pairs]
    assert distances == sorted(distances)


def trim_voltage():
    return 4.5e-3 * np.array([trimcalc.trim_steps(code) for code in range(128)])


def test_prediction_before_any_measurement_uses_the_guess():
    voltage = trim_voltage()
    assert trimcalc.predict_threshold(72, {}, voltage, 0.2) == pytest.approx(-0.2 * voltage[72])
    assert trimcalc.predict_threshold(55, {}, voltage, 0.2) == pytest.approx(-0.2 * voltage[55])
    assert trimcalc.predict_threshold(55, {}, voltage, 0.2) > 0


def test_prediction_follows_its_own_fine_tap():
    # fine tap 0 codes sit 1 mV above fine tap 7 codes, as a common-mode jump would put them
    voltage = trim_voltage()
    truth = np.array([-0.21 * voltage[code] + (1e-3 if trimcalc.code_fields(code)[3] == 0 else 0.0)
                      for code in range(128)])
    measured = {code: truth[code] for code in (71, 72, 79, 80, 63, 64)}
    for code in (87, 88):
        assert trimcalc.predict_threshold(code, measured, voltage, 0.5) == pytest.approx(truth[code])
    # the other side has no two codes of a tap yet, so the measured gain scales the trim voltage
    gain = -sum(truth[code] * voltage[code] for code in (71, 72, 79, 80)) / sum(voltage[code] ** 2 for code in (71, 72, 79, 80))
    assert gain == pytest.approx(0.21, abs=0.02)
    assert trimcalc.predict_threshold(47, measured, voltage, 0.5) == pytest.approx(-gain * voltage[47])


def test_prediction_follows_a_bending_curve_from_the_outermost_codes():
    voltage = trim_voltage()
    curve = -0.2 * voltage + 1.5 * voltage ** 2
    # a wild inner code must not count once three outer ones are known
    measured = {64: 5e-3, 72: curve[72], 80: curve[80], 88: curve[88]}
    reversed_order = dict(reversed(list(measured.items())))
    for table in (measured, reversed_order):
        assert trimcalc.predict_threshold(96, table, voltage, 0.2) == pytest.approx(curve[96])
        assert trimcalc.predict_threshold(104, table, voltage, 0.2) == pytest.approx(curve[104])
    # with two codes a line through them
    two = {72: curve[72], 80: curve[80]}
    line = curve[80] + (curve[80] - curve[72]) / (voltage[80] - voltage[72]) * (voltage[96] - voltage[80])
    assert trimcalc.predict_threshold(96, two, voltage, 0.2) == pytest.approx(line)


def test_prediction_with_garbled_voltages_fails():
    with pytest.raises(trimcalc.TrimError):
        trimcalc.predict_threshold(70, {}, np.zeros(100), 0.2)
    voltage = trim_voltage()
    voltage[5] = np.nan
    with pytest.raises(trimcalc.TrimError):
        trimcalc.predict_threshold(70, {}, voltage, 0.2)
    with pytest.raises(trimcalc.TrimError):
        trimcalc.predict_threshold(128, {}, trim_voltage(), 0.2)


def test_fill_groups_with_a_missing_end_fails():
    voltage = 4.5e-3 * np.array([trimcalc.trim_steps(code) for code in range(128)])
    measured = {code: 0.0 for code in trimcalc.group_ends() if code != 71}
    with pytest.raises(trimcalc.TrimError):
        trimcalc.fill_groups(measured, voltage)


def test_fill_groups_with_garbled_voltages_fails():
    measured = {code: 0.0 for code in trimcalc.group_ends()}
    with pytest.raises(trimcalc.TrimError):
        trimcalc.fill_groups(measured, np.zeros(100))
    with pytest.raises(trimcalc.TrimError):
        trimcalc.fill_groups(measured, np.zeros(128))


# decisions of a rising ramp

PERIOD = 250e-12
VDD = 0.7


def latch_wave(levels, threshold, swap=False):
    """q and qb of an ideal slicer clocked every PERIOD, deciding level > threshold 30 ps after each edge."""
    time = np.arange(0.0, (len(levels) + 2) * PERIOD, 1e-12)
    q = np.zeros_like(time)
    for index, level in enumerate(levels):
        q[time >= (index + 1) * PERIOD + 30e-12] = VDD if level > threshold else 0.0
    qb = VDD - q
    if swap:
        q, qb = qb, q
    instants = [(index + 1) * PERIOD + 0.8 * PERIOD for index in range(len(levels))]
    return time, q, qb, instants


def test_ramp_threshold_known_answer():
    levels = np.linspace(-12e-3, 12e-3, 25)
    for threshold in (3.3e-3, -7.9e-3):
        time, q, qb, instants = latch_wave(levels, threshold)
        decisions = trimcalc.sample_decisions(time, q, qb, instants, VDD)
        assert trimcalc.bracket(decisions) == "inside"
        assert trimcalc.flip_threshold(levels, decisions) == pytest.approx(threshold, abs=0.5e-3)


def test_ramp_with_swapped_outputs_fails():
    levels = np.linspace(-12e-3, 12e-3, 25)
    time, q, qb, instants = latch_wave(levels, 3.3e-3, swap=True)
    decisions = trimcalc.sample_decisions(time, q, qb, instants, VDD)
    assert trimcalc.bracket(decisions) == "below"
    with pytest.raises(trimcalc.TrimError):
        trimcalc.flip_threshold(levels, decisions)


def test_ramp_missing_the_threshold_says_where():
    levels = np.linspace(-12e-3, 12e-3, 25)
    for threshold, side in ((20e-3, "above"), (-20e-3, "below")):
        time, q, qb, instants = latch_wave(levels, threshold)
        assert trimcalc.bracket(trimcalc.sample_decisions(time, q, qb, instants, VDD)) == side


def test_latch_caught_between_rails_fails():
    levels = np.linspace(-12e-3, 12e-3, 25)
    time, q, qb, instants = latch_wave(levels, 0.0)
    qb[time > 5 * PERIOD] = q[time > 5 * PERIOD]
    with pytest.raises(trimcalc.TrimError, match="clean"):
        trimcalc.sample_decisions(time, q, qb, instants, VDD)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "late"])
def test_garbled_ramp_waveform_fails(change):
    levels = np.linspace(-12e-3, 12e-3, 25)
    time, q, qb, instants = latch_wave(levels, 0.0)
    if change == "short":
        q = q[:-1]
    elif change == "nan":
        q[100] = np.nan
    elif change == "backwards":
        time = time[::-1]
    else:
        instants = instants + [time[-1] + PERIOD]
    with pytest.raises(trimcalc.TrimError):
        trimcalc.sample_decisions(time, q, qb, instants, VDD)


@pytest.mark.parametrize("decisions", [[], [0, 1, 2]])
def test_bracket_of_garbled_decisions_fails(decisions):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.bracket(decisions)


def test_bracket_keeps_a_margin_at_both_ends():
    assert trimcalc.bracket([0, 0, 0, 1, 1, 1], margin=2) == "inside"
    assert trimcalc.bracket([0, 1, 0, 1, 1, 1], margin=2) == "below"
    assert trimcalc.bracket([0, 0, 0, 0, 1, 0, 1], margin=2) == "above"
    assert trimcalc.bracket([0, 0, 0, 0, 0, 1], margin=1) == "inside"


# tracking loop

def run_loop(threshold, start, first_step, ratio, cycles, hysteresis=0.0):
    """A slicer with an ideal threshold (moved by the previous decision) in the bench's loop."""
    level, previous, levels, decisions = start, 0, [], []
    for cycle in range(cycles):
        shifted = threshold + (hysteresis / 2 if previous else -hysteresis / 2)
        decision = 1 if level > shifted else 0
        levels.append(level)
        decisions.append(decision)
        level += first_step * ratio ** cycle * (-1 if decision else 1)
        previous = decision
    return levels, decisions


@pytest.mark.parametrize("threshold", [-23.4e-3, -0.7e-3, 0.0, 5.15e-3, 26.9e-3])
def test_loop_finds_a_known_threshold(threshold):
    levels, decisions = run_loop(threshold, 0.0, 12e-3, 0.65, 12)
    found = trimcalc.loop_threshold(levels, decisions, 1e-3)
    assert found == pytest.approx(threshold, abs=0.1e-3)


def test_loop_with_a_dither_zone_lands_inside_it():
    levels, decisions = run_loop(4.0e-3, 0.0, 12e-3, 0.65, 12, hysteresis=0.6e-3)
    assert trimcalc.loop_threshold(levels, decisions, 1.5e-3) == pytest.approx(4.0e-3, abs=0.35e-3)


def test_loop_sign_follows_the_decisions():
    levels = [0.0, 2e-3, 1e-3, 1.5e-3]
    # 1 above the threshold: between 1 mV (0) and 1.5 mV (1)
    assert trimcalc.loop_threshold(levels, [0, 1, 0, 1], 1e-3) == pytest.approx(1.25e-3)
    # swapped decisions put it between the same two levels, and a wide pair fails
    assert trimcalc.loop_threshold(levels, [1, 0, 1, 0], 1e-3) == pytest.approx(1.25e-3)
    with pytest.raises(trimcalc.TrimError):
        trimcalc.loop_threshold([0.0, 2e-3, 0.5e-3, 2.5e-3], [0, 1, 0, 1], 1e-3)


def test_loop_beyond_its_reach_fails():
    levels, decisions = run_loop(60e-3, 0.0, 12e-3, 0.65, 12)
    with pytest.raises(trimcalc.TrimError, match="settle"):
        trimcalc.loop_threshold(levels, decisions, 1e-3)


@pytest.mark.parametrize("levels, decisions", [
    ([0.0, 1e-3], [0, 1]),
    ([0.0, 1e-3, 2e-3], [0, 1]),
    ([0.0, np.nan, 2e-3], [0, 1, 0]),
    ([0.0, 1e-3, 2e-3], [0, 2, 1]),
])
def test_garbled_loop_fails(levels, decisions):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.loop_threshold(levels, decisions, 1e-3)


# threshold error left by the trim

def ramp_mv():
    """Trim levels of 1 mV a count, zero between codes 63 and 64."""
    return np.arange(128) - 63.5


def test_residual_known_answer():
    offsets = [10.0, -5.0, 0.0, 2.0, -3.0, 7.0, -1.0, 4.0]
    codes = [54, 68, 64, 60, 66, 57, 64, 60]
    worst, slicer = trimcalc.residual_mv(0.0, offsets, ramp_mv(), codes)
    assert worst == pytest.approx(1.5) and slicer == 3
    # the dc level counts with its sign
    worst, slicer = trimcalc.residual_mv(2.0, offsets, ramp_mv(), codes)
    assert worst == pytest.approx(2.5) and slicer == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_residual_picks_the_worst_slicer_in_both_orders(order):
    offsets = [0.0] * 8
    codes = [64] * 8
    codes[order[0]] = 75
    codes[order[1]] = 40
    worst, slicer = trimcalc.residual_mv(0.0, offsets, ramp_mv(), codes)
    assert worst == pytest.approx(23.5) and slicer == order[1]


@pytest.mark.parametrize("dc, offsets, trim, codes", [
    (0.0, [1.0] * 7, np.arange(128.0), [64] * 8),
    (0.0, [1.0] * 8, np.arange(127.0), [64] * 8),
    (np.nan, [1.0] * 8, np.arange(128.0), [64] * 8),
    (0.0, [1.0] * 7 + [np.nan], np.arange(128.0), [64] * 8),
    (0.0, [1.0] * 8, np.arange(128.0), [64] * 7 + [128]),
    (0.0, [1.0] * 8, np.arange(128.0), [64] * 7 + [3.5]),
    (0.0, [], np.arange(128.0), []),
])
def test_residual_garbled_input_fails(dc, offsets, trim, codes):
    with pytest.raises(trimcalc.TrimError):
        trimcalc.residual_mv(dc, offsets, trim, codes)
