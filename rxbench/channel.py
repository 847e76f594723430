"""Channel, bench transmitter and far end for the lane's testbenches.

Each leg is a 50 ohm board trace followed by a 45 ohm package section at the
receiving end. All the loss sits in a short RLGC ladder, and the bulk of the
board's delay is a lossless T line behind it, because a ladder fine enough for
10 GHz over the whole nanosecond would need hundreds of sections.
"""

from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq, nnls

UI = 62.5e-12
EDGE = 20e-12          # 0 to 100 %, linear ramp
LEG_SWING = 0.6        # open circuit, peak to peak on one leg
COMMON_MODE = 0.35
SOURCE_OHMS = 50.0
PAD = "200f"
COUPLING = "100n"

# skin branches (R || L) and dielectric branches (R + C), corner frequencies
SKIN_CORNERS = np.geomspace(30e6, 60e9, 5)
DIELECTRIC_CORNERS = np.geomspace(300e6, 60e9, 4)
SKIN_FIT_BAND = (50e6, 25e9)
DIELECTRIC_FIT_BAND = (300e6, 25e9)
REFERENCE = 8e9
# channel variants, dB at REFERENCE bump to bump; 14 dB is the lane's own channel
LOSSES = (8, 14, 20, 24)
NOMINAL_DB = 14
# Board ladder sections of each variant, so that a section carries about the same loss in each.
BOARD_SECTIONS = {8: 12, 14: 24, 20: 36, 24: 44}


@dataclass(frozen=True)
class Section:
    """One uniform piece of line, its loss given for a matched line at 8 GHz."""

    name: str
    impedance: float
    delay: float
    ladder_delay: float
    sections: int
    dc_ohms: float
    skin_db: float
    dielectric_db: float
    loss_every: int


# The skin and dielectric shares were set so that the whole leg, 45 ohm step
# included, loses 14.0 dB at 8 GHz. The package loses little, so its loss
# branches sit on every fourth section only.
BOARD = Section(
    name="b", impedance=50.0, delay=1.0e-9, ladder_delay=120e-12, sections=24,
    dc_ohms=2.0, skin_db=5.2, dielectric_db=7.0, loss_every=1,
)
PACKAGE = Section(
    name="p", impedance=45.0, delay=80e-12, ladder_delay=80e-12, sections=16,
    dc_ohms=0.5, skin_db=0.9, dielectric_db=0.5, loss_every=4,
)


def board(loss=NOMINAL_DB):
    """The board section of a variant, whose length sets the leg's loss at REFERENCE.

    Its loss, DC resistance and delay scale together with the length. The
    ladder's delay follows its count of sections, each as long as in the
    14 dB leg, and the lossless bulk line takes the rest of the delay.
    """
    return scaled_board(loss, board_scale(loss))


def scaled_board(loss, scale):
    sections = BOARD_SECTIONS[loss]
    return replace(BOARD, delay=BOARD.delay * scale, dc_ohms=BOARD.dc_ohms * scale,
                   skin_db=BOARD.skin_db * scale, dielectric_db=BOARD.dielectric_db * scale,
                   sections=sections, ladder_delay=BOARD.ladder_delay * sections / BOARD.sections)


@lru_cache(maxsize=None)
def board_scale(loss=NOMINAL_DB):
    if loss not in LOSSES:
        raise ValueError(f"no channel variant of {loss} dB; variants are {', '.join(map(str, LOSSES))} dB")
    if loss == NOMINAL_DB:
        return 1.0

    def excess(scale):
        return -20 * np.log10(abs(response(scaled_board(loss, scale), REFERENCE)[0])) - loss
    return brentq(excess, 0.2, 3.0, xtol=1e-9)


def leg_name(loss=NOMINAL_DB):
    board_scale(loss)
    return "channel_leg" if loss == NOMINAL_DB else f"channel_leg_{loss}db"


def fit_weights(target, corners, band):
    """Weights of first-order high-pass terms whose sum follows target(f)."""
    grid = np.geomspace(band[0], band[1], 200)
    ratio = (grid[:, None] / corners[None, :]) ** 2
    basis = ratio / (1 + ratio)
    goal = target(grid)
    weights, _ = nnls(basis / goal[:, None], np.ones_like(goal))
    return weights


def skin_branches(section):
    """(R, L) pairs in series, Re Z rising as sqrt(f), for the whole section."""
    neper = section.skin_db / (20 * np.log10(np.e))
    at_reference = 2 * section.impedance * neper
    weights = fit_weights(lambda f: at_reference * np.sqrt(f / REFERENCE), SKIN_CORNERS, SKIN_FIT_BAND)
    return [(r, r / (2 * np.pi * fc)) for r, fc in zip(weights, SKIN_CORNERS) if r > 0]


def dielectric_branches(section):
    """(R, C) pairs in shunt, Re Y rising as f, for the whole section."""
    neper = section.dielectric_db / (20 * np.log10(np.e))
    at_reference = 2 * neper / section.impedance
    weights = fit_weights(lambda f: at_reference * f / REFERENCE, DIELECTRIC_CORNERS, DIELECTRIC_FIT_BAND)
    return [(1 / g, g / (2 * np.pi * fc)) for g, fc in zip(weights, DIELECTRIC_CORNERS) if g > 0]


def loss_impedance(section, frequency):
    omega = 2j * np.pi * frequency
    z = np.full_like(omega, section.dc_ohms)
    for r, l in skin_branches(section):
        z = z + r * omega * l / (r + omega * l)
    y = np.zeros_like(omega)
    for r, c in dielectric_branches(section):
        y = y + omega * c / (1 + omega * r * c)
    return z, y


def lossy_sections(section):
    every = section.loss_every
    return [i for i in range(section.sections) if i % every == every // 2]


# netlist

def number(value):
    return f"{value:.6g}"


def section_lines(section, first, last):
    n = section.sections
    lossy = lossy_sections(section)
    share = len(lossy)
    inductance = section.impedance * section.ladder_delay / n
    capacitance = section.ladder_delay / (section.impedance * n)
    skin = skin_branches(section)
    dielectric = dielectric_branches(section)
    tag = section.name
    nodes = [first] + [f"{tag}{i}" for i in range(1, n)] + [last]

    lines = [f"C{tag}0 {first} 0 {number(capacitance / 2)}"]
    for i in range(n):
        start, end = nodes[i], nodes[i + 1]
        shunt = capacitance / 2 if i == n - 1 else capacitance
        if i not in lossy:
            lines.append(f"L{tag}{i} {start} {end} {number(inductance)}")
            lines.append(f"C{tag}{i + 1} {end} 0 {number(shunt)}")
            continue
        chain = [start] + [f"{tag}{i}s{k}" for k in range(len(skin) + 1)] + [end]
        lines.append(f"L{tag}{i} {chain[0]} {chain[1]} {number(inductance)}")
        lines.append(f"R{tag}{i} {chain[1]} {chain[2]} {number(section.dc_ohms / share)}")
        for k, (r, l) in enumerate(skin):
            lines.append(f"R{tag}{i}s{k} {chain[k + 2]} {chain[k + 3]} {number(r / share)}")
            lines.append(f"L{tag}{i}s{k} {chain[k + 2]} {chain[k + 3]} {number(l / share)}")
        lines.append(f"C{tag}{i + 1} {end} 0 {number(shunt)}")
        for k, (r, c) in enumerate(dielectric):
            lines.append(f"R{tag}{i}d{k} {end} {tag}{i}d{k} {number(r * share)}")
            lines.append(f"C{tag}{i}d{k} {tag}{i}d{k} 0 {number(c / share)}")
    return lines


def channel_leg(loss_db=NOMINAL_DB):
    """`.subckt channel_leg in out`, one leg referenced to ground; other variants name their loss."""
    name = leg_name(loss_db)
    section = board(loss_db)
    bulk = section.delay - section.ladder_delay
    lines = [f".subckt {name} in out", "* board ladder"]
    lines += section_lines(section, "in", "bt")
    lines += ["* board bulk delay", f"Tbulk bt 0 pin 0 Z0={number(section.impedance)} TD={number(bulk)} rel=10"]
    lines += ["* package"]
    lines += section_lines(PACKAGE, "pin", "out")
    lines += [f".ends {name}"]
    return "\n".join(lines) + "\n"


# transmitter and far end

def pwl_points(bits, ui, start, idle, edge, low, high, rest):
    """Corners of one leg's PWL, idle before the first bit and after the last."""
    if idle < 0 or start < idle or start < edge / 2:
        raise ValueError("need start >= idle >= 0 and start >= edge/2")
    if not 0 < edge < ui:
        raise ValueError("edge must be shorter than the unit interval")
    levels = [high if bit else low for bit in bits] + [rest]
    points = [(0.0, rest)]
    if 0 < start - idle < start - edge / 2:
        points.append((start - idle, rest))
    previous = rest
    for index, level in enumerate(levels):
        if level == previous:
            continue
        boundary = start + index * ui
        points.append((boundary - edge / 2, previous))
        points.append((boundary + edge / 2, level))
        previous = level
    return points


def pwl_text(points):
    return " ".join(f"{t:.10e} {v:.6g}" for t, v in points)


def transmitter(bits, ui=UI, start=1e-9, idle=None, outp="txp", outn="txn", prefix="tx",
                common_mode=COMMON_MODE, edge=EDGE):
    """Bench transmitter lines, ending after its coupling capacitors.

    The first bit starts at `start`. Both legs sit at the common mode for
    `idle` seconds before it (the whole of `start` by default) and return to
    it after the last bit.
    """
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    idle = start if idle is None else idle
    half = LEG_SWING / 2
    positive = pwl_points(bits, ui, start, idle, edge, common_mode - half, common_mode + half, common_mode)
    negative = pwl_points(bits, ui, start, idle, edge, common_mode + half, common_mode - half, common_mode)
    lines = [
        f"* bench transmitter, {len(bits)} bits, UI {ui * 1e12:.4f} ps, first bit at {start * 1e9:.4f} ns",
        "* The PWL opens at the idle level, which is also the mean of balanced data, so the",
        "* operating point leaves the coupling capacitors at their DC state.",
    ]
    for leg, points, out in (("p", positive, outp), ("n", negative, outn)):
        source, pad = f"{prefix}_src{leg}", f"{prefix}_pad{leg}"
        lines += [
            f"V{prefix}{leg} {source} 0 PWL({pwl_text(points)})",
            f"R{prefix}{leg} {source} {pad} {number(SOURCE_OHMS)}",
            f"C{prefix}pad{leg} {pad} 0 {{{PAD}*cap_scale}}",
            f"C{prefix}ac{leg} {pad} {out} {{{COUPLING}*cap_scale}}",
        ]
    return "\n".join(lines) + "\n"


def far_end(bits, ui=UI, start=1e-9, idle=None, outp="padp", outn="padn", prefix="fe",
            with_subckt=True, loss_db=NOMINAL_DB, **options):
    """Transmitter, channel legs of one variant and receive pads, ending on outp and outn."""
    name = leg_name(loss_db)
    lines = [channel_leg(loss_db)] if with_subckt else []
    lines.append(transmitter(bits, ui, start, idle, f"{prefix}_chp", f"{prefix}_chn", prefix, **options))
    lines += [
        "* channel and receive pads",
        f"X{prefix}legp {prefix}_chp {outp} {name}",
        f"X{prefix}legn {prefix}_chn {outn} {name}",
        f"C{prefix}rxp {outp} 0 {{{PAD}*cap_scale}}",
        f"C{prefix}rxn {outn} 0 {{{PAD}*cap_scale}}",
    ]
    return "\n".join(lines) + "\n"


# responses in numpy

def chain(*matrices):
    out = matrices[0]
    for matrix in matrices[1:]:
        out = np.einsum("ijn,jkn->ikn", out, matrix)
    return out


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def ladder_matrix(section, frequency):
    omega = 2j * np.pi * np.asarray(frequency, dtype=complex)
    n = section.sections
    lossy = lossy_sections(section)
    z_loss, y_loss = loss_impedance(section, frequency)
    z_step = omega * section.impedance * section.ladder_delay / n
    y_step = omega * section.ladder_delay / (section.impedance * n)
    parts = [shunt(y_step / 2)]
    for i in range(n):
        extra = i in lossy
        z = z_step + (z_loss / len(lossy) if extra else 0)
        y = (y_step / 2 if i == n - 1 else y_step) + (y_loss / len(lossy) if extra else 0)
        parts += [series(z), shunt(y)]
    return chain(*parts)


def line_matrix(impedance, delay, frequency, z_loss=0, y_loss=0):
    """A uniform line with its loss spread evenly over its length."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=complex)
    z = omega * impedance * delay + z_loss
    y = omega * delay / impedance + y_loss
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    return np.array([[np.cosh(gamma), zc * np.sinh(gamma)], [np.sinh(gamma) / zc, np.cosh(gamma)]])


def s21(matrix, ohms=50.0):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2 / (a + b / ohms + c * ohms + d)


def response(section, frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    bulk = line_matrix(section.impedance, section.delay - section.ladder_delay, frequency)
    return s21(chain(ladder_matrix(section, frequency), bulk, ladder_matrix(PACKAGE, frequency)))


def leg_response(frequency, loss=NOMINAL_DB):
    """S21 of one variant's leg exactly as written, in a 50 ohm system."""
    return response(board(loss), frequency)


def line_response(frequency, loss=NOMINAL_DB):
    """S21 of the distributed lines the ladder stands for, in a 50 ohm system."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    parts = []
    for section in (board(loss), PACKAGE):
        z_loss, y_loss = loss_impedance(section, frequency)
        parts.append(line_matrix(section.impedance, section.delay, frequency, z_loss, y_loss))
    return s21(chain(*parts))


def loss_db(frequency=REFERENCE, loss=NOMINAL_DB):
    return -20 * np.log10(np.abs(leg_response(frequency, loss)))
