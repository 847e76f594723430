#!/usr/bin/env python3
"""Jitter tolerance of the model against frequency, one curve a corner, from rxbench/jtol.py sweep files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench import jtol  # noqa: E402
from rxbench.kit import BenchError  # noqa: E402

NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}
# the corners often coincide, so each curve has its own line and marker
STYLES = [("-", "o"), ("--", "s"), (":", "D")]
# project rows of the model bench
LIMITS = [(1.0, 1.0), (10.0, 0.3), (50.0, 0.3)]


def corner_of(path):
    stem = Path(path).stem
    return stem.rsplit("_", 1)[-1]


def caption_of(paths):
    """The run named in the first file's comment lines, less the corner."""
    lines = [line[2:] for line in Path(paths[0]).read_text().splitlines() if line.startswith("# ")]
    if len(lines) < 2:
        raise BenchError(f"{paths[0]} names no run in its comment lines")
    return lines[-1].rsplit(", corner", 1)[0]


def plot(curves, caption, out):
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=80)
    for (name, rows), (style, marker) in zip(curves, STYLES * len(curves)):
        mhz = [row[0] for row in rows]
        ui = [row[1] for row in rows]
        line, = axis.plot(mhz, ui, linestyle=style, marker=marker, markersize=4, markerfacecolor="none",
                          linewidth=1.2, label=name)
        capped = [(m, u) for m, u, c in rows if c]
        if capped:
            axis.plot(*zip(*capped), linestyle="none", marker="^", color=line.get_color(), markersize=7)
    axis.plot(*zip(*LIMITS), linestyle="none", marker="_", markersize=14, color="grey", label="project rows")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("sinusoidal jitter frequency (MHz)")
    axis.set_ylabel("largest jitter with 0 errors in 10^6 bits (UIpp)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, f"model: {caption}; a triangle marks the top of the searched list", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", help="sweep files named jtol_CORNER.csv")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "jtol.png"))
    args = parser.parse_args()
    curves = [(NAMES.get(corner_of(path), corner_of(path)), jtol.read_sweep(path)) for path in args.sweeps]
    plot(curves, caption_of(args.sweeps), args.out)
    print(f"# wrote {args.out} from {', '.join(args.sweeps)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"plot_jtol: {exc}", file=sys.stderr)
        sys.exit(1)
