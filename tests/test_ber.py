import math
from pathlib import Path

import numpy as np
import pytest

from rxbench import ber, prbs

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


def test_levels_and_slopes_of_a_triangle_a_quarter_ui_late():
    start = 100 + UI + UI / 4
    levels = ber.levels_mv(triangle(), STEP, UI, start)
    slopes = ber.slopes_mv_per_ps(triangle(), STEP, UI, start)
    a = np.where(np.array(BITS) > 0, 1.0, -1.0)
    later = np.roll(a, -1)
    assert levels == pytest.approx(PEAK * (0.75 * a + 0.25 * later))
    assert slopes == pytest.approx(PEAK / UI * (later - a))


# known error rates

def test_clean_eye_is_q_of_height_over_sigma():
    result = ber.estimate(params(), lock(), ber.Noise(10.0, 0.0))
    assert result.ber_log10 == pytest.approx(math.log10(q(10.0)), abs=1e-3)
    assert result.sigma_mv == pytest.approx(10.0)
    doubled = ber.estimate(params(), lock(), ber.Noise(20.0, 0.0))
    assert doubled.ber_log10 == pytest.approx(math.log10(q(5.0)), abs=1e-3)


def test_jitter_enters_through_the_slope_of_each_bit():
    phase = 0.25
    voltage, jitter = 5.0, 2.0
    slope = 2 * PEAK / UI
    sigma = math.hypot(voltage, slope * jitter)
    expected = (TRANSITIONS * q(0.5 * PEAK / sigma) + (127 - TRANSITIONS) * q(PEAK / voltage)) / 127
    result = ber.estimate(params(), lock(phase), ber.Noise(voltage, jitter))
    assert result.ber_log10 == pytest.approx(math.log10(expected), abs=1e-3)
    assert result.sigma_mv == pytest.approx(sigma)
    doubled = ber.estimate(params(), lock(phase), ber.Noise(voltage, 2 * jitter))
    assert doubled.ber_log10 > result.ber_log10 + 3


def test_bit_sigma_from_a_known_slope():
    sigmas = ber.bit_sigmas_mv([3.0, -3.0, 0.0], ber.Noise(8.0, 2.0))
    assert sigmas == pytest.approx([10.0, 10.0, 8.0])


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


def test_supply_jitter_through_the_tracking_loop():
    # noise far below the tracking frequency: a frequency offset over 2 pi f_t
    assert ber.supply_jitter_ps(276.0, 1.0, 4e6, band_hz=(0, 1e3)) == pytest.approx(
        276e-6 / (2 * math.pi * 4e6) * 1e12, rel=1e-6)
    # 5 mV white from 100 kHz to 100 MHz at 10 ppm/mV, against a sum over the spectrum
    frequency = np.linspace(1e5, 1e8, 200001)
    density = (10e-6 * 5.0) ** 2 / (1e8 - 1e5)
    error = density / ((2 * math.pi) ** 2 * (frequency ** 2 + 4e6 ** 2))
    summed = math.sqrt(np.sum((error[1:] + error[:-1]) / 2 * np.diff(frequency))) * 1e12
    assert ber.supply_jitter_ps(10.0, 5.0, 4e6) == pytest.approx(summed, rel=1e-4)
    assert ber.supply_jitter_ps(10.0, 5.0, 4e6) == pytest.approx(0.49, abs=0.01)
    assert ber.supply_jitter_ps(-77.0, 2.0, 4e6) == pytest.approx(2 * ber.supply_jitter_ps(77.0, 1.0, 4e6))
    # a faster loop leaves less
    assert ber.supply_jitter_ps(10.0, 5.0, 8e6) < ber.supply_jitter_ps(10.0, 5.0, 4e6)


@pytest.mark.parametrize("band", [(1e8, 1e5), (-1.0, 1e8), (1e5, float("nan"))])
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
