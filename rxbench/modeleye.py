#!/usr/bin/env python3
"""Eye of the lane model at the slicer input, from model/eye_tb.sv under Verilator."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench.kit import BenchError  # noqa: E402

SOURCES = [ROOT / "model" / "lane_params.sv", ROOT / "model" / "eye_tb.sv"]
BINARY = "Veye_tb"
FIGURES = ["eye_mv", "eye_ui", "eye_phase_ps", "eye_left_ps", "eye_right_ps", "main_cursor_ps", "main_cursor_mv"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def build(folder, cflags="-O0"):
    """Verilate eye_tb into `folder`; returns the binary and the CPU seconds spent."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in SOURCES:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    command = [
        "verilator", "--binary", "-Wno-fatal", "--top-module", "eye_tb",
        "-Mdir", str(folder), "-o", BINARY, "-CFLAGS", cflags,
    ] + [str(path) for path in SOURCES]
    start = _children_cpu()
    try:
        proc = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=900)
    except FileNotFoundError as exc:
        raise BenchError("verilator is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError("verilator ran past 900 s") from exc
    binary = folder / BINARY
    if proc.returncode != 0 or not binary.is_file():
        tail = "\n".join(proc.stdout.decode(errors="replace").splitlines()[-20:])
        raise BenchError(f"verilator failed with {proc.returncode}\n{tail}")
    return binary, _children_cpu() - start


def parse(text):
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
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"eye_tb printed no {', '.join(missing)}")
    return figures


def run(binary, params, override=None, tx_ppm=None, peak_code=None, timeout=300):
    """Eye figures of one parameter file, at peaking code `peak_code` if given, with cpu_s of the run."""
    binary = Path(binary)
    if not binary.is_file():
        raise BenchError(f"missing eye bench binary {binary}")
    args = [str(binary), f"+params={Path(params).resolve()}"]
    if override is not None:
        args.append(f"+override={Path(override).resolve()}")
    if tx_ppm is not None:
        args.append(f"+tx_ppm={float(tx_ppm):g}")
    if peak_code is not None:
        if peak_code not in range(8):
            raise BenchError(f"peaking code {peak_code} is not 0 to 7")
        args.append(f"+peak_code={int(peak_code)}")
    start = _children_cpu()
    try:
        proc = subprocess.run(args, cwd=binary.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"eye_tb ran past {timeout} s") from exc
    text = proc.stdout.decode(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"eye_tb exited with {proc.returncode}\n{tail}")
    figures = parse(text)
    figures["cpu_s"] = _children_cpu() - start
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--override", help="file whose lines replace the same key and index")
    parser.add_argument("--tx-ppm", type=float, help="far end bit rate offset from 16 Gb/s")
    parser.add_argument("--peak-code", type=int, help="CTLE peaking code whose pulse to use (0 to 7)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model_eye"), help="build folder")
    args = parser.parse_args()
    start = _children_cpu()
    binary, _ = build(args.folder)
    figures = run(binary, args.params, args.override, args.tx_ppm, args.peak_code)
    figures["cpu_s"] = _children_cpu() - start + os.times().user + os.times().system
    for name in FIGURES + ["cpu_s"]:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"model eye failed: {exc}", file=sys.stderr)
        sys.exit(1)
