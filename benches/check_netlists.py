#!/usr/bin/env python3
"""Build check of the lane's netlists: every leaf present, no behavioural element, junctions by the rule, the hierarchy loads in ngspice."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, mismatch

BEHAVIOURAL = re.compile(r"^[befgha]", re.IGNORECASE)
JUNCTIONS = {"asej": kit.FIN_JUNCTION_AREA, "adej": kit.FIN_JUNCTION_AREA,
             "psej": kit.FIN_JUNCTION_PERIMETER, "pdej": kit.FIN_JUNCTION_PERIMETER}


def junction_problems(name, line, params):
    """A transistor must carry each junction of its fin count by the rule."""
    device = line.split()[0]
    values = {}
    for token in line.split()[6:]:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    try:
        fins = mismatch.number(values["nfin"], params)
    except (KeyError, mismatch.MismatchError) as exc:
        return [f"{name}: {device} has no readable fin count ({exc})"]
    problems = []
    for key, per_fin in JUNCTIONS.items():
        if key not in values:
            problems.append(f"{name}: {device} has no {key}")
            continue
        try:
            value = mismatch.number(values[key], params)
        except mismatch.MismatchError as exc:
            problems.append(f"{name}: {device} {key} cannot be read ({exc})")
            continue
        if abs(value - fins * per_fin) > 1e-6 * fins * per_fin:
            problems.append(f"{name}: {device} {key}={value:.4g} off the rule's {fins * per_fin:.4g} for {fins:g} fins")
    return problems


def subckt_params(body):
    params = {}
    for line in body:
        if line.lower().startswith(".param"):
            params.update(mismatch.assignments(line.split()[1:], params))
    return params


def leaf_problems(name, text):
    problems = []
    subckts, top = mismatch.parse(text)
    if name not in subckts:
        problems.append(f"{name}: no .subckt {name}")
    if top:
        problems.append(f"{name}: lines outside the subcircuit: {top[:2]}")
    for body in subckts.values():
        params = subckt_params(body)
        for line in body:
            if line[0].lower() == "n":
                problems += junction_problems(name, line, params)
            if BEHAVIOURAL.match(line):
                problems.append(f"{name}: behavioural element '{line.split()[0]}'")
            if line[0].lower() == "n" and "delvtrand" in line.lower():
                problems.append(f"{name}: device sets its own delvtrand: {line.split()[0]}")
    return problems


def main():
    problems = []
    for leaf in kit.LEAVES:
        path = kit.SPICE / f"{leaf}.sp"
        if not path.is_file():
            problems.append(f"missing leaf {path.relative_to(kit.ROOT)}")
            continue
        problems += leaf_problems(leaf, path.read_text())
    for level in sorted(kit.LEVELS.glob("*.sp")):
        subckts, _ = mismatch.parse(level.read_text())
        for body in subckts.values():
            for line in body:
                if line[0].lower() not in "xc":
                    problems.append(f"{level.name}: element '{line.split()[0]}' in a level (only instances and wire loads belong there)")
    if problems:
        for problem in problems:
            print(problem)
        sys.exit(1)

    setup = kit.Setup("build", kit.LEAVES)
    ports = []
    for line in mismatch.logical_lines((kit.LEVELS / "rx_lane.sp").read_text()):
        if line.lower().startswith(".subckt rx_lane"):
            ports = line.split()[2:]
    deck = (
        "* hierarchy load\n" + setup.includes(["ctle", "ring", "demux", "rx_lane"])
        + "xlane " + " ".join(ports) + " rx_lane\n"
        + ".control\necho hierarchy loaded\nquit 0\n.endc\n.end\n"
    )
    setup.run("load", deck)
    devices = mismatch.devices(mismatch.expand_includes(deck, base=setup.workdir))
    print(f"rx_lane: {len(devices)} transistors, {sum(d[2] for d in devices):g} fins; every leaf present, no behavioural element, every junction by the rule")


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, mismatch.MismatchError) as exc:
        print(f"netlist check failed: {exc}")
        sys.exit(1)
