import math
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from rxbench import ber, modelparams, prbs
from test_modelparams import table as model_table

CASES = Path(__file__).parent / "cases"
UI = 62.5
STEP = 0.5
PEAK = 100.0
BITS = prbs.prbs7(127)
ONES = sum(BITS)
TRANSITIONS = sum(BITS[n] != BITS[(n + 1) % 127] for n in range(127))


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def triangle(fall_ui=1.0):
    """Zero until 100 ps, up to PEAK over one UI, down to zero over fall_ui, zero to 500 ps."""
    t = np.arange(0, 500, STEP)
    rise = (t - 100) / UI
    fall = 1 - (t - 100 - UI) / (fall_ui * UI)
    return np.clip(np.where(t < 100 + UI, rise, fall), 0, None) * PEAK


def params(**changes):
    values = {
        "ui_ps": UI,
        "pulse_step_ps": STEP,
        "pulse_mv": triangle(),
        "dc_mv": 0.0,
        "offset_mv": [0.0] * 8,
        "trim_mv": [(code - 64) * 0.5 for code in range(128)],
        "clock_delay_ps": [0.0] * 8,
    }
    values.update(changes)
    return values


def lock(phase=0.0, code=64, **changes):
    values = {"phase_ui": phase, **{f"trim{k}": code for k in range(8)}}
    values.update(changes)
    return values


# the pattern and the pulse sum

def test_prbs7_counts():
    assert (ONES, TRANSITIONS) == (64, 64)


def test_levels_of_a_triangle_a_quarter_ui_late():
    start = 100 + UI + UI / 4
    levels = ber.levels_mv(triangle(), STEP, UI, [start])[:, 0]
    a = np.where(np.array(BITS) > 0, 1.0, -1.0)
    later = np.roll(a, -1)
    assert levels == pytest.approx(PEAK * (0.75 * a + 0.25 * later))


# known error rates

def test_clean_eye_is_q_of_height_over_sigma():
    result = ber.estimate(params(), lock(), ber.Noise(10.0, 0.0))
    assert result.ber_log10 == pytest.approx(math.log10(q(10.0)), abs=1e-3)
    assert result.voltage_mv == pytest.approx(10.0)
    doubled = ber.estimate(params(), lock(), ber.Noise(20.0, 0.0))
    assert doubled.ber_log10 == pytest.approx(math.log10(q(5.0)), abs=1e-3)


def linear_edge_rate(phase, voltage, jitter_ui):
    """A triangle's eye sampled late: transition bits sit PEAK (1 - 2 phase) from the threshold.

    With the phase Gaussian, Q of a linear function of it is Q of the mean
    over the root sum of squares, and the other bits sit PEAK away.
    """
    slope = 2 * PEAK
    sigma = math.hypot(voltage, slope * jitter_ui)
    return (TRANSITIONS * q((PEAK - slope * phase) / sigma) + (127 - TRANSITIONS) * q(PEAK / voltage)) / 127


def test_gaussian_jitter_on_a_linear_edge_is_a_closed_form():
    phase, voltage, jitter_ui = 0.25, 10.0, 0.04
    result = ber.estimate(params(), lock(phase), ber.Noise(voltage, jitter_ui * UI))
    assert result.ber_log10 == pytest.approx(math.log10(linear_edge_rate(phase, voltage, jitter_ui)), abs=0.02)
    # a factor of two in either sigma moves it by more than a decade
    for doubled in (ber.Noise(voltage, 2 * jitter_ui * UI), ber.Noise(2 * voltage, jitter_ui * UI)):
        assert ber.estimate(params(), lock(phase), doubled).ber_log10 > result.ber_log10 + 1
    halved = ber.estimate(params(), lock(phase), ber.Noise(voltage, jitter_ui * UI / 2))
    assert halved.ber_log10 < result.ber_log10 - 1


def test_measured_histogram_of_gaussian_phases_matches_the_closed_form():
    phase, voltage, jitter_ui = 0.25, 10.0, 0.04
    phases = np.random.default_rng(7).normal(phase, jitter_ui, 200_000)
    histogram = ber.PhaseHistogram.from_phases(phases)
    result = ber.estimate(params(), lock(0.0), ber.Noise(voltage, 0.0), histogram)
    assert result.phase_ui == pytest.approx(phase, abs=1e-3)
    assert result.ber_log10 == pytest.approx(math.log10(linear_edge_rate(phase, voltage, jitter_ui)), abs=0.05)


def test_histogram_and_gaussian_add_in_quadrature():
    phase, voltage = 0.25, 10.0
    phases = np.random.default_rng(3).normal(phase, 0.03, 200_000)
    result = ber.estimate(params(), lock(), ber.Noise(voltage, 0.04 * UI), ber.PhaseHistogram.from_phases(phases))
    assert result.ber_log10 == pytest.approx(math.log10(linear_edge_rate(phase, voltage, 0.05)), abs=0.05)


def test_two_point_histogram_averages_its_rates():
    voltage = 10.0
    histogram = ber.PhaseHistogram(np.array([0.1, 0.3]), np.array([0.5, 0.5]), 2)
    expected = 0.5 * (linear_edge_rate(0.1, voltage, 0.0) + linear_edge_rate(0.3, voltage, 0.0))
    result = ber.estimate(params(), lock(), ber.Noise(voltage, 0.0), histogram)
    assert result.ber_log10 == pytest.approx(math.log10(expected), abs=1e-3)
    assert result.phase_ui == pytest.approx(0.2)


def test_nearest_bit_and_bathtub_width_of_a_linear_edge():
    histogram = ber.PhaseHistogram(np.array([-0.1, 0.2]), np.array([0.5, 0.5]), 2)
    result = ber.estimate(params(), lock(), ber.Noise(10.0, 0.0), histogram)
    # at 0.2 UI a transition bit sits 60 mV from the threshold
    assert result.nearest_sigmas == pytest.approx(6.0, abs=1e-6)
    # below 1e-12 while 64/127 Q((100 - 200 |x|) / 10) is, |x| < 0.153
    x = (100 - 10 * norm.isf(1e-12 * 127 / 64)) / 200
    centred = ber.estimate(params(), lock(), ber.Noise(10.0, 0.0))
    assert ber.bathtub_width_ui(centred.bathtub) == pytest.approx(2 * x, abs=0.002)
    assert ber.bathtub_width_ui(ber.estimate(params(), lock(), ber.Noise(40.0, 0.0)).bathtub) == 0.0


def test_early_phases_use_the_earlier_bit():
    voltage = 10.0
    late = ber.estimate(params(), lock(0.25), ber.Noise(voltage, 0.0)).ber_log10
    early = ber.estimate(params(), lock(-0.25), ber.Noise(voltage, 0.0)).ber_log10
    assert early == pytest.approx(late, abs=1e-6)
    assert late == pytest.approx(math.log10(linear_edge_rate(0.25, voltage, 0.0)), abs=1e-3)


def test_a_lopsided_pulse_makes_the_worse_side_count():
    pulse = triangle(fall_ui=2.0)
    noise = ber.Noise(5.0, 0.02 * UI)
    late = ber.estimate(params(pulse_mv=pulse), lock(0.3), noise).ber_log10
    early = ber.estimate(params(pulse_mv=pulse), lock(-0.3), noise).ber_log10
    assert early > late + 1
    for centres in ([-0.3, 0.3], [0.3, -0.3]):
        histogram = ber.PhaseHistogram(np.array(centres), np.array([0.5, 0.5]), 2)
        both = ber.estimate(params(pulse_mv=pulse), lock(), noise, histogram).ber_log10
        assert both == pytest.approx(math.log10(0.5 * (10 ** early + 10 ** late)), abs=1e-3)


def test_threshold_follows_the_model_sign():
    # ones at +10 mV and zeros at -190 mV; offset 12 mV and trim code 80 (8 mV) put the flip at -20 mV
    p = params(dc_mv=-90.0, offset_mv=[12.0] * 8)
    result = ber.estimate(p, lock(code=80), ber.Noise(10.0, 0.0))
    expected = (ONES * q(3.0) + (127 - ONES) * q(17.0)) / 127
    assert result.ber_log10 == pytest.approx(math.log10(expected), abs=1e-3)
    flipped = ber.estimate(params(dc_mv=-90.0, offset_mv=[-28.0] * 8), lock(code=80), ber.Noise(10.0, 0.0))
    expected = (ONES * q(-1.0) + (127 - ONES) * q(21.0)) / 127
    assert flipped.ber_log10 == pytest.approx(math.log10(expected), abs=1e-3)


def test_mean_over_data_slicers_in_either_order():
    noise = ber.Noise(10.0, 0.0)
    for offsets in ([30.0, 0, 0, 0, 0, 0, 0, 0], [0, 0, 30.0, 0, 0, 0, 0, 0]):
        result = ber.estimate(params(offset_mv=offsets), lock(), noise)
        worse = (ONES * q(13.0) + (127 - ONES) * q(7.0)) / 127
        assert result.ber_log10 == pytest.approx(math.log10((worse + 3 * q(10.0)) / 4), abs=1e-3)
    edges_only = ber.estimate(params(offset_mv=[0, 30.0, 0, 30.0, 0, 30.0, 0, 30.0]), lock(), noise)
    assert edges_only.ber_log10 == pytest.approx(math.log10(q(10.0)), abs=1e-3)


def test_a_later_clock_delays_that_slicer():
    pulse = triangle(fall_ui=2.0)
    noise = ber.Noise(5.0, 1.0)
    delays = [0.0, 0.0, 0.3 * UI, 0.0, 0.0, 0.0, 0.0, 0.0]
    result = ber.estimate(params(pulse_mv=pulse, clock_delay_ps=delays), lock(), noise)
    later = ber.estimate(params(pulse_mv=pulse), lock(0.3), noise).slicer_log10[0]
    earlier = ber.estimate(params(pulse_mv=pulse), lock(-0.3), noise).slicer_log10[0]
    assert abs(later - earlier) > 1
    assert result.slicer_log10[2] == pytest.approx(later)
    assert result.slicer_log10[0] == pytest.approx(result.slicer_log10[4])


def test_worst_phase_in_either_order():
    noise = ber.Noise(10.0, 1.0)
    for phases in ([-0.3, 0.1], [0.1, -0.3]):
        value, phase = ber.worst_at_phases(params(), lock(), noise, phases)
        assert phase == -0.3
        assert value == pytest.approx(ber.estimate(params(), lock(-0.3), noise).ber_log10)
    assert value > ber.estimate(params(), lock(0.1), noise).ber_log10 + 3


def test_a_wide_eye_stops_at_the_floor():
    result = ber.estimate(params(), lock(), ber.Noise(0.5, 0.0))
    assert result.ber_log10 == ber.LOG10_FLOOR


def test_bathtub_is_centred_on_the_lock():
    result = ber.estimate(params(), lock(0.05), ber.Noise(10.0, 1.0))
    rows = result.bathtub
    assert rows.shape == (101, 3)
    centre = int(np.argmin(np.abs(rows[:, 0])))
    assert rows[centre, 1] == pytest.approx(0.05)
    assert rows[centre, 2] == pytest.approx(result.ber_log10)
    assert rows[0, 2] > -2 and rows[-1, 2] > -2


# noise and jitter terms

def test_flat_noise_integrates_to_its_band():
    frequency, density = ber.read_spectrum(CASES / "ber_noise_flat.txt")
    assert ber.integrated_noise_mv(frequency, density) == pytest.approx(10.0 * math.sqrt(1 - 1e-9), rel=1e-9)
    assert ber.integrated_noise_mv(frequency, density, (1e3, 1e10)) == pytest.approx(1.0, rel=1e-6)


def test_one_pole_tail_integrates_exactly():
    frequency = np.geomspace(1e6, 1e12, 61)
    density = 1e-3 / frequency
    expected = 1e-3 * math.sqrt(1 / 1e6 - 1 / 1e12) * 1e3
    assert ber.integrated_noise_mv(frequency, density, (1e6, 1e12)) == pytest.approx(expected, rel=1e-9)


def test_tracked_ring_jitter():
    assert ber.tracked_jitter_ps(0.048, 4e9, 4e6) == pytest.approx(0.048 * math.sqrt(1e3 / (4 * math.pi)))


def test_supply_spectrum_of_the_model():
    frequency = np.geomspace(1e2, 1e12, 400001)
    density = ber.supply_density(frequency, 5.0)
    total = np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency))
    assert math.sqrt(total) == pytest.approx(ber.supply_rms_mv(5.0), rel=1e-4)
    assert ber.supply_rms_mv(5.0) == pytest.approx(6.27, abs=0.01)
    flat = 25.0 / (1e8 - 1e5)
    assert ber.supply_density([1e5, 1e8], 5.0) == pytest.approx([0.5 * flat, 0.5 * flat], rel=2e-3)
    assert ber.supply_density(3e6, 5.0) == pytest.approx(flat / (1 + (1 / 30) ** 2) / (1 + 0.03 ** 2), rel=1e-9)


def test_supply_jitter_through_the_tracking_loop():
    # noise far below the tracking frequency: a frequency offset over 2 pi f_t
    band = (1.0, 1e3)
    assert ber.supply_jitter_ps(276.0, 1.0, 4e6, band_hz=band) == pytest.approx(
        276e-6 * ber.supply_rms_mv(1.0, band) / (2 * math.pi * 4e6) * 1e12, rel=1e-3)
    # 5 mV at 10 ppm/mV against a sum over the model's spectrum
    frequency = np.geomspace(1e2, 1e12, 400001)
    error = (10e-6) ** 2 * ber.supply_density(frequency, 5.0) / ((2 * math.pi) ** 2 * (frequency ** 2 + 4e6 ** 2))
    summed = math.sqrt(np.sum((error[1:] + error[:-1]) / 2 * np.diff(frequency))) * 1e12
    assert ber.supply_jitter_ps(10.0, 5.0, 4e6) == pytest.approx(summed, rel=1e-4)
    assert ber.supply_jitter_ps(10.0, 5.0, 4e6) == pytest.approx(0.49, abs=0.01)
    assert ber.supply_jitter_ps(-77.0, 2.0, 4e6) == pytest.approx(2 * ber.supply_jitter_ps(77.0, 1.0, 4e6))
    # a faster loop leaves less
    assert ber.supply_jitter_ps(10.0, 5.0, 8e6) < ber.supply_jitter_ps(10.0, 5.0, 4e6)


@pytest.mark.parametrize("band", [(1e8, 1e5), (-1.0, 1e8), (0.0, 1e8), (1e5, float("nan"))])
def test_supply_jitter_refuses_a_garbled_band(band):
    with pytest.raises(ber.BerError):
        ber.supply_jitter_ps(10.0, 5.0, 4e6, band_hz=band)


def test_bathtub_file_round_trip(tmp_path):
    table = ber.read_bathtub(CASES / "ber_bathtub.csv")
    assert table["offset_ui"][5] == 0.0 and table["ber_log10"][5] == -40.0
    rows = np.column_stack([table["offset_ui"], table["phase_ui"], table["ber_log10"]])
    ber.write_bathtub(tmp_path / "bathtub.csv", rows, "copy")
    assert ber.read_bathtub(tmp_path / "bathtub.csv")["phase_ui"] == pytest.approx(table["phase_ui"])


# missing or garbled inputs

def test_garbled_or_missing_files_fail(tmp_path):
    with pytest.raises(ber.BerError):
        ber.read_spectrum(CASES / "ber_noise_garbled.txt")
    with pytest.raises(ber.BerError):
        ber.read_spectrum(tmp_path / "absent.txt")
    with pytest.raises(ber.BerError):
        ber.read_bathtub(CASES / "ber_bathtub_garbled.csv")
    with pytest.raises(ber.BerError):
        ber.read_bathtub(tmp_path / "absent.csv")


def test_spectrum_short_of_the_band_fails():
    frequency, density = ber.read_spectrum(CASES / "ber_noise_flat.txt")
    with pytest.raises(ber.BerError):
        ber.integrated_noise_mv(frequency[1:], density[1:])
    with pytest.raises(ber.BerError):
        ber.integrated_noise_mv(frequency, -density)
    with pytest.raises(ber.BerError):
        ber.integrated_noise_mv(frequency[::-1], density)


@pytest.mark.parametrize("change", [
    {"pulse_mv": None},
    {"offset_mv": [0.0] * 7},
    {"trim_mv": [float("nan")] * 128},
    {"clock_delay_ps": "fast"},
    {"ui_ps": 0.0},
    {"pulse_mv": -triangle()},
])
def test_garbled_parameters_fail(change):
    p = params(**change)
    if change.get("pulse_mv", 0) is None:
        del p["pulse_mv"]
    with pytest.raises(ber.BerError):
        ber.estimate(p, lock(), ber.Noise(10.0, 0.0))


@pytest.mark.parametrize("change", [{"phase_ui": None}, {"phase_ui": "nan"}, {"trim2": 128}, {"trim4": 3.5}])
def test_garbled_lock_fails(change):
    values = lock(**change)
    if values["phase_ui"] is None:
        del values["phase_ui"]
    with pytest.raises(ber.BerError):
        ber.estimate(params(), values, ber.Noise(10.0, 0.0))


def test_no_noise_fails():
    with pytest.raises(ber.BerError):
        ber.estimate(params(), lock(), ber.Noise(0.0, 0.0))
    with pytest.raises(ber.BerError):
        ber.estimate(params(), lock(), ber.Noise(-1.0, 1.0))


# runs of the model

RUN_LINES = [
    "lane_model: noise_mv = 2 rms, gaussian at every decision (noise.txt)",
    "lane_model: jitter_ps = 0.048 rms, gaussian on every ring period (p.txt)",
    "lane_model: slicer_noise_mv = 1 rms, gaussian at every decision of each slicer (noise.txt)",
    "lane_model: supply_noise_mv = 5 rms, white from 100000 to 1e+08 Hz with first-order corners, "
    "into the ring at supply_ppm_per_mv = 8 (noise.txt)",
    "fault = 0", "state = 11", "locked = 1", "band = 3", "band_visited = 7", "dac_fll = 765", "dac_int = 771",
    "fll_error = 1", "fll_ppm = 74.7", "band_us = 2.5", "dac_us = 9.1", "trim_us = 9.7",
    *[f"trim{k} = 64" for k in range(8)],
    "trim_rail = 0", "trim_check = 0", "phase_ui = 0.01", "model_errors = 0", "lock_us = 21.0",
    "errors = 0", "bits = 1000000", "sent_errors = 0", "ring_error = 0", "word_mismatches = 0", "locked_after = 1",
    "ctle_code = 4", "adapt_done = 1", "adapt_us = 24.5", "adapt_steps = 3", "lock_drops = 0", "low_bias = 0",
]


def noisy_params():
    return params(noise_mv=2.0, slicer_noise_mv=1.0, jitter_ps=0.048, supply_noise_mv=5.0, supply_ppm_per_mv=8.0)


def phase_log(path, phases, start_us=20.0):
    lines = [ber.PHASE_LOG_HEADER] + [f"{start_us + 0.002 * n:.5f},{phase:.5f}" for n, phase in enumerate(phases)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_estimate_from_runs(tmp_path):
    phases = np.tile([0.36, 0.4, 0.4, 0.4], 1000)
    log = phase_log(tmp_path / "phase.csv", np.concatenate([np.full(500, 0.45), phases]))
    result, notes = ber.model_estimate(noisy_params(), [("\n".join(RUN_LINES), log)])
    # the 500 phases before the lock at 21 us are left out
    assert result.histogram.samples == 4000
    assert result.voltage_mv == pytest.approx(math.sqrt(5.0))
    expected = 0.25 * linear_edge_rate(0.36, math.sqrt(5.0), 0.0) + 0.75 * linear_edge_rate(0.4, math.sqrt(5.0), 0.0)
    assert result.ber_log10 == pytest.approx(math.log10(expected), abs=1e-3)
    assert any("no Gaussian jitter is added" in note for note in notes)


@pytest.mark.parametrize("change", [
    ("slicer_noise_mv = 1 rms", "slicer_noise_mv = 0 rms"),
    ("supply_ppm_per_mv = 8 ", "supply_ppm_per_mv = 4 "),
    ("lane_model: jitter_ps = 0.048", "lane_model: jitter_ps = 0"),
    ("locked_after = 1", "locked_after = 0"),
    ("lock_us = 21.0", "lock_us = 21.0us"),
    ("lane_model: noise_mv = 2 rms", "lane_model: noise is on"),
])
def test_a_run_without_the_files_noise_fails(tmp_path, change):
    log = phase_log(tmp_path / "phase.csv", np.full(2000, 0.1))
    text = "\n".join(RUN_LINES).replace(*change)
    assert text != "\n".join(RUN_LINES)
    with pytest.raises(ber.BerError):
        ber.model_estimate(noisy_params(), [(text, log)])


def test_garbled_or_short_phase_logs_fail(tmp_path):
    with pytest.raises(ber.BerError):
        ber.read_phase_log(CASES / "ber_phase_log_garbled.csv", 0.0)
    with pytest.raises(ber.BerError):
        ber.read_phase_log(tmp_path / "absent.csv", 0.0)
    log = phase_log(tmp_path / "phase.csv", np.full(2000, 0.1))
    assert ber.read_phase_log(log, 0.0).size == 2000
    with pytest.raises(ber.BerError, match="fewer than"):
        ber.read_phase_log(log, 23.9)
    phase_log(tmp_path / "wide.csv", np.full(2000, 0.7))
    with pytest.raises(ber.BerError):
        ber.read_phase_log(tmp_path / "wide.csv", 0.0)


def test_histogram_weights_must_sum_to_one():
    with pytest.raises(ber.BerError):
        ber.estimate(params(), lock(), ber.Noise(10.0, 0.0), ber.PhaseHistogram(np.array([0.0, 0.1]), np.array([0.5, 0.4]), 2))
    with pytest.raises(ber.BerError):
        ber.estimate(params(), lock(), ber.Noise(10.0, 0.0), offsets_ui=[0.0, 0.0031])


def test_command_refuses_missing_inputs(tmp_path):
    path = tmp_path / "p.txt"
    modelparams.write(path, model_table(), "test")
    log = phase_log(tmp_path / "phase.csv", np.full(2000, 0.1))
    with pytest.raises(ber.BerError):
        ber.main([str(tmp_path / "absent.txt"), "--run", str(tmp_path / "run.log"), str(log)])
    with pytest.raises(ber.BerError, match="missing run log"):
        ber.main([str(path), "--run", str(tmp_path / "run.log"), str(log)])
    with pytest.raises(ber.BerError, match="give --run"):
        ber.main([str(path)])
