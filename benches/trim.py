#!/usr/bin/env python3
"""Trim range and step of one slicer on its ladder and mux, referred to the input.

The trim voltage V(trp) - V(trn) is measured at all 128 codes by operating
points. The slicer's input threshold is measured by rising ramps at both ends
of every coarse group (32 codes, so every carry and the zero crossing is
measured directly), and inside a group it is taken as linear in the measured
trim voltage.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import kit, mismatch, trimcalc  # noqa: E402
import slicer_char  # noqa: E402

ANCHORS = [0, 16, 32, 64, 95, 111, 127]
GAIN_GUESS = 0.24

# Ramp stages: half span (V), levels and largest time step. The anchors end on
# 1 mV levels. Every group end then gets 0.3 mV levels around its prediction,
# and both codes of a carry run in one deck on one grid of levels, because the
# smallest carry step at typical is under 0.2 mV. A 3 ps step leaves a carry
# step as it is at 1 ps and widens the range by 0.4 mV a side.
ANCHOR_STAGES = [(0.024, 11, "3p"), (0.004, 9, "3p")]
FINAL_STAGES = [(0.0021, 15, "3p")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    kit.wire_arguments(parser)
    args = parser.parse_args()
    setup = kit.Setup("trim", slicer_char.CELLS, corner_name=args.corner, wire_scale=args.wire_scale, groups=kit.wire_groups(args))

    voltage = slicer_char.trim_voltages(setup)
    falls = int(np.count_nonzero(np.diff(voltage) <= 0))
    if falls:
        print(f"# the trim voltage falls or stands still at {falls} of {trimcalc.CODES - 1} steps")

    # anchors from a guessed gain, then every group end from a prediction between them
    ramps = [slicer_char.Ramp(str(code), code, -GAIN_GUESS * voltage[code]) for code in ANCHORS]
    anchors = dict(zip(ANCHORS, slicer_char.ramp_thresholds(setup, ramps, ANCHOR_STAGES, "anchor")))
    known = sorted(anchors, key=lambda code: voltage[code])
    ends = trimcalc.group_ends()
    guess = np.interp(voltage[ends], voltage[known], [anchors[code] for code in known])
    ramps = [slicer_char.Ramp(str(code), code, centre, link=f"carry{(code + 1) // 8}")
             for code, centre in zip(ends, guess)]
    measured = dict(zip(ends, slicer_char.ramp_thresholds(setup, ramps, FINAL_STAGES, "ends")))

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
