#!/usr/bin/env python3
"""Ring start-up after reset from an operating point, a supply ramp and the common-mode hold."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import kit, period  # noqa: E402
from ring import CELLS, DAC_FULL, netlist  # noqa: E402

LIMIT = 2e-9
EDGE = 20e-12
RAMP = 0.5e-9
STEP = 2e-12
HOLD = 0.2e-9

# release of the reset in each case, after the supply ramp where there is one
RELEASE = {"operating_point": 0.25e-9, "ramp": RAMP + 0.3e-9, "common_mode": 0.25e-9}
# After the release the ring must start within LIMIT, and then four periods of
# the slowest code are needed to judge it.
AFTER = 2.3e-9

CODES = {"slow": (0, 0), "fast": (7, DAC_FULL)}

# both halves of a stage together, stages alternating
COMMON_MODE = {"p0": 1, "n0": 1, "p1": 0, "n1": 0, "p2": 1, "n2": 1, "p3": 0, "n3": 0}


def deck(s, case, band, code, name):
    vdd = s.vdd
    release = RELEASE[case]
    reset = f"vreset reset_drive 0 pwl 0 0 {release:g} 0 {release + EDGE:g} {vdd}"
    supply = bias = None
    ic = ""
    option = ""
    if case == "ramp":
        supply = (
            f"vring vdd_ring 0 pwl 0 0 {RAMP:g} {vdd}\n"
            f"vload vdd_load 0 pwl 0 0 {RAMP:g} {vdd}"
        )
        bias = f"Ibias 0 ibdac pwl 0 0 {RAMP:g} 20.32u"
        option = " uic"
    elif case == "common_mode":
        ic = ".ic " + " ".join(
            f"v(xring.{node})={vdd if high else 0.25}" for node, high in COMMON_MODE.items()
        )
    lines = [
        f"* ring start-up, {case}, band {band} code {code}",
        netlist(s, band, code, supply=supply, reset=reset, bias=bias).rstrip(),
        "",
        ic,
        f".tran {STEP:g} {release + AFTER:g}{option}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(xring.p0)", "v(xring.n0)", "v(ck0)", "v(ck4)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check(s, case, speed):
    band, code = CODES[speed]
    name = f"{case}_{speed}"
    s.run(name, deck(s, case, band, code, name))
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", ["p0", "n0", "ck0", "ck4"])
    release = RELEASE[case]
    late = wave["time"] >= release
    reset = (wave["time"] >= release - HOLD) & (wave["time"] < release)
    held = np.ptp(wave["p0"][reset] - wave["n0"][reset]) < 0.05
    time = wave["time"][late]
    try:
        node = period.differential(time, wave["p0"][late], wave["n0"][late], 0.15, cycles=4)
        clock = period.differential(time, wave["ck0"][late], wave["ck4"][late], 0.5 * s.vdd, cycles=4)
    except period.PeriodError as error:
        return False, f"not oscillating differentially: {error}"
    start = max(node.start, clock.start) - release
    detail = (
        f"{'held' if held else 'running'} in reset, start {start * 1e9:.3f} ns, {clock.frequency / 1e9:.4f} GHz, "
        f"ring swing {node.swing / 2:.3f} V a side, correlation {node.correlation:.2f}"
    )
    return start <= LIMIT, detail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    args = parser.parse_args()
    s = kit.Setup("ring_start", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V")

    misses = 0
    for case in ("operating_point", "ramp", "common_mode"):
        for speed in CODES:
            ok, detail = check(s, case, speed)
            misses += not ok
            print(f"case {case}_{speed} {'ok' if ok else 'miss'} {detail}", flush=True)

    print(f"ring_start_misses = {misses}")
    print(f"cpu_s = {s.cpu_s + kit.stopwatch() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except kit.BenchError as error:
        print(f"ring_start: {error}", file=sys.stderr)
        sys.exit(1)
