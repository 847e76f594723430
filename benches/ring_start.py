#!/usr/bin/env python3
"""Ring start-up after reset from an operating point, a supply ramp and the common-mode hold."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from rxbench import kit, period, ringtable  # noqa: E402
from ring import DAC_FULL, TAIL_GUESS, bits  # noqa: E402

CELLS = ["ring_stage", "ring_kick", "ring_dac", "phase_buffer", "rx_bias"]
PENDING = kit.ROOT / "signoff" / "pending"
LIMIT = 2e-9
EDGE = 20e-12
RAMP = 0.5e-9
STEP = 4e-12
HOLD = 0.2e-9
# After the release the ring must start within LIMIT, and then four periods of
# the slowest code are needed to judge it.
AFTER = 2.3e-9

# The operating point is found with reset released, where the ring sits still
# and exactly balanced, and reset is then pulsed. With reset held the kicked
# state has no operating point that ngspice finds.
KICK = 0.05e-9
# After the supply ramp reset is held until the DAC's reference has settled,
# about 5 ns after the ramp ends at tt, and in the lane the rail itself takes
# microseconds. The held ring stands still, so that stretch runs at a coarse
# step, and a second run takes up its final state and releases reset.
RAMP_HOLD = 6e-9
HOLD_STEP = 20e-12
RELEASE = {"operating_point": 0.25e-9, "ramp": HOLD, "common_mode": 0.25e-9}

CODES = {"slow": (0, 0), "fast": (7, DAC_FULL)}
CASES = ("operating_point", "ramp", "common_mode")

# both halves of a stage together, stages alternating
COMMON_MODE = {"p0": 1, "n0": 1, "p1": 0, "n1": 0, "p2": 1, "n2": 1, "p3": 0, "n3": 0}


def netlist(s, band, code, rail, reset, ramp=False):
    """Ring on an ideal rail with its bias through rx_bias; each phase loaded by its route and clock inputs."""
    vdd = s.vdd
    if ramp:
        sources = [f"vring vring 0 pwl 0 0 {RAMP:g} {rail:.6g}", f"vdda vdda 0 pwl 0 0 {RAMP:g} {vdd:g}"]
        reference = f"pwl 0 0 {RAMP:g} 20u"
    else:
        sources = [f"vring vring 0 {rail:.6g}", f"vdda vdda 0 {vdd:g}"]
        reference = "20u"
    lines = [
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9 klu",
        "",
        "* ring rail and bias",
        *sources,
        ringtable.bias_lines(reference),
        "",
        "* reset and codes through the driving gates' resistance",
        reset,
        "Rreset reset_drive rst_n 1k",
    ]
    lines += [f"vband{index} band{index} 0 {level * vdd:g}" for index, level in enumerate(bits(band, 3))]
    lines += [f"vdac{index} dac{index}_drive 0 {level * vdd:g}" for index, level in enumerate(bits(code, 10))]
    lines += [f"Rdac{index} dac{index}_drive dac{index} 1k" for index in range(10)]
    lines += [
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vring 0 ring",
        "* each phase drives its route, a slicer clock input and the demux clock inputs",
    ]
    lines += [f"Cload{phase} ck{phase} 0 {{1f*wire_clock+3.5f}}" for phase in range(8)]
    return "\n".join(lines) + "\n"


def deck(s, case, band, code, name, nodeset="", held=None):
    """One start-up run; held is the final state of the ramp's held stretch, for the ramp case."""
    vdd = s.vdd
    rail = kit.ring_rail(s.corner)
    release = RELEASE[case]
    reset = f"vreset reset_drive 0 pwl 0 0 {release:g} 0 {release + EDGE:g} {vdd}"
    ic = option = ""
    ramp = False
    stop, step = release + AFTER, STEP
    save = ""
    if case == "operating_point":
        reset = f"vreset reset_drive 0 pwl 0 {vdd} {KICK:g} {vdd} {KICK + EDGE:g} 0 {release:g} 0 {release + EDGE:g} {vdd}"
    elif case == "ramp" and held is None:
        reset = "vreset reset_drive 0 0"
        option, nodeset, ramp = " uic", "", True
        stop, step = RAMP + RAMP_HOLD, HOLD_STEP
        save = f"set filetype=ascii\nwrite {name}.raw all"
    elif case == "ramp":
        nodeset = ""
        ic = kit.ic_lines(held, prefix="").rstrip()
    elif case == "common_mode":
        ic = ".ic " + " ".join(f"v(xring.{node})={rail if high else TAIL_GUESS}" for node, high in COMMON_MODE.items())
    lines = [
        f"* ring start-up, {case}, band {band} code {code}",
        netlist(s, band, code, rail, reset, ramp=ramp).rstrip(),
        "",
        nodeset.rstrip(),
        ic,
        f".tran {step:g} {stop:g}{option}",
        ".control",
        "run",
        save or kit.wrdata_lines(f"{name}.txt", ["v(xring.p0)", "v(xring.n0)", "v(ck0)", "v(ck4)"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(time, wave, release, rail):
    """Whether the ring oscillates differentially within LIMIT of the release, and how."""
    for name, values in wave.items():
        if np.shape(values) != np.shape(time):
            raise period.PeriodError(f"{name} has {np.size(values)} samples against {np.size(time)} time points")
    late = time >= release
    reset = (time >= release - HOLD) & (time < release)
    held = np.ptp(wave["p0"][reset] - wave["n0"][reset]) < 0.05
    try:
        node = period.differential(time[late], wave["p0"][late], wave["n0"][late], 0.1, cycles=4)
        clock = period.differential(time[late], wave["ck0"][late], wave["ck4"][late], 0.5 * rail, cycles=4)
    except period.PeriodError as error:
        return False, f"not oscillating differentially: {error}"
    start = max(node.start, clock.start) - release
    detail = (
        f"{'held' if held else 'running'} in reset, start {start * 1e9:.3f} ns, {clock.frequency / 1e9:.4f} GHz, "
        f"ring swing {node.swing / 2:.3f} V a side, correlation {node.correlation:.2f}"
    )
    return start <= LIMIT, detail


def check(s, case, speed, states):
    band, code = CODES[speed]
    name = f"{case}_{speed}"
    held = None
    if case == "ramp":
        s.run(f"{name}_held", deck(s, case, band, code, f"{name}_held"))
        held = {node: value for node, value in kit.read_raw_last(s.workdir / f"{name}_held.raw").items()
                if node.startswith("v(") and "#" not in node}
    s.run(name, deck(s, case, band, code, name, ringtable.nodeset_lines(states[code], "xring."), held))
    wave = kit.read_wrdata(s.workdir / f"{name}.txt", ["p0", "n0", "ck0", "ck4"])
    return judge(wave["time"], wave, RELEASE[case], kit.ring_rail(s.corner))


def pending_keys(text):
    """Keys of the pending list: the first word of each row that is not a comment."""
    keys = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def unlisted(misses, keys):
    """Missed cases that no pending row names, as ring_start_CASE or ring_start_CASE_SPEED."""
    return [miss for miss in misses
            if f"ring_start_{miss}" not in keys and f"ring_start_{re.sub(r'_(slow|fast)$', '', miss)}" not in keys]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    args = parser.parse_args()
    s = kit.Setup("ring_start", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, ring rail {kit.ring_rail(s.corner):g} V")
    if not PENDING.is_file():
        raise kit.BenchError(f"missing {PENDING}")
    keys = pending_keys(PENDING.read_text())

    # DAC operating points at both codes, the start of every operating point
    states = ringtable.cell_currents(s, TAIL_GUESS, name="dac", codes=(DAC_FULL,))["states"]
    misses = []
    for case in CASES:
        for speed in CODES:
            ok, detail = check(s, case, speed, states)
            if not ok:
                misses.append(f"{case}_{speed}")
            print(f"case {case}_{speed} {'ok' if ok else 'miss'} {detail}", flush=True)

    print(f"ring_start_misses = {len(misses)}")
    print(f"cpu_s = {s.cpu_s + kit.stopwatch() - start:.1f}")
    open_misses = unlisted(misses, keys)
    if open_misses:
        raise kit.BenchError(f"start-up missed in {', '.join(open_misses)}, which signoff/pending does not list")
    if misses:
        print(f"missed cases listed in signoff/pending: {', '.join(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError, ringtable.RingTableError) as error:
        print(f"ring_start: {error}", file=sys.stderr)
        sys.exit(1)
