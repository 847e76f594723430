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

CELLS = ["ring_stage", "ring_dac", "phase_buffer"]
BAND = 3
STEP = 2e-12
EDGE = 20e-12
SEGMENT = 0.85e-9
SETTLE = 0.25e-9
FIT = 0.6e-9
# A run from the old start (0.35 V below the supply, tail free) lets the ring
# settle for 1.2 ns before its first step. One from the running tail needs only
# a step's own settling time before the first fit window. With 0.2 ns the first
# carry read 50 ps more settling.
FIRST = 1.2e-9
FIRST_FROM_TAIL = SETTLE + FIT
# the short run that finds the running tail and the operating point
PRE_STOP = 0.6e-9

# Each run walks a code sequence, one segment a code. A step marked True is
# measured, the others only move the code to the next carry.
SEQUENCES = [
    [515, (516, True), (515, True), (514, True), (513, True), (514, True), (515, True)],
    [543, (544, True), (543, True)],
] + [[64 * unit - 1, (64 * unit, True), (64 * unit - 1, True)] for unit in range(1, 16)]


def highest_bit(first, second):
    return (first ^ second).bit_length() - 1


def code_sources(vdd, codes, times):
    """One PWL source a DAC bit, switching with 20 ps edges at the given times."""
    lines = []
    for bit in range(10):
        levels = [bits(code, 10)[bit] * vdd for code in codes]
        points = [f"0 {levels[0]:.4g}"]
        for time, before, after in zip(times, levels, levels[1:]):
            if before != after:
                points.append(f"{time:.6g} {before:.4g} {time + EDGE:.6g} {after:.4g}")
        lines.append(f"vdac{bit} dac{bit}_drive 0 pwl " + " ".join(points))
    return lines


def deck(s, codes, times, stop, name, tail=None, nodeset=""):
    vdd = s.vdd
    low = vdd - 0.35 if tail is None else tail
    ic = [f"v(xring.{node})={vdd if level == 'high' else low:.4g}" for node, level in START.items()]
    if tail is not None:
        ic.append(f"v(xring.tail)={tail:.4g}")
    lines = [
        f"* DAC steps {' '.join(str(code) for code in codes)}",
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9",
        "vring vdd_ring 0 {vdd}",
        "Ibias 0 ibdac 20.32u",
        "Rbias ibdac 0 1Meg",
        "vreset rst_n 0 {vdd}",
    ]
    lines += [f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(BAND, 3))]
    lines += code_sources(vdd, codes, times)
    lines += [f"Rdac{index} dac{index}_drive dac{index} 1k" for index in range(10)]
    lines += [
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vdd_ring 0 ring",
        "* each phase drives its route and a slicer clock input of about 3 fF",
    ]
    lines += [f"Cload{phase} ck{phase} 0 {{1f*wire_clock+3f}}" for phase in range(8)]
    lines += [
        nodeset.rstrip(),
        ".ic " + " ".join(ic),
        f".tran {STEP:g} {stop:g}",
        ".control",
        "run",
        kit.wrdata_lines(f"{name}.txt", ["v(ck0)", "v(ck4)", "v(xring.tail)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sequence(s, sequence, index, tail=None, nodeset=""):
    """Phase jump of every measured step of a sequence, as (code before, code after, step).

    Without a tail the ring starts 0.35 V below the supply and settles for 1.2 ns.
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
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", ["ck0", "ck4", "tail"])
    swing = 0.5 * s.vdd
    ck0 = period.crossings(wave["time"], wave["ck0"], 0.5 * s.vdd, "rising", hysteresis=0.5 * swing)
    ck4 = period.crossings(wave["time"], wave["ck4"], 0.5 * s.vdd, "rising", hysteresis=0.5 * swing)
    edges = np.sort(np.concatenate([ck0, ck4]))
    results = []
    for (code, measured), before, time in zip(steps, codes, times):
        if not measured:
            continue
        step = ringstep.phase_jump(edges, time + EDGE / 2, SETTLE, FIT, edges_per_cycle=2)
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
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, band {BAND}")

    # DAC states at every start code, and the ring's running tail at the lowest
    starts = sorted(range(len(SEQUENCES)), key=lambda index: SEQUENCES[index][0])
    dac = ringtable.cell_currents(s, TAIL_GUESS, name="dac", codes=tuple(sequence[0] for sequence in SEQUENCES))
    tail, reference = started(s, SEQUENCES[starts[0]][0], dac["states"][SEQUENCES[starts[0]][0]])

    # Sequences run in order of their start code, each from the running tail of
    # the one before, which moves by well under a millivolt between them.
    up, down = {}, {}
    settle = []
    for index in starts:
        sequence = SEQUENCES[index]
        nodeset = ring_nodeset(reference, dac["states"][sequence[0]])
        for _ in range(2):
            results, running, log = measure_sequence(s, sequence, index, tail, nodeset)
            moved, tail = abs(running - tail) > TAIL_MATCH, running
            reference = ringtable.initial_solution(log)
            nodeset = ring_nodeset(reference, dac["states"][sequence[0]])
            if not moved:
                break
            print(f"sequence from {sequence[0]}: tail ran at {running:.4f} V, run again", flush=True)
        for before, after, step in results:
            bit = highest_bit(before, after)
            table = up if after > before else down
            if bit not in table or abs(step.jump_ui) > abs(table[bit]):
                table[bit] = step.jump_ui
            settle.append(step.settle_s)
            print(f"step {before:4d} -> {after:4d} bit {bit}: jump {step.jump_ui:+.5f} UI, "
                  f"settled in {step.settle_s * 1e12:.0f} ps, period {step.before.period * 2e12:.3f} -> "
                  f"{step.after.period * 2e12:.3f} ps", flush=True)

    for name, table in (("dac_jump_up_ui", up), ("dac_jump_down_ui", down)):
        for bit in sorted(table):
            print(f"{name} {bit} {table[bit]:+.5f}")
    kit.figures(
        jump_max_ui=max(abs(value) for value in list(up.values()) + list(down.values())),
        settle_max_ns=max(settle) * 1e9,
        cpu_s=s.cpu_s + kit.stopwatch() - start,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError, ringstep.StepError, ringtable.RingTableError) as error:
        print(f"dac_step: {error}", file=sys.stderr)
        sys.exit(1)
