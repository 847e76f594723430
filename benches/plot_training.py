#!/usr/bin/env python3
"""Training trace of the logic on the model: band, DAC, trim codes and CDR phase against time."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["time_us", "band", "dac"] + [f"trim{k}" for k in range(8)] + ["phase_ui", "state"]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing trace file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    if len(rows) < 3:
        raise ValueError(f"{path} holds fewer than two points")
    trace = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            for name, text in zip(COLUMNS, row):
                trace[name].append(float(text))
        except ValueError as exc:
            raise ValueError(f"{path}:{number}: {exc}") from exc
    if any(b < a for a, b in zip(trace["time_us"], trace["time_us"][1:])):
        raise ValueError(f"{path}: time runs backwards")
    return trace


def plot(trace, out):
    figure, axes = plt.subplots(4, 1, figsize=(6.0, 6.4), sharex=True, dpi=90)
    time = trace["time_us"]
    axes[0].step(time, trace["band"], where="post", color="tab:blue")
    axes[0].set_ylabel("band")
    axes[1].step(time, trace["dac"], where="post", color="tab:orange")
    axes[1].set_ylabel("DAC code")
    for k in range(8):
        axes[2].step(time, trace[f"trim{k}"], where="post", linewidth=0.9,
                     label=f"{'data' if k % 2 == 0 else 'edge'} {k}")
    axes[2].set_ylabel("trim code")
    axes[2].legend(ncol=4, fontsize=6, loc="upper right")
    axes[3].plot(time, trace["phase_ui"], color="tab:green", linewidth=0.9)
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time from reset (µs)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", default=str(ROOT / "build" / "bench" / "model" / "tt" / "training_trace.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training_tt.png"))
    args = parser.parse_args()
    plot(read_trace(args.trace), args.out)
    print(f"# wrote {args.out} from {args.trace}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as exc:
        print(f"plot_training: {exc}", file=sys.stderr)
        sys.exit(1)
