"""Frequency and differential checks of oscillator waveforms."""

from dataclasses import dataclass

import numpy as np


class PeriodError(ValueError):
    """A waveform that does not give a trustworthy period."""


@dataclass
class Differential:
    frequency: float
    swing: float
    correlation: float
    start: float


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise PeriodError("waveform needs at least three samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise PeriodError("time must be finite and strictly increasing")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise PeriodError(f"waveform has {wave.size} samples against {time.size} time points")
        if not np.all(np.isfinite(wave)):
            raise PeriodError("waveform holds non-numbers")
        out.append(wave)
    return time, out


def crossings(time, wave, level, edge="rising", hysteresis=0.0):
    """Interpolated times where the wave crosses level on the given edge.

    A crossing counts only once the wave has been beyond level by the
    hysteresis on the other side, so small ripple near the threshold is not
    taken as an edge.
    """
    if edge not in ("rising", "falling"):
        raise PeriodError(f"edge must be 'rising' or 'falling', not {edge!r}")
    time, (wave,) = _checked(time, wave)
    if edge == "falling":
        wave = -wave
        level = -level
    low = level - hysteresis
    armed = False
    times = []
    for index in range(1, wave.size):
        if wave[index - 1] < low:
            armed = True
        if armed and wave[index - 1] < level <= wave[index]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            times.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(times)


def first_crossing(time, wave, level, edge="rising", after=None):
    """Time of the first crossing on the given edge, optionally after a time."""
    times = crossings(time, wave, level, edge)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise PeriodError(f"no {edge} crossing of {level:g}")
    return float(times[0])


def frequency(time, wave, cycles=4, level=None, min_swing=0.1, spread=0.05):
    """Mean frequency over the last cycles of an oscillating waveform.

    The level defaults to the middle of the swing over the last cycles. The
    waveform is rejected when it swings less than min_swing, shows fewer than
    cycles full periods, or has periods that scatter by more than spread.
    """
    time, (wave,) = _checked(time, wave)
    if cycles < 1:
        raise PeriodError("cycles must be at least one")
    swing = np.ptp(wave[time >= time[0] + 0.5 * (time[-1] - time[0])])
    if swing < min_swing:
        raise PeriodError(f"swing {swing:.3g} is below {min_swing:.3g}, not oscillating")
    if level is None:
        tail = wave[time >= time[0] + 0.5 * (time[-1] - time[0])]
        level = 0.5 * (tail.max() + tail.min())
    edges = crossings(time, wave, level, "rising", hysteresis=0.25 * swing)
    if edges.size < cycles + 1:
        raise PeriodError(f"{edges.size} rising crossings, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]
    periods = np.diff(edges)
    mean = periods.mean()
    if np.ptp(periods) > spread * mean:
        raise PeriodError(f"periods scatter from {periods.min():.4g} to {periods.max():.4g}")
    return 1.0 / mean


def differential(time, wave_p, wave_n, min_swing, cycles=4, spread=0.05):
    """Check that two waveforms oscillate in antiphase and find when they started.

    The difference must oscillate with at least min_swing peak to peak in
    each half, and the two halves must be anticorrelated. The start is the
    rising zero crossing of the difference from which every later period
    stays within spread of the final mean and every later peak reaches 80%
    of the final amplitude.
    """
    time, (wave_p, wave_n) = _checked(time, wave_p, wave_n)
    difference = wave_p - wave_n
    rate = frequency(time, difference, cycles=cycles, level=0.0, min_swing=2 * min_swing, spread=spread)
    window = time >= time[-1] - cycles / rate
    for name, wave in (("p", wave_p), ("n", wave_n)):
        if np.ptp(wave[window]) < min_swing:
            raise PeriodError(f"half {name} swings {np.ptp(wave[window]):.3g}, below {min_swing:.3g}")
    correlation = np.corrcoef(wave_p[window], wave_n[window])[0, 1]
    if correlation > -0.5:
        raise PeriodError(f"halves correlate at {correlation:.2f}, not in antiphase")
    amplitude = 0.5 * np.ptp(difference[window])

    # start of steady oscillation
    edges = crossings(time, difference, 0.0, "rising", hysteresis=0.25 * amplitude)
    period = 1.0 / rate
    start = edges[-1]
    for index in range(edges.size - 2, -1, -1):
        span = edges[index + 1] - edges[index]
        inside = (time >= edges[index]) & (time <= edges[index + 1])
        peak = np.max(np.abs(difference[inside]))
        if abs(span - period) > spread * period or peak < 0.8 * amplitude:
            break
        start = edges[index]
    return Differential(frequency=rate, swing=2 * amplitude, correlation=correlation, start=start)


def average(time, wave, start, stop):
    """Time average of a wave from start to stop, both ends interpolated.

    Over whole periods of an oscillator this is its mean however the time steps fall.
    """
    time, (wave,) = _checked(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise PeriodError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))
