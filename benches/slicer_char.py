#!/usr/bin/env python3
"""Design bench of the slicer with its trim ladder and mux, at one corner."""

import argparse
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
LEAD_CYCLES = 2
SLICERS_PER_DECK = 8
TIME_STEP = "1p"
MAX_DITHER = 0.0025

# staircase stages: half span (V) and levels
STAGES = [(0.12, 49), (0.006, 25), (0.0015, 16)]


def clock_edge(cycle):
    """Time where the clock crosses half supply on its rising edge."""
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


def slicer_lines(name, code, vdd, inp, inn):
    """One slicer behind its own mux on the shared ladder, its own clock route and gate loads."""
    nets, lines = code_sources(name, code, vdd)
    taps = " ".join([f"c{i}" for i in range(8)] + [f"f{j}" for j in range(8)])
    lines += [
        f"xmux_{name} {' '.join(nets)} {taps} trp_{name} trn_{name} vdd 0 trim_mux",
        f"rclock_{name} clock_source clock_{name} {CLOCK_RESISTANCE}",
        f"croute_{name} clock_{name} 0 {{1f*wire_scale}}",
        f"vinp_{name} inp_{name} 0 {inp}",
        f"vinn_{name} inn_{name} 0 {inn}",
        f"xslicer_{name} inp_{name} inn_{name} clock_{name} trp_{name} trn_{name} q_{name} qb_{name} vdd 0 slicer",
    ]
    # next stage stand-in: two small gates on each output
    for out in ("q", "qb"):
        for index in range(2):
            load = f"load_{out}_{name}_{index}"
            lines += [
                f"n{load}_up {load} {out}_{name} vdd vdd pmos_slvt l=20n nfin=1",
                f"n{load}_down {load} {out}_{name} 0 0 nmos_slvt l=20n nfin=1",
            ]
    return lines


def deck(setup, bodies, cycles, vectors, data_file, alter="", time_step=TIME_STEP):
    stop = clock_edge(cycles - 1) + PERIOD
    return "\n".join([
        "* slicer bench",
        setup.includes(),
        "vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "xladder " + " ".join([f"c{i}" for i in range(8)] + [f"f{j}" for j in range(8)]) + " vdd 0 trim_ladder",
        *bodies,
        ".control",
        alter,
        f"tran {time_step} {stop:.5e}",
        kit.wrdata_lines(data_file, vectors),
        ".endc",
        ".end",
        "",
    ])


def decisions(wave, name, cycles, vdd):
    """Decision of every cycle, read from the SR latch before the next edge."""
    out = []
    for cycle in range(cycles):
        index = np.searchsorted(wave["time"], clock_edge(cycle) + 0.8 * PERIOD)
        q, qb = wave[f"q_{name}"][index], wave[f"qb_{name}"][index]
        if (q > 0.8 * vdd) == (qb > 0.8 * vdd) or (q < 0.2 * vdd) == (qb < 0.2 * vdd):
            raise kit.BenchError(f"slicer {name} has no clean decision in cycle {cycle} (q {q:.3f} V, qb {qb:.3f} V)")
        out.append(1 if q > qb else 0)
    return out


def thresholds(setup, codes, centres=None, tag="thr", alter_for=None, stages=STAGES):
    """Input threshold of the slicer at each code, by three staircases.

    alter_for(deck_text) may return control lines that set a mismatch draw.
    """
    codes = list(codes)
    centres = list(centres) if centres is not None else [0.0] * len(codes)
    result = [None] * len(codes)
    for first in range(0, len(codes), SLICERS_PER_DECK):
        group = list(range(first, min(first + SLICERS_PER_DECK, len(codes))))
        centre = {k: centres[k] for k in group}
        for stage, (span, count) in enumerate(stages):
            cycles = LEAD_CYCLES + count
            levels = {}
            bodies = []
            for k in group:
                steps = np.linspace(centre[k] - span, centre[k] + span, count)
                levels[k] = steps
                ladder = np.concatenate([np.full(LEAD_CYCLES, steps[0]), steps])
                inp = f"pwl({staircase(COMMON_MODE + ladder / 2)})"
                inn = f"pwl({staircase(COMMON_MODE - ladder / 2)})"
                bodies += slicer_lines(str(k), codes[k], setup.vdd, inp, inn)
            data = f"{tag}_{first}_{stage}.dat"
            vectors = [f"v(q_{k})" for k in group] + [f"v(qb_{k})" for k in group]
            text = deck(setup, bodies, cycles, vectors, data)
            if alter_for is not None:
                text = deck(setup, bodies, cycles, vectors, data, alter_for(text))
            log = setup.run(f"{tag}_{first}_{stage}", text)
            if alter_for is not None:
                alter_for.verify(log)
            names = [f"q_{k}" for k in group] + [f"qb_{k}" for k in group]
            wave = kit.read_wrdata(setup.workdir / data, names)
            for k in group:
                found = decisions(wave, str(k), cycles, setup.vdd)[LEAD_CYCLES:]
                try:
                    centre[k] = trimcalc.flip_threshold(levels[k], found, MAX_DITHER)
                except trimcalc.TrimError as exc:
                    raise kit.BenchError(f"code {codes[k]}, stage {stage}: {exc}") from exc
        for k in group:
            result[k] = centre[k]
    return np.array(result)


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
        edge = crossing(wave["time"], wave["clock"], half, clock_edge(cycle) - 0.2 * PERIOD, True)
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


class MismatchDraw:
    """Control lines for one named draw on every transistor of a deck, and their check."""

    def __init__(self, seed):
        self.seed = seed
        self.table = None

    def __call__(self, text):
        self.table = mismatch.draw(mismatch.devices(mismatch.expand_includes(text)), self.seed)
        return mismatch.alter_lines(self.table)

    def verify(self, log):
        mismatch.verify(log, self.table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(kit.corners()))
    parser.add_argument("--draws", type=int, default=0, help="mismatch seeds of eight slicers each for the raw offset")
    args = parser.parse_args()
    setup = kit.Setup("slicer_char", CELLS, corner_name=args.corner)

    # nominal thresholds
    codes = [0, 7, 8, 32, 55, 56, 63, 64, 71, 72, 95, 119, 120, 127]
    found = dict(zip(codes, thresholds(setup, codes)))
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

    # raw offset under mismatch, mean of codes 63 and 64
    if args.draws:
        raw = []
        for index in range(args.draws):
            seed = f"slicer_char_{index}"
            pair = []
            for code in (63, 64):
                draw = MismatchDraw(seed)
                pair.append(thresholds(setup, [code] * SLICERS_PER_DECK, tag=f"raw{index}_{code}", alter_for=draw))
            raw += list(0.5 * (pair[0] + pair[1]))
        raw = np.array(raw)
        figures.update(raw_sigma_mv=raw.std(ddof=1) * 1e3, raw_worst_mv=np.abs(raw).max() * 1e3, raw_samples=len(raw))

    figures["cpu_s"] = setup.cpu_s
    kit.figures(**figures)


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, trimcalc.TrimError, mismatch.MismatchError) as exc:
        print(f"slicer_char: {exc}", file=sys.stderr)
        sys.exit(1)
