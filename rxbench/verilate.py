"""Builds the lane testbench with Verilator and runs it on the model."""

import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

from rxbench.kit import BenchError

ROOT = Path(__file__).resolve().parent.parent
TOP = "tb_lane"
BINARY = "V" + TOP

# figures tb_lane prints on every run, and those of a locked run
FIGURES = [
    "fault", "state", "locked", "band", "band_visited", "dac_fll", "dac_int",
    "fll_ppm", "band_us", "dac_us", "trim_us", "trim_rail", "trim_check", "phase_ui",
    "model_errors", "errors", "bits", "sent_errors", "locked_after", "ring_error",
    "ctle_code", "adapt_done", "adapt_us", "adapt_steps", "lock_drops", "low_bias",
] + [f"trim{k}" for k in range(8)]
LOCKED = FIGURES + ["lock_us"]
# and those of a locked run that checked bits against the sequence sent
CHECKED = LOCKED + ["sent_errors", "locked_after", "phase_low_ui", "phase_high_ui"]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# -O1 built tb_lane in 50 CPU s against 77 s at -O2, and a check of 10^6 bits
# ran in 4.3 s against 4.8 s.
CFLAGS = ["-O1"]


def sources():
    """Model package first, then the rest of the model, the logic and the top."""
    model = sorted((ROOT / "model").glob("*.sv"))
    package = [path for path in model if path.name == "lane_params.sv"]
    if not package:
        raise BenchError("missing model/lane_params.sv")
    model = package + [path for path in model if path not in package and path.name != "eye_tb.sv"]
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no logic in rtl/")
    top = ROOT / "tb" / f"{TOP}.sv"
    if not top.is_file():
        raise BenchError(f"missing {top}")
    return model + rtl + [top]


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def build(folder):
    """Verilate tb_lane into `folder`, once a folder; returns the binary and its CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "verilated"
    binary = objects / BINARY
    files = sources()
    digest = hashlib.sha256(" ".join(CFLAGS).encode())
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    stamp = folder / "verilated.sha256"
    if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return binary, 0.0

    command = [
        "verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal",
        "--top-module", TOP, "-Mdir", str(objects), "-o", BINARY,
        "-CFLAGS", *CFLAGS,
    ] + [str(path) for path in files]
    start = _children_cpu()
    proc = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=1800)
    cpu = _children_cpu() - start
    (folder / "verilate.log").write_bytes(proc.stdout)
    if proc.returncode != 0 or not binary.is_file():
        tail = "\n".join(proc.stdout.decode(errors="replace").splitlines()[-30:])
        raise BenchError(f"verilator failed with {proc.returncode}\n{tail}")
    stamp.write_text(digest.hexdigest())
    return binary, cpu


def parse(text, require=FIGURES):
    """Figures printed as `name = value`; raise on a garbled or missing one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as exc:
            raise BenchError(f"garbled figure line '{line}'") from exc
        if not math.isfinite(figures[name]):
            raise BenchError(f"figure line '{line}' is not a finite number")
    parse_required(figures, require)
    return figures


def parse_required(figures, require):
    """Raise unless every name in require is among the figures."""
    missing = [name for name in require if name not in figures]
    if missing:
        raise BenchError(f"tb_lane printed no {', '.join(missing)}")


def plusargs(params, override=None, **values):
    """Plusargs for a run: `flag=True` gives +flag, other values +name=value."""
    args = [f"+params={Path(params).resolve()}"]
    if override is not None:
        args.append(f"+override={Path(override).resolve()}")
    for name, value in values.items():
        if value is True:
            args.append(f"+{name}")
        elif value is not None and value is not False:
            args.append(f"+{name}={value}")
    return args


def run(binary, args, log, require=FIGURES, timeout=1800):
    """Run the binary with plusargs; returns the figures with cpu_s of the run."""
    binary = Path(binary)
    if not binary.is_file():
        raise BenchError(f"missing testbench binary {binary}")
    log = Path(log).resolve()
    start = _children_cpu()
    try:
        proc = subprocess.run([str(binary)] + list(args), cwd=log.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{binary.name} ran past {timeout} s") from exc
    cpu = _children_cpu() - start
    text = proc.stdout.decode(errors="replace")
    log.write_text(text)
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{binary.name} exited with {proc.returncode} (log {log})\n{tail}")
    figures = parse(text, require)
    figures["cpu_s"] = cpu
    return figures
