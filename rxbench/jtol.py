"""Jitter tolerance of the lane model: the largest far-end sinusoidal jitter carried with no error."""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rxbench import verilate  # noqa: E402
from rxbench.kit import BenchError  # noqa: E402

# UI peak to peak, searched by bisection, so the search assumes that a lane
# which carries an amplitude carries every smaller one.
AMPLITUDES_UI = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 50.0)
BITS = 1_000_000
STOP_US = 60.0
SWEEP_MHZ = (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 80.0)
HEADER = "mhz,tolerance_ui,capped,runs,cpu_s"


@dataclass
class Tolerance:
    mhz: float
    ui_pp: float
    capped: bool
    runs: list = field(default_factory=list)
    cpu_s: float = 0.0


def passed(figures, bits=BITS):
    """Whether a run locked, held its lock and carried every checked bit without an error."""
    return (figures.get("locked") == 1 and figures.get("fault") == 0 and figures.get("locked_after") == 1
            and figures.get("model_errors") == 0 and figures.get("errors") == 0
            and figures.get("word_mismatches") == 0 and figures.get("sent_errors", 0) == 0
            and figures.get("bits", 0) >= bits)


def run_once(binary, params, mhz, amplitude, folder, override=None, seed=1, bits=BITS, extra=None):
    log = Path(folder) / f"sj_{mhz:g}MHz_{amplitude:g}UI.log"
    args = verilate.plusargs(params, override, stop_us=STOP_US, check_bits=bits, seed=seed,
                             sj_ui=f"{amplitude:g}", sj_mhz=f"{mhz:g}", **(extra or {}))
    return verilate.run(Path(binary).resolve(), args, log, require=verilate.FIGURES)


def tolerance(binary, params, mhz, folder, override=None, seed=1, bits=BITS, amplitudes=AMPLITUDES_UI,
              floor_ui=None, extra=None):
    """Largest amplitude of the list carried with no error in `bits` bits after lock at mhz.

    The first run is at floor_ui when it is in the list (a limit to check),
    otherwise in the middle of the list. ui_pp is 0 when even the smallest
    amplitude fails, and capped is set when the largest passes.
    """
    mhz = float(mhz)
    if not math.isfinite(mhz) or mhz <= 0:
        raise BenchError(f"jitter frequency {mhz} MHz is not positive")
    amplitudes = sorted(float(a) for a in amplitudes)
    if not amplitudes or amplitudes[0] <= 0 or len(set(amplitudes)) != len(amplitudes):
        raise BenchError("the amplitudes must be positive and distinct")
    Path(folder).mkdir(parents=True, exist_ok=True)
    result = Tolerance(mhz, 0.0, False)
    good, bad = -1, len(amplitudes)
    probe = amplitudes.index(floor_ui) if floor_ui in amplitudes else (good + bad) // 2
    while bad - good > 1:
        figures = run_once(binary, params, mhz, amplitudes[probe], folder, override, seed, bits, extra)
        ok = passed(figures, bits)
        result.runs.append((amplitudes[probe], ok, figures))
        result.cpu_s += figures["cpu_s"]
        if ok:
            good = probe
        else:
            bad = probe
        probe = (good + bad) // 2
    if good >= 0:
        result.ui_pp = amplitudes[good]
        result.capped = good == len(amplitudes) - 1
    return result


def write_sweep(path, results, comment):
    lines = [f"# {line}" for line in comment.strip().splitlines()] + [HEADER]
    lines += [f"{r.mhz:g},{r.ui_pp:g},{int(r.capped)},{len(r.runs)},{r.cpu_s:.1f}" for r in results]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Rows of a sweep file as (mhz, tolerance_ui, capped), raising on anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing jitter tolerance file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != HEADER:
        raise BenchError(f"jitter tolerance file {path} does not start with '{HEADER}'")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise BenchError(f"jitter tolerance file {path}: garbled line {line!r}")
        try:
            mhz, ui, capped = float(fields[0]), float(fields[1]), int(fields[2])
        except ValueError as exc:
            raise BenchError(f"jitter tolerance file {path}: {exc}") from exc
        if not (math.isfinite(mhz) and math.isfinite(ui)) or mhz <= 0 or ui < 0 or capped not in (0, 1):
            raise BenchError(f"jitter tolerance file {path}: bad row {line!r}")
        rows.append((mhz, ui, bool(capped)))
    if not rows or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"jitter tolerance file {path} needs rows in rising frequency")
    return rows


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file, with every noise key")
    parser.add_argument("--override", help="file whose lines replace the same key and index")
    parser.add_argument("--mhz", type=float, nargs="+", default=list(SWEEP_MHZ), help="jitter frequencies")
    parser.add_argument("--folder", required=True, help="work folder for the run logs")
    parser.add_argument("--build", default=str(ROOT / "build" / "tb_lane"), help="tb_lane build folder")
    parser.add_argument("--out", help="sweep CSV to write")
    parser.add_argument("--name", default="", help="run named in the CSV's first line")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    start = _children_cpu()
    binary, _ = verilate.build(args.build)
    results = []
    for mhz in args.mhz:
        result = tolerance(binary, args.params, mhz, Path(args.folder) / "runs", args.override, args.seed)
        trail = " ".join(f"{a:g}{'+' if ok else '-'}" for a, ok, _ in result.runs)
        print(f"# {mhz:g} MHz: {result.ui_pp:g} UIpp{' (top of the list)' if result.capped else ''}; "
              f"runs {trail}; {result.cpu_s:.1f} CPU s")
        results.append(result)
    if args.out:
        write_sweep(args.out, results,
                    f"generated by rxbench/jtol.py from {args.params}"
                    + (f" with {args.override}" if args.override else "")
                    + f", seed {args.seed}\n{args.name}")
    print(f"cpu_s = {_children_cpu() - start + os.times().user + os.times().system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"jitter tolerance failed: {exc}", file=sys.stderr)
        sys.exit(1)
