"""Figures of the ring regulator: supply rejection, load regulation, settling and DAC compliance."""

import numpy as np


class RegulationError(ValueError):
    """A sweep or waveform that does not give a trustworthy regulator figure."""


def _curve(x, y, xname, yname, minimum=2, increasing=True):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as exc:
        raise RegulationError(f"{xname} or {yname} is not numeric: {exc}") from exc
    if x.ndim != 1 or x.size < minimum:
        raise RegulationError(f"{xname} needs at least {minimum} points")
    if y.shape != x.shape:
        raise RegulationError(f"{yname} has {y.size} points against {x.size} of {xname}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RegulationError(f"{xname} or {yname} holds non-numbers")
    if increasing and np.any(np.diff(x) <= 0):
        raise RegulationError(f"{xname} must increase strictly")
    return x, y


def rejection_at(freqs, gain_db, frequency):
    """Rejection in dB (positive when the rail moves less than the supply) at one frequency.

    The gain is interpolated linearly in log frequency between the two nearest points.
    """
    freqs, gain_db = _curve(freqs, gain_db, "frequency", "gain")
    if freqs[0] <= 0:
        raise RegulationError("frequencies must be positive")
    if not freqs[0] <= frequency <= freqs[-1]:
        raise RegulationError(f"{frequency:g} Hz lies outside the sweep {freqs[0]:g} to {freqs[-1]:g} Hz")
    return -float(np.interp(np.log10(frequency), np.log10(freqs), gain_db))


def worst_rejection(freqs, gain_db, upto, lowest=1e3):
    """Least rejection in dB over the sweep from its start up to `upto`.

    The sweep must begin at or below `lowest`, where the loop has its DC gain,
    and reach `upto`, so that no band of the requirement goes unchecked.
    """
    freqs, gain_db = _curve(freqs, gain_db, "frequency", "gain")
    if freqs[0] <= 0:
        raise RegulationError("frequencies must be positive")
    if freqs[0] > lowest:
        raise RegulationError(f"sweep starts at {freqs[0]:g} Hz, above {lowest:g} Hz")
    if freqs[-1] < upto:
        raise RegulationError(f"sweep ends at {freqs[-1]:g} Hz, below {upto:g} Hz")
    inside = freqs <= upto
    worst = float(np.max(gain_db[inside]))
    return -max(worst, -rejection_at(freqs, gain_db, upto))


def load_regulation(currents, rail):
    """Slope of the rail against load current (V/A, a fall is negative) and its span (V).

    The slope is a least-squares line through the sweep.
    """
    currents, rail = _curve(currents, rail, "load current", "rail", minimum=3)
    slope = np.polyfit(currents, rail, 1)[0]
    return float(slope), float(np.ptp(rail))


def ppm_per_mv(volts, values):
    """Relative slope of values against a swept supply, in ppm per mV, from a least-squares line."""
    volts, values = _curve(volts, values, "supply", "value", minimum=3)
    slope, offset = np.polyfit(volts, values, 1)
    middle = slope * np.mean(volts) + offset
    if middle == 0:
        raise RegulationError("the value is zero in the middle of the sweep")
    return float(slope / middle * 1e3)


def settle_time(time, wave, tolerance, start=0.0, final=None):
    """Time from `start` after which the wave stays within `tolerance` of its final value.

    The final value is the last sample unless given. The wave must have been
    inside the band for at least the last tenth of the record, so a wave that is
    still moving at the end is refused rather than read as settled.
    """
    time, wave = _curve(time, wave, "time", "wave", minimum=3)
    if tolerance <= 0:
        raise RegulationError("tolerance must be positive")
    if final is None:
        final = wave[-1]
    outside = np.abs(wave - final) > tolerance
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == time.size - 1:
        raise RegulationError("the wave ends outside its band")
    settled = time[last + 1]
    if time[-1] - settled < 0.1 * (time[-1] - time[0]):
        raise RegulationError(f"the wave settles at {settled:.4g} s, too close to the end of the record")
    return float(settled - start)


def compliance(tail, current, running, fraction=1e-3, span=0.05):
    """Tail voltage below which the DAC current falls by `fraction` under its own straight line.

    The line runs through the current at the running tail and `span` above it,
    so the DAC's finite output conductance does not count as a loss of
    compliance. The sweep must reach `span` above the running tail and fall
    below the line somewhere beneath it; the crossing is interpolated.
    """
    tail, current = _curve(tail, current, "tail voltage", "DAC current", minimum=3)
    if not (tail[0] <= running and running + span <= tail[-1]):
        raise RegulationError(f"the sweep {tail[0]:.4g} to {tail[-1]:.4g} V does not hold {running:.4g} V and {span:g} V above it")
    at_running = float(np.interp(running, tail, current))
    slope = (float(np.interp(running + span, tail, current)) - at_running) / span
    shortfall = current - (1 - fraction) * (at_running + slope * (tail - running))
    below = np.nonzero((tail <= running) & (shortfall < 0))[0]
    if below.size == 0:
        raise RegulationError("the DAC current never falls that far under its line within the sweep")
    index = below[-1]
    if index + 1 >= tail.size:
        raise RegulationError("the falling edge lies at the top of the sweep")
    x0, x1 = tail[index], tail[index + 1]
    y0, y1 = shortfall[index], shortfall[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))
