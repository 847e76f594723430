#!/usr/bin/env python3
"""Ring regulator: supply rejection, load regulation, start-up and headroom with the ring as its load."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, period, rawfile, regulation  # noqa: E402

CELLS = ["ring_regulator", "rx_bias", "ring_stage", "ring_kick", "ring_dac", "phase_buffer"]

# the ring at its heaviest point, as in the headroom requirement
BAND = 7
CODE = 1023
IREF = 20e-6
REJECTION_FREQS = (1e6, 10e6, 20e6)
REJECTION_UPTO = 20e6

# vdda steps for the DAC reference's supply sensitivity
SUPPLY_STEP = 0.01

# load on the rail from 1 mA under the running ring's current to about what it
# draws in reset, 2 mA over
LOAD_LESS = 1.0e-3
LOAD_MORE = 2.25e-3
LOAD_STEP = 0.25e-3

# start-up: the supplies ramp, then the reference current, with the ring in
# reset until the rail has settled; then reset is released and the ring runs
# at a 3 ps step from the saved state, its last nanosecond giving the running figures
RAMP = 20e-9
REFERENCE_EDGE = 1e-9

# The ramp has stopped with "timestep too small" while the rail rose through 0.2
# to 0.3 V, at points that moved with the corner and with every change to the
# DAC, and each of these settings has run where another stopped. The settling
# time moved by 1 ns at ss 100 C between backward Euler and the trapezoidal rule.
SETTLE_OPTIONS = (
    ".option method=gear maxord=1",
    ".option trtol=1",
    ".option method=gear trtol=1 reltol=1e-4",
)
SETTLE_STOP = 300e-9
SETTLE_BAND = 0.005
STEP = 3e-12
RELEASE_STOP = 3.0e-9
RUN_WINDOW = 1.0e-9

# the DAC falls this far under the line through its currents at the running
# tail and 50 mV above it, at its compliance
COMPLIANCE_FRACTION = 1e-3
COMPLIANCE_SPAN = 0.05

# gate load of the two phase buffers on each ring node, 16 fins each
BUFFER_INPUTS = 2e-15

START = {"p0": "high", "n0": "low", "p1": "low", "n1": "high", "p2": "high", "n2": "low", "p3": "low", "n3": "high"}


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def loads():
    """A slicer clock pin, its route and four demux clock inputs on every phase, div2 on ck0 and ck3.

    Each slicer and div2 is 1 fF, its clock pin at mid swing. With the slicers
    and div2 themselves on the phases the release run took twice as long, and
    their clock pins draw little of the rail's current.
    """
    lines = []
    for phase in range(8):
        lines += [f"Cslicer{phase} ck{phase} 0 1f", f"Croute{phase} ck{phase} 0 {{1f*wire_clock}}",
                  f"Cdemux{phase} ck{phase} 0 0.5f"]
    lines += ["Cdiv0 ck0 0 1f", "Cdiv3 ck3 0 1f"]
    return "\n".join(lines)


def unbuffered_ring():
    """The ring level without its phase buffers, their input load as a capacitor on each ring node.

    A supply ramp with the ring in reset stops with "timestep too small" where
    the odd buffers' restore latches pass their midpoint at about 0.25 V of
    rail, so the ramp runs without them and reset is released with them.
    """
    lines = []
    for line in (kit.LEVELS / "ring.sp").read_text().splitlines():
        if re.match(r"\s*(xbuffer|\*)", line, re.IGNORECASE):
            continue
        line = re.sub(r"^(\.subckt\s+)ring\b", r"\1ring_unbuffered", line, flags=re.IGNORECASE)
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            lines += [f"Cbuffers_{node} {node} vss {BUFFER_INPUTS:g}" for node in START]
            line = ".ends ring_unbuffered"
        lines.append(line)
    text = "\n".join(lines)
    if "ring_unbuffered" not in text or "Cbuffers_p0" not in text:
        raise kit.BenchError("the ring level could not be read without its buffers")
    return text + "\n"


def netlist(s, supplies, reset, reference=None, buffered=True):
    """Bias, regulator and ring with its loads; the supplies and reset come from the caller."""
    lines = [
        s.includes(levels=["ring"]).rstrip(),
        "" if buffered else unbuffered_ring().rstrip(),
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
        + " rst_n ibdac " + " ".join(f"ck{phase}" for phase in range(8))
        + f" vring_ring 0 {'ring' if buffered else 'ring_unbuffered'}",
        "",
        "* ring loads",
        loads(),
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
    average current at band 7, code 1023 from the release run, as a current sink.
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
        # Each sweep starts from the nominal load and walks outward, because a cold
        # operating point at 1 mA less load failed at ss 100 C.
        f"dc Iextra 0 {LOAD_MORE:g} {LOAD_STEP:g}",
        kit.wrdata_lines("load_more.txt", ["v(vring)"]).rstrip(),
        f"dc Iextra 0 {-LOAD_LESS:g} {-LOAD_STEP:g}",
        kit.wrdata_lines("load_less.txt", ["v(vring)"]).rstrip(),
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


def settle_deck(s, option):
    """Supplies ramp from zero with the ring in reset, and the reference current after them.

    An ideal reference current ramping with vdda drove iref several volts below
    ground while the supply could not yet carry it, so it steps up in 1 ns
    after the supplies. The final state is kept.
    """
    return "\n".join([
        "* ring regulator: start-up from a supply ramp, ring in reset",
        netlist(s, ramp_supplies(), "vreset reset_drive 0 0",
                reference=f"Iref iref 0 pwl 0 0 {RAMP:g} 0 {RAMP + REFERENCE_EDGE:g} {IREF:g}",
                buffered=False).rstrip(),
        option,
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
    """Reset released from the settled state, then the ring running at band 7, code 1023.

    The ring must run differentially within 2 ns, and its last nanosecond gives
    the running rail, tail and current.
    """
    cards = [f".ic v({node})={value:.6g}" for node, value in state.items()]
    return "\n".join([
        "* ring regulator: reset released after the start-up, ring running",
        netlist(s, steady_supplies(), "vreset reset_drive 0 pwl 0 0 20p {vdd}").rstrip(),
        "\n".join(cards),
        f".tran {STEP:g} {RELEASE_STOP:g} 0 {STEP:g}",
        ".control",
        "run",
        kit.wrdata_lines("release.txt", ["v(xring.p0)", "v(xring.n0)", "v(vring)", "v(xring.tail)",
                                         "v(ck0)", "v(ck4)", "i(vring_current)"]).rstrip(),
        ".endc",
        ".end",
    ]) + "\n"


DRIVEN = re.compile(r"(vddc|vdda|vddd|reset_drive|band\d|dac\d_drive)")


def saved_state(path):
    """Node voltages at the end of a run's binary raw file, which is then deleted."""
    try:
        return node_state(rawfile.read_last(path))
    except rawfile.RawError as exc:
        raise kit.BenchError(str(exc)) from exc
    finally:
        path.unlink(missing_ok=True)


def node_state(raw):
    """Node voltages of a saved state, less the nets that sources drive."""
    state = {}
    for name, value in raw.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1) or DRIVEN.fullmatch(match.group(1)):
            continue
        state[match.group(1)] = value
    if "vring" not in state or "xring.p0" not in state or "xring.tail" not in state:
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

    # start-up from a supply ramp, then reset released from the settled state
    for option in SETTLE_OPTIONS:
        try:
            s.run("settle", settle_deck(s, option))
            break
        except kit.BenchError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"start-up with '{option}' stopped with \"timestep too small\", run again", flush=True)
    else:
        raise kit.BenchError("the start-up stopped with \"timestep too small\" under every setting")
    settle = kit.read_wrdata(s.workdir / "settle.txt", ["rail"])
    startup = regulation.settle_time(settle["time"], settle["rail"], SETTLE_BAND, start=RAMP)
    overshoot = float(np.max(settle["rail"]) - settle["rail"][-1])
    s.run("release", release_deck(s, saved_state(s.workdir / "settle.raw")))
    wave = kit.read_wrdata(s.workdir / "release.txt", ["p0", "n0", "rail", "tail", "ck0", "ck4", "current"])
    ring_start = period.differential(wave["time"], wave["p0"], wave["n0"], min_swing=0.1).start
    print(f"rail within {SETTLE_BAND * 1e3:g} mV {startup * 1e9:.1f} ns after a {RAMP * 1e9:g} ns ramp, "
          f"overshoot {overshoot * 1e3:.1f} mV; ring steady {ring_start * 1e9:.3f} ns after reset")

    # the ring running at band 7, code 1023 over the last nanosecond
    late = wave["time"] >= RELEASE_STOP - RUN_WINDOW
    clock = wave["ck0"][late] - wave["ck4"][late]
    rising, falling = (period.crossings(wave["time"][late], clock, 0.0, edge, hysteresis=0.1 * s.vdd)
                       for edge in ("rising", "falling"))
    edges = rising if rising.size >= falling.size else falling
    if edges.size < 2:
        raise kit.BenchError(f"the ring shows {edges.size} clock edges in its last {RUN_WINDOW * 1e9:g} ns")
    rail = period.average(wave["time"], wave["rail"], edges[0], edges[-1])
    tail = period.average(wave["time"], wave["tail"], edges[0], edges[-1])
    ring = period.average(wave["time"], wave["current"], edges[0], edges[-1])
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    pass_v = s.vdd - rail

    # the DAC's compliance on that rail
    s.run("dac", dac_deck(s, rail, tail))
    dac = kit.read_wrdata(s.workdir / "dac.txt", ["current"])
    limit = regulation.compliance(dac["time"], dac["current"], tail, COMPLIANCE_FRACTION, COMPLIANCE_SPAN)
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
    more = kit.read_wrdata(s.workdir / "load_more.txt", ["rail"])
    less = kit.read_wrdata(s.workdir / "load_less.txt", ["rail"])
    extra = np.concatenate([less["time"][:0:-1], more["time"]])
    rail_load = np.concatenate([less["rail"][:0:-1], more["rail"]])
    slope, span = regulation.load_regulation(extra + ring, rail_load)
    print(f"regulator draws {quiescent * 1e3:.3f} mA of its own")
    print("rejection " + ", ".join(f"{value:.1f} dB at {f / 1e6:g} MHz" for f, value in zip(REJECTION_FREQS, at))
          + f", least {worst:.1f} dB from 1 kHz to 20 MHz, {worst_both:.1f} dB with vdda moving too")
    print(f"DAC reference {np.mean(reference['current']) * 1e6:.3f} uA, {reference_ppm:+.2f} ppm/mV of vdda")
    print(f"load {(ring - LOAD_LESS) * 1e3:.2f} to {(ring + LOAD_MORE) * 1e3:.2f} mA: "
          f"{slope:.3f} mV/mA, rail spans {span * 1e3:.2f} mV")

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
