#!/usr/bin/env python3
"""Design bench of the slicer with its trim ladder and mux, at one corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxbench import kit, mismatch, trimcalc  # noqa: E402

CELLS = ["slicer", "trim_ladder", "trim_mux"]
PERIOD = 250e-12
EDGE = 20e-12
CLOCK_RESISTANCE = 50
COMMON_MODE = 0.5
LEAD_CYCLES = 1
TIME_STEP = "1p"
MAX_DITHER = 0.0025
DECK_SLICERS = 2
FALLBACK_STEPS = ["4p", "3p", "2p", None]

# A dither zone spans at most about 1 mV, so windows of coarser levels need one
# clean level at each end and finer ones two.
COARSE_PITCH = 1.5e-3

# Ramp stages from no prediction: half span (V), levels and largest time step.
# A 3 ps step moves a flip by up to one 0.4 mV level against 1 ps, so only the
# coarse stages take it.
STAGES = [(0.08, 17, "3p"), (0.012, 13, "3p"), (0.0024, 13, None)]


# A plain Newton solve of a slicer's operating point never converged here, and
# ngspice only falls back to gmin stepping after 100 iterations, so every
# operating point starts there.
NO_NEWTON = ".options noopiter"


def clock_edge(cycle):
    """Time where the clock crosses half its swing on its rising edge."""
    return (LEAD_CYCLES + cycle + 1) * PERIOD


def staircase(levels):
    """PWL points that hold each level across one evaluation, switching while clk is low."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels):
        switch = clock_edge(cycle) - PERIOD / 2
        points += [(switch, points[-1][1]), (switch + 10e-12, level)]
    return " ".join(f"{time:.5e} {value:.7e}" for time, value in points)


def code_sources(name, code, vdd):
    sign, magnitude, _, _ = trimcalc.code_fields(code)
    bits = [sign] + [(magnitude >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]
    nets = [f"{net}_{name}" for net in ("sign", "m5", "m4", "m3", "m2", "m1", "m0")]
    lines = [f"v{net} {net} 0 {vdd * bit:g}" for net, bit in zip(nets, bits)]
    return nets, lines


def slicer_lines(name, code, vdd, inp, inn, source="v"):
    """One slicer behind its own mux on the shared ladder, its own clock route and gate loads."""
    nets, lines = code_sources(name, code, vdd)
    taps = " ".join([f"c{i}" for i in range(8)] + [f"f{j}" for j in range(8)])
    lines += [
        f"xmux_{name} {' '.join(nets)} {taps} trp_{name} trn_{name} vdd 0 trim_mux",
        f"rclock_{name} clock_source clock_{name} {CLOCK_RESISTANCE}",
        f"croute_{name} clock_{name} 0 {{1f*wire_clock}}",
        f"{source}inp_{name} inp_{name} 0 {inp}",
        f"{source}inn_{name} inn_{name} 0 {inn}",
        f"xslicer_{name} inp_{name} inn_{name} clock_{name} trp_{name} trn_{name} q_{name} qb_{name} vdd 0 slicer",
    ]
    lines.append(f"xload_{name} q_{name} qb_{name} vdd 0 slicer_load")
    return lines


# next stage stand-in: two small gates on each output
SLICER_LOAD = """.subckt slicer_load q qb vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n
nq0_up q0 q vdd vdd pmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nq0_down q0 q vss vss nmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nq1_up q1 q vdd vdd pmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nq1_down q1 q vss vss nmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nqb0_up qb0 qb vdd vdd pmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nqb0_down qb0 qb vss vss nmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nqb1_up qb1 qb vdd vdd pmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
nqb1_down qb1 qb vss vss nmos_slvt l=20n nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
.ends slicer_load
"""


def deck(setup, bodies, cycles, vectors, data_file, alter="", time_step=TIME_STEP, max_step=None):
    # the last decision is read 0.8 of a period after its edge
    stop = clock_edge(cycles - 1) + 0.85 * PERIOD
    return "\n".join([
        "* slicer bench",
        setup.includes(),
        NO_NEWTON,
        SLICER_LOAD,
        "vsupply vdd 0 {vdd}",
        f".param clock_high={kit.ring_rail(setup.corner):g}",
        f"vclock clock_source 0 pulse(0 {{clock_high}} {PERIOD - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "xladder " + " ".join([f"c{i}" for i in range(8)] + [f"f{j}" for j in range(8)]) + " vdd 0 trim_ladder",
        *bodies,
        ".control",
        alter,
        f"tran {time_step} {stop:.5e}" + (f" 0 {max_step}" if max_step else ""),
        kit.wrdata_lines(data_file, vectors),
        ".endc",
        ".end",
        "",
    ])


def trim_voltages(setup):
    """V(trp) - V(trn) at every code, one operating point each."""
    bits = ("sign", "m5", "m4", "m3", "m2", "m1", "m0")
    taps = " ".join([f"c{i}" for i in range(8)] + [f"f{j}" for j in range(8)])
    control = []
    for code in range(trimcalc.CODES):
        sign, magnitude, _, _ = trimcalc.code_fields(code)
        values = [sign] + [(magnitude >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]
        control += [f"alter v{bit} dc={setup.vdd * value:g}" for bit, value in zip(bits, values)]
        control += ["op", f"echo TRIM {code} $&v(trp) $&v(trn)"]
    text = "\n".join([
        "* trim voltage by code",
        setup.includes(),
        NO_NEWTON,
        "vsupply vdd 0 {vdd}",
        *[f"v{bit} {bit} 0 0" for bit in bits],
        f"xladder {taps} vdd 0 trim_ladder",
        f"xmux {' '.join(bits)} {taps} trp trn vdd 0 trim_mux",
        "xslicer inp inn 0 trp trn q qb vdd 0 slicer",
        "vinp inp 0 0.5",
        "vinn inn 0 0.5",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    log = setup.run("trim_voltage", text)
    found = {}
    for match in re.finditer(r"^TRIM (\d+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(trimcalc.CODES)):
        raise kit.BenchError(f"trim voltages listed for {len(found)} of {trimcalc.CODES} codes")
    return np.array([found[code][0] - found[code][1] for code in range(trimcalc.CODES)])


class Ramp:
    """One slicer behind its own mux, ramped across a window around centre.

    seed names a mismatch draw for the slicer, its mux and its load, or is None
    for a nominal slicer. Ramps with the same link run in one deck on one grid
    of levels, so that the difference of their thresholds carries no error from
    the level grid or the time step. centre holds the threshold once it is
    measured.
    """

    def __init__(self, name, code, centre, seed=None, link=None):
        self.name = name
        self.code = code
        self.centre = float(centre)
        self.seed = seed
        self.link = link if link is not None else f"own_{name}"
        self.window = self.centre


def grid_windows(centres, pitch):
    """Window centres for linked ramps, each nearest its own centre on a grid shared by all."""
    if not len(centres) or not pitch > 0:
        raise kit.BenchError("a grid needs centres and a positive pitch")
    origin = float(np.mean(centres))
    return [origin + pitch * round((centre - origin) / pitch) for centre in centres]


def deck_groups(sizes, limit):
    """Links in run order, packed into decks of at most limit slicers (a larger link runs alone)."""
    if limit < 1 or any(size < 1 for size in sizes.values()):
        raise kit.BenchError("decks and links hold one slicer at least")
    groups = []
    for link, size in sizes.items():
        if groups and groups[-1][1] + size <= limit:
            groups[-1][0].append(link)
            groups[-1][1] += size
        else:
            groups.append([[link], size])
    return [links for links, _ in groups]


def ramp_edges(count):
    """Clock edges of the lead cycles and the measured ones."""
    return [(index + 1) * PERIOD for index in range(LEAD_CYCLES + count)]


def ramp_source(start, stop, count, common_mode, sign):
    """PWL of one input leg, linear from start at the first measured edge to stop at the last.

    Its corners sit half a period before the first and after the last measured
    edge, on a falling clock edge. A PWL corner is a breakpoint, where ngspice
    restarts its integration, and one on a rising edge moved that decision by
    more than two 0.3 mV levels.
    """
    edges = ramp_edges(count)
    first, last = edges[LEAD_CYCLES], edges[-1]
    slope = (stop - start) / (last - first) if count > 1 else 0.0
    before = first - PERIOD / 2
    after = last + PERIOD / 2
    points = [(0.0, start - slope * PERIOD / 2), (before, start - slope * PERIOD / 2), (after, stop + slope * PERIOD / 2)]
    return "pwl(" + " ".join(f"{time:.5e} {common_mode + sign * value / 2:.7e}" for time, value in points) + ")"


def draw_table(text, seeds):
    """Drawn delvtrand of every transistor in a deck, by its top-level instance.

    seeds maps a deck instance (xslicer_3) to its draw and the instance name the
    draw is made for (xslicer), so a draw does not depend on the deck it sits in.
    A seed of None puts a zero on every device of that instance.
    """
    table = {}
    for path, model, fins in mismatch.devices(mismatch.expand_includes(text)):
        parts = path.split(".")
        if len(parts) < 3 or parts[1] not in seeds:
            raise kit.BenchError(f"transistor {path} belongs to no drawn instance")
        seed, template = seeds[parts[1]]
        if seed is None:
            table[path] = 0.0
            continue
        reference = ".".join(["n", template] + parts[2:])
        table[path] = mismatch.draw([(reference, model, fins)], seed)[reference]
    return table


def ramp_deck(setup, ramps, span, count, data_file, common_mode, max_step=None):
    """Deck with every ramp's slicer, the shared ladder and the draws of all instances."""
    bodies = []
    seeds = {}
    for ramp in ramps:
        inp = ramp_source(ramp.window - span, ramp.window + span, count, common_mode, +1)
        inn = ramp_source(ramp.window - span, ramp.window + span, count, common_mode, -1)
        bodies += slicer_lines(ramp.name, ramp.code, setup.vdd, inp, inn)
        for instance in ("xslicer", "xmux", "xload"):
            seeds[f"{instance}_{ramp.name}".lower()] = (ramp.seed, instance)
    vectors = [f"v(q_{ramp.name})" for ramp in ramps] + [f"v(qb_{ramp.name})" for ramp in ramps]
    text = deck(setup, bodies, count, vectors, data_file)
    table = draw_table(text, seeds)
    return deck(setup, bodies, count, vectors, data_file, mismatch.alter_lines(table), max_step=max_step), table


# Tracking loop of the bench: a capacitor holds the differential input, and
# after every decision a current steps it toward the threshold by a step that
# shrinks by LOOP_RATIO a cycle, from LOOP_FIRST_STEP. It reaches 34 mV either
# side of its start and ends on steps of 0.07 mV.
LOOP_CYCLES = 12
LOOP_FIRST_STEP = 0.012
LOOP_RATIO = 0.65
LOOP_CAPACITANCE = 1e-12
LOOP_SPREAD = 0.0015


def loop_lines(name, start, common_mode, vdd):
    """The loop's capacitor, its current and the two input legs of one slicer, from start (V)."""
    begin = ramp_edges(0)[-1] + 0.25 * PERIOD
    decay = -PERIOD / np.log(LOOP_RATIO)
    current = LOOP_FIRST_STEP * LOOP_CAPACITANCE / PERIOD
    return [
        f"ctrack_{name} track_{name} 0 {LOOP_CAPACITANCE:g}",
        f"btrack_{name} 0 track_{name} i={current:.6e}*u(time-{begin:.5e})*exp(-(time-{begin:.5e})/{decay:.5e})"
        f"*(v(qb_{name})-v(q_{name}))/{vdd:g}",
        f".ic v(track_{name})={start:.7e}",
    ], f"v={common_mode:g}+v(track_{name})/2", f"v={common_mode:g}-v(track_{name})/2"


def loop_deck(setup, loops, data_file, common_mode, max_step=None):
    """Deck with every loop's slicer, the shared ladder and the draws of all instances."""
    bodies = []
    seeds = {}
    for loop in loops:
        lines, inp, inn = loop_lines(loop.name, loop.window, common_mode, setup.vdd)
        bodies += lines + slicer_lines(loop.name, loop.code, setup.vdd, inp, inn, source="b")
        for instance in ("xslicer", "xmux", "xload"):
            seeds[f"{instance}_{loop.name}".lower()] = (loop.seed, instance)
    vectors = [f"v({net}_{loop.name})" for net in ("q", "qb", "track") for loop in loops]
    text = deck(setup, bodies, LOOP_CYCLES, vectors, data_file)
    table = draw_table(text, seeds)
    return deck(setup, bodies, LOOP_CYCLES, vectors, data_file, mismatch.alter_lines(table), max_step=max_step), table


def loop_thresholds(setup, ramps, tag, common_mode=COMMON_MODE, max_step="6p"):
    """Input threshold of every ramp's slicer at its code by the tracking loop, from each centre.

    Returns the thresholds in the order of ramps, None for a loop that did not
    settle, so that those can be measured by ramps.
    """
    found = []
    for index in range(0, len(ramps), DECK_SLICERS):
        running = ramps[index:index + DECK_SLICERS]
        name = f"{tag}_{index // DECK_SLICERS}"
        steps = [max_step] + [step for step in FALLBACK_STEPS
                              if step is None or picoseconds(step) < picoseconds(max_step)]
        for attempt, step in enumerate(steps):
            deck_name = name if attempt == 0 else f"{name}_{step or '1p'}"
            text, table = loop_deck(setup, running, f"{name}.dat", common_mode, step)
            try:
                log = setup.run(deck_name, text)
                break
            except kit.BenchError as exc:
                if step is None or "timestep too small" not in str(exc).lower():
                    raise
                print(f"# {deck_name}: timestep too small with a {step} step, run again")
        mismatch.verify(log, table)
        names = [f"{net}_{ramp.name}" for net in ("q", "qb", "track") for ramp in running]
        wave = kit.read_wrdata(setup.workdir / f"{name}.dat", names)
        edges = ramp_edges(LOOP_CYCLES)[LEAD_CYCLES:]
        instants = [edge + 0.8 * PERIOD for edge in edges]
        for ramp in running:
            try:
                decisions = trimcalc.sample_decisions(
                    wave["time"], wave[f"q_{ramp.name}"], wave[f"qb_{ramp.name}"], instants, setup.vdd)
                levels = np.interp(edges, wave["time"], wave[f"track_{ramp.name}"])
            except trimcalc.TrimError as exc:
                raise kit.BenchError(f"{name}, slicer {ramp.name} at code {ramp.code}: {exc}") from exc
            try:
                found.append(trimcalc.loop_threshold(levels, decisions, LOOP_SPREAD))
            except trimcalc.TrimError as exc:
                print(f"# {name}, slicer {ramp.name} at code {ramp.code}: {exc}")
                found.append(None)
    return found


def picoseconds(step):
    """A time step such as "4p" in picoseconds."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)p", step)
    if not match:
        raise kit.BenchError(f"time step '{step}' is not in picoseconds")
    return float(match.group(1))


def run_ramps(setup, running, span, count, name, common_mode, max_step):
    """Decisions of every ramp in one deck, by ramp name."""
    # A deck can stop with "timestep too small" at large steps (at ff it named
    # the ladder's top node), so a stalled deck runs again at each finer step.
    steps = [max_step] + [step for step in FALLBACK_STEPS
                          if max_step is not None and (step is None or picoseconds(step) < picoseconds(max_step))]
    for index, step in enumerate(steps):
        deck_name = name if index == 0 else f"{name}_{step or '1p'}"
        text, table = ramp_deck(setup, running, span, count, f"{name}.dat", common_mode, step)
        try:
            log = setup.run(deck_name, text)
            break
        except kit.BenchError as exc:
            if step is None or "timestep too small" not in str(exc).lower():
                raise
            print(f"# {deck_name}: timestep too small with a {step} step, run again")
    mismatch.verify(log, table)
    names = [f"q_{ramp.name}" for ramp in running] + [f"qb_{ramp.name}" for ramp in running]
    wave = kit.read_wrdata(setup.workdir / f"{name}.dat", names)
    instants = [edge + 0.8 * PERIOD for edge in ramp_edges(count)[LEAD_CYCLES:]]
    found = {}
    for ramp in running:
        try:
            found[ramp.name] = trimcalc.sample_decisions(
                wave["time"], wave[f"q_{ramp.name}"], wave[f"qb_{ramp.name}"], instants, setup.vdd)
        except trimcalc.TrimError as exc:
            raise kit.BenchError(f"{name}, slicer {ramp.name} at code {ramp.code}: {exc}") from exc
    return found


def ramp_thresholds(setup, ramps, stages, tag, common_mode=COMMON_MODE, retries=4):
    """Input threshold of every ramp's slicer at its code, by rising ramps in stages.

    Each stage ramps over a window of +- span in count levels around each
    centre, with the simulator's step held to max_step (None for the 1 ps
    default), and moves the centre to the flip it finds. A window that misses
    its flip, or holds it within two levels of an end (one for levels of
    COARSE_PITCH and more), runs again with its link
    and the other misses. It moves by half the span it can find a flip in, so
    that a flip whose dither reaches over the border of two windows lands well
    inside the next one.
    Decks hold at most DECK_SLICERS slicers, since the operating point and the
    matrix of a large deck cost more per slicer than the slicers themselves.
    """
    links = {}
    for ramp in ramps:
        links.setdefault(ramp.link, []).append(ramp)
    for stage, (span, count, max_step) in enumerate(stages):
        levels = np.linspace(-span, span, count)
        pitch = levels[1] - levels[0]
        jump = pitch * max((count - 3) // 2, 1)
        for members in links.values():
            for ramp, window in zip(members, grid_windows([ramp.centre for ramp in members], pitch)):
                ramp.window = window
        pending = list(links)
        margin = 1 if pitch >= COARSE_PITCH else 2
        for attempt in range(retries + 1):
            missed = []
            groups = deck_groups({link: len(links[link]) for link in pending}, DECK_SLICERS)
            for index, group in enumerate(groups):
                name = f"{tag}_{stage}_{attempt}_{index}"
                running = [ramp for link in group for ramp in links[link]]
                found = run_ramps(setup, running, span, count, name, common_mode, max_step)
                for link in group:
                    for ramp in links[link]:
                        try:
                            side = trimcalc.bracket(found[ramp.name], margin=margin)
                            if side == "inside":
                                ramp.centre = trimcalc.flip_threshold(ramp.window + levels, found[ramp.name], MAX_DITHER)
                        except trimcalc.TrimError as exc:
                            raise kit.BenchError(f"{name}, slicer {ramp.name} at code {ramp.code}: {exc}") from exc
                        if side != "inside":
                            ramp.window += jump if side == "above" else -jump
                            if link not in missed:
                                missed.append(link)
            pending = missed
            if not pending:
                break
        if pending:
            raise kit.BenchError(f"{tag} stage {stage}: no flip found for {pending}")
    return np.array([ramp.centre for ramp in ramps])


def resolve_times(setup, code, threshold, amplitude=0.005, cycles=6):
    """Clock to both SR outputs for inputs alternating amplitude above and below threshold."""
    levels = threshold + amplitude * np.array([(-1) ** cycle for cycle in range(LEAD_CYCLES + cycles)])
    inp = f"pwl({staircase(COMMON_MODE + levels / 2)})"
    inn = f"pwl({staircase(COMMON_MODE - levels / 2)})"
    bodies = slicer_lines("0", code, setup.vdd, inp, inn)
    data = f"resolve_{code}.dat"
    vectors = ["v(clock_0)", "v(q_0)", "v(qb_0)", "i(vsupply)"]
    setup.run(f"resolve_{code}", deck(setup, bodies, LEAD_CYCLES + cycles, vectors, data, time_step="0.25p"))
    wave = kit.read_wrdata(setup.workdir / data, ["clock", "q", "qb", "supply"])
    half = setup.vdd / 2
    delays = []
    for cycle in range(LEAD_CYCLES, LEAD_CYCLES + cycles):
        edge = crossing(wave["time"], wave["clock"], kit.ring_rail(setup.corner) / 2, clock_edge(cycle) - 0.2 * PERIOD, True)
        rising_q = levels[cycle] > threshold
        late = max(
            crossing(wave["time"], wave["q"], half, edge, rising_q),
            crossing(wave["time"], wave["qb"], half, edge, not rising_q),
        )
        if late - edge > 0.9 * PERIOD:
            raise kit.BenchError(f"code {code}: no decision within a period in cycle {cycle}")
        delays.append(late - edge)

    # supply power over the measured cycles, ladder included
    window = (wave["time"] >= clock_edge(LEAD_CYCLES)) & (wave["time"] < clock_edge(LEAD_CYCLES + cycles - 1))
    current = -np.trapezoid(wave["supply"][window], wave["time"][window]) / (PERIOD * (cycles - 1))
    return np.array(delays), current * setup.vdd


def crossing(time, value, level, start, rising):
    """First crossing of level after start, in the given direction, interpolated."""
    index = np.searchsorted(time, start)
    above = value[index:] > level
    flips = np.flatnonzero(above[1:] != above[:-1]) + index
    for i in flips:
        if (value[i + 1] > value[i]) == rising:
            return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
    raise kit.BenchError("signal never crosses half supply")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.corners()))
    kit.wire_arguments(parser)
    args = parser.parse_args()
    setup = kit.Setup("slicer_char", CELLS, corner_name=args.corner, wire_scale=args.wire_scale, groups=kit.wire_groups(args))

    # nominal thresholds
    codes = [0, 7, 8, 32, 55, 56, 63, 64, 71, 72, 95, 119, 120, 127]
    ramps = [Ramp(str(code), code, 0.0) for code in codes]
    found = dict(zip(codes, ramp_thresholds(setup, ramps, STAGES, "thr")))
    delta = setup.vdd * 90 / (7500 + 7 * 720 + 45 + 7 * 90 + 800)
    centre = 0.5 * (found[63] + found[64])
    near_zero = (found[63] - found[64]) * 1e3
    figures = {
        f"offset_code{code}_mv": value * 1e3 for code, value in found.items()
    }
    figures.update(
        delta_mv=delta * 1e3,
        range_plus_mv=(found[0] - centre) * 1e3,
        range_minus_mv=(centre - found[127]) * 1e3,
        step_zero_mv=near_zero,
        step_first_carry_plus_mv=(found[71] - found[72]) * 1e3,
        step_first_carry_minus_mv=(found[55] - found[56]) * 1e3,
        step_last_carry_plus_mv=(found[119] - found[120]) * 1e3,
        step_last_carry_minus_mv=(found[7] - found[8]) * 1e3,
        step_mean_mv=(found[0] - found[127]) / 127 * 1e3,
        gain_small=near_zero * 1e-3 / delta,
    )

    # resolve time, trim at zero and at both ends
    worst = 0.0
    for code in (63, 0, 127):
        delays, power = resolve_times(setup, code, found[code])
        figures[f"resolve_code{code}_ps"] = delays.max() * 1e12
        figures[f"power_code{code}_uw"] = power * 1e6
        worst = max(worst, delays.max())
    figures["resolve_ps"] = worst * 1e12

    figures["cpu_s"] = setup.cpu_s
    kit.figures(**figures)


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, trimcalc.TrimError, mismatch.MismatchError) as exc:
        print(f"slicer_char: {exc}", file=sys.stderr)
        sys.exit(1)
