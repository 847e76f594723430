#!/usr/bin/env python3
"""Generates doc/plots/eye_tt.png from the slicer-input waveform of a typical-corner lane run."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxbench import kit, prbs

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane as lanebench  # noqa: E402

RUN = kit.ROOT / "build" / "signoff" / "lane" / "spec" / "lane" / "tt"


def run_summary(run):
    """Bit time, first bit and main cursor of a lane run, from the lines its bench printed."""
    text = (run / "command.log").read_text(errors="replace")
    bit = re.search(r"transmitter bit time ([\d.]+) ps", text)
    first = re.search(r"lane run: first bit at ([\d.]+) ns, main cursor ([\d.]+) ps later", text)
    if not bit or not first:
        raise SystemExit(f"{run / 'command.log'} holds no transmitter bit time or lane run line")
    return float(bit.group(1)) * 1e-12, float(first.group(1)) * 1e-9, float(first.group(2)) * 1e-12


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="work folder of the lane run")
    parser.add_argument("--out", type=Path, default=kit.ROOT / "doc" / "plots" / "eye_tt.png")
    args = parser.parse_args()

    ui, t_first, t_main = run_summary(args.run)
    data = kit.read_wrdata(args.run / "lane.txt", lanebench.LANE_COLUMNS)
    bits = prbs.prbs7(lanebench.PREAMBLE + lanebench.COMPARED)
    # the clock phases swing rail to rail, so their top is the supply
    vdd = float(np.max(data["ck0"]))
    eye = lanebench.analyse(vdd, bits, data, ui, t_first, t_main)["eye"]
    count = lanebench.COMPARED
    start = eye.t0
    diff = (data["slp"] - data["sln"]) * 1e3
    summary = {"phase": eye.phase, "eye_mv": eye.height * 1e3, "eye_ui": eye.width}

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(-0.5, 1.5, 161)
    for bit in range(count - 1):
        t = start + (bit + grid) * ui
        axes.plot(grid, np.interp(t, data["time"], diff), color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axvline(summary["phase"], color="tab:red", linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(
        f"Slicer input, schematic at typical, {count} PRBS7 bits: "
        f"{summary['eye_mv']:.0f} mV, {summary['eye_ui']:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)

    # a 64-colour palette keeps the committed file small
    from PIL import Image
    Image.open(args.out).convert("RGB").quantize(colors=64).save(args.out, optimize=True)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
