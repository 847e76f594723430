#!/usr/bin/env python3
"""Ring regulator: supply rejection, load regulation, start-up and headroom with the ring as its load."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, period, rawfile, regulation  # noqa: E402

CELLS = ["ring_regulator", "rx_bias", "ring_stage", "ring_dac", "phase_buffer", "slicer", "div2"]

# the ring at its heaviest point, as in the headroom requirement
BAND = 7
CODE = 1023
IREF = 20e-6
REJECTION_FREQS = (1e6, 10e6, 20e6)
REJECTION_UPTO = 20e6

# vdda steps for the DAC reference's supply sensitivity
SUPPLY_STEP = 0.01

# extra load on the rail, on top of the ring's own current
LOAD_STEPS = np.arange(-1.0e-3, 1.5e-3 + 1e-9, 0.25e-3)

# running ring for the headroom figures
STEP = 3e-12
RUN_STOP = 1.2e-9
RUN_SETTLE = 0.4e-9
RAIL_GUESS = 0.55
TAIL_GUESS = 0.28

# start-up: supplies and reference ramp together, the ring stays in reset until
# the rail has settled, then runs at a 3 ps step from the saved state
RAMP = 20e-9
SETTLE_STOP = 300e-9
SETTLE_BAND = 0.005
START_STOP = 2.3e-9
START_LIMIT = 2e-9

# the DAC falls this far below its running current at its compliance
COMPLIANCE_FRACTION = 1e-3

START = {"p0": "high", "n0": "low", "p1": "low", "n1": "high", "p2": "high", "n2": "low", "p3": "low", "n3": "high"}


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loads(lumped=False):
    """A slicer clock, its route and four demux clock inputs on every phase, div2 on ck0 and ck3.

    Lumped loads put 1 fF (a slicer's clock pin at mid swing) in place of each
    slicer and of div2, because a supply ramp with slicers on the phases stops
    with "timestep too small" once the rail passes about 0.2 V.
    """
    lines = [] if lumped else ["vslice_p slice_p 0 0.46", "vslice_n slice_n 0 0.44", "vtrim trim 0 0.2"]
    for phase in range(8):
        if lumped:
            lines.append(f"Cslicer{phase} ck{phase} 0 1f")
        else:
            lines += [
                f"Xslicer{phase} slice_p slice_n ck{phase} trim trim q{phase} qb{phase} vddd 0 slicer",
                f"Cq{phase} q{phase} 0 0.15f",
                f"Cqb{phase} qb{phase} 0 0.15f",
            ]
        lines += [f"Croute{phase} ck{phase} 0 {{1f*wire_clock}}", f"Cdemux{phase} ck{phase} 0 0.5f"]
    if lumped:
        lines += ["Cdiv0 ck0 0 1f", "Cdiv3 ck3 0 1f"]
    else:
        lines += ["Xdiv ck0 ck3 rst_n clk2g select vddd 0 div2", "Cclk2g clk2g 0 2f", "Cselect select 0 1f"]
    return "\n".join(lines)


def netlist(s, supplies, reset, reference=None, lumped=False):
    """Bias, regulator and ring with its loads; the supplies and reset come from the caller."""
    lines = [
        s.includes(levels=["ring"]).rstrip(),
        ".option rshunt=1e9",
        "",
        "* supplies",
        supplies,
        "",
        "* bench reference current into rx_bias, CTLE tails as diodes",
        reference or f"Iref iref 0 {IREF:g}",
        "Xbias iref ib1 ib2 ibdac ibreg vdda 0 rx_bias",
        f"Nctle1 ib1 ib1 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        f"Nctle2 ib2 ib2 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        "",
        "* regulator, with the ring's current measured on its way out",
        "Xreg vddc vring ibreg 0 ring_regulator",
        "vring_current vring vring_ring 0",
        "Iextra vring 0 0",
        "",
        "* reset and codes through the driving gates' resistance",
        reset,
        "Rreset reset_drive rst_n 1k",
    ]
    lines += [f"vband{index} band{index} 0 {bit * s.vdd:g}" for index, bit in enumerate(bits(BAND, 3))]
    lines += [f"vdac{index} dac{index}_drive 0 {bit * s.vdd:g}" for index, bit in enumerate(bits(CODE, 10))]
    lines += [f"Rdac{index} dac{index}_drive dac{index} 1k" for index in range(10)]
    lines += [
        "Xring band0 band1 band2 " + " ".join(f"dac{index}" for index in range(10))
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8)) + " vring_ring 0 ring",
        "",
        "* ring loads",
        loads(lumped),
    ]
    return "\n".join(lines) + "\n"


def steady_supplies(ac=False):
    return "\n".join([
        f"vddc vddc 0 {{vdd}}{' ac 1' if ac else ''}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
    ])


def operating_deck(s, ring_current):
    """Rejection from vddc, load regulation and quiescent current with the ring as its running current.

    The ring has no steady state to linearise while it runs, and in reset its
    kick fights the stage it holds, so the AC run loads the rail with the ring's
    average current at band 7, code 1023 from the running deck, as a current sink.
    The ring's own conductance (about 2.4 mS at tt) would only add to the
    rejection, so it is left out.
    """
    return "\n".join([
        "* ring regulator: operating point, rejection and load regulation",
        s.includes().rstrip(),
        ".option rshunt=1e9",
        steady_supplies(ac=True),
        f"Iref iref 0 {IREF:g}",
        "Xbias iref ib1 ib2 ibdac ibreg vdda 0 rx_bias",
        f"Nctle1 ib1 ib1 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        f"Nctle2 ib2 ib2 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        "vdac_current ibdac ibdac_load 0",
        f"Ndac ibdac_load ibdac_load 0 0 nmos_lvt l=20n nfin=16 {kit.junctions(16)}",
        "Xreg vddc vring ibreg 0 ring_regulator",
        f"Iring vring 0 {ring_current:.6g}",
        "Iextra vring 0 0",
        ".control",
        "op",
        "echo OP rail=$&v(vring) supply=$&i(vddc)",
        "ac dec 20 1e3 1e9",
        "let gain = db(v(vring))",
        kit.wrdata_lines("rejection.txt", ["gain"]).rstrip(),
        "alter @vdda[acmag]=1",
        "ac dec 20 1e3 1e9",
        "let gain = db(v(vring))",
        kit.wrdata_lines("rejection_both.txt", ["gain"]).rstrip(),
        f"dc vdda {s.vdd - SUPPLY_STEP:.6g} {s.vdd + SUPPLY_STEP:.6g} {SUPPLY_STEP:g}",
        kit.wrdata_lines("dac_supply.txt", ["i(vdac_current)"]).rstrip(),
        "dc Iextra " + " ".join(f"{value:.6g}" for value in (LOAD_STEPS[0], LOAD_STEPS[-1], LOAD_STEPS[1] - LOAD_STEPS[0])),
        kit.wrdata_lines("load.txt", ["v(vring)"]).rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


def parse_op(log):
    match = re.search(r"^OP rail=(\S+) supply=(\S+)", log, re.MULTILINE)
    if not match:
        raise kit.BenchError("operating point line missing from the log")
    try:
        rail, supply = (float(value) for value in match.groups())
    except ValueError as exc:
        raise kit.BenchError(f"garbled operating point line: {match.group(0)}") from exc
    # a source's current flows into its + node, so a supply delivering current reads negative
    return rail, -supply


def running_deck(s, rail, tail):
    """The ring running at band 7, code 1023, from a differential start at its running levels."""
    cards = [f"v(xring.{node})={rail if level == 'high' else tail:.4g}" for node, level in START.items()]
    cards.append(f"v(xring.tail)={tail:.4g}")
    return "\n".join([
        f"* ring regulator: ring running at band {BAND}, code {CODE}",
        netlist(s, steady_supplies(), "vreset reset_drive 0 {vdd}").rstrip(),
        ".ic " + " ".join(cards),
        f".tran {STEP:g} {RUN_STOP:g} 0 {STEP:g}",
        ".control",
        "run",
        kit.wrdata_lines("running.txt", ["v(vring)", "v(xring.tail)", "v(ck0)", "v(ck4)", "i(vring_current)"]).rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


def dac_deck(s, rail, tail):
    """The DAC alone at code 1023 on the measured rail, fed by rx_bias, its tail swept."""
    lines = [
        "* ring regulator: DAC compliance on the measured rail",
        s.includes().rstrip(),
        ".option rshunt=1e9",
        f"vrail vring 0 {rail:.6g}",
        "vdda vdda 0 {vdd}",
        f"Iref iref 0 {IREF:g}",
        "Xbias iref ib1 ib2 ibdac ibreg vdda 0 rx_bias",
        f"Nctle1 ib1 ib1 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        f"Nctle2 ib2 ib2 0 0 nmos_lvt l=20n nfin=20 {kit.junctions(20)}",
        f"Nreg ibreg ibreg 0 0 nmos_lvt l=20n nfin=8 {kit.junctions(8)}",
        f"vtail tail 0 {tail:.6g}",
    ]
    lines += [f"vdac{index} dac{index} 0 {bit * s.vdd:g}" for index, bit in enumerate(bits(CODE, 10))]
    lines += [
        "Xdac " + " ".join(f"dac{index}" for index in range(10)) + " ibdac tail vring 0 ring_dac",
        ".control",
        f"dc vtail 0.05 {rail:.6g} 0.0025",
        "let current = -i(vtail)",
        kit.wrdata_lines("dac.txt", ["current"]).rstrip(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_supplies():
    ramp = f"pwl 0 0 {RAMP:g} {{vdd}}"
    return "\n".join([f"vddc vddc 0 {ramp}", f"vdda vdda 0 {ramp}", f"vddd vddd 0 {ramp}"])


def settle_deck(s):
    """Supplies and reference ramp from zero with the ring in reset; the final state is kept."""
    return "\n".join([
        "* ring regulator: start-up from a supply ramp, ring in reset",
        netlist(s, ramp_supplies(), "vreset reset_drive 0 0", reference=f"Iref iref 0 pwl 0 0 {RAMP:g} {IREF:g}",
                lumped=True).rstrip(),
        # With the default step control the ramp stopped with "timestep too small"
        # where the phase buffers' latches pass 0.25 V of rail; these settings ran at every corner.
        ".option method=gear trtol=1 reltol=1e-4",
        f".tran 1n {SETTLE_STOP:g}",
        ".control",
        "run",
        kit.wrdata_lines("settle.txt", ["v(vring)"]).rstrip(),
        "set filetype=binary",
        "write settle.raw",
        ".endc",
        ".end",
    ]) + "\n"


def release_deck(s, state):
    """Reset released from the settled state; the ring must run differentially within 2 ns."""
    cards = [f".ic v({node})={value:.6g}" for node, value in state.items()]
    return "\n".join([
        "* ring regulator: reset released after the start-up",
        netlist(s, steady_supplies(), "vreset reset_drive 0 pwl 0 0 20p {vdd}", lumped=True).rstrip(),
        "\n".join(cards),
        f".tran {STEP:g} {START_STOP:g} 0 {STEP:g}",
        ".control",
        "run",
        kit.wrdata_lines("release.txt", ["v(xring.p0)", "v(xring.n0)", "v(vring)"]).rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


DRIVEN = re.compile(r"(vddc|vdda|vddd|reset_drive|band\d|dac\d_drive)")


def node_state(raw):
    """Node voltages of a saved state, less the nets that sources drive."""
    state = {}
    for name, value in raw.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1) or DRIVEN.fullmatch(match.group(1)):
            continue
        state[match.group(1)] = value
    if "vring" not in state or "xring.p0" not in state:
        raise kit.BenchError("saved state lacks the rail or the ring's nodes")
    return state


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    s = kit.Setup("regulator", CELLS, corner_name=args.corner, temp=args.temp, wire_scale=args.wire_scale)
    start = kit.stopwatch()
    print(f"corner {s.corner}, {s.temp:g} C, {s.vdd:g} V, wire_scale {s.wire_scale:g}")

    # the ring running at band 7, code 1023 on the regulated rail
    s.run("running", running_deck(s, RAIL_GUESS, TAIL_GUESS))
    wave = kit.read_wrdata(s.workdir / "running.txt", ["rail", "tail", "ck0", "ck4", "current"])
    late = wave["time"] >= RUN_SETTLE
    clock = wave["ck0"][late] - wave["ck4"][late]
    rising, falling = (period.crossings(wave["time"][late], clock, 0.0, edge, hysteresis=0.1 * s.vdd)
                       for edge in ("rising", "falling"))
    edges = rising if rising.size >= falling.size else falling
    if edges.size < 2:
        raise kit.BenchError(f"the ring shows {edges.size} clock edges after {RUN_SETTLE * 1e9:g} ns, not running")
    rail = period.average(wave["time"], wave["rail"], edges[0], edges[-1])
    tail = period.average(wave["time"], wave["tail"], edges[0], edges[-1])
    ring = period.average(wave["time"], wave["current"], edges[0], edges[-1])
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    pass_v = s.vdd - rail

    # the DAC's compliance on that rail
    s.run("dac", dac_deck(s, rail, tail))
    dac = kit.read_wrdata(s.workdir / "dac.txt", ["current"])
    limit = regulation.compliance(dac["time"], dac["current"], tail, COMPLIANCE_FRACTION)
    print(f"ring at {frequency / 1e9:.3f} GHz draws {ring * 1e3:.3f} mA: rail {rail:.4f} V, "
          f"{pass_v * 1e3:.1f} mV across the pass device, tail {tail:.4f} V over a DAC compliance of {limit:.4f} V")

    # rejection and load regulation with the ring's running current as the load
    log = s.run("operating", operating_deck(s, ring))
    _, supply = parse_op(log)
    quiescent = supply - ring
    ac = kit.read_wrdata(s.workdir / "rejection.txt", ["gain"])
    worst = regulation.worst_rejection(ac["time"], ac["gain"], REJECTION_UPTO)
    at = [regulation.rejection_at(ac["time"], ac["gain"], f) for f in REJECTION_FREQS]
    both = kit.read_wrdata(s.workdir / "rejection_both.txt", ["gain"])
    worst_both = regulation.worst_rejection(both["time"], both["gain"], REJECTION_UPTO)
    reference = kit.read_wrdata(s.workdir / "dac_supply.txt", ["current"])
    reference_ppm = regulation.ppm_per_mv(reference["time"], reference["current"])
    load = kit.read_wrdata(s.workdir / "load.txt", ["rail"])
    slope, span = regulation.load_regulation(load["time"] + ring, load["rail"])
    print(f"regulator draws {quiescent * 1e3:.3f} mA of its own")
    print("rejection " + ", ".join(f"{value:.1f} dB at {f / 1e6:g} MHz" for f, value in zip(REJECTION_FREQS, at))
          + f", least {worst:.1f} dB from 1 kHz to 20 MHz, {worst_both:.1f} dB with vdda moving too")
    print(f"DAC reference {np.mean(reference['current']) * 1e6:.3f} uA, {reference_ppm:+.2f} ppm/mV of vdda")
    print(f"load {(ring + LOAD_STEPS[0]) * 1e3:.2f} to {(ring + LOAD_STEPS[-1]) * 1e3:.2f} mA: "
          f"{slope:.3f} mV/mA, rail spans {span * 1e3:.2f} mV")

    # start-up from a supply ramp, then reset released from the settled state
    s.run("settle", settle_deck(s))
    settle = kit.read_wrdata(s.workdir / "settle.txt", ["rail"])
    startup = regulation.settle_time(settle["time"], settle["rail"], SETTLE_BAND, start=RAMP)
    overshoot = float(np.max(settle["rail"]) - settle["rail"][-1])
    raw = s.workdir / "settle.raw"
    try:
        state = node_state(rawfile.read_last(raw))
    except rawfile.RawError as exc:
        raise kit.BenchError(str(exc)) from exc
    finally:
        raw.unlink(missing_ok=True)
    s.run("release", release_deck(s, state))
    release = kit.read_wrdata(s.workdir / "release.txt", ["p0", "n0", "rail"])
    ring_start = period.differential(release["time"], release["p0"], release["n0"], min_swing=0.1).start
    print(f"rail within {SETTLE_BAND * 1e3:g} mV {startup * 1e9:.1f} ns after a {RAMP * 1e9:g} ns ramp, "
          f"overshoot {overshoot * 1e3:.1f} mV; ring steady {ring_start * 1e9:.3f} ns after reset")

    kit.figures(
        rejection_db=worst,
        rejection_1mhz_db=at[0],
        rejection_10mhz_db=at[1],
        rejection_20mhz_db=at[2],
        rejection_both_db=worst_both,
        dac_reference_ppm_per_mv=reference_ppm,
        rail_v=rail,
        ring_ma=ring * 1e3,
        quiescent_ma=quiescent * 1e3,
        load_regulation_mv_per_ma=slope,
        pass_v=pass_v,
        dac_margin_mv=(tail - limit) * 1e3,
        startup_ns=startup * 1e9,
        ring_start_ns=ring_start * 1e9,
        cpu_s=s.cpu_s + kit.stopwatch() - start,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, period.PeriodError, regulation.RegulationError) as error:
        print(f"regulator: {error}", file=sys.stderr)
        sys.exit(1)
