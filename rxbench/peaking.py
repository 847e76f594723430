"""Pulses of the CTLE's peaking codes from AC runs of the front end, and the choice of the best code."""

import numpy as np

CODES = 8


class PeakingError(ValueError):
    pass


def _response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 16 or frequency.shape != response.shape:
        raise PeakingError("a response needs matching frequency and value vectors of 16 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise PeakingError("the response holds non-numbers")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise PeakingError("the response must be on a uniform grid from 0 Hz")
    return frequency, response, step


def bit_pulse(frequency, response, ui, edge, step, count):
    """One bit through the response, on a grid of count points `step` apart from the bit's start.

    The bit is a trapezoid of unit height, its linear edges `edge` long and
    centred on the bit's ends, as the bench transmitter makes it. The response
    carries the source's amplitude, and time aliases beyond 1 / (frequency step).

    The 0 Hz point takes the real part of the first step's. The far end's
    coupling capacitors block DC with a corner far below any step we use, and
    their true 0 would fold their microseconds of droop into the window as an
    offset of the pulse's area over the period.
    """
    frequency, response, df = _response(frequency, response)
    response = response.copy()
    response[0] = response[1].real
    if not (ui > 0 and 0 < edge < ui and step > 0 and count >= 4):
        raise PeakingError("need ui > 0, 0 < edge < ui, step > 0 and four points or more")
    if count * step > 1 / df:
        raise PeakingError(f"a frequency step of {df:.3g} Hz folds the pulse within its {count * step:.3g} s")
    spectrum = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * ui)
    length = 2 * int(np.ceil(1 / (df * step) / 2))
    padded = np.zeros(length // 2 + 1, dtype=complex)
    if len(frequency) > len(padded):
        raise PeakingError("the response runs past the pulse grid's Nyquist frequency")
    padded[: len(frequency)] = response * spectrum
    wave = np.fft.irfft(padded, length) * length * df
    # the grid of irfft is 1 / (length * df), close to step but not exactly
    grid = np.arange(length) / (length * df)
    return np.interp(np.arange(count) * step, grid, wave)


def code_pulses(responses, residual, ui, edge, step):
    """Every code's pulse, code-major: the AC pulse of each code plus the residual on the same grid."""
    residual = np.asarray(residual, dtype=float)
    if residual.ndim != 1 or not np.all(np.isfinite(residual)):
        raise PeakingError("the residual is garbled")
    if sorted(responses) != list(range(CODES)):
        raise PeakingError(f"responses given for codes {sorted(responses)}, not 0 to {CODES - 1}")
    return np.concatenate([bit_pulse(*responses[code], ui, edge, step, residual.size) + residual
                           for code in range(CODES)])


def fit_pct(ac_pulse, transistor_pulse):
    """Largest difference of the AC pulse from the transistor pulse, in percent of the transistor's main cursor."""
    ac_pulse = np.asarray(ac_pulse, dtype=float)
    transistor_pulse = np.asarray(transistor_pulse, dtype=float)
    if ac_pulse.shape != transistor_pulse.shape or ac_pulse.ndim != 1 or ac_pulse.size < 4:
        raise PeakingError("the pulses need the same grid")
    if not (np.all(np.isfinite(ac_pulse)) and np.all(np.isfinite(transistor_pulse))):
        raise PeakingError("a pulse holds non-numbers")
    peak = transistor_pulse.max()
    if peak <= 0 or -transistor_pulse.min() > peak:
        raise PeakingError("the transistor pulse has no positive main cursor")
    return float(np.max(np.abs(ac_pulse - transistor_pulse)) / peak * 100)


def best_code(eyes):
    """Code of the largest eye height from {code: eye_mv}; of equal heights the lower code."""
    if sorted(eyes) != list(range(CODES)):
        raise PeakingError(f"eye heights given for codes {sorted(eyes)}, not 0 to {CODES - 1}")
    heights = [float(eyes[code]) for code in range(CODES)]
    if not all(np.isfinite(heights)):
        raise PeakingError("an eye height is not a number")
    return int(np.argmax(heights))


def through_channel(nominal, reference, other):
    """Every code's response through another channel from the nominal channel's codes and one reference code.

    nominal holds {code: (frequency, response)} through the nominal channel,
    and other the reference code's (frequency, response) through the other.
    Each code's response takes the other channel's ratio to the nominal at the
    reference code, which holds while the front end's input impedance does not
    follow the code (pad_spread). At 0 Hz, where the coupling capacitors leave
    nothing to divide, the ratio is the first step's.
    """
    if reference not in nominal:
        raise PeakingError(f"no response at the reference code {reference}")
    frequency, base = _response(*nominal[reference][:2])[:2]
    other_frequency, target = _response(*other[:2])[:2]
    if other_frequency.shape != frequency.shape or not np.allclose(other_frequency, frequency):
        raise PeakingError("the two channels' responses are on different grids")
    if np.any(np.abs(base[1:]) == 0):
        raise PeakingError("the reference response vanishes above 0 Hz")
    ratio = np.empty_like(base)
    ratio[1:] = target[1:] / base[1:]
    ratio[0] = ratio[1]
    found = {}
    for code, (code_frequency, response, *_) in nominal.items():
        code_frequency, response, _ = _response(code_frequency, response)
        if code_frequency.shape != frequency.shape or not np.allclose(code_frequency, frequency):
            raise PeakingError(f"code {code} is on another grid")
        found[code] = (frequency, response * ratio)
    return found


def pad_spread(pads, reference, band):
    """Largest relative difference of any code's pad voltage from the reference code's, over 0 < f <= band."""
    if reference not in pads:
        raise PeakingError(f"no pad response at the reference code {reference}")
    frequency, base, _ = _response(*pads[reference])
    inside = (frequency > 0) & (frequency <= band)
    if not np.any(inside) or np.any(np.abs(base[inside]) == 0):
        raise PeakingError("the reference pad response is empty or vanishes in the band")
    spread = 0.0
    for code, (code_frequency, response) in pads.items():
        code_frequency, response, _ = _response(code_frequency, response)
        if code_frequency.shape != frequency.shape:
            raise PeakingError(f"code {code} is on another grid")
        spread = max(spread, float(np.max(np.abs(response[inside] / base[inside] - 1))))
    return spread
