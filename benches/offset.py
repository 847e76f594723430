#!/usr/bin/env python3
"""Slicer offset before and after trim over named mismatch draws, at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import kit, mismatch, trimcalc, trimsearch  # noqa: E402
import slicer_char  # noqa: E402

CELLS = ["slicer", "trim_ladder", "trim_mux", "ctle_stage1", "ctle_stage2", "rx_bias", "rx_term"]
DRAWS = 32
IREF = 20e-6
START = trimsearch.START_CODE
ANCHORS = [0, 32, START, 95, 127]
GAIN_GUESS = 0.2
ROUNDS = 5

# The raw offset at the start code comes from the bench's tracking loop, within
# 0.1 mV. The trim voltage is near zero there, so a 6 ps step does, except at
# ff, where 5 and 6 ps stopped a third of the loops near the threshold with
# "timestep too small". A loop that does not settle is measured by ramps
# instead. Ramp stages: half span (V), levels and largest time step. Both codes
# of the counter's dither get 0.8 mV levels around their prediction, which puts
# the residual within 0.4 mV.
LOOP_STEP = {"tt": "6p", "ss": "6p", "ff": "4p"}
RAW_STAGES = [(0.04, 9, "6p"), (0.007, 8, "6p")]
FINAL_STAGES = [(0.0024, 7, "4p")]


def seed_name(index):
    return f"offset_{index:02d}"


# The front end stands in a bench subcircuit, so that the bench's own reference
# diode takes its draw by alter like every other transistor.
FRONT = f""".subckt offset_front outp outn vdd vss
iiref iref vss {IREF:g}
riref iref vss 10meg
xbias iref ib1 ib2 ibdac ibreg vdd vss rx_bias
ndac ibdac ibdac vss vss nmos_slvt l=20n nfin=4 {kit.junctions(4)}
nreg ibreg ibreg vss vss nmos_lvt l=20n nfin=4 {kit.junctions(4)}
xterm inp inn tap vdd vss rx_term
* trim short closed, peaking at the reset code 4
xctle inp inn tap outp outn vdd vss vss vdd vss ib1 ib2 vdd vss ctle
.ends offset_front
"""


def front_offsets(setup, seeds):
    """CTLE output offset of each draw with trim_short closed, and the nominal output common mode."""
    names = ["nominal"] + list(seeds)
    lines = [f"xfront_{name} outp_{name} outn_{name} vdd 0 offset_front" for name in names]
    body = "\n".join(["* CTLE offset under mismatch", setup.includes(levels=["ctle"]), ".option rshunt=1e9",
                      FRONT, "vsupply vdd 0 {vdd}", *lines])
    draws = {f"xfront_{name}": (seeds.get(name), "xfront") for name in names}
    table = slicer_char.draw_table(body + "\n.end\n", draws)
    control = [mismatch.alter_lines(table), "op"]
    control += [f"echo FRONT {name} $&v(outp_{name}) $&v(outn_{name})" for name in names]
    log = setup.run("front", "\n".join([body, ".control", *control, ".endc", ".end", ""]))
    mismatch.verify(log, table)
    found = {}
    for match in re.finditer(r"^FRONT (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if sorted(found) != sorted(names):
        raise kit.BenchError(f"front operating points listed for {len(found)} of {len(names)} instances")
    common_mode = 0.5 * sum(found["nominal"])
    return {name: found[name][0] - found[name][1] for name in seeds}, common_mode


def nominal_curve(voltage, anchors):
    """Nominal threshold at every code, linear in the trim voltage between measured anchors."""
    codes = sorted(anchors, key=lambda code: voltage[code])
    known = voltage[codes]
    if np.any(np.diff(known) <= 0):
        raise kit.BenchError("the trim voltage does not rise through the anchor codes")
    return np.interp(voltage, known, [anchors[code] for code in codes])


def draw_curve(voltage, shape, measured):
    """One draw's slicer threshold at every code: the nominal shape through its measured codes.

    Between measured codes the difference from the shape is taken as linear in
    the trim voltage, and beyond the outermost ones it is held.
    """
    codes = sorted(measured, key=lambda code: voltage[code])
    error = [measured[code] - shape[code] for code in codes]
    return shape + np.interp(voltage, voltage[codes], error)


def dither_codes(code, fault):
    """Codes whose thresholds settle where the counter ends: both of its dither, or the rail alone."""
    return [code] if fault else [code, min(code + 1, trimsearch.TOP_CODE)]


def counter_result(lane_thresholds):
    """Code the logic's counter leaves on one slicer, and whether it faulted at a rail."""
    code, fault, _ = trimsearch.search(trimsearch.threshold_decisions(lane_thresholds))
    return code, fault


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own (outside signoff)")
    kit.wire_arguments(parser)
    args = parser.parse_args()
    setup = kit.Setup("offset", CELLS, corner_name=args.corner, wire_scale=args.wire_scale, temp=args.temp,
                      groups=kit.wire_groups(args))

    # trim voltage by code and the CTLE's share of each draw
    voltage = slicer_char.trim_voltages(setup)
    if np.any(np.diff(voltage) <= 0):
        print("# the trim voltage falls or stands still between some codes")
    seeds = {f"d{index:02d}": seed_name(index) for index in range(DRAWS)}
    front, common_mode = front_offsets(setup, seeds)

    # raw threshold at the start code, with nominal anchors for the trim's shape
    ramps = [slicer_char.Ramp(name, START, 0.0, seed) for name, seed in seeds.items()]
    ramps += [slicer_char.Ramp(f"n{code}", code, -GAIN_GUESS * voltage[code]) for code in ANCHORS]
    found = slicer_char.loop_thresholds(setup, ramps, "raw", common_mode, LOOP_STEP[setup.corner])
    unsettled = [ramp for ramp, value in zip(ramps, found) if value is None]
    if unsettled:
        again = iter(slicer_char.ramp_thresholds(setup, unsettled, RAW_STAGES, "raw", common_mode))
        found = [next(again) if value is None else value for value in found]
    raw = dict(zip(seeds, found[:DRAWS]))
    shape = nominal_curve(voltage, dict(zip(ANCHORS, found[DRAWS:])))

    # counter search on each draw, confirmed by ramps at both codes of its dither
    # (the midpoint is the lower one). The first round measures the planned code
    # alone, because a third of the plans move by a code once it is known.
    measured = {name: {START: raw[name]} for name in seeds}
    fine = {name: set() for name in seeds}
    final = {}
    open_draws = list(seeds)
    for round_index in range(ROUNDS):
        plans = {}
        for name in open_draws:
            curve = draw_curve(voltage, shape, measured[name])
            code, fault = counter_result(curve - front[name])
            plans[name] = (code, fault, curve)
        ramps = []
        for name, (code, fault, curve) in plans.items():
            for probe in dither_codes(code, fault)[:1 if round_index == 0 else None]:
                if probe not in fine[name]:
                    ramps.append(slicer_char.Ramp(f"{name}_{probe}", probe, curve[probe], seeds[name]))
        if ramps:
            found = slicer_char.ramp_thresholds(setup, ramps, FINAL_STAGES, f"final{round_index}", common_mode)
            for ramp, value in zip(ramps, found):
                name, probe = ramp.name.rsplit("_", 1)
                measured[name][int(probe)] = value
                fine[name].add(int(probe))
        still_open = []
        for name, (code, _, _) in plans.items():
            curve = draw_curve(voltage, shape, measured[name])
            again, fault = counter_result(curve - front[name])
            if again == code and set(dither_codes(code, fault)) <= fine[name]:
                final[name] = (code, fault)
            else:
                still_open.append(name)
        open_draws = still_open
        if not open_draws:
            break
    if open_draws:
        raise kit.BenchError(f"the counter's final code kept moving for draws {open_draws}")

    # figures referred to the slicer input, CTLE included
    raw_lane = np.array([raw[name] - front[name] for name in seeds])
    residual = np.array([measured[name][final[name][0]] - front[name] for name in seeds])
    for name, seed in seeds.items():
        code, fault = final[name]
        print(f"# {seed}: ctle {front[name] * 1e3:+.2f} mV, raw {(raw[name] - front[name]) * 1e3:+.2f} mV, "
              f"code {code}{' rail fault' if fault else ''}, residual {(measured[name][code] - front[name]) * 1e3:+.2f} mV")
    times = os.times()
    kit.figures(
        residual_mv=np.abs(residual).max() * 1e3,
        raw_mv=np.abs(raw_lane).max() * 1e3,
        draws=len(seeds),
        raw_sigma_mv=raw_lane.std(ddof=1) * 1e3,
        ctle_worst_mv=np.abs(list(front.values())).max() * 1e3,
        rail_faults=sum(fault for _, fault in final.values()),
        cpu_s=times.user + times.system + times.children_user + times.children_system,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, trimcalc.TrimError, trimsearch.SearchError, mismatch.MismatchError) as exc:
        print(f"offset: {exc}", file=sys.stderr)
        sys.exit(1)
