#!/usr/bin/env python3
"""Ring oscillator band edges, supply sensitivity, power and band overlap under DAC mismatch."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, mismatch, period, ringstep, ringtable  # noqa: E402

CELLS = ["ring_stage", "ring_dac", "phase_buffer", "slicer", "div2"]
DAC_FULL = 1023
STOP = 1.05e-9
SETTLE = 0.25e-9
STEP = 3e-12
SUPPLY_STEP = 0.01
TRACKING_HZ = 4e6
# The cells are cascoded, so their DC currents hardly move with the tail voltage.
TAIL_GUESS = 0.4
OVERLAP_SEEDS = tuple(f"ring_overlap_{index:02d}" for index in range(32))

# The ring starts from a differential state near its running levels, as the kick
# leaves it, so it runs at full swing within the first period.
START = {"p0": "high", "n0": "low", "p1": "low", "n1": "high", "p2": "high", "n2": "low", "p3": "low", "n3": "high"}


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
            f"Croute{phase} ck{phase} 0 {{1f*wire_scale}}",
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


def start_lines(high, low):
    return ".ic " + " ".join(f"v(xring.{node})={high if level == 'high' else low:.4g}" for node, level in START.items()) + "\n"


def deck(s, band, code, name, vdd=None, nodeset=""):
    vdd = s.vdd if vdd is None else vdd
    supply = f"vring vdd_ring 0 {vdd:.6g}\nvload vdd_load 0 {{vdd}}"
    lines = [
        f"* ring band {band} code {code} at {vdd:.4g} V",
        netlist(s, band, code, supply=supply).rstrip(),
        nodeset.rstrip(),
        start_lines(vdd, vdd - 0.35),
        f".tran {STEP:g} {STOP:g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(ck0)", "v(ck4)", "i(vring)", "v(xring.tail)", "v(xring.p0)", "v(xring.n0)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_period(time, wave_p, wave_n, swing):
    """Mean period from both zero crossings of a differential clock after checking it runs."""
    difference = np.asarray(wave_p) - np.asarray(wave_n)
    if np.ptp(difference) < swing:
        raise period.PeriodError(f"clock swings {np.ptp(difference):.3g} V, below {swing:.3g} V")
    rising = period.crossings(time, difference, 0.0, "rising", hysteresis=0.25 * swing)
    falling = period.crossings(time, difference, 0.0, "falling", hysteresis=0.25 * swing)
    try:
        return ringstep.mean_period(rising, falling)
    except ringstep.StepError as error:
        raise period.PeriodError(str(error)) from error


def measure(s, band, code, vdd=None, tag="", nodeset=""):
    """Frequency, power of ring, DAC and phase buffers, and mean tail voltage."""
    name = f"band{band}_code{code}{tag}"
    s.run(name, deck(s, band, code, name, vdd, nodeset))
    wave = read_wave(s, name)
    late = wave["time"] >= SETTLE
    supply = s.vdd if vdd is None else vdd
    frequency = 1.0 / clock_period(wave["time"][late], wave["ck0"][late], wave["ck4"][late], supply)
    power = -supply * wave["iring"][late].mean()
    return frequency, power, float(wave["tail"][late].mean())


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    s = kit.Setup("ring", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale)
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, wire_scale {s.wire_scale:g}")

    # DAC alone, its decode and the operating point the ring runs start from
    nominal = ringtable.cell_currents(s, TAIL_GUESS, name="dac_nominal", decode=True)
    nodeset = ringtable.nodeset_lines(nominal["state"], "xring.")

    # band edges
    points, power, tails = {}, {}, []
    for band in range(8):
        for code in (0, DAC_FULL):
            points[(band, code)], power[(band, code)], tail = measure(s, band, code, nodeset=nodeset)
            tails.append(tail)
        print(f"band {band}: {points[(band, 0)] / 1e9:.4f} to {points[(band, DAC_FULL)] / 1e9:.4f} GHz", flush=True)
    low = {band: points[(band, 0)] for band in range(8)}
    high = {band: points[(band, DAC_FULL)] for band in range(8)}
    order = sorted(range(8), key=lambda band: low[band])
    overlap = min(high[lower] - low[upper] for lower, upper in zip(order, order[1:]))
    spacing = max(low[upper] / low[lower] - 1 for lower, upper in zip(order, order[1:]))
    span = min(high[band] / low[band] - 1 for band in range(8))

    # supply sensitivity at the edge nearest 4 GHz
    nearest = min(points, key=lambda point: abs(points[point] - 4e9))
    up = measure(s, *nearest, vdd=s.vdd + SUPPLY_STEP, tag="_up", nodeset=nodeset)[0]
    down = measure(s, *nearest, vdd=s.vdd - SUPPLY_STEP, tag="_down", nodeset=nodeset)[0]
    sensitivity = (up - down) / points[nearest] / (2 * SUPPLY_STEP * 1e3) * 1e6

    # overlap over mismatch draws of the DAC
    overlap32, step_low, step_high, nominal_steps = overlap_under_mismatch(s, points, nominal)
    print(f"ring tail {min(tails):.3f} to {max(tails):.3f} V, DAC cells held at {TAIL_GUESS:.3f} V")

    print(f"widest band spacing {spacing * 100:.2f}%, narrowest DAC span {span * 100:.2f}% ({span / spacing:.2f} times)")
    print(f"DAC step without mismatch {nominal_steps[0]:.1f} to {nominal_steps[1]:.1f} ppm, "
          f"over {len(OVERLAP_SEEDS)} draws {step_low:.1f} to {step_high:.1f} ppm")
    print(f"supply point band {nearest[0]} code {nearest[1]}, {points[nearest] / 1e9:.4f} GHz")
    cycle, tracked = jitter(s, nearest, points[nearest], ringtable.dac_currents(nominal)[nearest[1]])
    kit.figures(
        fmin_ghz=min(low.values()) / 1e9,
        fmax_ghz=max(high.values()) / 1e9,
        overlap_mhz=overlap / 1e6,
        overlap32_mhz=overlap32 / 1e6,
        supply_ppm_per_mv=sensitivity,
        power_mw=power[nearest] * 1e3,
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
