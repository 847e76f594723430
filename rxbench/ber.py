"""Bit error rate of the locked lane, estimated from the model's eye and stated noise."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, logsumexp

from rxbench import characterise, prbs

DATA_SLICERS = (0, 2, 4, 6)
PATTERN = np.array(prbs.prbs7(127))
BATHTUB_OFFSETS_UI = np.linspace(-0.5, 0.5, 101)

# A rate below 1e-40 prints as -40, so that a wide eye gives a number, not -inf.
LOG10_FLOOR = -40.0

# The CTLE's output noise is integrated over this band. The upper end lies past
# the output pole, so the slicer's own aperture is given no credit.
NOISE_BAND_HZ = (1e3, 1e12)

BATHTUB_HEADER = "offset_ui,phase_ui,ber_log10"

# the stated supply noise is white over this band
SUPPLY_BAND_HZ = (1e5, 1e8)


class BerError(ValueError):
    pass


@dataclass
class Noise:
    """Rms noise at the slicer input (mV) and rms sampling jitter (ps)."""

    voltage_mv: float
    jitter_ps: float


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise BerError(f"{name} is not a number: {value!r}") from exc
    if not math.isfinite(number):
        raise BerError(f"{name} is not finite")
    return number


def _vector(name, values, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise BerError(f"{name} is not a list of numbers") from exc
    if array.ndim != 1 or array.size == 0:
        raise BerError(f"{name} is empty or not a list")
    if size is not None and array.size != size:
        raise BerError(f"{name} has {array.size} entries, expected {size}")
    if not np.all(np.isfinite(array)):
        raise BerError(f"{name} holds a value that is not finite")
    return array


# noise and jitter terms

def integrated_noise_mv(frequency, density, band=NOISE_BAND_HZ):
    """Rms of a noise density (V/sqrt(Hz)) over the band, in mV.

    Between points the power density is taken as a power law in frequency,
    which is exact for the flat and 1/f^n stretches of a .noise spectrum.
    """
    frequency = _vector("frequency", frequency)
    density = _vector("noise density", density, frequency.size)
    low, high = band
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BerError("the noise spectrum needs rising positive frequencies")
    if density.min() < 0:
        raise BerError("the noise spectrum has a negative density")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise BerError(f"the noise spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                       f"not {low:.3g} to {high:.3g} Hz")
    keep = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    f, power = frequency[keep], density[keep] ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total) * 1e3


def tracked_jitter_ps(cycle_ps, ring_hz, tracking_hz):
    """Rms phase error that a first-order tracking loop leaves of a ring's period jitter.

    The same random walk as the ring bench's jitter_tracked_ps.
    """
    cycle, ring, tracking = (_finite(name, value) for name, value in
                             (("cycle jitter", cycle_ps), ("ring frequency", ring_hz), ("tracking", tracking_hz)))
    if cycle < 0 or ring <= 0 or tracking <= 0:
        raise BerError("jitter must not be negative, and the frequencies must be positive")
    return cycle * math.sqrt(ring / (4 * math.pi * tracking))


def supply_jitter_ps(ppm_per_mv, supply_mv, tracking_hz, band_hz=SUPPLY_BAND_HZ):
    """Rms phase error from supply noise on the ring, through a first-order tracking loop.

    The supply noise is white over band_hz with supply_mv rms. The ring turns it
    into frequency noise, and the loop leaves the phase that it integrates above
    the tracking frequency, so the error spectrum is the frequency noise over
    (2 pi)^2 (f^2 + f_t^2).
    """
    sensitivity, supply, tracking = (_finite(name, value) for name, value in
                                     (("supply sensitivity", ppm_per_mv), ("supply noise", supply_mv),
                                      ("tracking", tracking_hz)))
    low, high = (_finite("supply band", value) for value in band_hz)
    if supply < 0 or tracking <= 0 or not 0 <= low < high:
        raise BerError("supply noise must not be negative, tracking positive and the band rising")
    density = (sensitivity * 1e-6 * supply) ** 2 / (high - low)
    spread = (math.atan(high / tracking) - math.atan(low / tracking)) / tracking
    return math.sqrt(density * spread) / (2 * math.pi) * 1e12


def bit_sigmas_mv(slopes_mv_per_ps, noise):
    """Total rms noise of each bit: voltage noise and the jitter through the bit's slope."""
    slopes = _vector("slopes", slopes_mv_per_ps)
    voltage, jitter = _finite("voltage noise", noise.voltage_mv), _finite("jitter", noise.jitter_ps)
    if voltage < 0 or jitter < 0 or (voltage == 0 and jitter == 0):
        raise BerError("the noise must be positive")
    return np.hypot(voltage, slopes * jitter)


# levels at the slicer input

def pulse_at(pulse_mv, step_ps, times_ps):
    """The pulse interpolated as the model does, zero off its grid."""
    pulse = np.asarray(pulse_mv, dtype=float)
    position = np.asarray(times_ps, dtype=float) / step_ps
    index = np.floor(position).astype(int)
    fraction = position - index
    inside = (index >= 0) & (index < pulse.size)
    safe = np.clip(index, 0, pulse.size - 1)
    following = np.clip(index + 1, 0, pulse.size - 1)
    value = np.where(index + 1 < pulse.size, pulse[safe] + fraction * (pulse[following] - pulse[safe]), pulse[safe])
    return np.where(inside, value, 0.0)


def levels_mv(pulse_mv, step_ps, bit_ps, since_start_ps, dc_mv=0.0, pattern=PATTERN):
    """Slicer-input level of every bit of an endless repeating pattern, sampled since_start_ps after the bit starts.

    Bit n sees every bit m through the pulse at since_start_ps + (n - m) bit_ps,
    the sum of shifted pulses of the model's slicers.
    """
    symbols = np.where(np.asarray(pattern) > 0, 1.0, -1.0)
    span = len(pulse_mv) * step_ps
    first = math.ceil(-since_start_ps / bit_ps)
    last = math.floor((span - since_start_ps) / bit_ps)
    shifts = np.arange(first, last + 1)
    taps = pulse_at(pulse_mv, step_ps, since_start_ps + shifts * bit_ps)
    n = np.arange(symbols.size)
    senders = (n[:, None] - shifts[None, :]) % symbols.size
    return dc_mv + (symbols[senders] * taps[None, :]).sum(axis=1)


def slopes_mv_per_ps(pulse_mv, step_ps, bit_ps, since_start_ps, pattern=PATTERN):
    """Slope of every bit's level at the sampling instant, a central difference over one pulse step."""
    later = levels_mv(pulse_mv, step_ps, bit_ps, since_start_ps + step_ps, pattern=pattern)
    earlier = levels_mv(pulse_mv, step_ps, bit_ps, since_start_ps - step_ps, pattern=pattern)
    return (later - earlier) / (2 * step_ps)


def log10_mean_q(distances_mv, sigmas_mv):
    """log10 of the mean of Q(distance / sigma) over the bits, floored at LOG10_FLOOR."""
    distances = _vector("distances", distances_mv)
    sigmas = _vector("sigmas", sigmas_mv, distances.size)
    if sigmas.min() <= 0:
        raise BerError("every sigma must be positive")
    value = (logsumexp(log_ndtr(-distances / sigmas)) - math.log(distances.size)) / math.log(10)
    return max(LOG10_FLOOR, float(value))


# the estimate

def _parameters(params):
    missing = [key for key in ("ui_ps", "pulse_step_ps", "pulse_mv", "dc_mv", "offset_mv", "trim_mv",
                               "clock_delay_ps") if key not in params]
    if missing:
        raise BerError(f"the parameters lack {', '.join(missing)}")
    values = {
        "ui_ps": _finite("ui_ps", params["ui_ps"]),
        "step_ps": _finite("pulse_step_ps", params["pulse_step_ps"]),
        "pulse_mv": _vector("pulse_mv", params["pulse_mv"]),
        "dc_mv": _finite("dc_mv", params["dc_mv"]),
        "offset_mv": _vector("offset_mv", params["offset_mv"], 8),
        "trim_mv": _vector("trim_mv", params["trim_mv"], 128),
        "clock_delay_ps": _vector("clock_delay_ps", params["clock_delay_ps"], 8),
    }
    if values["ui_ps"] <= 0 or values["step_ps"] <= 0:
        raise BerError("ui_ps and pulse_step_ps must be positive")
    try:
        values["main_cursor_ps"], _ = characterise.main_cursor(values["pulse_mv"], values["step_ps"])
    except characterise.CharacteriseError as exc:
        raise BerError(str(exc)) from exc
    return values


def _lock(lock):
    names = ["phase_ui"] + [f"trim{k}" for k in DATA_SLICERS]
    missing = [name for name in names if name not in lock]
    if missing:
        raise BerError(f"the lock lacks {', '.join(missing)}")
    phase = _finite("phase_ui", lock["phase_ui"])
    codes = {}
    for k in DATA_SLICERS:
        code = _finite(f"trim{k}", lock[f"trim{k}"])
        if code != int(code) or not 0 <= code <= 127:
            raise BerError(f"trim{k} is not a 7-bit code: {code:g}")
        codes[k] = int(code)
    return phase, codes


def thresholds_mv(params, codes):
    """Slicer-input level at which each data slicer flips.

    A slicer decides one when its input plus offset_mv and trim_mv is positive,
    so it flips at minus their sum.
    """
    return {k: -(params["offset_mv"][k] + params["trim_mv"][code]) for k, code in codes.items()}


def slicer_terms(params, thresholds, noise, phase_ui):
    """Distance to the threshold on the correct side and total sigma of every bit, by data slicer.

    Slicer 0 samples phase_ui after the main cursor, and slicer k samples
    clock_delay_ps[k] - clock_delay_ps[0] later.
    """
    signs = np.where(PATTERN > 0, 1.0, -1.0)
    out = {}
    for k, threshold in thresholds.items():
        since_start = (params["main_cursor_ps"] + phase_ui * params["ui_ps"]
                       + params["clock_delay_ps"][k] - params["clock_delay_ps"][0])
        levels = levels_mv(params["pulse_mv"], params["step_ps"], params["ui_ps"], since_start, params["dc_mv"])
        slopes = slopes_mv_per_ps(params["pulse_mv"], params["step_ps"], params["ui_ps"], since_start)
        out[k] = (signs * (levels - threshold), bit_sigmas_mv(slopes, noise))
    return out


def log10_ber(params, thresholds, noise, phase_ui):
    """log10 of the error rate over the data slicers and the pattern's bits at one phase."""
    terms = slicer_terms(params, thresholds, noise, phase_ui)
    distances = np.concatenate([terms[k][0] for k in sorted(terms)])
    sigmas = np.concatenate([terms[k][1] for k in sorted(terms)])
    return log10_mean_q(distances, sigmas), terms


@dataclass
class Estimate:
    ber_log10: float
    slicer_log10: dict
    sigma_mv: float
    phase_ui: float
    bathtub: np.ndarray


def estimate(params, lock, noise, offsets_ui=BATHTUB_OFFSETS_UI):
    """The error rate at the lock's phase and a bathtub of phase offsets from it.

    sigma_mv is the total sigma of the bit that lies the fewest sigmas from its threshold.
    """
    values = _parameters(params)
    phase, codes = _lock(lock)
    thresholds = thresholds_mv(values, codes)
    ber_log10, terms = log10_ber(values, thresholds, noise, phase)
    per_slicer = {k: log10_mean_q(*pair) for k, pair in terms.items()}
    distances = np.concatenate([terms[k][0] for k in sorted(terms)])
    sigmas = np.concatenate([terms[k][1] for k in sorted(terms)])
    nearest = int(np.argmin(distances / sigmas))
    rows = [(offset, phase + offset, log10_ber(values, thresholds, noise, phase + offset)[0]) for offset in offsets_ui]
    return Estimate(ber_log10, per_slicer, float(sigmas[nearest]), phase, np.array(rows))


def worst_at_phases(params, lock, noise, phases_ui):
    """The highest log10 error rate with slicer 0 at any of the given phases, and that phase."""
    values = _parameters(params)
    _, codes = _lock(lock)
    thresholds = thresholds_mv(values, codes)
    worst = None
    for phase in phases_ui:
        phase = _finite("phase", phase)
        value = log10_ber(values, thresholds, noise, phase)[0]
        if worst is None or value > worst[0]:
            worst = (value, phase)
    if worst is None:
        raise BerError("no phase to estimate at")
    return worst


# files

def read_spectrum(path):
    """Frequency and noise density from a two-column wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise BerError(f"missing noise spectrum {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BerError(f"noise spectrum {path} is empty")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise BerError(f"{path}:{number}: expected frequency and density, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise BerError(f"{path}:{number}: {exc}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BerError(f"noise spectrum {path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def write_bathtub(path, rows, comment):
    lines = [f"# {comment}", BATHTUB_HEADER] + [f"{offset:.4f},{phase:.4f},{value:.4f}" for offset, phase, value in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_bathtub(path):
    """Columns offset_ui, phase_ui and ber_log10 of a bathtub file."""
    path = Path(path)
    if not path.is_file():
        raise BerError(f"missing bathtub file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != BATHTUB_HEADER:
        raise BerError(f"bathtub file {path} does not start with '{BATHTUB_HEADER}'")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 3:
            raise BerError(f"bathtub file {path}: garbled line {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise BerError(f"bathtub file {path}: {exc}") from exc
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BerError(f"bathtub file {path} needs two or more finite rows in rising offset")
    if data[:, 2].max() > 0 or data[:, 2].min() < LOG10_FLOOR:
        raise BerError(f"bathtub file {path} holds a log10 rate outside {LOG10_FLOOR:g} to 0")
    return {"offset_ui": data[:, 0], "phase_ui": data[:, 1], "ber_log10": data[:, 2]}
