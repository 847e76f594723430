#!/usr/bin/env python3
"""Link budget of the lane at one corner, from the figures that the benches of one signoff run printed."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane as lanebench  # noqa: E402
import ring as ringbench  # noqa: E402
from rxbench import ber  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "lane" / "spec"
TABLE = ROOT / "doc" / "link_budget.rst"

# Q of a Gaussian tail at 1e-12
Q_TARGET = 7.034
TARGET = "1e-12"

# inputs of the specification, not measured
TX_SWING_MVPPD = 600.0
CHANNEL_LOSS_DB = 14.0
# the architecture's slicer requirement, 5 mV resolved within 60 ps at the slow corner
SLICER_SENSITIVITY_MV = 5.0

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# bench: figures the budget reads from its command.log at the corner
NEEDED = {
    "ctle": ["dc_db", "gain_8g_db", "peaking_db", "peak_ghz"],
    "lane": ["eye_mv", "eye_ui"],
    "offset": ["residual_mv"],
    "model": ["noise_front_mv", "noise_slicer_mv", "jitter_cycle_ps", "supply_jitter_ps", "supply_noise_mv",
              "phase_margin_ui", "ber_log10"],
}


class BudgetError(RuntimeError):
    pass


def read_figures(path, names):
    """The named figures of one bench's output; a missing, garbled or repeated one fails."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing bench output {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as exc:
            raise BudgetError(f"{path}: garbled figure line '{line.strip()}'") from exc
        if not math.isfinite(value):
            raise BudgetError(f"{path}: {name} is not finite")
        if name in found:
            raise BudgetError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path} has no {', '.join(missing)}")
    return found


def gather(run, corner):
    figures = {}
    for bench, names in NEEDED.items():
        figures[bench] = read_figures(Path(run) / bench / corner / "command.log", names)
    return figures


def budget(figures, ui_ps=62.5):
    """Rows of (item, value, unit, source) and the vertical and horizontal margins at the target rate."""
    ctle, lane, offset, model = (figures[b] for b in ("ctle", "lane", "offset", "model"))
    # the ring's period jitter under the ring bench's tracking loop
    try:
        tracked_ps = ber.tracked_jitter_ps(model["jitter_cycle_ps"], lanebench.F_TARGET, ringbench.TRACKING_HZ)
    except ber.BerError as exc:
        raise BudgetError(f"ring jitter: {exc}") from exc
    sigma_v = math.hypot(model["noise_front_mv"], model["noise_slicer_mv"])
    sigma_t = math.hypot(tracked_ps, model["supply_jitter_ps"])
    noise_v = 2 * Q_TARGET * sigma_v
    offset_v = 2 * offset["residual_mv"]
    sensitivity_v = 2 * SLICER_SENSITIVITY_MV
    vertical = lane["eye_mv"] - noise_v - offset_v - sensitivity_v
    noise_t = 2 * Q_TARGET * sigma_t / ui_ps
    horizontal = lane["eye_ui"] - noise_t
    rows = [
        ("Transmitter swing", TX_SWING_MVPPD, "mVppd", "specification (bench transmitter)"),
        ("Channel loss at 8 GHz, pads included", -CHANNEL_LOSS_DB, "dB", "specification (channel model)"),
        ("CTLE gain at low frequency", ctle["dc_db"], "dB", "ctle, schematic"),
        ("CTLE gain at 8 GHz", ctle["gain_8g_db"], "dB", "ctle, schematic"),
        ("CTLE peaking over low frequency", ctle["peaking_db"], "dB", "ctle, schematic"),
        ("Eye height at the slicer input", lane["eye_mv"], "mV", "lane, schematic, 127 bits"),
        ("Noise at the slicer input, CTLE", model["noise_front_mv"], "mV rms", "model bench, .noise on the schematic"),
        ("Noise at the slicer input, slicer", model["noise_slicer_mv"], "mV rms",
         "model bench, the input pair's noise on the schematic"),
        (f"Noise allowance at {TARGET} (2 x {Q_TARGET:g} sigma)", -noise_v, "mV", "from the two above"),
        ("Residual offset after trim, both sides", -offset_v, "mV", "offset, schematic, worst of 32 draws at the corner"),
        ("Slicer sensitivity, both sides", -sensitivity_v, "mV", "architecture (5 mV in 60 ps at ss)"),
        (f"Vertical margin at {TARGET}", vertical, "mV", "budget"),
        ("Eye width at the slicer input", lane["eye_ui"], "UI", "lane, schematic, 127 bits"),
        ("Random jitter of the ring a period", model["jitter_cycle_ps"], "ps rms",
         "model bench, the ring bench's kT/C estimate on the schematic"),
        (f"Random jitter of the ring under a {ringbench.TRACKING_HZ / 1e6:g} MHz loop", tracked_ps, "ps rms",
         "from the row above"),
        (f"Ring jitter from {model['supply_noise_mv']:g} mV rms of supply noise", model["supply_jitter_ps"], "ps rms",
         "model, stated supply noise"),
        (f"Jitter allowance at {TARGET} (2 x {Q_TARGET:g} sigma)", -noise_t, "UI", "from the two above"),
        (f"Horizontal margin at {TARGET}", horizontal, "UI", "budget"),
        ("CDR phase margin at +-400 ppm", model["phase_margin_ui"], "UI", "model, the checks' phase span with every noise on"),
        ("Error rate estimate at the locked phase (log10)", model["ber_log10"], "", "model, estimate"),
    ]
    return rows, vertical, horizontal


def write_table(rows, corner):
    lines = [
        ".. Generated by benches/link_budget.py (make link-budget) from one signoff run; do not edit.",
        "",
        f".. list-table:: Link budget at {corner}, from the figures of one signoff run",
        "   :header-rows: 1",
        "",
        "   * - Item",
        "     - Value",
        "     - Unit",
        "     - Source",
    ]
    for item, value, unit, source in rows:
        lines += [f"   * - {item}", f"     - {value:+.4g}" if value < 0 else f"     - {value:.4g}",
                  f"     - {unit}", f"     - {source}"]
    TABLE.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="the spec folder of one signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write", action="store_true", help="write doc/link_budget.rst")
    args = parser.parse_args(argv)
    try:
        rows, vertical, horizontal = budget(gather(args.run, args.corner))
    except BudgetError as exc:
        print(f"link budget: {exc}", file=sys.stderr)
        return 1
    width = max(len(item) for item, *_ in rows)
    for item, value, unit, source in rows:
        print(f"{item:<{width}}  {value:>9.4g} {unit:<7} {source}")
    print(f"vertical_margin_mv = {vertical:.4g}")
    print(f"horizontal_margin_ui = {horizontal:.4g}")
    if args.write:
        write_table(rows, args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
