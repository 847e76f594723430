"""Corner set-up and ngspice runs for the lane's benches.

Under `signoff` the header, netlist and run folder come from the environment
(SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).  Outside it, the same header is
written from the locked corner table, so block benches run by `make test` see
the models, temperature and scale parameters that a signoff run would.
"""

import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LEVELS = SPICE / "levels"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# every leaf block, one file each under spice/
LEAVES = [
    "rx_term", "ctle_stage1", "ctle_stage2", "slicer", "trim_ladder",
    "trim_mux", "ring_stage", "ring_dac", "phase_buffer", "div2",
    "demux_cell", "rx_bias", "ring_regulator", "ring_kick",
]


# Wire groups that a margin case may scale alone. Each leaf of a group takes its
# subcircuit parameter `wire` from the group's global parameter, which the
# benches set to wire_scale unless the header names the group.
WIRE_GROUPS = ("wire_slicer", "wire_clock")


# Rail of ring_regulator by corner, from its bench at each corner's own
# temperature (python3 benches/regulator.py --corner C). Every ring phase swings
# from 0 to this level, so a block bench clocks its slicers, div2 and demux
# cells with it.
RING_RAIL = {"tt": 0.536, "ss": 0.542, "ff": 0.532}


def ring_rail(corner_name):
    """High level of the ring phases at a corner."""
    if corner_name not in RING_RAIL:
        raise BenchError(f"no ring rail for corner '{corner_name}'")
    return RING_RAIL[corner_name]


# Junction of one fin: a 27 nm fin pitch by the 34 nm between gates, and both
# 34 nm sides as perimeter (architecture, Corners and wire loads)
FIN_JUNCTION_AREA = 27e-9 * 34e-9
FIN_JUNCTION_PERIMETER = 2 * 34e-9


def junctions(fins):
    """Source and drain junction geometry of a bench's own transistor of `fins` fins."""
    area = fins * FIN_JUNCTION_AREA
    perimeter = fins * FIN_JUNCTION_PERIMETER
    return f"asej={area:.4e} adej={area:.4e} psej={perimeter:.4e} pdej={perimeter:.4e}"


class BenchError(RuntimeError):
    """A bench that cannot produce a trustworthy figure."""


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise BenchError(f"unknown corner '{name}' (known: {', '.join(table)})")
    return table[name]


def header_text(name, wire_scale=None, temp=None, groups=None):
    """The header a signoff run writes for this corner, with `--at` parameters as it writes them."""
    c = corner(name)
    params = dict(c.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    for group, value in (groups or {}).items():
        if group not in WIRE_GROUPS:
            raise BenchError(f"unknown wire group '{group}' (known: {', '.join(WIRE_GROUPS)})")
        params[group] = value
    process = c.get("process", name)
    if process not in MODELS:
        raise BenchError(f"no models for process '{process}'")
    lines = [
        f"* {name}",
        f".include {PDK / 'models' / 'ngspice' / MODELS[process]}",
        ".option seed=1",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def group_defaults(header):
    """`.param` lines that set each wire group the header leaves out to wire_scale."""
    defined = {name.lower() for name in re.findall(r"^\s*\.param\s+(\w+)\s*=", header, re.MULTILINE | re.IGNORECASE)}
    if "wire_scale" not in defined:
        raise BenchError("the header sets no wire_scale")
    return [f".param {group}={{wire_scale}}" for group in WIRE_GROUPS if group not in defined]


def wire_arguments(parser, scale=True):
    """Command-line wire scales of a bench run outside signoff."""
    if scale:
        parser.add_argument("--wire-scale", type=float, help="every wire load times this (outside signoff)")
    for group in WIRE_GROUPS:
        parser.add_argument(f"--{group.replace('_', '-')}", type=float, dest=group,
                            help=f"the {group[5:]} group's wire loads alone times this (outside signoff)")


def wire_groups(args):
    return {group: getattr(args, group) for group in WIRE_GROUPS if getattr(args, group, None) is not None}


def netlist_text(cells):
    parts = []
    for cell in cells:
        path = SPICE / f"{cell}.sp"
        if not path.exists():
            raise BenchError(f"missing leaf netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


class Setup:
    """Header, netlist and work folder of one bench run at one corner."""

    def __init__(self, bench, cells, corner_name=None, workdir=None, wire_scale=None, temp=None, groups=None):
        self.bench = bench
        env_corner = os.environ.get("SIGNOFF_CORNER")
        self.corner = corner_name or env_corner or "tt"
        if env_corner and corner_name is None:
            if groups:
                raise BenchError("under signoff the wire groups come from its header (--at), not the command line")
            header = os.environ.get("SIGNOFF_HEADER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            work = os.environ.get("SIGNOFF_DIR")
            for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", work)):
                if not value:
                    raise BenchError(f"{key} is not set")
            for path in (header, netlist):
                if not Path(path).is_file():
                    raise BenchError(f"missing {path}")
            corner(self.corner)
            self.header = Path(header)
            self.netlist = Path(netlist)
            self.workdir = Path(work)
            self.vdd = float(os.environ.get("SIGNOFF_VDD", corner(self.corner)["vdd"]))
            self.temp = float(os.environ.get("SIGNOFF_TEMP", corner(self.corner)["temp"]))
            self.wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
        else:
            c = corner(self.corner)
            tag = self.corner
            if wire_scale is not None:
                tag += f"_wire{wire_scale:g}"
            if temp is not None:
                tag += f"_t{temp:g}"
            for group, value in sorted((groups or {}).items()):
                tag += f"_{group}{value:g}"
            self.workdir = Path(workdir) if workdir else ROOT / "build" / "bench" / bench / tag
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = self.workdir / "header.spice"
            self.header.write_text(header_text(self.corner, wire_scale, temp, groups))
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text(netlist_text(cells))
            self.vdd = float(c["vdd"])
            self.temp = float(c["temp"] if temp is None else temp)
            self.wire_scale = float(wire_scale if wire_scale is not None else c.get("params", {}).get("wire_scale", 1.0))
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
        self.cpu_s = 0.0

    def includes(self, levels=()):
        lines = [f".include {self.header}"] + group_defaults(self.header.read_text())
        lines += [f".include {self.netlist}"]
        lines += [f".include {LEVELS / (level + '.sp')}" for level in levels]
        return "\n".join(lines) + "\n"

    def run(self, name, deck, timeout=3600):
        """Run one deck in the work folder; raise on any sign of a failed run."""
        deck_path = self.workdir / f"{name}.sp"
        log_path = self.workdir / f"{name}.log"
        deck_path.write_text(deck)
        start = os.times()
        try:
            proc = subprocess.run(
                ["ngspice", "-b", deck_path.name, "-o", log_path.name],
                cwd=self.workdir, stdin=subprocess.DEVNULL,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout,
            )
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"{name}: ngspice ran past {timeout} s") from exc
        end = os.times()
        self.cpu_s += (end.children_user - start.children_user) + (end.children_system - start.children_system)
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
        check_log(name, proc.returncode, log + proc.stdout.decode(errors="replace"))
        return log


FATAL = re.compile(
    r"(^|\n)\s*(error|fatal)\b|timestep too small|simulation aborted|"
    r"simulation\(s\) aborted|doAnalyses|no such vector|"
    r"could not find|unknown subckt|is not a valid",
    re.IGNORECASE,
)


def check_log(name, returncode, log):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}\n{tail(log)}")
    match = FATAL.search(log)
    if match:
        raise BenchError(f"{name}: ngspice reported '{match.group(0).strip()}'\n{tail(log)}")


def tail(text, lines=25):
    return "\n".join(text.splitlines()[-lines:])


def read_wrdata(path, names):
    """Columns written by `wrdata` with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform file {path}")
    with open(path) as handle:
        head = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise BenchError(f"garbled waveform file {path}: {exc}") from exc
    if len(head) != len(names) + 1 or data.shape[1] != len(head):
        raise BenchError(f"waveform file {path} has columns {head}, expected time and {len(names)} vectors")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"waveform file {path} is empty or holds non-numbers")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, index + 1]
    return out


def wrdata_lines(path, vectors):
    return (
        "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        f"wrdata {path} {' '.join(vectors)}\n"
    )


def figures(**values):
    """Print figures as signoff reads them, never one that is not a number."""
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"figure {key} was not measured")
        print(f"{key} = {value:.6g}")


def stopwatch():
    return time.process_time()


def read_raw_last(path):
    """Node voltages at the last point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    text = path.read_text(errors="replace")
    head, _, body = text.partition("Values:\n")
    match = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not body or not match or not points:
        raise BenchError(f"garbled raw file {path}")
    count = int(match.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:")[-1], re.MULTILINE)
    if len(names) != count:
        raise BenchError(f"raw file {path} lists {len(names)} of {count} variables")
    values = body.split()
    block = count + 1
    if len(values) < block or len(values) % block:
        raise BenchError(f"raw file {path} is cut short")
    last = values[-block:]
    try:
        numbers = [float(v) for v in last[1:]]
    except ValueError as exc:
        raise BenchError(f"garbled raw file {path}: {exc}") from exc
    return dict(zip(names, numbers))


def ic_lines(state, prefix="xlane."):
    """`.ic` cards for the node voltages under one instance."""
    cards = []
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match.group(1) or not match.group(1).startswith(prefix):
            continue
        cards.append(f".ic v({match.group(1)})={value:.6g}")
    if not cards:
        raise BenchError(f"no node voltages under {prefix} in the saved state")
    return "\n".join(cards) + "\n"
