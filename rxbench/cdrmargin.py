"""Phase margin of the locked CDR on the model.

The margin is the least distance, in UI, from the sampling instant of any data
slicer to the edge of the model's noise-free eye at the slicer input, over the
compared bits of the locked runs. phase_ui in the model is data slicer 0's
instant against the main cursor; data slicer k samples (clock_delay_ps[k] -
clock_delay_ps[0]) later, as its ring phase and aperture delay it. The eye's
edges are where its opening at a zero threshold closes (model/eye_tb.sv).
"""

import math

DATA_SLICERS = (0, 2, 4, 6)
EYE_KEYS = ("eye_left_ps", "eye_right_ps", "main_cursor_ps")
RUN_KEYS = ("phase_low_ui", "phase_high_ui")


class MarginError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise MarginError(f"{name} is not a number: {value!r}") from exc
    if not math.isfinite(number):
        raise MarginError(f"{name} is not finite")
    return number


def eye_edges_ui(eye, bit_ps):
    """Left and right edge of the eye against the main cursor, in UI."""
    missing = [key for key in EYE_KEYS if key not in eye]
    if missing:
        raise MarginError(f"the eye lacks {', '.join(missing)}")
    bit = _finite("bit_ps", bit_ps)
    if bit <= 0:
        raise MarginError("bit_ps must be positive")
    left, right, cursor = (_finite(key, eye[key]) for key in EYE_KEYS)
    if not left < cursor < right:
        raise MarginError(f"eye edges {left:g} and {right:g} ps do not enclose the main cursor at {cursor:g} ps")
    return (left - cursor) / bit, (right - cursor) / bit


def phase_margin_ui(eye, runs, clock_delay_ps, bit_ps):
    """Least margin over the runs and data slicers, and the side that sets it ('early' or 'late')."""
    left, right = eye_edges_ui(eye, bit_ps)
    if len(clock_delay_ps) != 8:
        raise MarginError(f"{len(clock_delay_ps)} clock delays, expected 8")
    delays = [_finite(f"clock_delay_ps[{k}]", d) for k, d in enumerate(clock_delay_ps)]
    if not runs:
        raise MarginError("no locked run to take the phase from")
    worst = None
    for name, run in runs.items():
        missing = [key for key in RUN_KEYS if key not in run]
        if missing:
            raise MarginError(f"run {name} lacks {', '.join(missing)}")
        low, high = (_finite(f"{name} {key}", run[key]) for key in RUN_KEYS)
        if low > high:
            raise MarginError(f"run {name}: phase_low_ui {low:g} above phase_high_ui {high:g}")
        for k in DATA_SLICERS:
            shift = (delays[k] - delays[0]) / float(bit_ps)
            for side, margin in (("early", low + shift - left), ("late", right - (high + shift))):
                if worst is None or margin < worst[0]:
                    worst = (margin, side, name, k)
    return worst[0], worst[1]
