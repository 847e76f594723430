"""Bit error rate of the locked lane on the model: voltage noise at every phase, over the CDR's measured phases."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, logsumexp

from rxbench import characterise, modelparams, prbs, verilate
from rxbench.kit import BenchError

DATA_SLICERS = (0, 2, 4, 6)
PATTERN = np.array(prbs.prbs7(127))
BATHTUB_OFFSETS_UI = np.linspace(-0.5, 0.5, 101)

# A rate below 1e-40 prints as -40, so that a wide eye gives a number, not -inf.
LOG10_FLOOR = -40.0

# The CTLE's output noise is integrated over this band. The upper end lies past
# the output pole, so the slicer's own aperture is given no credit.
NOISE_BAND_HZ = (1e3, 1e12)

BATHTUB_HEADER = "offset_ui,phase_ui,ber_log10"
PHASE_LOG_HEADER = "time_us,phase_ui"
MIN_PHASES = 100

# stated supply noise on every supply, white over this band
SUPPLY_NOISE_MV = 5.0
SUPPLY_BAND_HZ = (1e5, 1e8)

# Phases go on a grid of 1/500 UI (0.125 ps), and a Gaussian is carried to 8 sigma.
GRID_UI = 0.002
GAUSS_REACH = 8


class BerError(ValueError):
    pass


@dataclass
class Noise:
    """Rms voltage noise at the slicer input (mV), and rms Gaussian timing jitter (ps) that the phase histogram lacks."""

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


def supply_density(frequency_hz, supply_mv, band_hz=SUPPLY_BAND_HZ):
    """One-sided density (mV^2/Hz) of the model's supply noise.

    White between first-order corners at the band's ends, at the density of
    supply_mv spread evenly over the band, as model/lane_ring.sv makes it.
    """
    low, high = band_hz
    f = np.asarray(frequency_hz, dtype=float)
    flat = supply_mv ** 2 / (high - low)
    return flat * f ** 2 / (f ** 2 + low ** 2) / (1 + (f / high) ** 2)


def supply_rms_mv(supply_mv, band_hz=SUPPLY_BAND_HZ):
    """Rms of the model's supply noise over all frequencies, a little above supply_mv."""
    low, high = band_hz
    return supply_mv * math.sqrt(math.pi / 2 * high ** 2 / ((high + low) * (high - low)))


def supply_jitter_ps(ppm_per_mv, supply_mv, tracking_hz, band_hz=SUPPLY_BAND_HZ):
    """Rms phase error from the model's supply noise on the ring, through a first-order tracking loop.

    The ring turns the supply noise into frequency noise, and the loop leaves
    the phase that it integrates above the tracking frequency, so the error
    spectrum is the frequency noise over (2 pi)^2 (f^2 + f_t^2). Over the
    model's spectrum the integral has the closed form used here.
    """
    sensitivity, supply, tracking = (_finite(name, value) for name, value in
                                     (("supply sensitivity", ppm_per_mv), ("supply noise", supply_mv),
                                      ("tracking", tracking_hz)))
    low, high = (_finite("supply band", value) for value in band_hz)
    if supply < 0 or tracking <= 0 or not 0 < low < high:
        raise BerError("supply noise must not be negative, tracking positive and the band rising from above zero")
    flat = (sensitivity * 1e-6 * supply) ** 2 / (high - low)
    integral = high ** 2 * math.pi / (2 * (low + high) * (high + tracking) * (tracking + low))
    return math.sqrt(flat * integral) / (2 * math.pi) * 1e12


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
    """Slicer-input level of every bit of an endless repeating pattern, one column a sampling instant.

    Each instant is given since the bit's start. Bit n sees every bit m through
    the pulse at since_start_ps + (n - m) bit_ps, the sum of shifted pulses of
    the model's slicers.
    """
    symbols = np.where(np.asarray(pattern) > 0, 1.0, -1.0)
    since = np.asarray(since_start_ps, dtype=float)
    span = len(pulse_mv) * step_ps
    shifts = np.arange(math.ceil(-since.max() / bit_ps), math.floor((span - since.min()) / bit_ps) + 1)
    taps = pulse_at(pulse_mv, step_ps, since[None, :] + shifts[:, None] * bit_ps)
    n = np.arange(symbols.size)
    senders = (n[:, None] - shifts[None, :]) % symbols.size
    return dc_mv + symbols[senders] @ taps


# timing

@dataclass
class PhaseHistogram:
    """Measured phase of data slicer 0 from the main cursor (UI), binned on the estimate's grid."""

    centres_ui: np.ndarray
    weights: np.ndarray
    samples: int

    @classmethod
    def from_phases(cls, phases_ui, bin_ui=GRID_UI):
        phases = _vector("phases", phases_ui)
        step = _finite("bin width", bin_ui)
        if step <= 0:
            raise BerError("the bin width must be positive")
        index = np.round(phases / step).astype(int)
        values, counts = np.unique(index, return_counts=True)
        return cls(values * step, counts / counts.sum(), phases.size)

    @classmethod
    def point(cls, phase_ui):
        return cls(np.array([_finite("phase_ui", phase_ui)]), np.array([1.0]), 1)

    @property
    def mean_ui(self):
        return float(np.dot(self.centres_ui, self.weights))

    @property
    def rms_ui(self):
        return float(np.sqrt(np.dot((self.centres_ui - self.mean_ui) ** 2, self.weights)))


def timing_kernel(histogram, jitter_ui, step_ui=GRID_UI):
    """Grid indices and natural-log weights of the histogram convolved with a Gaussian of jitter_ui rms."""
    jitter = _finite("jitter", jitter_ui)
    if jitter < 0:
        raise BerError("jitter must not be negative")
    base = np.round(np.asarray(histogram.centres_ui) / step_ui).astype(int)
    weights = np.asarray(histogram.weights, dtype=float)
    if (base.size == 0 or weights.size != base.size or np.any(weights < 0)
            or not math.isclose(weights.sum(), 1, rel_tol=1e-9)):
        raise BerError("the phase histogram needs weights that are positive and sum to one")
    if jitter < step_ui / 2:
        offsets, log_gauss = np.array([0]), np.array([0.0])
    else:
        reach = math.ceil(GAUSS_REACH * jitter / step_ui)
        offsets = np.arange(-reach, reach + 1)
        log_gauss = -0.5 * (offsets * step_ui / jitter) ** 2
        log_gauss -= logsumexp(log_gauss)
    low = base.min() + offsets.min()
    size = base.max() + offsets.max() - low + 1
    density = np.zeros(size)
    gauss = np.exp(log_gauss)
    for index, weight in zip(base, weights):
        density[index + offsets - low] += weight * gauss
    keep = density > 0
    return np.arange(low, low + size)[keep], np.log(density[keep])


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
    # A run at another CTLE code takes that code's pulse; the phase reference stays pulse_mv's main cursor.
    if params.get("peak_code") is not None and "peak_pulse_mv" in params:
        code, size = params["peak_code"], len(values["pulse_mv"])
        pulses = _vector("peak_pulse_mv", params["peak_pulse_mv"], 8 * size)
        if code not in range(8):
            raise BerError(f"CTLE code {code} is not 0 to 7")
        values["pulse_mv"] = pulses[int(code) * size:(int(code) + 1) * size]
    return values


def _codes(lock):
    names = [f"trim{k}" for k in DATA_SLICERS]
    missing = [name for name in names if name not in lock]
    if missing:
        raise BerError(f"the lock lacks {', '.join(missing)}")
    codes = {}
    for k in DATA_SLICERS:
        code = _finite(f"trim{k}", lock[f"trim{k}"])
        if code != int(code) or not 0 <= code <= 127:
            raise BerError(f"trim{k} is not a 7-bit code: {code:g}")
        codes[k] = int(code)
    return codes


def _noise(noise):
    voltage, jitter = _finite("voltage noise", noise.voltage_mv), _finite("jitter", noise.jitter_ps)
    if voltage <= 0 or jitter < 0:
        raise BerError("the voltage noise must be positive and the jitter not negative")
    return voltage, jitter


def thresholds_mv(params, codes):
    """Slicer-input level at which each data slicer flips.

    A slicer decides one when its input plus offset_mv and trim_mv is positive,
    so it flips at minus their sum.
    """
    return {k: -(params["offset_mv"][k] + params["trim_mv"][code]) for k, code in codes.items()}


def voltage_log_rates(params, thresholds, sigma_mv, phases_ui):
    """Natural log of each data slicer's error rate from voltage noise alone, with slicer 0 at each phase.

    The rate at a phase is the mean over the pattern's bits of Q(distance /
    sigma). Slicer 0 samples phase_ui after the main cursor, and slicer k
    samples clock_delay_ps[k] - clock_delay_ps[0] later.
    """
    signs = np.where(PATTERN > 0, 1.0, -1.0)
    phases = np.asarray(phases_ui, dtype=float)
    out = {}
    for k, threshold in thresholds.items():
        since_start = (params["main_cursor_ps"] + phases * params["ui_ps"]
                       + params["clock_delay_ps"][k] - params["clock_delay_ps"][0])
        levels = levels_mv(params["pulse_mv"], params["step_ps"], params["ui_ps"], since_start, params["dc_mv"])
        out[k] = logsumexp(log_ndtr(-signs[:, None] * (levels - threshold) / sigma_mv), axis=0) - math.log(signs.size)
    return out


def nearest_sigmas(params, thresholds, sigma_mv, phases_ui):
    """Fewest sigmas of voltage noise between any bit and its data slicer's threshold over the phases."""
    signs = np.where(PATTERN > 0, 1.0, -1.0)
    phases = np.asarray(phases_ui, dtype=float)
    nearest = math.inf
    for k, threshold in thresholds.items():
        since_start = (params["main_cursor_ps"] + phases * params["ui_ps"]
                       + params["clock_delay_ps"][k] - params["clock_delay_ps"][0])
        levels = levels_mv(params["pulse_mv"], params["step_ps"], params["ui_ps"], since_start, params["dc_mv"])
        nearest = min(nearest, float((signs[:, None] * (levels - threshold)).min() / sigma_mv))
    return nearest


def bathtub_width_ui(rows, level_log10=-12.0):
    """Width of the bathtub below level_log10 around offset 0, interpolated; 0 when offset 0 lies above it."""
    rows = np.asarray(rows, dtype=float)
    offsets, values = rows[:, 0], rows[:, 2]
    centre = int(np.argmin(np.abs(offsets)))
    if values[centre] > level_log10:
        return 0.0
    edges = []
    for step in (-1, 1):
        i = centre
        while 0 <= i + step < len(values) and values[i + step] <= level_log10:
            i += step
        if 0 <= i + step < len(values):
            j = i + step
            edges.append(offsets[i] + (offsets[j] - offsets[i]) * (level_log10 - values[i]) / (values[j] - values[i]))
        else:
            edges.append(offsets[i])
    return float(edges[1] - edges[0])


def _log10(value):
    return max(LOG10_FLOOR, float(value) / math.log(10))


@dataclass
class Estimate:
    ber_log10: float
    slicer_log10: dict
    phase_ui: float
    voltage_mv: float
    jitter_ps: float
    histogram: PhaseHistogram
    bathtub: np.ndarray
    nearest_sigmas: float

    @property
    def sigma_mv(self):
        """Rms noise of every bit at the slicer input; jitter enters through the timing, not as a voltage."""
        return self.voltage_mv


def estimate(params, lock, noise, histogram=None, offsets_ui=BATHTUB_OFFSETS_UI):
    """The error rate over the data slicers with slicer 0's phase drawn from the timing distribution.

    The timing distribution is the measured phase histogram (a point at
    lock["phase_ui"] without one) convolved with a Gaussian of noise.jitter_ps.
    At every phase the voltage noise gives each bit Q(distance / sigma), and
    the rate is the mean over bits and data slicers, weighted over the timing.
    The bathtub shifts the whole distribution by each offset.
    """
    values = _parameters(params)
    codes = _codes(lock)
    voltage, jitter = _noise(noise)
    if histogram is None:
        if "phase_ui" not in lock:
            raise BerError("the lock lacks phase_ui and no phase histogram is given")
        histogram = PhaseHistogram.point(lock["phase_ui"])
    offsets = _vector("offsets", offsets_ui)
    shifts = np.round(offsets / GRID_UI).astype(int)
    if np.any(np.abs(shifts * GRID_UI - offsets) > 1e-9):
        raise BerError(f"bathtub offsets must be multiples of {GRID_UI:g} UI")
    if 0 not in shifts:
        raise BerError("the bathtub offsets must include 0")

    indices, log_weights = timing_kernel(histogram, jitter / values["ui_ps"])
    low = indices.min() + shifts.min()
    grid = np.arange(low, indices.max() + shifts.max() + 1)
    rates = voltage_log_rates(values, thresholds_mv(values, codes), voltage, grid * GRID_UI)

    def at(shift, slicers):
        terms = [logsumexp(log_weights + rates[k][indices + shift - low]) for k in slicers]
        return logsumexp(terms) - math.log(len(terms))

    per_slicer = {k: _log10(at(0, [k])) for k in sorted(rates)}
    centre = histogram.mean_ui
    rows = np.array([(offset, centre + offset, _log10(at(shift, sorted(rates))))
                     for offset, shift in zip(offsets, shifts)])
    nearest = nearest_sigmas(values, thresholds_mv(values, codes), voltage, indices * GRID_UI)
    return Estimate(_log10(at(0, sorted(rates))), per_slicer, centre, voltage, jitter, histogram, rows, nearest)


def worst_at_phases(params, lock, noise, phases_ui):
    """The highest log10 error rate with the timing centred on any of the given phases, and that phase."""
    worst = None
    for phase in phases_ui:
        phase = _finite("phase", phase)
        value = estimate(params, lock, noise, PhaseHistogram.point(phase), offsets_ui=[0.0]).ber_log10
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
    lines = [f"# {line}" for line in comment.strip().splitlines()] + [BATHTUB_HEADER]
    lines += [f"{offset:.4f},{phase:.4f},{value:.4f}" for offset, phase, value in rows]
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


def read_phase_log(path, from_us, to_us=None):
    """Phases (UI) of a model phase log (+phase_log) from from_us on, or up to to_us."""
    path = Path(path)
    if not path.is_file():
        raise BerError(f"missing phase log {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != PHASE_LOG_HEADER:
        raise BerError(f"phase log {path} does not start with '{PHASE_LOG_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2:
            raise BerError(f"{path}:{number}: garbled line {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise BerError(f"{path}:{number}: {exc}") from exc
    data = np.array(rows).reshape(-1, 2)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(np.abs(data[:, 1]) > 0.5):
        raise BerError(f"phase log {path} needs rising times and phases within half a UI")
    keep = data[:, 0] >= from_us
    if to_us is not None:
        keep &= data[:, 0] <= to_us
    if keep.sum() < MIN_PHASES:
        raise BerError(f"phase log {path} holds {keep.sum()} phases from {from_us:g} us, fewer than {MIN_PHASES}")
    return data[keep, 1]


RUN_NOISE = {
    "noise_mv": re.compile(r"^lane_model: noise_mv = (\S+) rms"),
    "slicer_noise_mv": re.compile(r"^lane_model: slicer_noise_mv = (\S+) rms"),
    "jitter_ps": re.compile(r"^lane_model: jitter_ps = (\S+) rms"),
    "supply_noise_mv": re.compile(r"^lane_model: supply_noise_mv = (\S+) rms"),
    "supply_ppm_per_mv": re.compile(r"^lane_model: supply_noise_mv = .* supply_ppm_per_mv = (\S+) "),
}


def run_noise(text):
    """The noise a tb_lane run carried, from the model's start-up lines."""
    carried = {}
    for line in text.splitlines():
        for name, pattern in RUN_NOISE.items():
            match = pattern.match(line)
            if match:
                carried[name] = _finite(name, match.group(1))
    for name in ("noise_mv", "jitter_ps"):
        if name not in carried:
            raise BerError(f"the run's log does not say what {name} the model carried")
    if "no slicer or supply noise keys" in text:
        carried.update(slicer_noise_mv=0.0, supply_noise_mv=0.0, supply_ppm_per_mv=0.0)
    elif any(name not in carried for name in RUN_NOISE):
        raise BerError("the run's log does not say what slicer and supply noise the model carried")
    return carried


def model_estimate(params, runs, offsets_ui=BATHTUB_OFFSETS_UI):
    """The estimate from tb_lane runs with every noise of the parameter file on, and its assumptions.

    runs is a list of (log text, phase log path). The lock's trim codes are
    those of the first run, and the histogram pools every run's phases from
    its lock on. The runs carried the ring's jitter and the supply noise, so
    both are in the histogram and no Gaussian jitter is added to it.
    """
    if not runs:
        raise BerError("no run to take the phase histogram from")
    noise_mv = _finite("noise_mv", params.get("noise_mv"))
    slicer_mv = _finite("slicer_noise_mv", params.get("slicer_noise_mv", 0.0))
    supply_mv = _finite("supply_noise_mv", params.get("supply_noise_mv", 0.0))
    phases, locks = [], []
    for text, phase_log in runs:
        try:
            figures = verilate.parse(text, verilate.LOCKED + ["locked_after", "word_mismatches"])
        except BenchError as exc:
            raise BerError(f"run with {phase_log}: {exc}") from exc
        if figures["locked"] != 1 or figures["locked_after"] != 1 or figures["fault"] != 0:
            raise BerError(f"run with {phase_log} did not hold its lock")
        carried = run_noise(text)
        expected = {"noise_mv": noise_mv, "slicer_noise_mv": slicer_mv, "jitter_ps": params["jitter_ps"],
                    "supply_noise_mv": supply_mv}
        if supply_mv > 0:
            expected["supply_ppm_per_mv"] = params["supply_ppm_per_mv"]
        for name, value in expected.items():
            if not math.isclose(carried[name], value, rel_tol=1e-4, abs_tol=1e-9):
                raise BerError(f"run with {phase_log} carried {name} = {carried[name]:g}, not the file's {value:g}")
        phases.append(read_phase_log(phase_log, figures["lock_us"]))
        locks.append(figures)
    histogram = PhaseHistogram.from_phases(np.concatenate(phases))
    # Runs that adapted the CTLE to different codes are estimated at each of them and the worse one is kept.
    coded = sorted({int(lock["ctle_code"]) for lock in locks if "ctle_code" in lock})
    noise = Noise(math.hypot(noise_mv, slicer_mv), 0.0)
    if coded and "peak_pulse_mv" in params:
        found = [(estimate({**params, "peak_code": code}, locks[0], noise, histogram, offsets_ui), code)
                 for code in coded]
        result, code = max(found, key=lambda item: item[0].ber_log10)
    else:
        result, code = estimate(params, locks[0], noise, histogram, offsets_ui), None
    notes = [
        f"voltage noise {result.voltage_mv:.3f} mV rms: front end {noise_mv:g} mV (noise_mv) and slicer "
        f"{slicer_mv:g} mV (slicer_noise_mv) in quadrature, Gaussian at each decision",
        f"timing: histogram of data slicer 0's phase once a word after lock, {histogram.samples} words from "
        f"{len(runs)} run(s), mean {histogram.mean_ui:+.4f} UI, rms {histogram.rms_ui:.4f} UI, "
        f"span {histogram.centres_ui.min():+.3f} to {histogram.centres_ui.max():+.3f} UI",
        f"the runs carried the ring's period jitter ({params['jitter_ps']:g} ps rms) and the supply noise "
        f"({supply_mv:g} mV rms at {params.get('supply_ppm_per_mv', 0.0):+g} ppm/mV), so both are in the histogram "
        "as the CDR tracked them, and no Gaussian jitter is added",
        f"trim codes of the first run: " + " ".join(f"{int(locks[0][f'trim{k}'])}" for k in DATA_SLICERS)
        + " (data slicers 0, 2, 4, 6); the pattern's 127 bits weigh equally",
        f"the histogram's tails end at its {histogram.samples} samples, so timing beyond them is not counted",
        *([f"CTLE code {code}'s pulse, the worst of the runs' codes {', '.join(map(str, coded))}"]
          if code is not None else []),
        f"over every logged phase the nearest bit lies {result.nearest_sigmas:.1f} sigma of voltage noise from its "
        f"threshold; the bathtub is {bathtub_width_ui(result.bathtub):.3f} UI wide at 1e-12",
        "by data slicer (log10): " + " ".join(f"{k}: {v:.2f}" for k, v in result.slicer_log10.items())
        + f"; floor {LOG10_FLOOR:g}",
    ]
    return result, notes


CHECK_PPM = (400, -400)
CHECK_BITS = 1_000_000


def check_runs(binary, params, override, folder, extra=None):
    """The +-400 ppm check runs of tb_lane with phase logs; returns [(log text, phase log path)]."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for ppm in CHECK_PPM:
        name = f"check_{'plus' if ppm > 0 else 'minus'}{abs(ppm)}"
        phase_log = folder / f"{name}_phase.csv"
        args = verilate.plusargs(params, override, stop_us=60.0, tx_ppm=ppm, check_bits=CHECK_BITS,
                                 phase_log=phase_log, **(extra or {}))
        try:
            verilate.run(binary, args, folder / f"{name}.log", require=verilate.FIGURES)
        except BenchError as exc:
            raise BerError(str(exc)) from exc
        runs.append(((folder / f"{name}.log").read_text(errors="replace"), phase_log))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error rate of the locked model from tb_lane runs with their phase logs.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--override", help="file whose lines replace the same key and index")
    parser.add_argument("--run", nargs=2, action="append", metavar=("LOG", "PHASE_LOG"),
                        help="a tb_lane log and the phase log of the same run")
    parser.add_argument("--folder", help="without --run, make the +-400 ppm check runs here")
    parser.add_argument("--build", default=str(Path(__file__).resolve().parent.parent / "build" / "tb_lane"),
                        help="tb_lane build folder")
    parser.add_argument("--bathtub", help="bathtub CSV to write")
    parser.add_argument("--name", default="", help="run named in the bathtub's first line")
    args = parser.parse_args(argv)
    try:
        params = modelparams.read(args.params, args.override)
    except modelparams.ParameterError as exc:
        raise BerError(str(exc)) from exc
    if args.run:
        runs = []
        for log, phase_log in args.run:
            if not Path(log).is_file():
                raise BerError(f"missing run log {log}")
            runs.append((Path(log).read_text(errors="replace"), phase_log))
    elif args.folder:
        try:
            binary, _ = verilate.build(args.build)
        except BenchError as exc:
            raise BerError(str(exc)) from exc
        runs = check_runs(binary, args.params, args.override, Path(args.folder) / "runs")
    else:
        raise BerError("give --run LOG PHASE_LOG or --folder")
    result, notes = model_estimate(params, runs)
    for note in notes:
        print(f"# {note}")
    if args.bathtub:
        write_bathtub(args.bathtub, result.bathtub,
                      f"generated by rxbench/ber.py from {args.params}"
                      + (f" with {args.override}" if args.override else "")
                      + f"; voltage noise {result.voltage_mv:.3f} mV rms"
                      + f", timing from {result.histogram.samples} logged phases of the +-400 ppm checks\n{args.name}")
        print(f"# bathtub in {args.bathtub}")
    print(f"ber_log10 = {result.ber_log10:.2f}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BerError as exc:
        print(f"error rate failed: {exc}", file=sys.stderr)
        sys.exit(1)
