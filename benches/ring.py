#!/usr/bin/env python3
"""Ring oscillator band edges: lowest and highest frequency and least band overlap."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, period  # noqa: E402

CELLS = ["ring_stage", "ring_dac", "phase_buffer", "slicer", "div2"]
DAC_FULL = 1023
STOP = 3e-9
SETTLE = 1.4e-9

# A 2 ps step reads the frequency about 500 ppm low against a 0.5 ps step. That is
# far inside the band margins and saves a third of the run time of a 1 ps step.
STEP = 2e-12
RELEASE = 50e-12
EDGE = 20e-12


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


def netlist(s, band, code, supply=None, reset=None, bias=None):
    """The ring with its loads, bias and codes; sources may be replaced by waveforms."""
    vdd = s.vdd
    lines = [
        s.includes(levels=["ring"]).rstrip(),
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
        "* static codes",
    ]
    lines += [f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(band, 3))]
    lines += [f"vdac{index} dac{index} 0 {bit * vdd}" for index, bit in enumerate(bits(code, 10))]
    lines += [
        "",
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vdd_ring 0 ring",
        "",
        loads().rstrip(),
    ]
    return "\n".join(lines) + "\n"


def deck(s, band, code, name):
    # The kick holds a differential state through the operating point, so the ring
    # runs from the release. Starting from .ic of the ring nodes instead failed to
    # converge at some mid-scale DAC codes.
    reset = f"vreset reset_drive 0 pwl 0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {s.vdd}"
    lines = [
        f"* ring band {band} code {code}",
        netlist(s, band, code, reset=reset).rstrip(),
        "",
        f".tran {STEP:g} {STOP:g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(ck0)", "v(ck4)", "i(vring)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(s, band, code):
    name = f"band{band}_code{code}"
    s.run(name, deck(s, band, code, name))
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", ["ck0", "ck4", "iring"])
    late = wave["time"] >= SETTLE
    time = wave["time"][late]
    rough = period.frequency(time, wave["ck0"][late], cycles=2, min_swing=0.5 * s.vdd)
    cycles = max(2, int((STOP - SETTLE) * rough) - 1)
    check = period.differential(time, wave["ck0"][late], wave["ck4"][late], 0.5 * s.vdd, cycles=cycles)
    power = -s.vdd * wave["iring"][late].mean()
    return check.frequency, power


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    s = kit.Setup("ring", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale)
    start = kit.stopwatch()

    # band edges
    low, high, power = {}, {}, {}
    for band in range(8):
        low[band], power[(band, 0)] = measure(s, band, 0)
        high[band], power[(band, DAC_FULL)] = measure(s, band, DAC_FULL)
        print(f"band {band}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz", flush=True)

    # overlap of neighbours in frequency order
    order = sorted(range(8), key=lambda band: low[band])
    overlap = min(high[lower] - low[upper] for lower, upper in zip(order, order[1:]))

    # power at the point nearest 4 GHz
    points = {(band, 0): low[band] for band in range(8)}
    points.update({(band, DAC_FULL): high[band] for band in range(8)})
    nearest = min(points, key=lambda point: abs(points[point] - 4e9))

    kit.figures(
        fmin_ghz=min(low.values()) / 1e9,
        fmax_ghz=max(high.values()) / 1e9,
        overlap_mhz=overlap / 1e6,
        power_mw=power[nearest] * 1e3,
        cpu_s=s.cpu_s + kit.stopwatch() - start,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
