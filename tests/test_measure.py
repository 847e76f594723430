"""Known-answer tests of the lane's measurements."""

import numpy as np
import pytest

from rxbench import measure

UI = 62.5e-12
HIGH = 0.10
LOW = -0.06


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(bits, start, jitter=0.1, ramp=0.8, step=0.5e-12, margin=400e-12):
    # An edge after a run of two or more bits lands `jitter` UI late and one
    # after a single bit lands early. The eye then closes linearly at `jitter`
    # and 1 - `jitter`, opens to HIGH - LOW at mid-UI, and is 1 - 2 `jitter` wide.
    levels = np.where(np.asarray(bits) == 1, HIGH, LOW)
    points = [(start - margin, levels[0])]
    run = 1
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            run += 1
            continue
        centre = start + (n + (jitter if run >= 2 else -jitter)) * UI
        points.append((centre - ramp / 2 * UI, levels[n - 1]))
        points.append((centre + ramp / 2 * UI, levels[n]))
        run = 1
    points.append((start + len(bits) * UI + margin, levels[-1]))
    corners = np.array(points)
    time = np.union1d(np.arange(corners[0, 0], corners[-1, 0], step), corners[:, 0])
    return time, np.interp(time, corners[:, 0], corners[:, 1])


# eye

START = 300e-12
BITS = prbs7(127)
TIME, WAVE = nrz(BITS, START)


def test_prbs7_period():
    stream = prbs7(254)
    assert np.array_equal(stream[:127], stream[127:])
    assert stream[:127].sum() == 64


def test_eye_centred():
    result = measure.eye(TIME, WAVE, UI, START, BITS)
    assert result.height == pytest.approx(HIGH - LOW, rel=1e-9)
    assert result.phase == pytest.approx(0.5, abs=1e-12)
    assert result.width == pytest.approx(0.8, abs=1e-9)
    assert result.openings.shape == (64,)
    assert result.openings[16] == pytest.approx((HIGH - LOW) * 2 * (0.25 - 0.1) / 0.8, rel=1e-9)


def test_eye_width_does_not_depend_on_phase_count():
    assert measure.eye(TIME, WAVE, UI, START, BITS, phases=16).width == pytest.approx(0.8, abs=1e-9)


def test_eye_best_phase_first():
    # Centre on the first phase, so the width wraps back into the previous UI.
    result = measure.eye(TIME, WAVE, UI, START + 0.5 * UI, BITS)
    assert result.phase == 0.0
    assert result.height == pytest.approx(HIGH - LOW, rel=1e-9)
    assert result.width == pytest.approx(0.8, abs=1e-9)


def test_eye_best_phase_last():
    result = measure.eye(TIME, WAVE, UI, START - 0.5 * UI, BITS)
    assert result.phase == pytest.approx(63 / 64)
    assert result.height == pytest.approx((HIGH - LOW) * 2 * (63 / 64 - 0.6) / 0.8, rel=1e-9)
    assert result.width == pytest.approx(0.8, abs=1e-9)


def test_eye_inverted_is_closed():
    result = measure.eye(TIME, -WAVE, UI, START, BITS)
    assert result.height == pytest.approx(-(HIGH - LOW), rel=1e-9)
    assert result.width == 0.0


def test_eye_wrong_alignment_is_closed():
    result = measure.eye(TIME, WAVE, UI, START + UI, BITS[:-1])
    assert result.height < 0
    assert result.width == 0.0


@pytest.mark.parametrize("change", [
    dict(bits=BITS[:10].tolist() + [2] + BITS[11:].tolist()),
    dict(bits=np.ones(127)),
    dict(bits=[]),
    dict(bits=None),
    dict(t0=START + 10 * UI),
    dict(t0=float("nan")),
    dict(v=WAVE[:-1]),
    dict(v=np.where(np.arange(WAVE.size) == 500, np.nan, WAVE)),
    dict(time=TIME[::-1]),
    dict(ui=0.0),
    dict(phases=2),
])
def test_eye_rejects(change):
    arguments = dict(time=TIME, v=WAVE, ui=UI, t0=START, bits=BITS)
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.eye(**arguments)


# eye search over the latency

def test_find_eye_near_start_of_scan():
    result = measure.find_eye(TIME, WAVE, UI, BITS, START - 0.25 * UI, START + 3 * UI, UI / 16)
    assert result.height == pytest.approx(HIGH - LOW, rel=1e-9)
    assert result.width == pytest.approx(0.8, abs=1e-9)
    assert result.t0 + result.phase * UI == pytest.approx(START + 0.5 * UI, abs=1e-15)


def test_find_eye_near_end_of_scan():
    result = measure.find_eye(TIME, WAVE, UI, BITS, START - 3 * UI, START + 0.25 * UI, UI / 16)
    assert result.height == pytest.approx(HIGH - LOW, rel=1e-9)
    assert result.t0 + result.phase * UI == pytest.approx(START + 0.5 * UI, abs=1e-15)


def test_find_eye_rejects():
    with pytest.raises(ValueError):
        measure.find_eye(TIME, WAVE, UI, BITS, START, START - UI, UI / 16)
    with pytest.raises(ValueError):
        measure.find_eye(TIME, WAVE, UI, BITS, START, START + UI, 0.0)
    with pytest.raises(ValueError):
        measure.find_eye(TIME, WAVE, UI, BITS, START, START + 20 * UI, UI / 16)


# mean level

def square_wave():
    # One period: 1 ps rise to 0.3 V, high to 250 ps, 1 ps fall to -0.05 V,
    # low to 1 ns. Dense samples while high and sparse ones while low, so an
    # unweighted mean reads far too high.
    period = []
    for start in (0.0, 1000.0):
        high = np.arange(start + 1, start + 251)
        low = np.arange(start + 251, start + 1000, 50.0)
        period.append(np.concatenate(([start], high, low)))
    time = np.concatenate(period + [[2000.0]])
    phase = time % 1000
    value = np.where(phase < 1, -0.05 + 0.35 * phase, np.where(phase <= 250, 0.3, np.where(phase < 251, 0.3 - 0.35 * (phase - 250), -0.05)))
    return time * 1e-12, value


def test_mean_level_whole_periods():
    time, value = square_wave()
    area = 0.125 + 249 * 0.3 + 0.125 - 749 * 0.05
    assert measure.mean_level(time, value, 0.0, 2000e-12) == pytest.approx(area / 1000, rel=1e-9)
    assert np.mean(value) > 0.2


def test_mean_level_window_between_samples():
    time, value = square_wave()
    area = (250 - 125.5) * 0.3 + 0.125 - (630 - 251) * 0.05
    result = measure.mean_level(time, value, 125.5e-12, 630e-12)
    assert result == pytest.approx(area / (630 - 125.5), rel=1e-9)


def test_mean_level_rejects():
    time, value = square_wave()
    with pytest.raises(ValueError):
        measure.mean_level(time, value, 0.0, 3000e-12)
    with pytest.raises(ValueError):
        measure.mean_level(time, value, 500e-12, 500e-12)
    with pytest.raises(ValueError):
        measure.mean_level(time, value[:-1], 0.0, 1000e-12)
    with pytest.raises(ValueError):
        measure.mean_level([], [], 0.0, 1.0)


# sampling digital lines

VDD = 0.7
PERIOD = 500e-12
LAUNCHED = [1, 0, 1, 1, 0, 0, 1, 0]


def clocked_lines():
    # Clock crosses mid-rail rising at 100 ps and falling at 350 ps of every
    # period, with 20 ps ramps. Line a changes 100 ps after each rising
    # crossing, line b holds the inverse of line a.
    time = np.arange(0.0, len(LAUNCHED) * 500.0 + 50.0, 7.0)
    phase = time % 500
    clock = np.clip(np.minimum((phase - 90) / 20, (360 - phase) / 20), 0, 1) * VDD
    corners_t, corners_v = [0.0], [0.0]
    for k, bit in enumerate(LAUNCHED):
        centre = 200 + 500 * k
        corners_t += [centre - 10, centre + 10]
        corners_v += [corners_v[-1], bit * VDD]
    line = np.interp(time, corners_t, corners_v)
    return time * 1e-12, clock, {"a": line, "b": VDD - line}


def test_sample_lines_rising():
    time, clock, lines = clocked_lines()
    instants, values = measure.sample_lines(time, clock, lines, VDD / 2)
    assert instants * 1e12 == pytest.approx(100 + 500 * np.arange(len(LAUNCHED)), abs=1e-6)
    assert values[:, 0].tolist() == [0] + LAUNCHED[:-1]
    assert values[:, 1].tolist() == [1 - bit for bit in [0] + LAUNCHED[:-1]]


def test_sample_lines_falling():
    time, clock, lines = clocked_lines()
    instants, values = measure.sample_lines(time, clock, lines, VDD / 2, edge="fall")
    assert instants * 1e12 == pytest.approx(350 + 500 * np.arange(len(LAUNCHED)), abs=1e-6)
    assert values[:, 0].tolist() == LAUNCHED


def test_sample_lines_column_order():
    time, clock, lines = clocked_lines()
    _, forward = measure.sample_lines(time, clock, {"a": lines["a"], "b": lines["b"]}, VDD / 2)
    _, backward = measure.sample_lines(time, clock, {"b": lines["b"], "a": lines["a"]}, VDD / 2)
    assert np.array_equal(forward, backward[:, ::-1])
    assert not np.array_equal(forward, backward)


def test_sample_lines_rejects():
    time, clock, lines = clocked_lines()
    with pytest.raises(ValueError):
        measure.sample_lines(time, np.zeros_like(clock), lines, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_lines(time, clock, {"a": lines["a"][:-1]}, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_lines(time, clock, {}, VDD / 2)
    with pytest.raises(ValueError):
        measure.sample_lines(time, clock, lines, VDD / 2, edge="both")
    with pytest.raises(ValueError):
        measure.sample_lines(time, np.where(time > 1e-9, np.nan, clock), lines, VDD / 2)


# serialising words

def test_serialise_keeps_bit_zero_first():
    words = [[1, 1, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1, 0, 1]]
    assert measure.serialise(words, 8).tolist() == words[0] + words[1]


def test_serialise_rejects():
    with pytest.raises(ValueError):
        measure.serialise([[1, 0, 1, 0]], 8)
    with pytest.raises(ValueError):
        measure.serialise([[1, 0, 2, 0, 0, 0, 0, 0]], 8)
    with pytest.raises(ValueError):
        measure.serialise([1, 0, 1, 0, 0, 0, 0, 0], 8)
    with pytest.raises(ValueError):
        measure.serialise(np.zeros((0, 8)), 8)


# comparing received and sent bits

SENT = prbs7(191)


def test_compare_received_starts_late():
    errors, compared, shift = measure.compare(SENT[40:], SENT, 64, 127)
    assert (errors, compared, shift) == (0, 127, 40)


def test_compare_received_starts_early():
    received = np.concatenate((np.ones(5, int), SENT))
    assert measure.compare(received, SENT, 64, 127) == (0, 127, -5)


def test_compare_best_shift_first_or_last():
    window = SENT[64:191]
    assert measure.compare(np.concatenate((window, np.zeros(10, int))), SENT, 64, 127) == (0, 127, 64)
    assert measure.compare(np.concatenate((np.ones(10, int), window)), SENT, 64, 127) == (0, 127, 54)


def test_compare_counts_errors_in_window_only():
    received = SENT[20:].copy()
    received[[0, 30]] ^= 1
    received[[64 - 20, 100, 170 - 20]] ^= 1
    assert measure.compare(received, SENT, 64, 127) == (3, 127, 20)


def test_compare_inverted_stream_counts_errors():
    # An inverted m-sequence differs from every shift of itself in 63 of 127 bits.
    errors, _, _ = measure.compare(1 - SENT[10:], SENT, 64, 127)
    assert errors == 63


def test_compare_rejects():
    with pytest.raises(ValueError):
        measure.compare(SENT[:126], SENT, 64, 127)
    with pytest.raises(ValueError):
        measure.compare(SENT, SENT, 100, 127)
    with pytest.raises(ValueError):
        measure.compare(np.where(np.arange(191) == 3, 2, SENT), SENT, 64, 127)
    with pytest.raises(ValueError):
        measure.compare(None, SENT, 64, 127)


# edge decisions

def test_edge_errors_known_counts():
    data = [0, 0, 1, 1]
    assert measure.edge_errors(data, [0, 1, 1]) == (0, 2)
    assert measure.edge_errors(data, [1, 0, 0]) == (2, 2)
    assert measure.edge_errors(data, [0, 0, 0]) == (1, 2)
    assert measure.edge_errors(data, [1, 0, 1]) == (1, 2)


def test_edge_errors_ignores_edge_after_last_bit():
    assert measure.edge_errors([1, 1, 0, 0], [1, 0, 0, 1]) == (0, 2)


def test_edge_errors_rejects():
    with pytest.raises(ValueError):
        measure.edge_errors([0, 0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        measure.edge_errors([0, 0, 1, 1], [0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.edge_errors([0, 0, 3, 1], [0, 1, 1])


# supply energy

def supply_currents():
    time = np.concatenate((np.arange(0, 2000, 10.0), [995.0, 1005.0, 2000.0]))
    time = np.sort(time) * 1e-12
    lane = np.full(time.size, -10e-3)
    # Clock supply takes 6 mA but returns a 10 mA triangle 10 ps each side of 1 ns.
    spike = np.clip(1 - np.abs(time - 1e-9) / 10e-12, 0, None)
    clock = -6e-3 + 10e-3 * spike
    return time, {"lane": lane, "clock": clock}


def test_energy_known_split():
    time, currents = supply_currents()
    total, split = measure.energy_pj_per_bit(time, currents, 0.7, 0.5e-9, 1.5e-9, 16)
    assert split["lane"] == pytest.approx(0.7 * 10e-3 * 1e-9 / 16 * 1e12, rel=1e-9)
    assert split["clock"] == pytest.approx(0.7 * (6e-3 * 1e-9 - 10e-3 * 10e-12) / 16 * 1e12, rel=1e-9)
    assert total == pytest.approx(0.4375 + 0.258125, rel=1e-9)


def test_energy_rejects_supply_taking_charge():
    time, currents = supply_currents()
    flipped = {name: -value for name, value in currents.items()}
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, flipped, 0.7, 0.5e-9, 1.5e-9, 16)


def test_energy_rejects():
    time, currents = supply_currents()
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, {}, 0.7, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, {"lane": currents["lane"][:-1]}, 0.7, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, currents, 0.7, 0.5e-9, 2.5e-9, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, currents, 0.7, 0.5e-9, 1.5e-9, 0)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, currents, float("nan"), 0.5e-9, 1.5e-9, 16)
