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


def plot(curves, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=80)
    for name, table in curves:
        axis.plot(table["offset_ui"], table["ber_log10"], linewidth=1.2, label=name)
    axis.axhline(LIMIT_LOG10, color="grey", linestyle="--", linewidth=0.8, label="1e-12")
    axis.set_xlabel("sampling phase from the locked phase (UI)")
    axis.set_ylabel("log10 error rate (model estimate)")
    axis.set_ylim(ber.LOG10_FLOOR - 1, 0.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=[str(run) for run in RUNS],
                        help="work folders of model bench runs, each holding bathtub.csv")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bathtub.png"))
    args = parser.parse_args()
    curves = []
    for run in args.runs:
        run = Path(run)
        curves.append((NAMES.get(run.name, run.name), ber.read_bathtub(run / "bathtub.csv")))
    plot(curves, args.out)
    print(f"# wrote {args.out} from {', '.join(args.runs)}")


if __name__ == "__main__":
    try:
        main()
    except ber.BerError as exc:
        print(f"plot_bathtub: {exc}", file=sys.stderr)
        sys.exit(1)
