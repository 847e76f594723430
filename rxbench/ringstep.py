"""Ring period and the phase jump of a DAC code step, from clock edge times.

Phase is counted in ring cycles from the edges of one clock, and converted to
unit intervals at four UI a ring period (a quarter-rate clock). A positive
jump is a phase advance: after the step the edges come earlier than they would
have if the frequency had changed ideally at the step.
"""

from dataclasses import dataclass

import numpy as np

UI_PER_CYCLE = 4


class StepError(ValueError):
    """Edge times that do not give a trustworthy period or jump."""


@dataclass
class Line:
    """Edge times as start + cycle * period, fitted by least squares."""

    start: float
    period: float

    def cycles(self, time):
        return (np.asarray(time, dtype=float) - self.start) / self.period


@dataclass
class Step:
    jump_ui: float
    settle_s: float
    before: Line
    after: Line


def _edges(edges, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise StepError(f"{name} must be a list of finite times")
    if edges.size and np.any(np.diff(edges) <= 0):
        raise StepError(f"{name} must rise strictly")
    return edges


def fit_line(edges, numbers=None, phases=1):
    """Least-squares line through edges at the given edge numbers (default 0, 1, 2, ...).

    With phases above one, the edges come from that many interleaved clock
    edges (the crossings of ck0 and ck4 for two, of all eight phases for eight), and each gets
    an offset of its own that averages to zero, so their skews and duty-cycle
    error do not bias the line.
    """
    edges = _edges(edges)
    if phases not in (1, 2, 4, 8):
        raise StepError("phases must be 1, 2, 4 or 8")
    needed = 3 if phases == 1 else phases + 2
    if edges.size < needed:
        raise StepError(f"{edges.size} edges, at least {needed} needed for a period")
    numbers = np.arange(edges.size) if numbers is None else np.asarray(numbers, dtype=float)
    columns = [numbers, np.ones_like(numbers)]
    columns += [np.where(numbers % phases == phase, 1.0, 0.0) - 1.0 / phases for phase in range(1, phases)]
    design = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(design, edges, rcond=None)
    period, start = solution[0], solution[1]
    if period <= 0:
        raise StepError("edges give a period of zero or less")
    residual = edges - design @ solution
    if np.max(np.abs(residual)) > 0.05 * period * phases:
        raise StepError(f"edges stray {np.max(np.abs(residual)):.3g} s from a steady period")
    return Line(start=float(start), period=float(period))


def mean_period(rising, falling, spread=0.05, least=2):
    """Mean period from interleaved rising and falling crossings of a differential clock.

    Both edges are used, so a short window still holds several half periods;
    taking whole periods from each edge list keeps duty-cycle error out. The
    lists must hold at least `least` whole periods between them.
    """
    rising = _edges(rising, "rising edges")
    falling = _edges(falling, "falling edges")
    spans = []
    periods = []
    for edges in (rising, falling):
        if edges.size >= 2:
            spans.append((edges[-1] - edges[0], edges.size - 1))
            periods.extend(np.diff(edges))
    if least < 1 or sum(count for _, count in spans) < least:
        raise StepError(f"fewer than {max(least, 1)} whole periods in the window")
    mean = sum(span for span, _ in spans) / sum(count for _, count in spans)
    if np.ptp(periods) > spread * mean:
        raise StepError(f"periods scatter from {min(periods):.4g} to {max(periods):.4g} s")
    return mean


def phase_jump(edges, t_step, settle_window, fit_window, edges_per_cycle=1):
    """Signed phase jump and settling time of one code step.

    edges are clock edges in order, edges_per_cycle of them a ring cycle (1 for
    the rising edges of ck0, 2 for the crossings of ck0 and ck4, 8 for those of
    every pair of opposite phases). The edges in fit_window before t_step give the old line, and
    the edges from t_step + settle_window over fit_window give the new line. The
    ideal phase follows the old line up to t_step and then runs at the new
    period. The jump is the new line's lead over that ideal phase, in UI. The
    settling time runs from t_step to the last edge that strays from the new
    line by more than a tenth of the jump or 0.002 UI, whichever is larger.
    """
    edges = _edges(edges)
    if settle_window <= 0 or fit_window <= 0:
        raise StepError("windows must be positive")
    if edges_per_cycle not in (1, 2, 4, 8):
        raise StepError("edges_per_cycle must be 1, 2, 4 or 8")
    numbers = np.arange(edges.size)
    before = (edges < t_step) & (edges >= t_step - fit_window)
    after_start = t_step + settle_window
    after = (edges >= after_start) & (edges <= after_start + fit_window)
    old = fit_line(edges[before], numbers[before], edges_per_cycle)
    new = fit_line(edges[after], numbers[after], edges_per_cycle)
    jump_ui = UI_PER_CYCLE * (new.cycles(t_step) - old.cycles(t_step)) / edges_per_cycle
    tolerance = max(0.1 * abs(jump_ui), 0.002) / UI_PER_CYCLE * new.period * edges_per_cycle
    # Only edges up to the end of the new window are judged, so a slow drift of the
    # ring long after the step is not taken for settling.
    later = (edges > t_step) & (edges <= after_start + fit_window)
    ideal = new.start + new.period * numbers[later]
    # compare like edges only, so each phase's offset drops out
    offsets = edges[after] - (new.start + new.period * numbers[after])
    for phase in range(edges_per_cycle):
        ideal[numbers[later] % edges_per_cycle == phase] += offsets[numbers[after] % edges_per_cycle == phase].mean()
    stray = np.abs(edges[later] - ideal) > tolerance
    settle = float(edges[later][np.nonzero(stray)[0][-1]] - t_step) if np.any(stray) else 0.0
    return Step(jump_ui=float(jump_ui), settle_s=settle, before=old, after=new)


BOLTZMANN = 1.380649e-23


@dataclass
class Jitter:
    node_f: float
    swing_v: float
    slew_v_per_s: float
    cycle_s: float


def kt_over_c_jitter(time, wave_p, wave_n, frequency, current, temp_c, stages=4):
    """Random period jitter of a differential ring from kT/C noise on its nodes.

    The node capacitance is the charge the tail current delivers a period spread
    over the 2 * stages node discharges of one swing. Each of the 2 * stages stage
    delays of a period sees the kT/C noise of both halves against twice the
    single-ended slew at the crossing, so a period gets
    sqrt(2 * stages) * sqrt(kT/C) / (sqrt(2) * slew).
    """
    time, wave_p = np.asarray(time, dtype=float), np.asarray(wave_p, dtype=float)
    wave_n = np.asarray(wave_n, dtype=float)
    if time.size < 3 or wave_p.shape != time.shape or wave_n.shape != time.shape:
        raise StepError("jitter needs matching waveforms of at least three samples")
    if not (np.all(np.isfinite(wave_p)) and np.all(np.isfinite(wave_n))):
        raise StepError("waveform holds non-numbers")
    if frequency <= 0 or current <= 0:
        raise StepError("frequency and current must be positive")
    swing = 0.5 * (np.ptp(wave_p) + np.ptp(wave_n))
    difference = wave_p - wave_n
    slope = np.abs(np.gradient(wave_p, time))
    sign = np.sign(difference)
    crossing = np.nonzero(np.diff(sign) != 0)[0]
    rising, falling = crossing[sign[crossing + 1] > 0], crossing[sign[crossing + 1] < 0]
    if rising.size == 0 or falling.size == 0:
        raise StepError("the halves do not cross both ways")
    # Rising and falling edges are weighted alike, so a short window with one
    # more of either does not lean toward its slew.
    slew = float(0.5 * (slope[rising].mean() + slope[falling].mean()))
    node = current / frequency / (2 * stages * swing)
    noise = np.sqrt(BOLTZMANN * (temp_c + 273.15) / node)
    cycle = np.sqrt(2 * stages) * noise / (np.sqrt(2) * slew)
    return Jitter(node_f=float(node), swing_v=float(swing), slew_v_per_s=slew, cycle_s=float(cycle))


def tracked_jitter(cycle_s, frequency, bandwidth):
    """Rms phase error of a free-running ring under a first-order tracking loop.

    The period jitter adds as a random walk, cycle_s**2 * frequency a second, and
    a loop of the given bandwidth holds its variance at that rate over 4*pi*bandwidth.
    """
    if cycle_s < 0 or frequency <= 0 or bandwidth <= 0:
        raise StepError("jitter, frequency and bandwidth must be positive")
    return float(cycle_s * np.sqrt(frequency / (4 * np.pi * bandwidth)))
