#!/usr/bin/env python3
"""Trim range and step of one slicer on its ladder and mux, referred to the input.

The trim voltage V(trp) - V(trn) is measured at all 128 codes by operating
points. The slicer's input threshold is measured by staircases at both ends of
every coarse group (32 codes, so every carry and the zero crossing is measured
directly), and inside a group it is taken as linear in the measured trim voltage.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import kit, trimcalc  # noqa: E402
import slicer_char  # noqa: E402

# threshold staircases once a prediction is within a few mV
NARROW_STAGES = [(0.005, 21), (0.0015, 16)]
ANCHORS = [0, 32, 63, 64, 95, 127]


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
    deck = "\n".join([
        "* trim voltage by code",
        setup.includes(),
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
    log = setup.run("trim_voltage", deck)
    found = {}
    for match in re.finditer(r"^TRIM (\d+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != list(range(trimcalc.CODES)):
        raise kit.BenchError(f"trim voltages listed for {len(found)} of {trimcalc.CODES} codes")
    return np.array([found[code][0] - found[code][1] for code in range(trimcalc.CODES)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    args = parser.parse_args()
    setup = kit.Setup("trim", slicer_char.CELLS, corner_name=args.corner)

    voltage = trim_voltages(setup)
    falls = int(np.count_nonzero(np.diff(voltage) <= 0))
    if falls:
        print(f"# the trim voltage falls or stands still at {falls} of {trimcalc.CODES - 1} steps")

    # anchors from a wide search, the rest predicted between them
    measured = dict(zip(ANCHORS, slicer_char.thresholds(setup, ANCHORS, tag="anchor")))
    rest = [code for code in trimcalc.group_ends() if code not in measured]
    known = sorted(measured, key=lambda code: voltage[code])
    guess = np.interp(voltage[rest], voltage[known], [measured[code] for code in known])
    found = slicer_char.thresholds(setup, rest, centres=guess, tag="ends", stages=NARROW_STAGES)
    measured.update(zip(rest, found))

    thresholds = trimcalc.fill_groups(measured, voltage)
    result = trimcalc.summary(thresholds)
    kit.figures(
        range_mv=result["range"] * 1e3,
        step_min_mv=result["step_min"] * 1e3,
        step_max_mv=result["step_max"] * 1e3,
        step_min_code=result["step_min_code"],
        step_max_code=result["step_max_code"],
        trim_max_mv=voltage[-1] * 1e3,
        cpu_s=setup.cpu_s,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, trimcalc.TrimError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
