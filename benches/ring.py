#!/usr/bin/env python3
"""Ring oscillator band edges, supply sensitivity, power and band overlap under DAC mismatch."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, mismatch, period, ringstep, ringtable  # noqa: E402

CELLS = ["ring_stage", "ring_dac", "phase_buffer", "slicer", "div2"]
DAC_FULL = 1023
STEP = 3e-12
SETTLE = 0.2e-9
# The first run only finds the running tail. One and a half periods of the
# slowest band at the slow corner (about 400 ps) hold one whole period.
FIRST_STOP = 0.8e-9
# Later runs last a little over one and a half periods of a slower point, so
# their window holds at least three crossings and one whole period.
CYCLES = 1.6
SUPPLY_STEP = 0.01
TRACKING_HZ = 4e6
# The cells are cascoded, so their DC currents hardly move with the tail voltage.
TAIL_GUESS = 0.4
# A run whose running tail ends further than this from its start is run again.
TAIL_MATCH = 0.003
# The tail runs about 6 mV lower at full code than at code 0 (tt 25 C).
FULL_CODE_TAIL = -0.006
OVERLAP_SEEDS = tuple(f"ring_overlap_{index:02d}" for index in range(32))

# The ring starts from a differential state at its running levels, high at the
# supply and low at the running tail, so it runs at full swing within a period.
START = {"p0": "high", "n0": "low", "p1": "low", "n1": "high", "p2": "high", "n2": "low", "p3": "low", "n3": "high"}

# band select and capacitor plates of each stage
BAND_NODE = re.compile(r"xring\.xstage\d\.(sel|plate)(\d)(_[pn])?")
# nets that follow a source or a code, never given a nodeset
DRIVEN = re.compile(r"vdd_\w+|reset_drive|rst_n|band\d|dac\d(_drive)?|slice_[pn]|trim|ibdac|xring\.xdac\..*")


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
            f"Xslicer{phase} slice_p slice_n ck{phase} trim trim q{phase} qb{phase} vdd_load 0 slicer",
            f"Croute{phase} ck{phase} 0 {{1f*wire_clock}}",
            f"Cdemux{phase} ck{phase} 0 0.5f $ four demux flop clock inputs",
            f"Cq{phase} q{phase} 0 0.15f",
            f"Cqb{phase} qb{phase} 0 0.15f",
        ]
    lines += [
        "Xdiv ck0 ck3 rst_n clk2g select vdd_load 0 div2",
        "Cclk2g clk2g 0 2f",
        "Cselect select 0 1f",
    ]
    return "\n".join(lines) + "\n"


def netlist(s, band, code, supply=None, reset=None, bias=None, codes=None):
    """The ring with its loads, bias and codes; sources may be replaced by waveforms."""
    vdd = s.vdd
    lines = [
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9",
        "",
        "* supplies, the ring apart from its loads",
        supply or "vring vdd_ring 0 {vdd}\nvload vdd_load 0 {vdd}",
        "",
        "* bias, 20 uA into ibdac from a source of 1 Mohm output resistance",
        bias or "Ibias 0 ibdac 20.32u",
        "Rbias ibdac 0 1Meg",
        "",
        "* reset through the driving gate's resistance",
        reset or "vreset reset_drive 0 {vdd}",
        "Rreset reset_drive rst_n 1k",
        "",
        "* codes through the driving gates' resistance",
    ]
    lines += [f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(band, 3))]
    if codes is None:
        codes = [f"vdac{index} dac{index}_drive 0 {bit * vdd}" for index, bit in enumerate(bits(code, 10))]
    lines += codes
    lines += [f"Rdac{index} dac{index}_drive dac{index} 1k" for index in range(10)]
    lines += [
        "",
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vdd_ring 0 ring",
        "",
        loads().rstrip(),
    ]
    return "\n".join(lines) + "\n"


def start_lines(high, low, tail=None):
    cards = [f"v(xring.{node})={high if level == 'high' else low:.4g}" for node, level in START.items()]
    if tail is not None:
        cards.append(f"v(xring.tail)={tail:.4g}")
    return ".ic " + " ".join(cards) + "\n"


def deck(s, band, code, name, vdd, tail, stop, nodeset, options=""):
    supply = f"vring vdd_ring 0 {vdd:.6g}\nvload vdd_load 0 {{vdd}}"
    lines = [
        f"* ring band {band} code {code} at {vdd:.4g} V",
        netlist(s, band, code, supply=supply).rstrip(),
        options,
        nodeset.rstrip(),
        start_lines(vdd, tail, tail).rstrip(),
        f".tran {STEP:g} {stop:.4g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(ck0)", "v(ck4)", "i(vring)", "v(xring.tail)", "v(xring.p0)", "v(xring.n0)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_nodeset(reference, dac_state, band=None, vdd=None):
    """Nodeset of a whole ring run from an earlier run's start, with the DAC's nodes at this code.

    The DAC's nodes come from its own operating point at the run's code, because a
    start from another code's DAC state falls back to gmin stepping. With a band
    given, each stage's band select and capacitor plates are set from the band
    bits (a removed plate sits near the supply, a connected one at ground), since
    at ss and ff a reference from another band needs gmin stepping too.
    """
    values = dict(reference)
    if band is not None:
        for node in reference:
            match = BAND_NODE.fullmatch(node)
            if match:
                removed = bits(band, 3)[int(match.group(2))]
                values[node] = (1 - removed) * vdd if match.group(1) == "sel" else removed * vdd
    cards = [
        f".nodeset v({node})={value:.6g}\n"
        for node, value in values.items()
        if not DRIVEN.fullmatch(node) and node.removeprefix("xring.") not in START and node != "xring.tail"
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
    tail: float
    start: dict


def measure(s, band, code, vdd, tail, stop, nodeset, tag="", options=""):
    """Frequency, power of ring, DAC and phase buffers, and tail voltage, averaged over whole periods."""
    name = f"band{band}_code{code}{tag}"
    log = s.run(name, deck(s, band, code, name, vdd, tail, stop, nodeset, options))
    wave = read_wave(s, name)
    late = wave["time"] >= SETTLE
    rising, falling = clock_edges(wave["time"][late], wave["ck0"][late], wave["ck4"][late], vdd)
    frequency = 1.0 / clock_period(rising, falling)
    whole = rising if rising.size >= falling.size else falling
    power = -vdd * period.average(wave["time"], wave["iring"], whole[0], whole[-1])
    running = period.average(wave["time"], wave["tail"], whole[0], whole[-1])
    return Point(frequency, power, running, ringtable.initial_solution(log))


def read_wave(s, name):
    return kit.read_wrdata(s.workdir / f"{name}.txt", ["ck0", "ck4", "iring", "tail", "p0", "n0"])


def jitter(s, point, frequency, current):
    """kT/C period jitter of the ring at one measured point, and what a 4 MHz loop leaves."""
    wave = read_wave(s, f"band{point[0]}_code{point[1]}")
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


class Runs:
    """Ring runs at one corner, each started at the running tail of the runs before it.

    A run starts from .ic at its running tail, with the ring's low nodes there too,
    so the DAC's bias nodes see no kick and the period is steady within a period.
    A start 30 mV below the running tail left the period 0.15% long for about a
    nanosecond, and the old start from 0.35 V below the supply 0.3% long. Each run
    takes its nodeset from an earlier run's operating point, so only the first
    pays for a cold start.
    """

    def __init__(self, s, dac_states):
        self.s = s
        self.dac_states = dac_states
        self.reference = None
        self.points = {}

    def first(self):
        """A short run at the slowest edge for the running tail and the reference operating point."""
        nodeset = ringtable.nodeset_lines(self.dac_states[0], "xring.")
        # Source stepping alone finds this operating point in half the iterations
        # of gmin stepping, and the defaults remain if it fails.
        try:
            point = measure(self.s, 0, 0, self.s.vdd, TAIL_GUESS, FIRST_STOP, nodeset, "_first", ".option noopiter gminsteps=0")
        except kit.BenchError:
            point = measure(self.s, 0, 0, self.s.vdd, TAIL_GUESS, FIRST_STOP, nodeset, "_first")
        self.reference = point.start
        return point

    def measure(self, band, code, tail, period_bound, vdd=None, tag=""):
        """One point, run again from its own running tail while that moves by more than TAIL_MATCH.

        The nodeset comes from the last run at the nominal supply, or from this
        point's own run for another supply, because a reference clamped at another
        tail or supply can miss by enough to need gmin stepping (ss and ff).
        """
        vdd = self.s.vdd if vdd is None else vdd
        stop = SETTLE + CYCLES * period_bound
        reference = self.points[(band, code)].start if tag else self.reference
        for _ in range(3):
            nodeset = ring_nodeset(reference, self.dac_states[code], band, vdd)
            point = measure(self.s, band, code, vdd, tail, stop, nodeset, tag)
            if abs(point.tail - tail) <= TAIL_MATCH:
                break
            print(f"band {band} code {code}{tag}: tail ran at {point.tail:.4f} V from {tail:.4f} V, run again", flush=True)
            tail, reference = point.tail, point.start
        if not tag:
            self.points[(band, code)] = point
            self.reference = point.start
        return point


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

    # DAC alone, its decode and its operating points at the band edges
    nominal = ringtable.cell_currents(s, TAIL_GUESS, name="dac_nominal", decode=True, codes=(DAC_FULL,))
    runs = Runs(s, nominal["states"])
    first = runs.first()

    # Band edges at code 0, each band slower than the next. At full code only the
    # end bands and the edge nearest 4 GHz are run, and the others follow from the
    # span interpolated between them (ringtable.full_code_edges). At tt 25 C the
    # interpolated edges lay within 0.015% of runs at all sixteen edges.
    tail, bound = first.tail, 1.0 / first.frequency
    for band in range(8):
        point = runs.measure(band, 0, tail, bound)
        tail, bound = point.tail, 1.0 / point.frequency
    low = {band: runs.points[(band, 0)].frequency for band in range(8)}
    tail = runs.points[(0, 0)].tail + FULL_CODE_TAIL
    for band in (0, 7):
        tail = runs.measure(band, DAC_FULL, tail, 1.0 / low[band]).tail
    high = ringtable.full_code_edges(low, {band: runs.points[(band, DAC_FULL)].frequency for band in (0, 7)})
    edges = {(band, 0): low[band] for band in range(8)} | {(band, DAC_FULL): high[band] for band in range(8)}
    nearest = min(edges, key=lambda point: abs(edges[point] - 4e9))
    if nearest not in runs.points:
        share = nearest[0] / 7
        tail = (1 - share) * runs.points[(0, DAC_FULL)].tail + share * runs.points[(7, DAC_FULL)].tail
        runs.measure(*nearest, tail, 1.0 / low[nearest[0]])
        high = ringtable.full_code_edges(low, {band: runs.points[(band, DAC_FULL)].frequency
                                                for band in range(8) if (band, DAC_FULL) in runs.points})
        edges = {(band, 0): low[band] for band in range(8)} | {(band, DAC_FULL): high[band] for band in range(8)}
    points = edges
    for band in range(8):
        marks = ["" if (band, code) in runs.points else " (span)" for code in (0, DAC_FULL)]
        print(f"band {band}: {low[band] / 1e9:.4f}{marks[0]} to {high[band] / 1e9:.4f}{marks[1]} GHz", flush=True)
    tails = [point.tail for point in runs.points.values()]
    order = sorted(range(8), key=lambda band: low[band])
    overlap = min(high[lower] - low[upper] for lower, upper in zip(order, order[1:]))
    spacing = max(low[upper] / low[lower] - 1 for lower, upper in zip(order, order[1:]))
    span = min(high[band] / low[band] - 1 for band in range(8))

    # supply sensitivity at the edge nearest 4 GHz, whose tail follows the supply
    centre = runs.points[nearest]
    bound = 1.05 / centre.frequency
    up = runs.measure(*nearest, centre.tail + SUPPLY_STEP, bound, vdd=s.vdd + SUPPLY_STEP, tag="_up").frequency
    down = runs.measure(*nearest, centre.tail - SUPPLY_STEP, bound, vdd=s.vdd - SUPPLY_STEP, tag="_down").frequency
    sensitivity = (up - down) / centre.frequency / (2 * SUPPLY_STEP * 1e3) * 1e6

    # overlap over mismatch draws of the DAC
    overlap32, step_low, step_high, nominal_steps = overlap_under_mismatch(s, points, nominal)
    print(f"ring tail {min(tails):.3f} to {max(tails):.3f} V, DAC cells held at {TAIL_GUESS:.3f} V")

    print(f"widest band spacing {spacing * 100:.2f}%, narrowest DAC span {span * 100:.2f}% ({span / spacing:.2f} times)")
    print(f"DAC step without mismatch {nominal_steps[0]:.1f} to {nominal_steps[1]:.1f} ppm, "
          f"over {len(OVERLAP_SEEDS)} draws {step_low:.1f} to {step_high:.1f} ppm")
    print(f"supply point band {nearest[0]} code {nearest[1]}, {centre.frequency / 1e9:.4f} GHz")
    cycle, tracked = jitter(s, nearest, centre.frequency, ringtable.dac_currents(nominal)[nearest[1]])
    kit.figures(
        fmin_ghz=min(low.values()) / 1e9,
        fmax_ghz=max(high.values()) / 1e9,
        overlap_mhz=overlap / 1e6,
        overlap32_mhz=overlap32 / 1e6,
        supply_ppm_per_mv=sensitivity,
        power_mw=centre.power * 1e3,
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
