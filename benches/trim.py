#!/usr/bin/env python3
"""Trim range and step of one slicer on its ladder and mux, referred to the input.

The trim voltage V(trp) - V(trn) is measured at all 128 codes by operating
points. The slicer's input threshold is measured by rising ramps at both codes
of every coarse carry (so every carry and the zero crossing is measured
directly) and at both end codes, and inside a coarse group it is taken as
linear in the measured trim voltage.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import kit, mismatch, trimcalc  # noqa: E402
import slicer_char  # noqa: E402

GAIN_GUESS = 0.2

# One ramp stage of 0.3 mV levels: half span (V), levels and largest time step.
# Both codes of a carry run in one deck on one grid of levels, because the
# smallest carry step at typical is under 0.3 mV. The carries are measured from
# mid-code outward, and each window is predicted from the codes measured before
# it. Steps of 2, 3 and 4 ps moved the flips near the ends of the range by up
# to 0.6 mV, but each carry step by one level at most.
STAGES = [(0.0015, 11, "4p")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own (outside signoff)")
    kit.wire_arguments(parser)
    args = parser.parse_args()
    setup = kit.Setup("trim", slicer_char.CELLS, corner_name=args.corner, wire_scale=args.wire_scale, temp=args.temp,
                      groups=kit.wire_groups(args))

    voltage = slicer_char.trim_voltages(setup)
    falls = sum(1 for step in voltage[1:] - voltage[:-1] if step <= 0)
    if falls:
        print(f"# the trim voltage falls or stands still at {falls} of {trimcalc.CODES - 1} steps")

    # carries from mid-code outward, then both end codes
    measured = {}
    groups = [(f"carry{high // 8}", (low, high)) for low, high in trimcalc.carry_pairs()]
    groups.append(("ends", (0, trimcalc.CODES - 1)))
    for tag, codes in groups:
        ramps = [slicer_char.Ramp(str(code), code, trimcalc.predict_threshold(code, measured, voltage, GAIN_GUESS),
                                  link=tag if tag != "ends" else None)
                 for code in codes]
        measured.update(zip(codes, slicer_char.ramp_thresholds(setup, ramps, STAGES, tag)))

    thresholds = trimcalc.fill_groups(measured, voltage)
    result = trimcalc.summary(thresholds)
    kit.figures(
        range_mv=result["range"] * 1e3,
        step_min_mv=result["step_min"] * 1e3,
        step_max_mv=result["step_max"] * 1e3,
        step_min_code=result["step_min_code"],
        step_max_code=result["step_max_code"],
        trim_max_mv=voltage[-1] * 1e3,
        cpu_s=sum(os.times()[:4]),
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, trimcalc.TrimError, mismatch.MismatchError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
