import numpy as np
import pytest

from rxbench import period


def sine(frequency, stop=3e-9, step=1e-12, phase=0.0, offset=0.35, amplitude=0.35):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(frequency, stop=3e-9, step=1e-12, edge=10e-12):
    # trapezoid with finite edges, low for the first half period
    time = np.arange(0.0, stop, step)
    cycle = (time * frequency) % 1.0
    rise = edge * frequency
    wave = np.clip((cycle - 0.5) / rise, 0.0, 1.0) - np.clip((cycle - 1.0 + rise) / rise, 0.0, 1.0)
    return time, 0.7 * wave


# frequency

@pytest.mark.parametrize("frequency", [2.8e9, 4.0e9, 5.8e9])
def test_sine_frequency(frequency):
    time, wave = sine(frequency)
    assert period.frequency(time, wave) == pytest.approx(frequency, rel=1e-3)


@pytest.mark.parametrize("frequency", [3.3e9, 5.1e9])
def test_square_frequency(frequency):
    time, wave = square(frequency)
    assert period.frequency(time, wave, cycles=6) == pytest.approx(frequency, rel=1e-3)


def test_coarse_grid_interpolates():
    time, wave = sine(4.1e9, step=7e-12)
    assert period.frequency(time, wave) == pytest.approx(4.1e9, rel=1e-3)


def test_double_frequency_is_caught():
    time, wave = sine(2e9)
    measured = period.frequency(time, wave)
    assert measured != pytest.approx(4e9, rel=0.1)
    assert measured == pytest.approx(2e9, rel=1e-3)


def test_ripple_is_not_an_edge():
    time, wave = sine(4e9)
    wave = wave + 0.05 * np.sin(2 * np.pi * 40e9 * time)
    assert period.frequency(time, wave) == pytest.approx(4e9, rel=2e-3)


def test_flat_raises():
    time = np.linspace(0.0, 3e-9, 3001)
    with pytest.raises(period.PeriodError):
        period.frequency(time, np.full_like(time, 0.35))


def test_small_swing_raises():
    time, wave = sine(4e9, amplitude=0.01)
    with pytest.raises(period.PeriodError):
        period.frequency(time, wave, min_swing=0.1)


def test_too_few_cycles_raises():
    time, wave = sine(1e9, stop=2.5e-9)
    with pytest.raises(period.PeriodError):
        period.frequency(time, wave, cycles=4)


def test_irregular_periods_raise():
    # half the record at 3 GHz, then 5 GHz
    time = np.arange(0.0, 4e-9, 1e-12)
    phase = np.where(time < 2e-9, 3e9 * time, 6.0 + 5e9 * (time - 2e-9))
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    with pytest.raises(period.PeriodError):
        period.frequency(time, wave, cycles=12)


def test_garbled_input_raises():
    time, wave = sine(4e9)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(period.PeriodError):
        period.frequency(time, broken)
    with pytest.raises(period.PeriodError):
        period.frequency(time, wave[:-5])
    with pytest.raises(period.PeriodError):
        period.frequency(time[::-1], wave)
    with pytest.raises(period.PeriodError):
        period.frequency(time[:2], wave[:2])


# crossings

def test_first_crossing_edges():
    # rising crossing of the sine at 0 s, falling at half a period
    time, wave = sine(4e9, phase=0.0)
    rising = period.first_crossing(time, wave, 0.35, "rising", after=10e-12)
    falling = period.first_crossing(time, wave, 0.35, "falling")
    assert rising == pytest.approx(250e-12, abs=0.05e-12)
    assert falling == pytest.approx(125e-12, abs=0.05e-12)


def test_first_crossing_inverted_wave():
    time, wave = sine(4e9, phase=np.pi)
    assert period.first_crossing(time, wave, 0.35, "rising", after=10e-12) == pytest.approx(125e-12, abs=0.05e-12)
    assert period.first_crossing(time, wave, 0.35, "falling", after=10e-12) == pytest.approx(250e-12, abs=0.05e-12)


def test_first_crossing_missing_raises():
    time = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(period.PeriodError):
        period.first_crossing(time, np.zeros_like(time), 0.35)
    with pytest.raises(period.PeriodError):
        period.crossings(time, np.zeros_like(time), 0.35, "both")


# differential

def test_antiphase_passes():
    time, wave_p = sine(4e9, stop=4e-9)
    _, wave_n = sine(4e9, stop=4e-9, phase=np.pi)
    check = period.differential(time, wave_p, wave_n, min_swing=0.3)
    assert check.frequency == pytest.approx(4e9, rel=1e-3)
    assert check.correlation == pytest.approx(-1.0, abs=1e-3)
    assert check.swing == pytest.approx(1.4, rel=1e-2)
    assert check.start < 0.3e-9


def test_common_mode_fails():
    # both halves together, as in the common-mode hold of a ring
    time, wave_p = sine(4e9, stop=4e-9)
    _, wave_n = sine(4e9, stop=4e-9, phase=0.2)
    with pytest.raises(period.PeriodError):
        period.differential(time, wave_p, wave_n, min_swing=0.3)


def test_one_half_stuck_fails():
    time, wave_p = sine(4e9, stop=4e-9, amplitude=0.35)
    wave_n = np.full_like(time, 0.35)
    with pytest.raises(period.PeriodError):
        period.differential(time, wave_p, wave_n, min_swing=0.3)


@pytest.mark.parametrize("delay", [0.6e-9, 1.7e-9])
def test_start_follows_delay(delay):
    # still until the delay, then a sine growing over two cycles
    time = np.arange(0.0, 5e-9, 1e-12)
    growth = np.clip((time - delay) / 0.5e-9, 0.0, 1.0)
    wave = 0.35 * growth * np.sin(2 * np.pi * 4e9 * (time - delay))
    check = period.differential(time, 0.35 + wave, 0.35 - wave, min_swing=0.3)
    assert delay < check.start < delay + 0.6e-9


# average

def test_average_whole_periods():
    # 0.35 V offset, window of three periods starting off a time step
    time, wave = sine(4e9, step=3e-12)
    assert period.average(time, wave, 0.1e-9, 0.85e-9) == pytest.approx(0.35, abs=1e-4)


def test_average_uneven_steps():
    # a ramp on a grid that crowds its samples at one end
    time = np.sort(np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(0.9e-9, 1e-9, 200)[1:-1]]))
    wave = 2e9 * time
    assert period.average(time, wave, 0.0, 1e-9) == pytest.approx(1.0, rel=1e-9)
    assert period.average(time, -wave, 0.25e-9, 0.75e-9) == pytest.approx(-1.0, rel=1e-9)


def test_average_bad_window_or_wave():
    time, wave = sine(4e9)
    with pytest.raises(period.PeriodError):
        period.average(time, wave, 1e-9, 0.5e-9)
    with pytest.raises(period.PeriodError):
        period.average(time, wave, 0.0, 4e-9)
    broken = wave.copy()
    broken[10] = np.nan
    with pytest.raises(period.PeriodError):
        period.average(time, broken, 0.0, 1e-9)
