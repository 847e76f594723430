#!/usr/bin/env python3
"""Switching activity of the routed rx_logic in a locked lane, from a simulation of its netlist against the lane model."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench.kit import BenchError  # noqa: E402

TOP = "activity_tb"
SCOPE = (TOP, "dut")
PARAMS = ROOT / "tests" / "cases" / "model_typical.txt"
NOISE = ROOT / "tests" / "cases" / "logic_noise_corner.txt"

# one microsecond to settle after the CTLE adaptation, then 1000 words
SETTLE_US = 1.0
WINDOW_US = 2.0

# Verilator leaves out nets that begin with an underscore unless asked, and
# most of the netlist's nets do. An optimised build of the netlist took about
# eight CPU minutes, so the models and the netlist are compiled unoptimised.
VERILATOR = [
    "verilator", "--binary", "--timing", "--trace", "--trace-underscore", "-j", "2",
    "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", TOP,
    "-CFLAGS", "-O0", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TIMESCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# activity from a dump

def read_vcd(lines, scope=SCOPE):
    """Toggle rate (per second) and duty of every bit dumped directly in `scope`.

    Takes the dump's lines and returns ({name: (density, duty)}, window in
    seconds). A bit is named as the netlist names it, `name[i]` for a vector.
    The window runs from the first time stamp to the last."""
    lines = iter(lines)
    unit = None
    path = []
    names = {}
    widths = {}

    # header, read as words since a definition may span lines
    words = []
    while True:
        while not words:
            line = next(lines, None)
            if line is None:
                raise BenchError("dump: no $enddefinitions")
            words = line.split()
        keyword = words[0]
        while "$end" not in words:
            line = next(lines, None)
            if line is None:
                raise BenchError(f"dump: {keyword} without $end")
            words += line.split()
        end = words.index("$end")
        fields, words = words[1:end], words[end + 1:]
        if keyword == "$timescale":
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(fields))
            if not match:
                raise BenchError(f"dump: unreadable timescale {''.join(fields)}")
            unit = int(match.group(1)) * TIMESCALE[match.group(2)]
        elif keyword == "$scope":
            if len(fields) != 2:
                raise BenchError(f"dump: garbled $scope {' '.join(fields)}")
            path.append(fields[1])
        elif keyword == "$upscope":
            if not path:
                raise BenchError("dump: $upscope without a scope")
            path.pop()
        elif keyword == "$var":
            if len(fields) < 4:
                raise BenchError(f"dump: garbled $var {' '.join(fields)}")
            kind, width, code, name = fields[:4]
            if tuple(path) == tuple(scope) and kind in ("wire", "reg", "logic"):
                width = int(width)
                bits = [name] if width == 1 else _bit_names(name, fields[4:], width)
                if widths.setdefault(code, width) != width:
                    raise BenchError(f"dump: {name} shares its code with a net of another width")
                names.setdefault(code, []).extend(bits)
        elif keyword == "$enddefinitions":
            break
        elif not keyword.startswith("$"):
            raise BenchError(f"dump: unexpected {keyword} in the header")
    if unit is None:
        raise BenchError("dump: no timescale")
    if not names:
        raise BenchError(f"dump: no nets in scope {'.'.join(scope)}")

    # value changes
    values = dict.fromkeys(names)
    toggles = {code: [0] * widths[code] for code in names}
    high = {code: [0] * widths[code] for code in names}
    since = dict.fromkeys(names, 0)
    start = now = None
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            try:
                now = int(line[1:])
            except ValueError as exc:
                raise BenchError(f"dump: garbled time stamp {line}") from exc
            if start is None:
                start = now
            continue
        if now is None:
            raise BenchError("dump: a value change before the first time stamp")
        if head in "bB":
            parts = line[1:].split()
            if len(parts) != 2:
                raise BenchError(f"dump: garbled value change {line}")
            value, code = parts
        elif head in "01xXzZ":
            value, code = head, line[1:]
        elif head in "rRsS":
            continue
        else:
            raise BenchError(f"dump: unreadable value change {line}")
        if code not in values:
            continue
        width = widths[code]
        value = value.lower()
        # a vector's value drops its leading zeros
        value = value.rjust(width, "0" if value[0] in "01" else value[0])[-width:]
        old = values[code]
        if old is not None:
            for i in range(width):
                if old[i] == "1":
                    high[code][i] += now - since[code]
                if old[i] != value[i] and old[i] in "01" and value[i] in "01":
                    toggles[code][i] += 1
        values[code] = value
        since[code] = now
    if start is None or now <= start:
        raise BenchError("dump: the window is empty")
    for code, value in values.items():
        if value is None:
            raise BenchError(f"dump: {names[code][0]} has no value")
        for i in range(widths[code]):
            if value[i] == "1":
                high[code][i] += now - since[code]

    window = (now - start) * unit
    activity = {}
    for code, bits in names.items():
        width = widths[code]
        for k, name in enumerate(bits):
            i = k % width
            activity[name] = (toggles[code][i] / window, high[code][i] / (now - start))
    return activity, window


def _bit_names(name, rest, width):
    """Bit names of a vector from its $var range, left bit first."""
    text = "".join(rest)
    match = re.fullmatch(r"\[(\d+):(\d+)\]", text)
    if not match:
        raise BenchError(f"dump: vector {name} without a range")
    left, right = int(match.group(1)), int(match.group(2))
    if abs(left - right) + 1 != width:
        raise BenchError(f"dump: vector {name} range {text} is not {width} bits")
    step = -1 if left > right else 1
    return [f"{name}[{i}]" for i in range(left, right + step, step)]


def write_activity(activity, window, path):
    """One line a bit: name, toggles a second and duty, after a header with the window."""
    with open(path, "w") as handle:
        handle.write("# written by flow/activity.py from a simulation of the routed netlist\n")
        handle.write(f"window_s {window:.6e}\n")
        for name in sorted(activity):
            density, duty = activity[name]
            handle.write(f"{name} {density:.6e} {duty:.6f}\n")


# simulation

def make_print(names):
    """Values of the flow's own make variables for rx_logic."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME must name the OpenROAD flow scripts folder")
    command = ["make", "-s", "--no-print-directory", "-C", home,
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", "WORK_HOME=/nonexistent"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"make could not print {', '.join(names)}: {result.stderr.strip()[-500:]}")
    text = result.stdout
    values = {}
    for name in names:
        match = re.search(rf"^{name}: *(.*)$", text, re.MULTILINE)
        if not match or not match.group(1).strip():
            raise BenchError(f"the flow gives no {name}")
        values[name] = match.group(1).split()
    return values


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    Path(log).write_bytes(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.decode(errors="replace").splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} failed with {result.returncode} (log {log}):\n{tail}")
    return result.stdout.decode(errors="replace")


def model_sources():
    """Model package first, then the rest of the model without its eye testbench."""
    model = sorted((ROOT / "model").glob("*.sv"))
    package = [path for path in model if path.name == "lane_params.sv"]
    if not package:
        raise BenchError("missing model/lane_params.sv")
    return package + [path for path in model if path not in package and path.name != "eye_tb.sv"]


def inputs_digest(netlist, flow):
    """Digest of every file and tool that the activity depends on."""
    digest = hashlib.sha256()
    files = [Path(netlist), Path(__file__).resolve(), ROOT / "flow" / "activity_tb.sv", PARAMS, NOISE]
    files += model_sources() + [Path(lib) for lib in flow["TC_NLDM_LIB_FILES"]]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing {path}")
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    for tool in (["verilator", "--version"], [flow["YOSYS_EXE"][0], "-V"]):
        digest.update(subprocess.run(tool, check=True, capture_output=True).stdout)
    digest.update(" ".join(VERILATOR + [str(SETTLE_US), str(WINDOW_US)]).encode())
    return digest.hexdigest()


def simulate(netlist, work, flow):
    # cell models from the typical Liberty
    reads = " ".join(f"read_liberty -ignore_miss_func {lib};" for lib in flow["TC_NLDM_LIB_FILES"])
    run([flow["YOSYS_EXE"][0], "-q", "-p", f"{reads} write_verilog -noattr cells.v"], work / "cells.log", work)

    sources = model_sources() + [work / "cells.v", Path(netlist).resolve(), ROOT / "flow" / "activity_tb.sv"]
    run(VERILATOR + ["-Mdir", "verilated", "-o", "Vactivity"] + [str(path) for path in sources],
        work / "verilate.log", work)

    text = run([str(work / "verilated" / "Vactivity"), f"+params={PARAMS}", f"+override={NOISE}",
                f"+settle_us={SETTLE_US}", f"+window_us={WINDOW_US}", "+dump=locked.vcd"],
               work / "simulate.log", work)
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    if "lock_us" not in figures:
        raise BenchError(f"the lane did not lock (log {work / 'simulate.log'})")
    if "adapt_us" not in figures:
        raise BenchError(f"the CTLE adaptation did not finish (log {work / 'simulate.log'})")
    for name in ("window_start_us", "window_end_us", "locked_after", "fault_after"):
        if name not in figures:
            raise BenchError(f"the activity run printed no {name} (log {work / 'simulate.log'})")
    if figures["locked_after"] != 1 or figures["fault_after"] != 0:
        raise BenchError("the lane lost lock in the activity window")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="routed netlist")
    parser.add_argument("work", help="folder for the models, the simulation and its activity")
    args = parser.parse_args()
    work = Path(args.work).resolve()
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"missing netlist {netlist}")

    # The activity is kept with a digest of its inputs, so that a later run of
    # the analysis on the same routed design takes it up again.
    flow = make_print(["TC_NLDM_LIB_FILES", "YOSYS_EXE"])
    digest = inputs_digest(netlist, flow)
    stamp = work / "inputs.sha256"
    if (work / "activity.txt").is_file() and stamp.is_file() and stamp.read_text() == digest:
        print(f"activity: the activity of {digest[:16]} is reused")
        return
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    figures = simulate(netlist, work, flow)
    with open(work / "locked.vcd") as dump:
        activity, window = read_vcd(dump)
    expected = (figures["window_end_us"] - figures["window_start_us"]) * 1e-6
    if not math.isclose(window, expected, rel_tol=0.01):
        raise BenchError(f"the dump spans {window * 1e6:.3f} us, not the {expected * 1e6:.3f} us window")
    write_activity(activity, window, work / "activity.txt")
    (work / "locked.vcd").unlink()
    shutil.rmtree(work / "verilated")
    stamp.write_text(digest)
    print(f"activity: lock at {figures['lock_us']:.3f} us, adaptation done at {figures['adapt_us']:.3f} us, "
          f"{len(activity)} bits over {window * 1e6:.3f} us")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"activity: {exc}", file=sys.stderr)
        sys.exit(1)
