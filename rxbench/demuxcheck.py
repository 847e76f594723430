"""Decisions and timing margins from the waveforms of the demux testbench."""

import re

import numpy as np

from rxbench.measure import _number, _vector

PHASES = 8
LINE_NAME = re.compile(r"([de])2g([0-7])")

# The word launched on a falling edge of clk2g holds the group whose ck0 sample
# lies 2.5 to 3.5 ring periods earlier. Any other alignment shows as misses.
LATENCY_MIN = 2.5
LATENCY_MAX = 3.5


# input checks

def _times(name, values):
    return _vector(name, values, minimum=0)


def _waveform(time, values):
    time = _times("time", time)
    values = _times("values", values)
    if time.size < 2 or time.shape != values.shape:
        raise ValueError("a waveform needs equal time and value arrays of at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must never decrease")
    return time, values


# edges

def crossings(time, values, threshold, direction):
    """Times where values cross threshold in one direction (rise, fall) or both."""
    time, values = _waveform(time, values)
    threshold = _number("threshold", threshold)
    before, after = values[:-1], values[1:]
    rising = (before < threshold) & (after >= threshold)
    falling = (before >= threshold) & (after < threshold)
    mask = {"rise": rising, "fall": falling, "both": rising | falling}.get(direction)
    if mask is None:
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    index = np.flatnonzero(mask)
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(time, values, instant, vdd):
    """Logic level at an instant, or None when the node is between the rails."""
    time, values = _waveform(time, values)
    instant = _number("instant", instant)
    vdd = _number("vdd", vdd, positive=True)
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"instant {instant} lies outside the waveform {time[0]} to {time[-1]}")
    value = float(np.interp(instant, time, values))
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


# setup and hold

def margins(edges, transitions):
    """Setup and hold of every clock edge against the data transitions around it.

    An edge with no transition before it (or after it) gets an infinite setup
    (or hold), so a node that never toggles adds no finite margin.
    """
    edges = _times("edges", edges)
    transitions = np.sort(_times("transitions", transitions))
    setup = np.full(edges.size, np.inf)
    hold = np.full(edges.size, np.inf)
    index = np.searchsorted(transitions, edges)
    before = index > 0
    setup[before] = edges[before] - transitions[index[before] - 1]
    after = index < transitions.size
    hold[after] = transitions[index[after]] - edges[after]
    return setup, hold


def worst_margins(pairs, after):
    """Smallest setup and hold over (clock edges, data transitions) pairs, edges later than after only."""
    after = _number("after", after)
    setups, holds = [], []
    for edges, transitions in pairs:
        edges = _times("edges", edges)
        setup, hold = margins(edges[edges > after], transitions)
        setups.append(setup)
        holds.append(hold)
    setup = np.concatenate(setups) if setups else np.empty(0)
    hold = np.concatenate(holds) if holds else np.empty(0)
    if setup.size == 0:
        raise ValueError(f"no clock edge after {after}")
    return float(np.min(setup)), float(np.min(hold))


def launch_window(changes, launches, after):
    """Shortest and longest delay from the last launch edge to a later line change, or None.

    changes holds the transition times of each output line. Only changes
    after `after` that follow a launch edge count.
    """
    after = _number("after", after)
    launches = _times("launches", launches)
    delays = []
    for line in changes:
        for change in _times("changes", line):
            earlier = launches[launches < change]
            if earlier.size and change > after:
                delays.append(change - earlier[-1])
    if not delays:
        return None
    return float(min(delays)), float(max(delays))


# phase buffers

def edge_delays(references, outputs, limit):
    """Delay from every reference time to the first output edge after it.

    Every reference must see an output edge within `limit`, so the caller
    passes only references that lie that far before the end of the run.
    """
    references = _times("references", references)
    outputs = np.sort(_times("outputs", outputs))
    limit = _number("limit", limit, positive=True)
    if references.size == 0:
        raise ValueError("no reference edge to measure from")
    index = np.searchsorted(outputs, references, side="right")
    if np.any(index >= outputs.size):
        raise ValueError("a reference edge has no output edge after it")
    delays = outputs[index] - references
    if np.any(delays > limit):
        late = references[np.argmax(delays > limit)]
        raise ValueError(f"no output edge within {limit * 1e12:.1f} ps of the reference at {late * 1e12:.1f} ps")
    return delays


def duty_cycles(rises, falls):
    """High time over period of every whole cycle, from a rise through a fall to the next rise."""
    rises = np.sort(_times("rises", rises))
    falls = np.sort(_times("falls", falls))
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rises at {start * 1e12:.1f} and {end * 1e12:.1f} ps")
        duties.append((inside[0] - start) / (end - start))
    if not duties:
        raise ValueError("no whole cycle between two rising edges")
    return np.array(duties)


def extent(groups):
    """Least and greatest value over several arrays."""
    values = [_vector("values", group) for group in groups]
    values = np.concatenate(values) if values else np.empty(0)
    if values.size == 0:
        raise ValueError("no value to take the extent of")
    return float(np.min(values)), float(np.max(values))


# word framing

def frame_start(launch, ck0_edges, period):
    """The ck0 sample that opens the word launched at a falling edge of clk2g, or None."""
    launch = _number("launch", launch)
    ck0_edges = _times("ck0_edges", ck0_edges)
    period = _number("period", period, positive=True)
    inside = ck0_edges[(ck0_edges >= launch - LATENCY_MAX * period) & (ck0_edges < launch - LATENCY_MIN * period)]
    if inside.size != 1:
        return None
    return float(inside[0])


def line_slicer(name, period):
    """Slicer k and its sample offset from the frame start for output line d2g<i> or e2g<i>."""
    match = LINE_NAME.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(f"not a demux output line: {name!r}")
    period = _number("period", period, positive=True)
    index = int(match.group(2))
    k = 2 * (index % 4) + (match.group(1) == "e")
    return k, k * (period / PHASES) + (index // 4) * period


def pattern_bit(bits, instant, first, period):
    """Bit of a pattern applied once a period from `first` that a sample at `instant` sees."""
    bits = _times("bits", bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must hold only 0 and 1")
    instant = _number("instant", instant)
    first = _number("first", first)
    period = _number("period", period, positive=True)
    n = int(round((instant - first) / period))
    if n < 0 or n >= bits.size:
        raise ValueError(f"sample at {instant * 1e12:.1f} ps lies outside the pattern")
    return int(bits[n])


# coverage of the checked bits

def coverage_problems(checked, lines, words, kinds=()):
    """What the checked bits leave out, as a list of short messages.

    checked holds (line, value, kind) for every bit compared. Every line must
    be checked in exactly `words` words and carry both a 0 and a 1. A line
    whose kinds are not empty must also carry every one of `kinds` (data lines
    with both input amplitudes, for example).
    """
    words = _count_of("words", words)
    seen = {line: [] for line in lines}
    for entry in checked:
        if len(entry) != 3 or entry[0] not in seen:
            raise ValueError(f"not a checked bit of a listed line: {entry!r}")
        if entry[1] not in (0, 1):
            raise ValueError(f"checked bit {entry!r} is neither 0 nor 1")
        seen[entry[0]].append(entry)
    problems = []
    for line, entries in seen.items():
        if len(entries) != words:
            problems.append(f"{line} checked {len(entries)} times, not {words}")
        values = {value for _, value, _ in entries}
        if values != {0, 1}:
            problems.append(f"{line} carried only {sorted(values)}")
        found = {kind for _, _, kind in entries}
        if any(kind is not None for kind in found):
            missing = [kind for kind in kinds if kind not in found]
            if missing:
                problems.append(f"{line} never carried a {', '.join(missing)} bit")
    return problems


def _count_of(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return int(value)
