#!/usr/bin/env python3
"""Ring oscillator band edges, supply sensitivity, power and band overlap under DAC mismatch."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import characterise, kit, mismatch, period, ringstep, ringtable  # noqa: E402

CELLS = ["ring_stage", "ring_kick", "ring_dac", "phase_buffer", "slicer", "div2", "ring_regulator", "rx_bias"]
DAC_FULL = 1023
STEP = 3e-12
SETTLE = 0.2e-9
# Each run lasts a little over one and a half periods of a slower point after
# it settles, so its window holds one whole period on one clock edge at least.
CYCLES = 1.6
SUPPLY_STEP = 0.005
TRACKING_HZ = 4e6
F_TARGET = 4e9
# A run whose running tail ends further than this from its start is run again.
TAIL_MATCH = 0.003
# Running tail by process at 0 C, and its rise with temperature, over the ring's
# runs on its rail; the first run starts there.
TAIL_AT_0C = {"tt": 0.292, "ss": 0.277, "ff": 0.306}
TAIL_PER_C = 4.3e-4
# The tail runs about 5 mV lower at full code than at code 0.
FULL_CODE_TAIL = -0.005
# DC runs of the DAC alone hold its tail here.
TAIL_GUESS = 0.3
OVERLAP_SEEDS = tuple(f"ring_overlap_{index:02d}" for index in range(32))
MEASURED = ((7, 0), (0, 0), (0, DAC_FULL), (7, DAC_FULL))

# The ring starts from a differential state at its running levels, high at the
# rail and low at the running tail, so it runs at full swing within a period.
START = {"p0": "high", "n0": "low", "p1": "low", "n1": "high", "p2": "high", "n2": "low", "p3": "low", "n3": "high"}

# band select and capacitor plates of each stage
BAND_NODE = re.compile(r"xring\.xstage\d\.(sel|plate)(\d)")
# nets that follow a source or a code, never given a nodeset
DRIVEN = re.compile(r"vdd\w*|reset_drive|rst_n|band\d|dac\d(_drive)?|slice_[pn]|trim|xring\.xdac\..*")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loads():
    """Per phase a slicer clock, its route and the demux clock inputs, with div2 on ck0 and ck3."""
    lines = [
        "* slicer inputs and trim held still",
        "vslice_p slice_p 0 0.46",
        "vslice_n slice_n 0 0.44",
        "vtrim trim 0 0.2",
    ]
    for phase in range(8):
        lines += [
            f"Xslicer{phase} slice_p slice_n ck{phase} trim trim q{phase} qb{phase} vddd 0 slicer",
            f"Croute{phase} ck{phase} 0 {{1f*wire_clock}}",
            f"Cdemux{phase} ck{phase} 0 0.5f $ four demux flop clock inputs",
            f"Cq{phase} q{phase} 0 0.15f",
            f"Cqb{phase} qb{phase} 0 0.15f",
        ]
    lines += [
        "Xdiv ck0 ck3 rst_n clk2g select select_early vddd 0 div2",
        "Cclk2g clk2g 0 2f",
        "Cselect select 0 1f",
        "Cselect_early select_early 0 0.6f",
    ]
    return "\n".join(lines) + "\n"


def supplies(delta=0.0):
    """Every supply of the lane at the corner's level plus delta."""
    level = f"{{vdd+{delta:.6g}}}" if delta else "{vdd}"
    return "\n".join(f"{name} {name} 0 {level}" for name in ("vddc", "vdda", "vddd"))


def netlist(s, band, code, supply=None, reset=None, reference=None, codes=None):
    """The ring on ring_regulator with its bias, loads and codes; sources may be replaced by waveforms.

    reference is the bench current's value or waveform, for example "pwl 0 0 1n 20u".
    """
    lines = [
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9 klu",
        "",
        "* supplies, bench reference through rx_bias, CTLE tails as diodes",
        supply or supplies(),
        ringtable.bias_lines(reference or "20u", regulator=True),
        "",
        "* ring rail, the ring's current measured on its way out",
        "Xreg vddc vring ibreg 0 ring_regulator",
        "vring_current vring vring_ring 0",
        "",
        "* reset through the driving gate's resistance",
        reset or "vreset reset_drive 0 {vdd}",
        "Rreset reset_drive rst_n 1k",
        "",
        "* codes through the driving gates' resistance",
    ]
    lines += [f"vband{index} band{index} 0 {bit * s.vdd:g}" for index, bit in enumerate(bits(band, 3))]
    if codes is None:
        codes = [f"vdac{index} dac{index}_drive 0 {bit * s.vdd:g}" for index, bit in enumerate(bits(code, 10))]
    lines += codes
    lines += [f"Rdac{index} dac{index}_drive dac{index} 1k" for index in range(10)]
    lines += [
        "",
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vring_ring 0 ring",
        "",
        loads().rstrip(),
    ]
    return "\n".join(lines) + "\n"


def start_lines(high, low):
    cards = [f"v(xring.{node})={high if level == 'high' else low:.4g}" for node, level in START.items()]
    cards.append(f"v(xring.tail)={low:.4g}")
    return ".ic " + " ".join(cards) + "\n"


def deck(s, band, code, name, tail, stop, nodeset, delta=0.0):
    lines = [
        f"* ring band {band} code {code}, supplies {delta * 1e3:+.0f} mV",
        netlist(s, band, code, supply=supplies(delta)).rstrip(),
        nodeset.rstrip(),
        start_lines(kit.ring_rail(s.corner), tail).rstrip(),
        f".tran {STEP:g} {stop:.4g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(ck0)", "v(ck4)", "i(vring_current)", "v(vring)", "v(xring.tail)",
                                         "v(xring.p0)", "v(xring.n0)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_nodeset(reference, dac_state, band=None, rail=None):
    """Nodeset of a whole ring run from an earlier run's start, with the DAC's nodes at this code.

    The DAC's nodes come from its own operating point at the run's code, because a
    start from another code's DAC state falls back to gmin stepping. With a band
    given, each stage's band select and plates are set from the band bits (a
    removed band's plate sits at the rail, a connected one at ground), since at
    ss and ff a reference from another band needs gmin stepping too.
    """
    values = dict(reference)
    if band is not None:
        for node in reference:
            match = BAND_NODE.fullmatch(node)
            if match:
                removed = bits(band, 3)[int(match.group(2))]
                values[node] = (1 - removed) * rail if match.group(1) == "sel" else removed * rail
    cards = [
        f".nodeset v({node})={value:.6g}\n"
        for node, value in values.items()
        if not DRIVEN.fullmatch(node) and node.removeprefix("xring.") not in START and node != "xring.tail"
        and node not in ringtable.BIAS_NODES and not node.startswith("xbias.")
    ]
    return "".join(cards) + ringtable.nodeset_lines(dac_state, "xring.")


def clock_edges(time, wave_p, wave_n, swing):
    """Rising and falling zero crossings of a differential clock after checking it runs."""
    difference = np.asarray(wave_p) - np.asarray(wave_n)
    if np.ptp(difference) < swing:
        raise period.PeriodError(f"clock swings {np.ptp(difference):.3g} V, below {swing:.3g} V")
    rising = period.crossings(time, difference, 0.0, "rising", hysteresis=0.25 * swing)
    falling = period.crossings(time, difference, 0.0, "falling", hysteresis=0.25 * swing)
    return rising, falling


def clock_period(rising, falling):
    try:
        return ringstep.mean_period(rising, falling, least=1)
    except ringstep.StepError as error:
        raise period.PeriodError(str(error)) from error


@dataclass
class Point:
    frequency: float
    power: float
    current: float
    rail: float
    tail: float
    start: dict


COLUMNS = ["ck0", "ck4", "iring", "rail", "tail", "p0", "n0"]


def measure(s, band, code, tail, stop, nodeset, name, delta=0.0):
    """Frequency, current and power of ring, DAC and phase buffers, rail and tail, over whole periods."""
    log = s.run(name, deck(s, band, code, name, tail, stop, nodeset, delta))
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", COLUMNS)
    late = wave["time"] >= SETTLE
    rail = float(np.mean(wave["rail"][late]))
    rising, falling = clock_edges(wave["time"][late], wave["ck0"][late], wave["ck4"][late], rail)
    frequency = 1.0 / clock_period(rising, falling)
    whole = rising if rising.size >= falling.size else falling
    current = period.average(wave["time"], wave["iring"], whole[0], whole[-1])
    power = period.average(wave["time"], wave["iring"] * wave["rail"], whole[0], whole[-1])
    running = period.average(wave["time"], wave["tail"], whole[0], whole[-1])
    return Point(frequency, power, current, rail, running, ringtable.initial_solution(log))


def jitter(s, name, frequency, current):
    """kT/C period jitter of the ring at one run, and what a 4 MHz loop leaves."""
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", COLUMNS)
    late = wave["time"] >= SETTLE
    estimate = ringstep.kt_over_c_jitter(wave["time"][late], wave["p0"][late], wave["n0"][late], frequency, current, s.temp)
    print(f"ring node {estimate.node_f * 1e15:.0f} fF, swing {estimate.swing_v:.3f} V, "
          f"slew {estimate.slew_v_per_s * 1e-12 * 1e3:.1f} mV/ps at the crossing")
    return estimate.cycle_s, ringstep.tracked_jitter(estimate.cycle_s, frequency, TRACKING_HZ)


def overlap_under_mismatch(s, points, nominal):
    """Least band overlap and DAC steps over the named draws, from DC cell currents."""
    devices = ringtable.dac_devices(s)
    overlaps, low_steps, high_steps = [], [], []
    for seed in OVERLAP_SEEDS:
        draw = mismatch.draw(devices, seed)
        cells = ringtable.cell_currents(s, TAIL_GUESS, draw, name=f"dac_{seed}", nodeset=nominal["state"])
        cells["decode"] = nominal["decode"]
        table = ringtable.ring_table(cells, points, nominal)
        overlaps.append(ringtable.least_overlap(table))
        low, high = ringtable.steps_ppm(table)
        low_steps.append(low)
        high_steps.append(high)
    nominal_steps = ringtable.steps_ppm(ringtable.ring_table(nominal, points))
    return min(overlaps), min(low_steps), max(high_steps), nominal_steps


def band_edges(measured):
    """Every band's edges at codes 0 and 1023 from bands 0 and 7 measured at both.

    The band capacitors are binary, so at code 0 the period is linear in the band
    number, and the log of the DAC's span is taken as linear in it too.
    """
    low = {band: 1.0 / np.interp(band, [0, 7], [1.0 / measured[(0, 0)], 1.0 / measured[(7, 0)]]) for band in range(8)}
    high = ringtable.full_code_edges(low, {band: measured[(band, DAC_FULL)] for band in (0, 7)})
    return low, high


class Runs:
    """Ring runs at one corner, each started at the running tail of the runs before it.

    A run starts from .ic at its running tail, with the ring's low nodes there too,
    so the DAC's bias nodes see no kick and the period is steady within a period.
    Each run takes its nodeset from an earlier run's operating point, so only the
    first pays for a cold start.
    """

    def __init__(self, s, dac_states):
        self.s = s
        self.dac_states = dac_states
        self.reference = None
        self.points = {}

    def measure(self, band, code, tail, period_bound, delta=0.0):
        """One point, run again from its own running tail while that moves by more than TAIL_MATCH."""
        stop = SETTLE + CYCLES * period_bound
        name = f"band{band}_code{code}" + (f"_{'up' if delta > 0 else 'down'}" if delta else "")
        reference = self.reference
        for _ in range(3):
            if reference is None:
                nodeset = ringtable.nodeset_lines(self.dac_states[code], "xring.")
            else:
                nodeset = ring_nodeset(reference, self.dac_states[code], band, kit.ring_rail(self.s.corner))
            point = measure(self.s, band, code, tail, stop, nodeset, name, delta)
            if abs(point.tail - tail) <= TAIL_MATCH:
                break
            print(f"{name}: tail ran at {point.tail:.4f} V from {tail:.4f} V, run again", flush=True)
            tail, reference = point.tail, point.start
        else:
            raise kit.BenchError(f"{name}: the running tail did not settle within {TAIL_MATCH * 1e3:g} mV")
        if not delta:
            self.points[(band, code)] = point
            self.reference = point.start
        return point


def nearest_point(table):
    """Band and code whose table frequency lies nearest the target."""
    index = int(np.argmin(np.abs(np.asarray(table) - F_TARGET)))
    return index // 1024, index % 1024


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    args = parser.parse_args()
    s = kit.Setup("ring", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, wire_scale {s.wire_scale:g}")

    # DAC alone, its decode and its operating points at the measured codes
    nominal = ringtable.cell_currents(s, TAIL_GUESS, name="dac_nominal", decode=True, codes=(DAC_FULL,))
    runs = Runs(s, nominal["states"])

    # band edges: bands 0 and 7 at codes 0 and 1023, the rest interpolated
    tail = TAIL_AT_0C[s.corner] + TAIL_PER_C * s.temp
    bound = 1.0 / 4.2e9
    for band, code in MEASURED:
        if code == DAC_FULL and (band, 0) in runs.points:
            tail = runs.points[(band, 0)].tail + FULL_CODE_TAIL
        point = runs.measure(band, code, tail, bound)
        tail, bound = point.tail, 1.0 / point.frequency
        if (0, 0) in runs.points:
            bound = 1.0 / runs.points[(0, 0)].frequency
    measured = {key: point.frequency for key, point in runs.points.items()}
    low, high = band_edges(measured)
    edges = {(band, 0): low[band] for band in range(8)} | {(band, DAC_FULL): high[band] for band in range(8)}
    for band in range(8):
        marks = ["" if (band, code) in measured else " (interpolated)" for code in (0, DAC_FULL)]
        print(f"band {band}: {low[band] / 1e9:.4f}{marks[0]} to {high[band] / 1e9:.4f}{marks[1]} GHz", flush=True)
    order = sorted(range(8), key=lambda band: low[band])
    overlap = min(high[lower] - low[upper] for lower, upper in zip(order, order[1:]))
    spacing = max(low[upper] / low[lower] - 1 for lower, upper in zip(order, order[1:]))
    span = min(high[band] / low[band] - 1 for band in range(8))

    # every supply +-5 mV at the point nearest 4 GHz
    table = ringtable.ring_table(nominal, edges)
    band, code = nearest_point(table)
    if code not in runs.dac_states:
        runs.dac_states[code] = ringtable.code_state(s, TAIL_GUESS, runs.dac_states, code)
    share = code / DAC_FULL
    tail = np.mean([(1 - share) * runs.points[(edge, 0)].tail + share * runs.points[(edge, DAC_FULL)].tail for edge in (0, 7)])
    bound = 1.05 / table[band * 1024 + code]
    up = runs.measure(band, code, tail, bound, delta=SUPPLY_STEP)
    down = runs.measure(band, code, tail, bound, delta=-SUPPLY_STEP)
    centre = 0.5 * (up.frequency + down.frequency)
    try:
        sensitivity = characterise.supply_ppm_per_mv(up.frequency, down.frequency, SUPPLY_STEP)
    except characterise.CharacteriseError as exc:
        raise kit.BenchError(f"supply sensitivity: {exc}") from exc

    # overlap over mismatch draws of the DAC
    overlap32, step_low, step_high, nominal_steps = overlap_under_mismatch(s, edges, nominal)
    tails = [point.tail for point in runs.points.values()]
    rails = [point.rail for point in runs.points.values()]
    print(f"ring rail {min(rails):.4f} to {max(rails):.4f} V, tail {min(tails):.3f} to {max(tails):.3f} V, "
          f"DAC cells held at {TAIL_GUESS:.3f} V")
    print(f"ring current from the rail {runs.points[(0, 0)].current * 1e3:.3f} mA at code 0, "
          f"{runs.points[(0, DAC_FULL)].current * 1e3:.3f} mA at code {DAC_FULL} (band 0)")
    print(f"band 7, code {DAC_FULL}: tail {runs.points[(7, DAC_FULL)].tail:.4f} V, "
          f"gate drive {runs.points[(7, DAC_FULL)].rail - runs.points[(7, DAC_FULL)].tail:.4f} V")
    print(f"widest band spacing {spacing * 100:.2f}%, narrowest DAC span {span * 100:.2f}% ({span / spacing:.2f} times)")
    print(f"DAC step without mismatch {nominal_steps[0]:.1f} to {nominal_steps[1]:.1f} ppm, "
          f"over {len(OVERLAP_SEEDS)} draws {step_low:.1f} to {step_high:.1f} ppm")
    print(f"supply point band {band} code {code}, {centre / 1e9:.4f} GHz, "
          f"{up.frequency / 1e9:.5f} and {down.frequency / 1e9:.5f} GHz at +-{SUPPLY_STEP * 1e3:g} mV")
    cycle, tracked = jitter(s, f"band{band}_code{code}_up", centre, ringtable.dac_currents(nominal)[code])
    kit.figures(
        fmin_ghz=min(low.values()) / 1e9,
        fmax_ghz=max(high.values()) / 1e9,
        overlap_mhz=overlap / 1e6,
        overlap32_mhz=overlap32 / 1e6,
        step_max_ppm=step_high,
        step_min_ppm=step_low,
        supply_ppm_mv=sensitivity,
        power_mw=0.5 * (up.power + down.power) * 1e3,
        jitter_cycle_ps=cycle * 1e12,
        jitter_tracked_ps=tracked * 1e12,
        cpu_s=s.cpu_s + kit.stopwatch() - start,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError, mismatch.MismatchError, ringtable.RingTableError, ringstep.StepError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
