#!/usr/bin/env python3
"""Generates doc/plots/eye_tt.png from the slicer-input waveform of a typical-corner `make lane` run."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxbench import kit

RUN = kit.ROOT / "build" / "signoff" / "lane.sim.lane" / "spec" / "lane" / "tt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="work folder of the lane run")
    parser.add_argument("--out", type=Path, default=kit.ROOT / "doc" / "plots" / "eye_tt.png")
    args = parser.parse_args()

    summary = json.loads((args.run / "eye.json").read_text())
    data = kit.read_wrdata(args.run / "lane.txt", summary["columns"])
    ui = summary["ui"]
    start = summary["t0"]
    count = summary["bits"]
    diff = (data["slp"] - data["sln"]) * 1e3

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
