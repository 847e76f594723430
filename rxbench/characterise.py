"""Figures of the model's characterisation, from the waveforms of short transistor runs."""

from dataclasses import dataclass

import numpy as np

from rxbench import period


class CharacteriseError(ValueError):
    """A waveform or table that gives no trustworthy model parameter."""


def _vector(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise CharacteriseError(f"{name} is not numeric: {exc}") from exc
    if array.ndim != 1 or array.size < minimum:
        raise CharacteriseError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise CharacteriseError(f"{name} holds non-finite values")
    return array


def _waveform(time, wave):
    time = _vector("time", time)
    wave = _vector("wave", wave)
    if time.size != wave.size:
        raise CharacteriseError(f"wave has {wave.size} points but time has {time.size}")
    if np.any(np.diff(time) <= 0):
        raise CharacteriseError("time must rise")
    return time, wave


# pulse response

def pulse_from_step(time, wave, t_bit, ui, step, span):
    """Response to one bit from the response to a step of the same amplitude.

    The step starts at t_bit from a quiet level, which is taken as the mean of
    the wave before t_bit. The pulse is S(t) - S(t - ui) on a grid of `step`
    from t_bit over `span`, so index i is i * step after the bit's start.
    """
    time, wave = _waveform(time, wave)
    if not (ui > 0 and step > 0 and span > ui):
        raise CharacteriseError("need ui > 0, step > 0 and span > ui")
    quiet = time < t_bit
    if np.count_nonzero(quiet) < 2:
        raise CharacteriseError("no quiet level before the step")
    if t_bit + span > time[-1] + 1e-15:
        raise CharacteriseError(f"the run ends {t_bit + span - time[-1]:.3g} s before the pulse window")
    level = float(np.mean(wave[quiet]))
    grid = np.arange(int(round(span / step))) * step
    response = np.interp(t_bit + grid, time, wave) - level
    delayed = np.where(grid >= ui, np.interp(t_bit + grid - ui, time, wave) - level, 0.0)
    return grid, response - delayed, level


def main_cursor(pulse, step):
    """Time and height of the pulse's peak, a parabola through the top three samples."""
    pulse = _vector("pulse", pulse, minimum=3)
    top = int(np.argmax(pulse))
    peak = float(pulse[top])
    if peak <= 0 or -pulse.min() > peak:
        raise CharacteriseError("the pulse has no positive main cursor")
    if 0 < top < pulse.size - 1:
        left, right = pulse[top - 1], pulse[top + 1]
        curve = left - 2 * peak + right
        if curve < 0:
            shift = 0.5 * (left - right) / curve
            return (top + shift) * step, peak - 0.25 * (left - right) * shift
    return top * step, peak


def settled_bits(pulse, step, ui, fraction):
    """UI after the main cursor beyond which the pulse's summed magnitude stays under fraction of its peak."""
    pulse = _vector("pulse", pulse, minimum=3)
    t_main, peak = main_cursor(pulse, step)
    per_ui = max(1, int(round(ui / step)))
    first = int(round(t_main / step)) + per_ui // 2
    tail = np.abs(pulse[first:])
    sums = [tail[k * per_ui:].sum() / per_ui for k in range(tail.size // per_ui + 1)]
    for k, remaining in enumerate(sums):
        if remaining < fraction * peak:
            return k
    raise CharacteriseError(f"the pulse does not settle to {fraction:g} of its peak inside its window")


# clock phases

def phase_skews(edges, frequency):
    """Mean lead of each phase's rising edges over k/8 of a period after the ck0 edge before it.

    edges maps phase k (0..7) to its rising edge times. Phase k is looked for
    from a sixteenth of a period before its ideal place, so a late phase 7 is
    still found in its own cycle.
    """
    if not frequency > 0:
        raise CharacteriseError("frequency must be positive")
    if sorted(edges) != list(range(8)):
        raise CharacteriseError("need rising edges of all eight phases")
    period = 1.0 / frequency
    reference = _vector("ck0 edges", edges[0])
    skews = []
    for k in range(8):
        times = _vector(f"ck{k} edges", edges[k], minimum=1)
        found = []
        for t0 in reference[:-1]:
            ideal = t0 + k * period / 8
            near = times[(times >= ideal - period / 16) & (times < ideal + period - period / 16)]
            if near.size:
                found.append(near[0] - ideal)
        if not found:
            raise CharacteriseError(f"no ck{k} edge follows a ck0 edge")
        skews.append(float(np.mean(found)))
    return np.array(skews)


def cubic_crossings(time, wave, level):
    """Rising crossings of level, each read off a cubic through the four time points around it.

    On the coarse steps of a long run a straight line between two points reads
    a clock edge several times worse than the cubic does.
    """
    time, wave = _waveform(time, wave)
    swing = float(np.ptp(wave))
    rough = period.crossings(time, wave, level, "rising", hysteresis=0.25 * swing)
    found = []
    for guess in rough:
        after = int(np.searchsorted(time, guess))
        if after < 2 or after + 1 >= time.size:
            continue
        span = slice(after - 2, after + 2)
        origin, scale = time[after - 1], time[after] - time[after - 1]
        cubic = np.polynomial.Polynomial.fit((time[span] - origin) / scale, wave[span] - level, 3, domain=[-1, 1])
        roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        found.append(origin + scale * roots[0] if len(roots) == 1 else guess)
    return np.array(found)


def phases_frequency(time, waves, level, cycles):
    """Mean frequency of several clock phases over the last cycles periods of each."""
    if cycles < 1:
        raise CharacteriseError("cycles must be at least one")
    if not waves:
        raise CharacteriseError("no clock phase given")
    rates = []
    for index, wave in enumerate(waves):
        edges = cubic_crossings(time, wave, level)
        if edges.size < cycles + 1:
            raise CharacteriseError(f"phase {index} shows {edges.size} rising edges, {cycles + 1} needed")
        edges = edges[-(cycles + 1):]
        periods = np.diff(edges)
        if np.ptp(periods) > 0.05 * periods.mean():
            raise CharacteriseError(f"phase {index} has periods from {periods.min():.4g} to {periods.max():.4g} s")
        rates.append(cycles / (edges[-1] - edges[0]))
    return float(np.mean(rates))


def delay_after(reference, edges):
    """Mean time from the latest reference edge before each edge to that edge."""
    reference = _vector("reference edges", reference, minimum=1)
    edges = _vector("edges", edges, minimum=1)
    delays = [t - reference[reference < t][-1] for t in edges if np.any(reference < t)]
    if not delays:
        raise CharacteriseError("no edge follows a reference edge")
    return float(np.mean(delays))


# thresholds

def flip_point(values, decisions, max_zone=None):
    """Value where decisions turn from 0 (below) to 1 (above), in any sample order.

    With no overlap this is the middle of the gap between the highest value
    decided 0 and the lowest decided 1. Where the two overlap (a dither zone)
    it is the middle of the overlap, which must not exceed max_zone.
    """
    values = _vector("values", values)
    try:
        decisions = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as exc:
        raise CharacteriseError(f"decisions are not numeric: {exc}") from exc
    if decisions.shape != values.shape:
        raise CharacteriseError(f"{decisions.size} decisions for {values.size} values")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise CharacteriseError("decisions must be 0 or 1")
    zeros, ones = values[decisions == 0], values[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise CharacteriseError("the values do not bracket the flip")
    high_zero, low_one = zeros.max(), ones.min()
    if zeros.min() > low_one and ones.max() < high_zero:
        raise CharacteriseError("decisions fall where they should rise")
    if max_zone is not None and high_zero - low_one > max_zone:
        raise CharacteriseError(f"decisions dither over {high_zero - low_one:.4g}, more than {max_zone:.4g}")
    return 0.5 * (high_zero + low_one)


def input_offset(threshold, idle_level, trim_at_code):
    """Model offset of a slicer from its threshold on the shared input at one trim code.

    The model decides v + offset + trim > 0 with v measured from the idle level,
    so a threshold th on the absolute input gives offset = idle - th - trim.
    """
    return idle_level - threshold - trim_at_code


def trim_table(codes, thresholds, voltages):
    """Input-referred trim at every code from thresholds measured at a few codes.

    voltages holds the trim voltage V(trp) - V(trn) of all 128 codes. The trim is
    minus the threshold, measured from the midpoint of codes 63 and 64, and is
    taken between the measured codes as linear in the trim voltage.
    """
    codes = [int(code) for code in codes]
    thresholds = _vector("thresholds", thresholds)
    voltages = _vector("voltages", voltages)
    if voltages.size != 128:
        raise CharacteriseError(f"expected 128 trim voltages, got {voltages.size}")
    if len(codes) != thresholds.size or len(set(codes)) != len(codes):
        raise CharacteriseError("need one threshold for each distinct code")
    for needed in (0, 63, 64, 127):
        if needed not in codes:
            raise CharacteriseError(f"code {needed} must be measured")
    if np.any(np.diff(voltages) <= 0):
        raise CharacteriseError("the trim voltage does not rise with every code")
    measured = dict(zip(codes, thresholds))
    middle = 0.5 * (measured[63] + measured[64])
    order = sorted(codes, key=lambda code: voltages[code])
    trim = -(np.array([measured[code] for code in order]) - middle)
    if np.any(np.diff(trim) <= 0):
        raise CharacteriseError("the measured trim does not rise with the code")
    return np.interp(voltages, voltages[order], trim)


# ring table

def ring_table(currents, points, reference_band):
    """Ring frequency of every band and code from DAC currents and a few runs.

    currents holds the DAC's tail current at each of its 1024 codes. points
    maps (band, code) to a measured frequency. The frequency follows a power
    of the current, whose exponent comes from the two points of the reference
    band furthest apart in current. Each measured band is scaled to its own
    points, and the period of the other bands is taken as linear in the band
    code, since every band bit switches its share of the same unit capacitor.
    A current that falls or holds from one code to the next stays in the
    table, where the model's own check reports it.
    """
    currents = _vector("currents", currents)
    if currents.size != 1024:
        raise CharacteriseError(f"expected 1024 DAC currents, got {currents.size}")
    if np.any(currents <= 0):
        raise CharacteriseError("a DAC current is zero or negative")
    own = sorted((code, f) for (band, code), f in points.items() if band == reference_band)
    if len(own) < 2 or own[0][0] == own[-1][0]:
        raise CharacteriseError(f"band {reference_band} needs points at two codes")
    (c1, f1), (c2, f2) = own[0], own[-1]
    exponent = np.log(f2 / f1) / np.log(currents[c2] / currents[c1])
    if not 0.05 < exponent < 2.0:
        raise CharacteriseError(f"frequency goes as current to the power {exponent:.3g}")

    scale = {}
    for (band, code), f in points.items():
        if f <= 0:
            raise CharacteriseError(f"frequency {f} at band {band} code {code}")
        scale.setdefault(band, []).append(f / currents[code] ** exponent)
    bands = sorted(scale)
    if len(bands) < 2:
        raise CharacteriseError("at least two bands must be measured")
    period = np.array([1.0 / np.mean(scale[band]) for band in bands])
    slope, intercept = np.polyfit(bands, period, 1)
    table = np.empty((8, 1024))
    for band in range(8):
        factor = np.mean(scale[band]) if band in scale else 1.0 / (intercept + slope * band)
        table[band] = factor * currents ** exponent
    if np.any(table <= 0):
        raise CharacteriseError("the band fit gives a frequency of zero or less")
    return table.reshape(-1), exponent


# hand-over to the transistor lane

def table_scale(row, loaded, target, reach=8):
    """Factor on a band's ring table from loaded runs at one or two of its codes.

    loaded maps a code to the loaded ring's frequency there. With one run the
    factor is their ratio. With two the ratio is taken as linear in the code
    and read at the code the scaled row puts nearest the target, no further
    than reach codes beyond the runs, so the level is right where the lock
    will land even when the row's slope is not.
    """
    row = np.asarray(row, dtype=float)
    if row.ndim != 1 or row.size < 2 or not np.all(np.isfinite(row)) or np.any(row <= 0):
        raise CharacteriseError("the ring table's row must hold positive frequencies")
    if not 1 <= len(loaded) <= 2:
        raise CharacteriseError(f"{len(loaded)} loaded runs given, one or two expected")
    ratios = {}
    for code, frequency in loaded.items():
        if not 0 <= code < row.size or not np.isfinite(frequency) or frequency <= 0:
            raise CharacteriseError(f"loaded run at code {code} is out of the row or not a frequency")
        ratios[int(code)] = frequency / row[int(code)]
    if len(ratios) == 1:
        return next(iter(ratios.values()))
    (first, r_first), (second, r_second) = sorted(ratios.items())
    slope = (r_second - r_first) / (second - first)
    codes = np.arange(max(first - reach, 0), min(second + reach, row.size - 1) + 1)
    factors = r_first + slope * (codes - first)
    return factors[np.argmin(np.abs(row[codes] * factors - target))]


def transmitter_start(clock_edge, clock_delay, t_main, phase_ui, ui, earliest):
    """Start of the first bit so that slicer 0 samples at the model's locked phase.

    Slicer 0 samples at clock_edge + clock_delay. In the model that instant lies
    phase_ui after the main cursor of some bit, and the main cursor lies t_main
    after the bit's start at the transmitter. The earliest such start at or
    after `earliest` is returned.
    """
    for name, value in (("clock_edge", clock_edge), ("clock_delay", clock_delay), ("t_main", t_main),
                        ("phase_ui", phase_ui), ("ui", ui), ("earliest", earliest)):
        if value is None or not np.isfinite(value):
            raise CharacteriseError(f"{name} is not a number")
    if ui <= 0:
        raise CharacteriseError("ui must be positive")
    aligned = clock_edge + clock_delay - t_main - phase_ui * ui
    return earliest + (aligned - earliest) % ui


def agree_pct(model_mv, transistor_mv):
    """Model eye height against the transistor eye height, in percent of the transistor figure."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)):
        raise CharacteriseError("eye heights must be numbers")
    if transistor_mv <= 0:
        raise CharacteriseError(f"the transistor eye is closed ({transistor_mv:.4g} mV)")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def ring_error_ppm(transistor_hz, model_hz):
    """Transistor ring frequency against the model's, in ppm of the model."""
    if not (np.isfinite(transistor_hz) and np.isfinite(model_hz)) or model_hz <= 0 or transistor_hz <= 0:
        raise CharacteriseError("ring frequencies must be positive numbers")
    return (transistor_hz / model_hz - 1.0) * 1e6


def lock_band(table, target, middle=512, codes=1024):
    """Band and code the band search would keep: the band whose code nearest the target lies nearest middle.

    Of two bands equally near, the lower wins, since the search climbs from band 0.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size == 0 or table.size % codes or not np.all(np.isfinite(table)):
        raise CharacteriseError(f"the ring table must hold finite frequencies in rows of {codes} codes")
    if not np.isfinite(target) or target <= 0:
        raise CharacteriseError("the target must be a positive frequency")
    nearest = np.argmin(np.abs(table.reshape(-1, codes) - target), axis=1)
    band = int(np.argmin(np.abs(nearest - middle)))
    return band, int(nearest[band])


def falling_codes(table, codes=1024):
    """DAC codes at which the ring table falls or holds within a band.

    The count is the model's own assertion (check_ring in model/lane_params.sv):
    frequency must rise with every code of each band.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size == 0 or table.size % codes or not np.all(np.isfinite(table)):
        raise CharacteriseError(f"the ring table must hold finite frequencies in rows of {codes} codes")
    rows = table.reshape(-1, codes)
    return int(np.count_nonzero(np.diff(rows, axis=1) <= 0))



def supply_ppm_per_mv(up_hz, down_hz, step_v):
    """Ring frequency change per mV of supply from runs step_v above and below, in ppm of their mean."""
    for name, value in (("up_hz", up_hz), ("down_hz", down_hz), ("step_v", step_v)):
        if value is None or not np.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{name} must be a positive number")
    return (up_hz - down_hz) / (0.5 * (up_hz + down_hz)) / (2 * step_v * 1e3) * 1e6


# slicer noise

BOLTZMANN = 1.380649e-23


@dataclass
class SlicerNoise:
    node_f: float
    gm_integral_f: float
    gain: float
    window_s: float
    sigma_v: float


def integration_windows(time, clock, out_p, out_n, clock_level, drop):
    """Start and end of each integration: a rising clock edge, and the first output node drop after it.

    An integration ends when either latch output has fallen by drop below its
    level at the clock edge, which is where the cross-coupled pair takes over.
    """
    time, clock = _waveform(time, clock)
    out_p = _vector("out_p", out_p)
    out_n = _vector("out_n", out_n)
    if out_p.size != time.size or out_n.size != time.size:
        raise CharacteriseError("the latch outputs do not match the time points")
    if not drop > 0:
        raise CharacteriseError("drop must be positive")
    windows = []
    for start in period.crossings(time, clock, clock_level, "rising", hysteresis=0.25 * clock_level):
        index = int(np.searchsorted(time, start))
        if index >= time.size:
            break
        level_p, level_n = np.interp(start, time, out_p), np.interp(start, time, out_n)
        after = np.arange(index, time.size)
        fallen = after[(out_p[after] < level_p - drop) | (out_n[after] < level_n - drop)]
        if fallen.size:
            windows.append((float(start), float(time[fallen[0]])))
    return windows


def slicer_noise(time, drain_p, drain_n, current, transconductance, windows, temp_c, gamma=1.0):
    """Input-referred rms noise of a StrongARM slicer from its input pair and integrating nodes.

    Over an integration the pair turns an input v into a charge difference
    v * G, with G the integral of one input device's gm (transconductance, the
    mean of both). Its channel noise over the same time refers to 4 kT gamma / G
    at the input. Each integrating node's capacitance C is the charge the pair
    draws (current, the slicer's ground current less its supply current) over
    the fall of the nodes' common mode, and their precharge leaves a charge
    difference of 2 kT C, which refers to 2 kT C / G^2. The figures are the
    means over the integrations given.
    """
    time, current = _waveform(time, current)
    drain_p = _vector("drain_p", drain_p)
    drain_n = _vector("drain_n", drain_n)
    transconductance = _vector("transconductance", transconductance)
    if any(wave.size != time.size for wave in (drain_p, drain_n, transconductance)):
        raise CharacteriseError("the integrating nodes or the transconductance do not match the time points")
    if not windows:
        raise CharacteriseError("no integration to read")
    if not np.isfinite(temp_c) or not gamma > 0:
        raise CharacteriseError("temperature and gamma must be numbers, gamma positive")
    common = 0.5 * (drain_p + drain_n)
    charges, nodes, spans = [], [], []
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise CharacteriseError(f"integration {start:.4g} to {end:.4g} s lies outside the run")
        inside = (time > start) & (time < end)
        points = np.concatenate([[start], time[inside], [end]])
        drawn = np.trapezoid(np.interp(points, time, current), points)
        fall = np.interp(start, time, common) - np.interp(end, time, common)
        if fall <= 0 or drawn <= 0:
            raise CharacteriseError("the integrating nodes do not discharge")
        charge = np.trapezoid(np.interp(points, time, transconductance), points)
        if charge <= 0:
            raise CharacteriseError("the input pair has no transconductance over the integration")
        charges.append(charge)
        nodes.append(drawn / (2 * fall))
        spans.append(end - start)
    charge, node = float(np.mean(charges)), float(np.mean(nodes))
    kt = BOLTZMANN * (temp_c + 273.15)
    sigma = np.sqrt(4 * kt * gamma / charge + 2 * kt * node / charge ** 2)
    return SlicerNoise(node_f=node, gm_integral_f=charge, gain=charge / node, window_s=float(np.mean(spans)), sigma_v=float(sigma))
