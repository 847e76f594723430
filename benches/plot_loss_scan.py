#!/usr/bin/env python3
"""Eye height and width of the transistor lane against channel loss, adapted and held CTLE code, from the loss scan."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loss_scan  # noqa: E402

STYLES = {"adapted": ("-", "o", "adapted code"), "fixed": ("--", "s", "reset code held"),
          "short_reach": ("none", "D", "short-reach mode, adapted")}


def plot(rows, corner, out):
    figure, (height, width) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=80)
    for mode, (style, marker, label) in STYLES.items():
        points = sorted((row["channel_db"], row) for row in rows if row["mode"] == mode and row["result"] == "ok")
        misses = [row["channel_db"] for row in rows if row["mode"] == mode and row["result"] != "ok"]
        for axis in (height, width) if misses else ():
            axis.plot(misses, [0] * len(misses), linestyle="none", marker="x", color="black")
        if not points:
            continue
        loss = [p[0] for p in points]
        for axis, name in ((height, "eye_mv"), (width, "eye_ui")):
            axis.plot(loss, [p[1][name] for p in points], linestyle=style, marker=marker, markerfacecolor="none",
                      linewidth=1.2, label=label)
            for value, row in points:
                if row[name] > 0 and row["mode"] != "fixed":
                    axis.annotate(f"{row['ctle_code']:g}", (value, row[name]), textcoords="offset points",
                                  xytext=(4, 4), fontsize=7)
    height.set_ylabel("eye height at the slicer input (mV)")
    width.set_ylabel("eye width (UI)")
    for axis in (height, width):
        axis.set_xlabel("channel loss at 8 GHz (dB)")
        axis.grid(alpha=0.3)
    height.legend(fontsize=7, loc="upper right")
    figure.text(0.01, 0.01, f"transistor lane (schematic), corner {corner}, benches/loss_scan.py; "
                "labels give the CTLE code, x a point whose bench failed", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def corner_of(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("# generated") and "at corner " in line:
            return line.rsplit("at corner ", 1)[1].split()[0]
    raise loss_scan.ScanError(f"{path} names no corner in its first lines")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="?", default=str(ROOT / "doc" / "loss_scan.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "loss_scan.png"))
    args = parser.parse_args(argv)
    plot(loss_scan.read_csv(args.csv), corner_of(args.csv), args.out)
    print(args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except loss_scan.ScanError as exc:
        print(f"loss scan plot failed: {exc}", file=sys.stderr)
        sys.exit(1)
