#!/usr/bin/env python3
"""rx_logic through the stock OpenROAD flow: cells after synthesis, slack at each corner, route violations, derate, and power with
the simulated activity of a locked lane and vectorless."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench.kit import BenchError, figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STEM = Path("logs") / "asap7" / "rx_logic" / "base"
REPORTS = Path("reports") / "asap7" / "rx_logic" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PREFIX = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}
# flow/run.sh prints this when the key of the implementation's inputs still holds
REUSED = re.compile(r"^flow: the routed design of key \w+ is reused$", re.MULTILINE)
# OpenROAD's own messages can land inside a section when timing updates
TOOL_MESSAGE = re.compile(r"\[(INFO|WARNING) [A-Z]+-\d+\]")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text, source):
    """Blocks of an analysis log between its '== name' markers, which must reach '== end'."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise BenchError(f"{source}: section {name} appears twice")
            found[name] = []
        elif name is not None and not TOOL_MESSAGE.match(line):
            found[name].append(line)
    if "end" not in found:
        raise BenchError(f"{source}: the analysis did not finish (no '== end')")
    return found


def section(blocks, name, source):
    if name not in blocks:
        raise BenchError(f"{source}: no section {name}")
    return blocks[name]


# synthesis

STAT_KEYWORDS = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
                 "memories", "memory bits", "processes", "cells", "submodules"}


def read_cells(text, source="synthesis report"):
    """Cells and flops of the whole design from the flow's Yosys statistics, checked against its cell list."""
    headings = re.findall(r"^=== (.+) ===\s*$", text, re.MULTILINE)
    if "design hierarchy" in headings:
        start = re.search(r"^=== design hierarchy ===\s*$", text, re.MULTILINE).end()
    elif len(headings) == 1:
        start = re.search(r"^=== .+ ===\s*$", text, re.MULTILINE).end()
    else:
        raise BenchError(f"{source}: no statistics of the whole design")
    cells = None
    listed = []
    for line in text[start:].splitlines():
        words = line.split()
        if len(words) < 3 or not re.fullmatch(r"\d+", words[0]):
            continue
        name = " ".join(words[2:])
        if name == "cells":
            if cells is not None:
                raise BenchError(f"{source}: two cell totals")
            cells = int(words[0])
        elif name == "submodules":
            break
        elif cells is not None and name not in STAT_KEYWORDS:
            if len(words) != 3:
                raise BenchError(f"{source}: unreadable line in the cell list: {line.strip()}")
            listed.append((name, int(words[0])))
    if cells is None:
        raise BenchError(f"{source}: no cell total")
    # cells of kept submodules are in the total but listed under them
    if sum(count for _, count in listed) != cells:
        raise BenchError(f"{source}: the cell list sums to {sum(count for _, count in listed)}, not the total {cells}")
    flops = sum(count for name, count in listed if name.startswith(("DFF", "SDF")))
    return cells, flops


# timing

def time_unit_ns(lines, source):
    for line in lines:
        match = re.fullmatch(r"\s*time\s+(\d+)\s*([fpnum]?)s\s*", line)
        if match:
            return float(match.group(1)) * PREFIX[match.group(2)]
    raise BenchError(f"{source}: no time unit in the units section")


def worst_slack_ns(lines, kind, unit_ns, source):
    values = []
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*worst slack {kind} ({NUMBER})\s*", line)
        if not match:
            raise BenchError(f"{source}: unreadable line in the {kind} slack section: {line.strip()}")
        values.append(float(match.group(1)) * unit_ns)
    if len(values) != 1:
        raise BenchError(f"{source}: expected one worst {kind} slack, found {len(values)}")
    return values[0]


def read_timing(text, source="timing report"):
    """Setup and hold slack in ns from one corner's analysis log."""
    blocks = sections(text, source)
    problems = [line.strip() for line in section(blocks, "checks", source) if line.strip()]
    if problems:
        raise BenchError(f"{source}: the timing checks found: {'; '.join(problems[:5])}")
    unit = time_unit_ns(section(blocks, "units", source), source)
    setup = worst_slack_ns(section(blocks, "setup", source), "max", unit, source)
    hold = worst_slack_ns(section(blocks, "hold", source), "min", unit, source)
    return setup, hold


# derate

DERATE_AXES = (("early", "late"), ("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall"))


def read_derate_pct(text, source="written SDC"):
    """The least derate in percent on cell and net delays, early and late, clock and data, both edges."""
    if not re.search(r"^\s*create_clock\b", text, re.MULTILINE):
        raise BenchError(f"{source}: not a constraint dump (no create_clock)")
    margins = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            # a derate on named objects covers only those
            continue
        try:
            factor = float(values[0])
        except ValueError as exc:
            raise BenchError(f"{source}: garbled derate: {line.strip()}") from exc
        if "cell_check" in flags and not flags & {"cell_delay", "net_delay"}:
            continue
        chosen = [[value for value in axis if value in flags] or list(axis) for axis in DERATE_AXES]
        for side in chosen[0]:
            margin = 1.0 - factor if side == "early" else factor - 1.0
            for kind in chosen[1]:
                for path in chosen[2]:
                    for edge in chosen[3]:
                        key = (side, kind, path, edge)
                        margins[key] = min(margins.get(key, margin), margin)
    keys = [(side, kind, path, edge) for side in DERATE_AXES[0] for kind in DERATE_AXES[1]
            for path in DERATE_AXES[2] for edge in DERATE_AXES[3]]
    return 100.0 * min(margins.get(key, 0.0) for key in keys)


# routing

def read_violations(text, source="detailed route log"):
    """Violations after the last iteration of the detailed router."""
    if "Complete detail routing" not in text:
        raise BenchError(f"{source}: detailed routing did not complete")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise BenchError(f"{source}: no violation count")
    try:
        return int(counts[-1])
    except ValueError as exc:
        raise BenchError(f"{source}: garbled violation count {counts[-1]}") from exc


# power

# A locked lane's decisions toggle at 0.5 a clk2g cycle, with clk2g at 2 GHz.
# Over the simulation's 2 us window each decision came within 8% of that.
DECISION_RATE = 0.5 * 2.0e9
DECISION_TOLERANCE = 0.10
# Every net of the routed netlist with a driver should be in the simulation's dump.
LEAST_ANNOTATED = 0.99


def check_activity(text, source="power report"):
    """The power analysis must take nearly every net's activity from the simulation, clock every
    register and see the decisions toggle at 0.5 a clk2g cycle."""
    pins = rates = nets = None
    for line in section(sections(text, source), "activity", source):
        if not line.strip():
            continue
        clocked = re.fullmatch(r"\s*register clock pins (\d+) without activity (\d+)\s*", line)
        decisions = re.fullmatch(r"\s*decisions per second (\S+) to (\S+)\s*", line)
        simulated = re.fullmatch(r"\s*nets from simulation (\d+) of (\d+) over (\S+) us\s*", line)
        if clocked and pins is None:
            pins = int(clocked.group(1)), int(clocked.group(2))
        elif decisions and rates is None:
            try:
                rates = float(decisions.group(1)), float(decisions.group(2))
            except ValueError as exc:
                raise BenchError(f"{source}: garbled decision rate: {line.strip()}") from exc
        elif simulated and nets is None:
            try:
                nets = int(simulated.group(1)), int(simulated.group(2)), float(simulated.group(3))
            except ValueError as exc:
                raise BenchError(f"{source}: garbled simulation window: {line.strip()}") from exc
        else:
            raise BenchError(f"{source}: unreadable line in the activity section: {line.strip()}")
    if pins is None or rates is None or nets is None:
        raise BenchError(f"{source}: the activity section lacks the simulated nets, the clock pins or the decision rate")
    if nets[1] == 0 or nets[0] < LEAST_ANNOTATED * nets[1] or not (math.isfinite(nets[2]) and nets[2] > 0):
        raise BenchError(f"{source}: the simulation gave {nets[0]} of {nets[1]} nets over {nets[2]} us")
    if pins[0] == 0 or pins[1] != 0:
        raise BenchError(f"{source}: {pins[1]} of {pins[0]} register clock pins have no activity")
    if not all(math.isfinite(rate) and abs(rate / DECISION_RATE - 1) <= DECISION_TOLERANCE for rate in rates):
        raise BenchError(f"{source}: decisions toggle at {rates[0]} to {rates[1]} a second, "
                         f"not {DECISION_RATE:.3g} within {DECISION_TOLERANCE:.0%}")


def read_power_mw(text, source="power report", name="power"):
    """Total of the power report in section `name`: power with the simulated activity, vectorless without."""
    lines = section(sections(text, source), name, source)
    if not any("(Watts)" in line for line in lines):
        raise BenchError(f"{source}: the power report does not give watts")
    for line in lines:
        words = line.split()
        if words and words[0] == "Total":
            try:
                return float(words[4]) * 1e3
            except (IndexError, ValueError) as exc:
                raise BenchError(f"{source}: garbled total: {line.strip()}") from exc
    raise BenchError(f"{source}: no total in the power report")


# run

def run_flow(work):
    """Runs flow/run.sh; 1 if it implemented rx_logic, 0 if it took up the routed design it kept."""
    log = work.parent / f"{work.name}.log"
    with open(log, "w") as handle:
        result = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise BenchError(f"the flow failed with exit code {result.returncode} (log {log}):\n{tail}")
    return 0 if REUSED.search(text) else 1


def measure(work):
    logs = work / STEM
    cells, flops = read_cells(read_text(work / REPORTS / "synth_stat.txt"), "synthesis")
    typical = read_text(logs / "analysis_typical.log")
    check_activity(typical, "typical corner")
    power_mw = read_power_mw(typical, "typical corner")
    vectorless_mw = read_power_mw(typical, "typical corner", "vectorless")
    setup_slow, hold_slow = read_timing(read_text(logs / "analysis_slow.log"), "slow corner")
    setup_fast, hold_fast = read_timing(read_text(logs / "analysis_fast.log"), "fast corner")
    derate = min(read_derate_pct(read_text(work / REPORTS / f"timing_{corner}.sdc"), f"{corner} constraints")
                 for corner in ("slow", "fast"))
    return {
        "cells": cells,
        "flops": flops,
        "setup_slow_ns": setup_slow,
        "hold_slow_ns": hold_slow,
        "setup_fast_ns": setup_fast,
        "hold_fast_ns": hold_fast,
        "violations": read_violations(read_text(logs / "5_2_route.log")),
        "derate_pct": derate,
        "power_mw": power_mw,
        "power_vectorless_mw": vectorless_mw,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # The routed design stays in the project's build folder, so that a later run,
    # or a planted fault in a copy of the project and its build, takes it up again
    # while every file that the implementation reads is unchanged (flow/run.sh).
    parser.add_argument("--workdir", default=str(ROOT / "build" / "flow"), help="flow folder (default build/flow)")
    args = parser.parse_args()
    work = Path(args.workdir).resolve()
    work.parent.mkdir(parents=True, exist_ok=True)

    start = time.process_time()
    implemented = run_flow(work)
    values = measure(work)
    values["implemented"] = implemented
    children = os.times()
    values["cpu_s"] = time.process_time() - start + children.children_user + children.children_system
    figures(**values)


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"flow bench: {exc}", file=sys.stderr)
        sys.exit(1)
