"""Lane figures from the waveforms of the whole-lane transistor run."""

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Eye:
    """Eye at one bit alignment, with height in volts and phase and width in UI."""

    height: float
    phase: float
    width: float
    openings: np.ndarray
    t0: float


# input checks

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from exc
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _waveform(time, values, name="v"):
    time = _vector("time", time, minimum=2)
    values = _vector(name, values, minimum=2)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} points but time has {time.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must never decrease")
    if time[-1] <= time[0]:
        raise ValueError("time spans no interval")
    return time, values


def _number(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(name, value, minimum):
    number = _number(name, value)
    if number != int(number) or number < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(number)


def _bits(name, values, minimum=1):
    array = _vector(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _window(time, t_start, t_end):
    t_start = _number("t_start", t_start)
    t_end = _number("t_end", t_end)
    if t_end <= t_start:
        raise ValueError(f"empty window {t_start} to {t_end}")
    if t_start < time[0] or t_end > time[-1]:
        raise ValueError(f"window {t_start} to {t_end} lies outside the waveform {time[0]} to {time[-1]}")
    return t_start, t_end


def _integral(time, values, t_start, t_end):
    inside = (time > t_start) & (time < t_end)
    grid = np.concatenate(([t_start], time[inside], [t_end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


# eye at the slicer input

def _openings(samples, bits, shift):
    # Opening with every sample paired with the bit `shift` places earlier, so
    # phases past either end of the UI keep the bit they belong to.
    count = bits.size
    if shift >= 0:
        labels, rows = bits[: count - shift], samples[shift:]
    else:
        labels, rows = bits[-shift:], samples[: count + shift]
    ones = rows[labels == 1]
    zeros = rows[labels == 0]
    if ones.size == 0 or zeros.size == 0:
        return None
    return ones.min(axis=0) - zeros.max(axis=0)


def _eye(time, v, ui, t0, bits, phases):
    fractions = np.arange(phases) / phases
    instants = t0 + (np.arange(bits.size)[:, None] + fractions[None, :]) * ui
    samples = np.interp(instants, time, v)
    openings = _openings(samples, bits, 0)
    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return Eye(height, best / phases, 0.0, openings, t0)

    # Walk out from the best phase into the neighbouring UIs and place each
    # end where the opening reaches zero, interpolating between phases.
    table = {shift: _openings(samples, bits, shift) for shift in (-1, 0, 1)}
    span = 0.0
    for direction in (1, -1):
        index = best
        for _ in range(phases):
            shift, phase = divmod(index + direction, phases)
            row = table[shift]
            here = table[index // phases][index % phases]
            if row is None or row[phase] <= 0:
                if row is not None:
                    span += here / (here - row[phase])
                break
            span += 1.0
            index += direction
    return Eye(height, best / phases, min(span / phases, 1.0), openings, t0)


def _eye_inputs(time, v, ui, bits, phases):
    time, v = _waveform(time, v)
    ui = _number("ui", ui, positive=True)
    bits = _bits("bits", bits, minimum=2)
    phases = _count("phases", phases, minimum=4)
    if bits.min() == bits.max():
        raise ValueError("bits must hold both 0 and 1 to open an eye")
    return time, v, ui, bits, phases


def _covers(time, ui, t0, bits):
    end = t0 + bits.size * ui
    if t0 < time[0] or end > time[-1]:
        raise ValueError(f"bits span {t0} to {end} but the waveform covers {time[0]} to {time[-1]}")


def eye(time, v, ui, t0, bits, phases=64):
    """eye(time, v, ui, t0, bits, phases=64) -> Eye of the bits starting at t0."""
    time, v, ui, bits, phases = _eye_inputs(time, v, ui, bits, phases)
    t0 = _number("t0", t0)
    _covers(time, ui, t0, bits)
    return _eye(time, v, ui, t0, bits, phases)


def find_eye(time, v, ui, bits, t_lo, t_hi, step, phases=64):
    """find_eye(time, v, ui, bits, t_lo, t_hi, step, phases=64) -> tallest Eye over t0."""
    time, v, ui, bits, phases = _eye_inputs(time, v, ui, bits, phases)
    t_lo = _number("t_lo", t_lo)
    t_hi = _number("t_hi", t_hi)
    step = _number("step", step, positive=True)
    if t_hi < t_lo:
        raise ValueError(f"t_hi {t_hi} lies before t_lo {t_lo}")
    starts = t_lo + step * np.arange(int(np.floor((t_hi - t_lo) / step + 1e-9)) + 1)
    _covers(time, ui, starts[0], bits)
    _covers(time, ui, starts[-1], bits)

    best = None
    for t0 in starts:
        candidate = _eye(time, v, ui, float(t0), bits, phases)
        if best is None or candidate.height > best.height:
            best = candidate
    return best


def mean_level(time, v, t_start, t_end):
    """mean_level(time, v, t_start, t_end) -> time-weighted mean of v over the window."""
    time, v = _waveform(time, v)
    t_start, t_end = _window(time, t_start, t_end)
    return _integral(time, v, t_start, t_end) / (t_end - t_start)


# digital lines

def sample_lines(time, clock, lines, threshold, edge="rise"):
    """sample_lines(time, clock, lines, threshold, edge="rise") -> (crossing times, 0/1 array, one column a line)."""
    time, clock = _waveform(time, clock, "clock")
    threshold = _number("threshold", threshold)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not isinstance(lines, Mapping) or not lines:
        raise ValueError("lines must be a non-empty mapping of name to waveform")
    columns = [_waveform(time, values, f"line {name}")[1] for name, values in lines.items()]

    before, after = clock[:-1], clock[1:]
    if edge == "rise":
        crossed = (before < threshold) & (after >= threshold)
    else:
        crossed = (before > threshold) & (after <= threshold)
    index = np.flatnonzero(crossed)
    if index.size == 0:
        raise ValueError(f"clock never crosses {threshold} V on a {edge} edge")

    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    values = np.column_stack([np.interp(instants, time, column) > threshold for column in columns])
    return instants, values.astype(np.int8)


def serialise(words, width):
    """serialise(words, width) -> bit stream, each row of words in order from bit 0."""
    width = _count("width", width, minimum=1)
    if words is None:
        raise ValueError("words are missing")
    try:
        array = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"words are not numeric: {exc}") from exc
    if array.ndim != 2 or array.shape[0] == 0:
        raise ValueError(f"words must be a non-empty table of rows, got shape {array.shape}")
    if array.shape[1] != width:
        raise ValueError(f"words have {array.shape[1]} bits a row, expected {width}")
    return _bits("words", array.reshape(-1))


def compare(received, sent, compare_from, compare_count):
    """compare(received, sent, compare_from, compare_count) -> (errors, bits compared, shift)."""
    received = _bits("received", received)
    sent = _bits("sent", sent)
    compare_from = _count("compare_from", compare_from, minimum=0)
    compare_count = _count("compare_count", compare_count, minimum=1)
    if compare_from + compare_count > sent.size:
        raise ValueError(f"sent has {sent.size} bits, fewer than {compare_from} + {compare_count}")
    if received.size < compare_count:
        raise ValueError(f"received has {received.size} bits, fewer than the {compare_count} to compare")

    # Received bit j is sent bit j + shift. Every shift that covers the whole
    # window is tried as is, so an inverted stream shows as errors.
    target = sent[compare_from : compare_from + compare_count]
    windows = np.lib.stride_tricks.sliding_window_view(received, compare_count)
    errors = np.count_nonzero(windows != target[None, :], axis=1)
    start = int(np.argmin(errors))
    return int(errors[start]), compare_count, compare_from - start


def edge_errors(data, edges):
    """edge_errors(data, edges) -> (wrong edges, edges checked) between equal data bits."""
    data = _bits("data", data, minimum=2)
    edges = _bits("edges", edges)
    if edges.size not in (data.size - 1, data.size):
        raise ValueError(f"{edges.size} edges do not fit {data.size} data bits")

    # The edge after the last data bit has no right-hand neighbour.
    left, right, middle = data[:-1], data[1:], edges[: data.size - 1]
    steady = left == right
    return int(np.count_nonzero(steady & (middle != left))), int(np.count_nonzero(steady))


# supply energy

def energy_pj_per_bit(time, currents, vdd, t_start, t_end, bits):
    """energy_pj_per_bit(time, currents, vdd, t_start, t_end, bits) -> (pJ/bit, pJ/bit of each supply)."""
    time = _vector("time", time, minimum=2)
    vdd = _number("vdd", vdd, positive=True)
    bits = _number("bits", bits, positive=True)
    if not isinstance(currents, Mapping) or not currents:
        raise ValueError("currents must be a non-empty mapping of supply name to branch current")

    split = {}
    for name, branch in currents.items():
        time, branch = _waveform(time, branch, f"current {name}")
        t_start, t_end = _window(time, t_start, t_end)

        # ngspice counts branch current into the + terminal, so a supply that
        # delivers power reads negative. Net charge flowing back into a supply
        # means the sign or the source is wrong.
        delivered = -branch
        charge = _integral(time, delivered, t_start, t_end)
        if charge <= 0:
            raise ValueError(f"supply {name} delivers no net charge ({charge:.3e} C); check the sign convention")
        split[name] = vdd * charge / bits * 1e12
    return sum(split.values()), split
