#!/usr/bin/env python3
"""Bathtub of the model's error rate estimate against the sampling phase, one curve a corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench import ber  # noqa: E402

RUNS = [ROOT / "build" / "signoff" / "lane" / "spec" / "model" / corner for corner in ("tt", "ss")]
NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}
LIMIT_LOG10 = -12


def bathtub_file(run):
    """A bathtub CSV, or a model bench's work folder that holds bathtub.csv, and its corner."""
    run = Path(run)
    if run.suffix == ".csv":
        return run, run.stem.rsplit("_", 1)[-1]
    return run / "bathtub.csv", run.name


def caption_of(path):
    """The run named on the file's last comment line, less the corner, if it names one."""
    lines = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]
    return lines[-1].rsplit(", corner", 1)[0] if len(lines) > 1 else ""


def plot(curves, caption, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.8), dpi=80)
    for name, table in curves:
        axis.plot(table["offset_ui"], table["ber_log10"], linewidth=1.2, label=name)
    axis.axhline(LIMIT_LOG10, color="grey", linestyle="--", linewidth=0.8, label="1e-12")
    axis.set_xlabel("shift of the timing from the measured phase histogram (UI)")
    axis.set_ylabel("log10 error rate (model estimate)")
    axis.set_ylim(ber.LOG10_FLOOR - 1, 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    if caption:
        figure.text(0.01, 0.01, f"model: {caption}", fontsize=6.5)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=[str(run) for run in RUNS],
                        help="bathtub CSVs named bathtub_CORNER.csv, or work folders of model bench runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    args = parser.parse_args()
    curves = []
    for run in args.runs:
        path, corner = bathtub_file(run)
        curves.append((NAMES.get(corner, corner), ber.read_bathtub(path)))
    plot(curves, caption_of(bathtub_file(args.runs[0])[0]), args.out)
    print(f"# wrote {args.out} from {', '.join(args.runs)}")


if __name__ == "__main__":
    try:
        main()
    except ber.BerError as exc:
        print(f"plot_bathtub: {exc}", file=sys.stderr)
        sys.exit(1)
