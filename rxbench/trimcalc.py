"""Offset trim arithmetic: code mapping, flip points and step figures."""

import numpy as np

CODES = 128


class TrimError(ValueError):
    pass


def code_fields(code):
    """Sign, magnitude, coarse and fine tap of a 7-bit offset-binary code."""
    if not 0 <= code < CODES or int(code) != code:
        raise TrimError(f"code {code} is outside 0..127")
    sign = code >> 6
    magnitude = (code & 63) ^ (0 if sign else 63)
    return sign, magnitude, magnitude >> 3, magnitude & 7


def trim_steps(code):
    """Nominal trim voltage of a code in ladder steps, (code - 63.5)."""
    sign, magnitude, _, _ = code_fields(code)
    return (magnitude + 0.5) * (1 if sign else -1)


def flip_threshold(levels, decisions, max_zone=None):
    """Input level where the decisions of a rising staircase turn from 0 to 1.

    The staircase must rise, start with 0 and end with 1. Near the threshold the
    slicer can dither for a few levels, since each decision leaves a little
    charge behind, so we take the middle of the span from the first 1 to the
    last 0. A dither zone wider than max_zone (in input volts) is an error.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 2:
        raise TrimError("levels and decisions must be two equal 1-D sequences")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise TrimError("levels must be finite and rising")
    if not np.all(np.isin(decisions, (0, 1))):
        raise TrimError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise TrimError("the staircase does not bracket the threshold")
    first_one = int(np.flatnonzero(decisions == 1)[0])
    last_zero = int(np.flatnonzero(decisions == 0)[-1])
    low = 0.5 * (levels[first_one - 1] + levels[first_one])
    high = 0.5 * (levels[last_zero] + levels[last_zero + 1])
    if high < low:
        low, high = high, low
    if max_zone is not None and high - low > max_zone:
        raise TrimError(f"the decisions dither over {(high - low) * 1e3:.3g} mV")
    return 0.5 * (low + high)


def _check(thresholds):
    values = np.asarray(thresholds, dtype=float)
    if values.shape != (CODES,):
        raise TrimError(f"expected {CODES} thresholds, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise TrimError("thresholds hold non-numbers")
    return values


def steps(thresholds):
    """Threshold moved by each count, positive when a higher code lowers it.

    A positive trim voltage makes a 1 more likely, so the threshold falls as the
    code rises and every step of a monotonic trim is positive.
    """
    values = _check(thresholds)
    return values[:-1] - values[1:]


def trim_range(thresholds):
    """Smaller side of the range, from the untrimmed threshold to either end.

    The untrimmed threshold lies between codes 63 and 64, half a step either side.
    """
    values = _check(thresholds)
    centre = 0.5 * (values[63] + values[64])
    return min(values[0] - centre, centre - values[-1])


def summary(thresholds):
    step = steps(thresholds)
    return {
        "range": trim_range(thresholds),
        "step_min": float(step.min()),
        "step_max": float(step.max()),
        "step_min_code": int(step.argmin()),
        "step_max_code": int(step.argmax()),
    }


def group_ends():
    """Codes at both ends of every coarse group, on both signs."""
    codes = set()
    for code in range(CODES):
        _, _, _, fine = code_fields(code)
        if fine in (0, 7):
            codes.add(code)
    return sorted(codes)


def carry_pairs():
    """Both codes of every coarse carry, the zero crossing first and then outward."""
    middle = CODES // 16
    order = [middle] + [k for distance in range(1, middle) for k in (middle - distance, middle + distance)]
    return [(8 * k - 1, 8 * k) for k in order]


def predict_threshold(code, measured, trim_voltage, gain, wide=0.02):
    """Threshold expected at code from the codes measured so far on its side of mid-code.

    Codes on the same fine tap lie on a smooth curve in the trim voltage, which
    bends over toward the ends of the range, so the three outermost of them
    carry on by a parabola (two by a line). With fewer, the threshold is the trim
    voltage times the gain of the measured codes beyond `wide` volts of trim, or
    times `gain` before there are any.
    """
    sign, _, _, fine = code_fields(code)
    voltage = np.asarray(trim_voltage, dtype=float)
    if voltage.shape != (CODES,) or not np.all(np.isfinite(voltage)):
        raise TrimError(f"expected {CODES} finite trim voltages")
    same = [other for other in measured if code_fields(other)[0] == sign and code_fields(other)[3] == fine]
    same.sort(key=lambda other: abs(voltage[other]))
    if len(same) >= 2:
        points = same[-3:]
        if len({voltage[other] for other in points}) < len(points):
            raise TrimError(f"codes {points} do not give distinct trim voltages")
        prediction = 0.0
        for other in points:
            weight = 1.0
            for rest in points:
                if rest != other:
                    weight *= (voltage[code] - voltage[rest]) / (voltage[other] - voltage[rest])
            prediction += weight * measured[other]
        return prediction
    known = [other for other in measured if abs(voltage[other]) >= wide]
    if known:
        gain = -sum(measured[other] * voltage[other] for other in known) / sum(voltage[other] ** 2 for other in known)
    return -gain * voltage[code]


def fill_groups(measured, trim_voltage):
    """Thresholds at every code from those measured at the coarse-group ends.

    Inside a coarse group only the fine tap moves, so the threshold is taken as
    linear in the measured trim voltage between the group's two ends.
    """
    trim_voltage = np.asarray(trim_voltage, dtype=float)
    if trim_voltage.shape != (CODES,) or not np.all(np.isfinite(trim_voltage)):
        raise TrimError(f"expected {CODES} finite trim voltages")
    missing = [code for code in group_ends() if code not in measured]
    if missing:
        raise TrimError(f"no threshold measured at codes {missing[:4]}")
    out = np.empty(CODES)
    for start in range(0, CODES, 8):
        low, high = start, start + 7
        span = trim_voltage[high] - trim_voltage[low]
        if span == 0:
            raise TrimError(f"codes {low} and {high} give the same trim voltage")
        for code in range(low, high + 1):
            weight = (trim_voltage[code] - trim_voltage[low]) / span
            out[code] = measured[low] + weight * (measured[high] - measured[low])
    return out


def sample_decisions(time, q, qb, instants, vdd):
    """Decision held by the SR latch at each instant, 1 when q is high and qb low.

    Both outputs must sit near opposite rails, so a latch caught in transition,
    a missing output or a swapped supply fails rather than reading as a 0.
    """
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if time.ndim != 1 or q.shape != time.shape or qb.shape != time.shape or len(time) < 2:
        raise TrimError("time, q and qb must be three equal 1-D sequences")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise TrimError("the waveform holds non-numbers")
    if np.any(np.diff(time) <= 0):
        raise TrimError("time must rise")
    out = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise TrimError(f"no waveform at {instant:.4g} s")
        index = int(np.searchsorted(time, instant))
        high, low = (q[index], qb[index]) if q[index] > qb[index] else (qb[index], q[index])
        if high < 0.8 * vdd or low > 0.2 * vdd:
            raise TrimError(f"no clean decision at {instant:.4g} s (q {q[index]:.3f} V, qb {qb[index]:.3f} V)")
        out.append(1 if q[index] > qb[index] else 0)
    return out


def bracket(decisions, margin=1):
    """Where the threshold lies against a rising ramp: 'inside', 'below' or 'above'.

    Inside means at least margin zeros at the start and margin ones at the end,
    so that a dither zone is not cut off by the window's edge.
    """
    decisions = list(decisions)
    if len(decisions) < 2 * margin or any(value not in (0, 1) for value in decisions):
        raise TrimError("decisions must be 0 or 1, and more than twice the margin")
    if any(decisions[:margin]):
        return "below"
    if not all(decisions[-margin:]):
        return "above"
    return "inside"


def loop_threshold(levels, decisions, max_spread):
    """Input threshold from a tracking loop's levels and the decisions taken at them.

    The loop steps its input down after a 1 and up after a 0, by steps that
    shrink, so once it has found the threshold its last levels straddle it. The
    threshold is the middle of the last level decided 0 and the last decided 1.
    Both must lie in the last three decisions and within max_spread of each
    other (in input volts), or the loop has not settled.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or len(levels) < 3:
        raise TrimError("levels and decisions must be two equal 1-D sequences of three or more")
    if not np.all(np.isfinite(levels)):
        raise TrimError("levels hold non-numbers")
    if not np.all(np.isin(decisions, (0, 1))):
        raise TrimError("decisions must be 0 or 1")
    last = decisions[-3:]
    if last.min() == last.max():
        raise TrimError(f"the loop did not settle (last decisions {''.join(map(str, last))})")
    zero = levels[np.flatnonzero(decisions == 0)[-1]]
    one = levels[np.flatnonzero(decisions == 1)[-1]]
    if abs(one - zero) > max_spread:
        raise TrimError(f"the loop's last levels lie {abs(one - zero) * 1e3:.3g} mV apart")
    return 0.5 * (zero + one)


def residual_mv(dc_mv, offset_mv, trim_mv, codes):
    """Largest threshold error over the slicers at the codes the trim left, and its slicer.

    Slicer k's error is dc_mv + offset_mv[k] + trim_mv[codes[k]], what it sees
    with the far end idle and the short open, and we take its magnitude.
    """
    offsets = np.asarray(offset_mv, dtype=float)
    trims = np.asarray(trim_mv, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or len(codes) != len(offsets):
        raise TrimError(f"{len(offsets)} offsets for {len(codes)} trim codes")
    if trims.shape != (CODES,):
        raise TrimError(f"expected {CODES} trim levels, got shape {trims.shape}")
    if not (np.isfinite(dc_mv) and np.all(np.isfinite(offsets)) and np.all(np.isfinite(trims))):
        raise TrimError("dc level, offsets or trim levels hold non-numbers")
    for code in codes:
        code_fields(code)
    errors = np.abs(dc_mv + offsets + trims[[int(code) for code in codes]])
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst
