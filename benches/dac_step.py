#!/usr/bin/env python3
"""Phase jump and settling of the ring when the DAC code steps while it runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import kit, period, ringstep, ringtable  # noqa: E402
from ring import START, TAIL_GUESS, TAIL_MATCH, bits, ring_nodeset  # noqa: E402

CELLS = ["ring_stage", "ring_kick", "ring_dac", "phase_buffer", "rx_bias"]
BAND = 3
STEP = 4e-12
EDGE = 20e-12
SETTLE = 0.15e-9
# Each pair of opposite phases crosses twice a period, so the eight phases give
# eight edges a period. The fit windows hold at least ten, about 1.3 periods.
FIT = 0.35e-9
PHASES = 8
SEGMENT = SETTLE + FIT
# A run from a start 0.25 V under the rail with the tail free lets the ring
# settle for 1.2 ns before its first step. One from the running tail needs only
# a step's own settling time before the first fit window.
FIRST = 1.2e-9
FIRST_FROM_TAIL = SETTLE + FIT
# the short run that finds the running tail and the operating point
PRE_STOP = 0.6e-9

# One run walks every measured step: each thermometer carry up and down with a
# move to the next carry between them, then an LSB step both ways. A step
# marked True is measured, the others only move the code.
SEQUENCE = [63]
for _unit in range(1, 16):
    SEQUENCE += [(64 * _unit, True), (64 * _unit - 1, True)]
    if _unit < 15:
        SEQUENCE.append((64 * _unit + 63, False))
SEQUENCE += [(958, True), (959, True)]


def highest_bit(first, second):
    return (first ^ second).bit_length() - 1


def deck(s, codes, times, stop, name, tail=None, nodeset=""):
    """The ring on an ideal rail with its bias through rx_bias, stepping its code at the given times."""
    vdd = s.vdd
    rail = kit.ring_rail(s.corner)
    low = TAIL_GUESS if tail is None else tail
    ic = [f"v(xring.{node})={rail if level == 'high' else low:.4g}" for node, level in START.items()]
    if tail is not None:
        ic.append(f"v(xring.tail)={tail:.4g}")
    lines = [
        f"* DAC steps {' '.join(str(code) for code in codes)}",
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9 klu",
        f"vring vring 0 {rail:.6g}",
        f"vdda vdda 0 {vdd:g}",
        ringtable.bias_lines(),
        f"vreset rst_n 0 {vdd:g}",
    ]
    lines += [f"vband{index} band{index} 0 {level * vdd:g}" for index, level in enumerate(bits(BAND, 3))]
    lines += ringtable.code_sources(vdd, codes, SEGMENT, EDGE, node="dac_drive", offset=times[0] - SEGMENT if times else 0.0)
    lines += [f"Rdac{index} dac_drive{index} dac{index} 1k" for index in range(10)]
    lines += [
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vring 0 ring",
        "* each phase drives its route, a slicer clock input and the demux clock inputs",
    ]
    lines += [f"Cload{phase} ck{phase} 0 {{1f*wire_clock+3.5f}}" for phase in range(8)]
    lines += [
        nodeset.rstrip(),
        ".ic " + " ".join(ic),
        f".tran {STEP:g} {stop:g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", [f"v(ck{phase})" for phase in range(8)] + ["v(xring.tail)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_edges(wave, rail):
    """Crossings of the four pairs of opposite phases, both ways, in time order."""
    edges = []
    for phase in range(4):
        difference = wave[f"ck{phase}"] - wave[f"ck{phase + 4}"]
        for edge in ("rising", "falling"):
            edges.append(period.crossings(wave["time"], difference, 0.0, edge, hysteresis=0.25 * rail))
    return np.sort(np.concatenate(edges))


def run_sequence(s, sequence, index, tail=None, nodeset=""):
    """Phase jump of every measured step of a sequence, as (code before, code after, step).

    Without a tail the ring starts 0.25 V under the rail and settles for 1.2 ns.
    """
    return measure_sequence(s, sequence, index, tail, nodeset)[0]


def measure_sequence(s, sequence, index, tail=None, nodeset=""):
    """The steps of run_sequence, the running tail before the first step and the run's log."""
    start, steps = sequence[0], sequence[1:]
    codes = [start] + [code for code, _ in steps]
    first = FIRST if tail is None else FIRST_FROM_TAIL
    times = [first + SEGMENT * position for position in range(len(steps))]
    stop = first + SEGMENT * len(steps) if steps else PRE_STOP
    name = f"steps{index}"
    log = s.run(name, deck(s, codes, times, stop, name, tail, nodeset))
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", [f"ck{phase}" for phase in range(8)] + ["tail"])
    edges = phase_edges(wave, kit.ring_rail(s.corner))
    results = []
    for (code, measured), before, time in zip(steps, codes, times):
        if not measured:
            continue
        step = ringstep.phase_jump(edges, time + EDGE / 2, SETTLE, FIT, edges_per_cycle=PHASES)
        results.append((before, code, step))
    running = period.average(wave["time"], wave["tail"], SETTLE, times[0] if times else stop)
    return results, running, log


def started(s, code, dac_state):
    """Running tail and operating point of the ring at a code, from a short run."""
    nodeset = ringtable.nodeset_lines(dac_state, "xring.")
    _, tail, log = measure_sequence(s, [code], "_start", TAIL_GUESS, nodeset)
    return tail, ringtable.initial_solution(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    kit.wire_arguments(parser)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    s = kit.Setup("dac_step", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, ring rail {kit.ring_rail(s.corner):g} V, band {BAND}")

    # DAC state at the first code, and the ring's running tail there
    first = SEQUENCE[0]
    dac = ringtable.cell_currents(s, TAIL_GUESS, name="dac", codes=(first,))
    tail, reference = started(s, first, dac["states"][first])

    # every step in one run from the running tail, again if the tail moved
    nodeset = ring_nodeset(reference, dac["states"][first], BAND, kit.ring_rail(s.corner))
    for _ in range(2):
        results, running, log = measure_sequence(s, SEQUENCE, "", tail, nodeset)
        moved, tail = abs(running - tail) > TAIL_MATCH, running
        if not moved:
            break
        print(f"tail ran at {running:.4f} V, run again", flush=True)
        nodeset = ring_nodeset(ringtable.initial_solution(log), dac["states"][first], BAND, kit.ring_rail(s.corner))

    up, down, settle = {}, {}, []
    for before, after, step in results:
        key = highest_bit(before, after)
        key = f"unit{after >> 6 if after > before else before >> 6}" if key >= 6 else f"bit{key}"
        (up if after > before else down)[key] = step.jump_ui
        settle.append(step.settle_s)
        print(f"step {before:4d} -> {after:4d} {key}: jump {step.jump_ui:+.5f} UI, "
              f"settled in {step.settle_s * 1e12:.0f} ps, period {step.before.period * PHASES * 1e12:.3f} -> "
              f"{step.after.period * PHASES * 1e12:.3f} ps", flush=True)
    jumps = list(up.values()) + list(down.values())
    kit.figures(
        jump_max_ui=max(abs(value) for value in jumps),
        jump_up_max_ui=max(up.values(), key=abs),
        jump_down_max_ui=max(down.values(), key=abs),
        settle_max_ns=max(settle) * 1e9,
        cpu_s=s.cpu_s + kit.stopwatch() - start,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError, ringstep.StepError, ringtable.RingTableError) as error:
        print(f"dac_step: {error}", file=sys.stderr)
        sys.exit(1)
