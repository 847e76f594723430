#!/usr/bin/env python3
"""Margin sweep over wire loads: each margin at four wire cases, outside CI.

Cases: every wire at its estimate (normal); the slicer group's wires doubled
alone (slicer, trim mux, trim ladder: wire_slicer = 2); the clock-phase routes
and phase buffers doubled alone (wire_clock = 2); every wire doubled
(wire_scale = 2). The leaf netlists are the same in every case: each group's
leaves take their wire scale from a subcircuit parameter whose default is the
group's global parameter, and the benches set that to wire_scale unless a case
names it (rxbench/kit.py).

`run` starts the benches, a worker each, one ngspice thread each, and keeps
every bench's printed output and exit status in build/margins/results.json,
failures too. `report` writes doc/margins.rst (the datasheet's margin table)
and doc/plots/margins.png from that file.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "margins"
RESULTS = OUT / "results.json"
TABLE = ROOT / "doc" / "margins.rst"
PLOT = ROOT / "doc" / "plots" / "margins.png"

CASES = {
    "normal": [],
    "slicers": ["--wire-slicer", "2"],
    "clock": ["--wire-clock", "2"],
    "all": ["--wire-scale", "2"],
}
CASE_TITLES = {
    "normal": "normal wires",
    "slicers": "slicer wires x2",
    "clock": "clock routes x2",
    "all": "every wire x2",
}

# (bench, corner, temperature or None, script and its arguments). The lane runs
# at tt for energy and at ss for the eye, each with the +-400 ppm checks on the
# model for the CDR's phase margin. Each block bench runs where its margin is
# least at normal wire loads in the clean-clone CI runs: demux setup at ss and
# hold at ff, trim range at ss and step at ff, residual offset at ss.
JOBS = [
    ("lane", "tt", None, ["benches/model.py", "--lane", "--ppm"]),
    ("lane", "ss", None, ["benches/model.py", "--lane", "--ppm"]),
    ("offset", "ss", None, ["benches/offset.py"]),
    ("slicer", "ss", None, ["benches/slicer_char.py"]),
    ("trim", "ss", None, ["benches/trim.py"]),
    ("trim", "ff", None, ["benches/trim.py"]),
    ("demux", "ss", None, ["benches/demux.py"]),
    ("demux", "ff", None, ["benches/demux.py"]),
] + [
    ("ring", corner, temp, ["benches/ring.py"]) for corner in ("tt", "ss", "ff") for temp in (0, 100)
] + [
    ("rl", corner, None, ["benches/rl.py"]) for corner in ("tt", "ss", "ff")
]

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class SweepError(RuntimeError):
    pass


def job_name(case, bench, corner, temp):
    return f"{case}/{bench}_{corner}" + (f"_t{temp:g}" if temp is not None else "")


def command(case, bench, corner, temp, script):
    args = [sys.executable, script[0]] + script[1:]
    # slicer_char takes its corner as a positional argument
    args += [corner] if bench == "slicer" else ["--corner", corner]
    if temp is not None:
        args += ["--temp", str(temp)]
    return args + CASES[case]


def parse_figures(text):
    """`name = number` lines of a bench's output; a garbled number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SweepError(f"garbled figure line '{line.strip()}'") from exc
    return figures


def run_job(case, bench, corner, temp, script):
    name = job_name(case, bench, corner, temp)
    log_path = OUT / f"{name}.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    for key in [k for k in env if k.startswith("SIGNOFF_")]:
        del env[key]
    start = time.time()
    with open(log_path, "w") as log:
        proc = subprocess.Popen(command(case, bench, corner, temp, script), cwd=ROOT, env=env,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        output = []
        for raw in proc.stdout:
            line = raw.decode(errors="replace")
            output.append(line)
            log.write(line)
            log.flush()
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = "".join(output)
    try:
        figures = parse_figures(text)
        problem = None if code == 0 else f"exit {code}: " + " | ".join(text.strip().splitlines()[-3:])
    except SweepError as exc:
        figures, problem = {}, str(exc)
    return {
        "case": case, "bench": bench, "corner": corner, "temp": temp,
        "status": "ok" if problem is None else "failed", "problem": problem,
        "figures": figures, "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - start,
        "log": str(log_path.relative_to(ROOT)),
    }


def run(workers, cases, benches, corners):
    jobs = [(case, *job) for job in JOBS for case in cases if job[0] in benches and job[1] in corners]
    # the lane runs take longest, so they start first
    jobs.sort(key=lambda job: job[1] != "lane")
    OUT.mkdir(parents=True, exist_ok=True)
    previous = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {"runs": []}
    done = {job_name(r["case"], r["bench"], r["corner"], r["temp"]): r for r in previous["runs"]}
    start = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, *job): job for job in jobs}
        for future in as_completed(futures):
            result = future.result()
            name = job_name(result["case"], result["bench"], result["corner"], result["temp"])
            done[name] = result
            print(f"{name}: {result['status']}, {result['cpu_s']:.0f} CPU s"
                  + (f" ({result['problem']})" if result["problem"] else ""), flush=True)
            RESULTS.write_text(json.dumps({"runs": sorted(done.values(), key=lambda r: job_name(
                r["case"], r["bench"], r["corner"], r["temp"]))}, indent=1) + "\n")
    runs = [done[job_name(case, *job[:3])] for case, *job in jobs]
    cpu = sum(r["cpu_s"] for r in runs)
    print(f"sweep: {len(runs)} runs, {sum(r['status'] != 'ok' for r in runs)} failed, "
          f"{cpu:.0f} CPU s, {time.time() - start:.0f} s on {workers} workers")
    print(f"cpu_s = {cpu:.6g}")


# the margin table

def figure(results, case, bench, corner, temp, name):
    """One figure of one run, or the reason it is missing."""
    key = job_name(case, bench, corner, temp)
    if key not in results:
        return None, f"{key} not run"
    result = results[key]
    if name in result["figures"]:
        return result["figures"][name], None
    return None, f"{key} {result['status']}" + (f" ({result['problem']})" if result["problem"] else ", no " + name)


def worst(values, pick):
    found = [v for v in values if v[0] is not None]
    missing = [v[1] for v in values if v[0] is None]
    if missing:
        return None, missing[0]
    return pick(v[0] for v in found), None


def each(corners, temps=(None,)):
    return [(c, t) for c in corners for t in temps]


# (label, unit, limit text, rule, runs, figure, worst of them, format)
# rule: "min" or "max" for a limit of the specification, "abs" for a symmetric one, "target"
# for a design target that is no row of the specification, None for a figure without either.
MARGINS = [
    ("Eye height at the slicer input, ss", "mV", 40, "min", "lane", each(["ss"]), "eye_mv", min, "{:.1f}"),
    ("Eye height at the slicer input, tt", "mV", 40, "min", "lane", each(["tt"]), "eye_mv", min, "{:.1f}"),
    ("Eye width at the slicer input, ss", "UI", 0.35, "min", "lane", each(["ss"]), "eye_ui", min, "{:.3f}"),
    ("Eye width at the slicer input, tt", "UI", 0.35, "min", "lane", each(["tt"]), "eye_ui", min, "{:.3f}"),
    ("Sampling phase walk over the compared bits, ss", "UI", None, None, "lane", each(["ss"]), "phase_walk_ui",
     max, "{:.3f}"),
    ("Sampling phase walk over the compared bits, tt", "UI", None, None, "lane", each(["tt"]), "phase_walk_ui",
     max, "{:.3f}"),
    ("Demux worst setup margin, ss and ff", "ps", 0, "min", "demux", each(["ss", "ff"]), "setup_ps", min, "{:.1f}"),
    ("Demux worst hold margin, ss and ff", "ps", 0, "min", "demux", each(["ss", "ff"]), "hold_ps", min, "{:.1f}"),
    ("Demux launch delay into the logic, least, ss and ff", "ps", None, None, "demux", each(["ss", "ff"]),
     "launch_min_ps", min, "{:.1f}"),
    ("Demux launch delay into the logic, most, ss and ff", "ps", None, None, "demux", each(["ss", "ff"]),
     "launch_max_ps", max, "{:.1f}"),
    ("Slicer resolve time at 5 mV, ss", "ps", 60, "max", "slicer", each(["ss"]), "resolve_ps", max, "{:.1f}"),
    ("Lowest ring frequency, worst of tt ss ff at 0 and 100 C", "GHz", 3.6, "max", "ring",
     each(["tt", "ss", "ff"], (0, 100)), "fmin_ghz", max, "{:.3f}"),
    ("Highest ring frequency, worst of tt ss ff at 0 and 100 C", "GHz", 4.4, "min", "ring",
     each(["tt", "ss", "ff"], (0, 100)), "fmax_ghz", min, "{:.3f}"),
    ("Least band overlap, tt ss ff at 0 and 100 C", "MHz", 0, "min", "ring",
     each(["tt", "ss", "ff"], (0, 100)), "overlap_mhz", min, "{:.0f}"),
    ("Return loss to 8 GHz, worst of tt ss ff", "dB", 8, "min", "rl", each(["tt", "ss", "ff"]), "rl_db", min,
     "{:.2f}"),
    ("Trim range, ss and ff", "mV", 45, "min", "trim", each(["ss", "ff"]), "range_mv", min, "{:.1f}"),
    ("Largest trim step, ss and ff", "mV", 2, "target", "trim", each(["ss", "ff"]), "step_max_mv", max, "{:.2f}"),
    ("Residual offset over 32 draws, ss", "mV", 12, "max", "offset", each(["ss"]), "residual_mv", max, "{:.2f}"),
    ("Lock time on the model, tt and ss", "us", 50, "max", "lane", each(["tt", "ss"]), "lock_us", max, "{:.2f}"),
    ("CDR phase margin on the model at +-400 ppm, tt and ss", "UI", 0, "min", "lane", each(["tt", "ss"]),
     "phase_margin_ui", min, "{:.3f}"),
    ("Energy per bit, tt", "pJ/bit", 1.0, "max", "lane", each(["tt"]), "energy_pj", max, "{:.3f}"),
    ("Model against transistor eye height, tt and ss", "%", 20, "max", "lane", each(["tt", "ss"]), "agree_abs_pct",
     max, "{:.1f}"),
    ("Transistor ring against the model at the handed-over code, tt and ss", "ppm", 150, "abs", "lane",
     each(["tt", "ss"]), "ring_error_ppm", lambda v: max(v, key=abs), "{:+.0f}"),
]


def derived(result):
    """Figures the table reads that a bench prints in parts."""
    f = dict(result["figures"])
    if "phase_first_ui" in f and "phase_last_ui" in f:
        f["phase_walk_ui"] = abs(f["phase_last_ui"] - f["phase_first_ui"])
    if "agree_pct" in f:
        f["agree_abs_pct"] = abs(f["agree_pct"])
    setups = [v for k, v in f.items() if k.endswith("_setup_ps")]
    holds = [v for k, v in f.items() if k.endswith("_hold_ps")]
    if setups:
        f["setup_ps"] = min(setups)
    if holds:
        f["hold_ps"] = min(holds)
    return {**result, "figures": f}


def meets(value, limit, rule):
    if rule is None or value is None:
        return None
    if rule == "min":
        return value >= limit
    if rule in ("max", "target"):
        return value <= limit
    return abs(value) <= limit


def table_rows(results):
    rows = []
    for label, unit, limit, rule, bench, points, name, pick, fmt in MARGINS:
        cells = {}
        for case in CASES:
            value, why = worst([figure(results, case, bench, c, t, name) for c, t in points], pick)
            cells[case] = (value, why, meets(value, limit, rule))
        rows.append((label, unit, limit, rule, fmt, cells))
    return rows


def limit_text(limit, rule):
    if rule is None:
        return "none stated"
    if rule == "target":
        return f"at most {limit:g} (design target, not a row of the specification)"
    return {"min": "at least ", "max": "at most ", "abs": "within +-"}[rule] + f"{limit:g}"


def report():
    if not RESULTS.is_file():
        raise SweepError(f"no sweep results at {RESULTS}; run 'make margins' first")
    runs = json.loads(RESULTS.read_text())["runs"]
    results = {job_name(r["case"], r["bench"], r["corner"], r["temp"]): derived(r) for r in runs}
    rows = table_rows(results)
    cpu = sum(r["cpu_s"] for r in runs)
    failed = [job_name(r["case"], r["bench"], r["corner"], r["temp"]) for r in runs if r["status"] != "ok"]

    lines = [
        ".. Generated by benches/margins.py (make margins-report) from build/margins/results.json; do not edit.",
        "",
        ".. list-table:: Margins at four wire cases (schematic and model, make margins)",
        "   :header-rows: 1",
        "",
        "   * - Margin",
        "     - Unit",
    ] + [f"     - {CASE_TITLES[case]}" for case in CASES] + ["     - Limit"]
    misses = []
    for label, unit, limit, rule, fmt, cells in rows:
        lines += [f"   * - {label}", f"     - {unit}"]
        for case in CASES:
            value, why, ok = cells[case]
            if value is None:
                lines.append(f"     - not measured: {why}")
                misses.append(f"{label}, {CASE_TITLES[case]}: not measured ({why})")
            else:
                text = fmt.format(value)
                if ok is False:
                    text += " (misses)"
                    misses.append(f"{label}, {CASE_TITLES[case]}: {text}")
                lines.append(f"     - {text}")
        lines.append(f"     - {limit_text(limit, rule)}")
    lines += [
        "",
        f"Runs: {len(runs)} bench runs, {len(failed)} failed"
        + (f" ({', '.join(failed)})" if failed else "")
        + f"; {cpu:.0f} CPU s in all ({cpu / 3600:.2f} CPU h).",
        "",
    ]
    if misses:
        lines += ["Misses and gaps in this sweep:", ""] + [f"- {m}" for m in misses] + [""]
    else:
        lines += ["Every margin with a limit meets it in all four cases of this sweep.", ""]
    TABLE.write_text("\n".join(lines))
    plot(rows)
    print(f"wrote {TABLE.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}; {len(misses)} misses or gaps")


def plot(rows):
    """How far each margin moves from its normal-wire figure in each case."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [(label, cells) for label, unit, limit, rule, fmt, cells in rows
             if cells["normal"][0] not in (None, 0)]
    fig, ax = plt.subplots(figsize=(8, 0.32 * len(shown) + 1.5), dpi=80)
    colours = {"slicers": "tab:blue", "clock": "tab:orange", "all": "tab:red"}
    labelled = set()
    for index, (label, cells) in enumerate(shown):
        base = cells["normal"][0]
        for offset, case in enumerate(colours):
            value = cells[case][0]
            if value is None:
                continue
            ax.plot((value - base) / abs(base) * 100, index + 0.2 * (offset - 1), "o", color=colours[case], ms=4,
                    label=None if case in labelled else CASE_TITLES[case])
            labelled.add(case)
    ax.axvline(0, color="grey", lw=0.8)
    ax.set_yticks(range(len(shown)))
    ax.set_yticklabels([label for label, _ in shown], fontsize=7)
    ax.invert_yaxis()
    ax.set_xscale("symlog", linthresh=1)
    ax.set_xlabel("change from the figure with normal wires (%)")
    ax.set_title("Margin scan over wire loads (schematic and model, make margins)", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    go = sub.add_parser("run", help="run the sweep")
    go.add_argument("--workers", type=int, default=8)
    go.add_argument("--case", action="append", choices=sorted(CASES), help="some cases only (all by default)")
    go.add_argument("--bench", action="append", help="some benches only (all by default)")
    go.add_argument("--corner", action="append", help="some corners only (all by default)")
    sub.add_parser("report", help="write the table and plot from the recorded results")
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            run(args.workers, args.case or list(CASES), set(args.bench or [job[0] for job in JOBS]),
                set(args.corner or [job[1] for job in JOBS]))
        report()
    except SweepError as exc:
        print(f"margins: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
