#!/usr/bin/env python3
"""Transistor bench of the divider and the 1:2 demux behind eight slicers."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from rxbench import kit
from rxbench.demuxcheck import (coverage_problems, crossings, duty_cycles, edge_delays, extent, frame_start,
                                launch_window, level, line_slicer, pattern_bit, worst_margins)

PERIOD = 250e-12
UI = PERIOD / 8
DATA_EDGE = 20e-12
# Data edges are tanh steps of a behavioural source, 16 ps from 10 to 90%.
# Breakpoints of PWL edges, sixteen a ring period, held the time step under
# 1.5 ps for half of all points.
EDGE_TAU = 16e-12 / (2 * np.arctanh(0.8))
FIRST_EDGE = 150e-12
BUFFER_DELAY = 52e-12
RING_SWING = 0.28
STEP = 1e-12
# Steps of up to 4 ps move the margins by about 1 ps against a 1 ps limit and
# save a fifth of the time.
MAX_STEP = 4e-12
COMMON_MODE = 0.5
SOURCE_RESISTANCE = 160
SMALL_INPUT = 5e-3
EDGE_INPUT = 0.5e-3
TRIM = 0.2
SETTLE_BEFORE_EDGE = 5e-12

# Checked words a case, and the time from a frame's ck0 sample to just after
# the clk2g edge that captures it.
WORDS = 2
CAPTURE_SPAN = 4.6 * PERIOD

# Reset is released half a period before the first ck0 rise, so the divider
# wakes on it. In state1 the slicers run their pattern one period on, so that
# rise is an odd edge of the pattern and the divider starts in the other state
# without a period spent in reset.
RELEASE = 25e-12
PATTERN_OFFSETS = {"state0": 0, "state1": 1}

# Every slicer runs 0110 from its own starting point, so every line toggles
# from word to word, and a data slicer's early and late lines differ in one of
# the two states. Each edge slicer runs the complement of the data slicer before
# it. Data inputs swap between 5 mV and full swing every two periods.
PATTERN = (0, 1, 1, 0)
SHIFTS = (0, 2, 1, 3, 2, 0, 3, 1)

BENCH_CELLS = """\
.subckt bench_logic_input in out vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n
Nup out in vdd vdd pmos_slvt l=20n nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Ndown out in vss vss nmos_slvt l=20n nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
Cw_out out vss {0.15f*wire_scale}
Croute in vss {0.5f*wire_scale}
.ends bench_logic_input

.subckt bench_logic_clock in out vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n
Nup out in vdd vdd pmos_slvt l=20n nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ndown out in vss vss nmos_slvt l=20n nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Cw_out out vss {0.15f*wire_scale}
Croute in vss {1f*wire_scale}
.ends bench_logic_clock
"""

OUTPUTS = [f"d2g{i}" for i in range(8)] + [f"e2g{i}" for i in range(8)]
CURRENTS = ["i(vddd)", "i(vring)"]
CELL_NODES = ["captured", "pick", "early_d", "late_d", "early_q", "late_q"]
# nets a demux cell may take its select from
SELECT_NETS = ("sel", "sel_early")


def cell_wiring():
    """Capture, select and split phase and the select net of each demux cell, read from the demux level."""
    clocks = {}
    for line in (kit.LEVELS / "demux.sp").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("xcell"):
            if len(tokens) != 12 or tokens[-1].lower() != "demux_cell":
                raise kit.BenchError(f"garbled demux cell instance: {line!r}")
            k = int(tokens[0][5:])
            if tokens[5].lower() not in SELECT_NETS:
                raise kit.BenchError(f"demux cell {k} selects on {tokens[5]}, not on {' or '.join(SELECT_NETS)}")
            clocks[k] = tuple(int(token[2:]) for token in tokens[2:5]) + (tokens[5].lower(),)
    if sorted(clocks) != list(range(8)):
        raise kit.BenchError(f"the demux level wires cells {sorted(clocks)}, not 0 to 7")
    return clocks


# stimulus

def patterns(count):
    return np.array([[PATTERN[(n + shift) % len(PATTERN)] for n in range(count)] for shift in SHIFTS])


def small_input(k, n):
    """True when data slicer k sees 5 mV in period n, False for full swing."""
    return (n // 2 + k // 2) % 2 == 0


def sample_time(k, n):
    return FIRST_EDGE + k * UI + n * PERIOD


def input_levels(k, n, bit, vdd):
    """inp and inn of slicer k for one bit. Edge slicers sit near zero."""
    sign = 1.0 if bit else -1.0
    if k % 2:
        half = sign * EDGE_INPUT / 2
        return COMMON_MODE + half, COMMON_MODE - half
    if not small_input(k, n):
        return (vdd, 0.0) if bit else (0.0, vdd)
    half = sign * SMALL_INPUT / 2
    return COMMON_MODE + half, COMMON_MODE - half


def smooth_steps(start, steps):
    """B-source expression of a level that moves by each (time, change) in steps along a tanh edge."""
    terms = [f"{start:.6g}"]
    for time, change in steps:
        if change:
            terms.append(f"{change / 2:.6g}*(tanh((time-{time:.6e})/{EDGE_TAU:.4e})+{np.tanh(time / EDGE_TAU):.9f})")
    return "V=" + "+".join(terms)


def input_sources(k, bits, vdd, offset):
    # Every input starts at the common mode, so both start states share one
    # operating point. Full-swing levels in the operating point failed to
    # converge at ss 0 C and at ff.
    plus, minus = [], []
    last = (COMMON_MODE, COMMON_MODE)
    for n in range(len(bits) - offset):
        high, low = input_levels(k, n + offset, bits[n + offset], vdd)
        centre = DATA_EDGE if n == 0 else sample_time(k, n) - PERIOD / 2
        plus.append((centre, high - last[0]))
        minus.append((centre, low - last[1]))
        last = (high, low)
    return smooth_steps(COMMON_MODE, plus), smooth_steps(COMMON_MODE, minus)


def period_index(k, time):
    return int(round((time - sample_time(k, 0)) / PERIOD))


def expected_input(k, bits, time, offset):
    """Bit applied to slicer k at a sampling instant."""
    try:
        return pattern_bit(bits, time, sample_time(k, 0) - offset * PERIOD, PERIOD)
    except ValueError as exc:
        raise kit.BenchError(f"slicer {k}: {exc}") from exc


def stop_time():
    first_frame = FIRST_EDGE + np.ceil((RELEASE - FIRST_EDGE) / PERIOD) * PERIOD
    return first_frame + (WORDS - 1) * 2 * PERIOD + CAPTURE_SPAN


# deck

def vectors():
    names = [f"ck{k}" for k in range(8)] + [f"q{k}" for k in range(8)] + OUTPUTS
    names += ["clk2g"] + [f"xdemux.{net}" for net in SELECT_NETS] + ["rst_n"] + [f"ring{k}" for k in range(8)]
    names += [f"xdemux.xcell{k}.{node}" for k in range(8) for node in CELL_NODES]
    return names


def deck(setup, offset, bits, analysis, nodesets=""):
    vdd = setup.vdd
    lines = [f"* demux bench, {setup.corner}", setup.includes(levels=["demux"]), BENCH_CELLS]

    rail = kit.ring_rail(setup.corner)
    lines += ["* supplies", f"Vddd vddd 0 {vdd}", f"Vdds vdds 0 {vdd}", f"Vddc vddc 0 {vdd}", f"Vring vring 0 {rail}"]

    # Ring node k is shared by the buffers of ck k and ck k+4, as in the ring level.
    # The nodes are sine waves, as a current-mode ring's nearly are, because the
    # corners of trapezoids cost a third of all time steps.
    lines.append("* ring nodes and phase buffers")
    middle, swing = rail - RING_SWING / 2, RING_SWING / 2
    for k in range(8):
        rise = FIRST_EDGE - BUFFER_DELAY + (k % 4) * UI + (k // 4) * PERIOD / 2
        phase = (-360.0 * rise / PERIOD) % 360.0
        lines += [
            f"Vring{k} ring_raw{k} 0 SIN({middle:.4g} {swing:.4g} {1 / PERIOD:.6g} 0 0 {phase:.3f})",
            f"Rring{k} ring_raw{k} ring{k} 50",
        ]
    for k in range(8):
        lines += [
            f"Xbuffer{k} ring{k} ring{(k + 4) % 8} ck{k} vring 0 phase_buffer",
            f"Croute{k} ck{k} 0 {{1f*wire_clock}}",
        ]

    lines += [
        "* reset",
        f"Vrst rst_raw 0 PWL(0 0 {RELEASE * 1e12:.3f}p 0 {(RELEASE + DATA_EDGE) * 1e12:.3f}p {vdd})",
        "Rrst rst_raw rst_n 200",
    ]

    lines += ["* slicers", f"Vtrim trim_raw 0 {TRIM}", "Rtrim trim_raw trim 1k"]
    for k in range(8):
        plus, minus = input_sources(k, bits[k], vdd, offset)
        lines += [
            f"Binp{k} inp_raw{k} 0 {plus}",
            f"Binn{k} inn_raw{k} 0 {minus}",
            f"Rinp{k} inp_raw{k} inp{k} {SOURCE_RESISTANCE}",
            f"Rinn{k} inn_raw{k} inn{k} {SOURCE_RESISTANCE}",
            f"Xslicer{k} inp{k} inn{k} ck{k} trim trim q{k} qb{k} vdds 0 slicer",
        ]

    qs = " ".join(f"q{k}" for k in range(8))
    cks = " ".join(f"ck{k}" for k in range(8))
    lines += ["* demux", f"Xdemux {qs} {cks} rst_n {' '.join(OUTPUTS)} clk2g vddd 0 demux"]

    lines.append("* logic inputs")
    lines += [f"Xload_{name} {name} load_{name} vddc 0 bench_logic_input" for name in OUTPUTS]
    lines.append("Xload_clk2g clk2g load_clk2g vddc 0 bench_logic_clock")

    # KLU solves this deck about 15% faster than the default solver, with the
    # same time points and iterations. Without nodesets plain Newton never finds
    # the operating point of the unreset flops and latches, so we go straight to
    # gmin stepping.
    options = ".option klu" if nodesets else ".option klu noopiter"
    lines += [nodesets.rstrip(), options, ".control", *analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(waves):
    saved = [f"v({name})" for name in vectors()] + CURRENTS
    return ["save " + " ".join(saved),
            f"tran {STEP * 1e12:g}p {stop_time() * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
            kit.wrdata_lines(waves, saved).rstrip()]


def operating_point(setup, bits):
    """Nodesets from the operating point that both cases start from.

    Reset is still low at the start of either case, so the two decks agree there.
    Gmin stepping took about 470 iterations a case, and with the solution as
    nodesets the same point takes a few.
    """
    name = f"{setup.corner}_op"
    setup.run(name, deck(setup, 0, bits, ["op", "set filetype=ascii", f"write {name}.raw all"]))
    state = kit.read_raw_last(setup.workdir / f"{name}.raw")
    cards = []
    for vector, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", vector)
        if match and "#" not in match.group(1):
            cards.append(f".nodeset v({match.group(1)})={value:.6g}")
    if not cards:
        raise kit.BenchError(f"{name}: the operating point holds no node voltage")
    return "\n".join(cards) + "\n"


class Case:
    """Waveforms of one run and everything checked on them."""

    def __init__(self, name, data, vdd, offset, bits, rail):
        self.name = name
        self.data = data
        self.vdd = vdd
        self.offset = offset
        self.bits = bits
        self.time = data["time"]
        self.half = vdd / 2
        self.rail = rail
        self.edges = {k: crossings(self.time, data[f"ck{k}"], rail / 2, "rise") for k in range(8)}
        self.clk_rise = crossings(self.time, data["clk2g"], self.half, "rise")
        self.clk_fall = crossings(self.time, data["clk2g"], self.half, "fall")
        if any(e.size < 4 for e in self.edges.values()):
            raise kit.BenchError(f"{name}: the ring phases did not toggle")
        if self.clk_rise.size < 2 or self.clk_fall.size < 2:
            raise kit.BenchError(f"{name}: clk2g did not toggle after reset")
        after = self.edges[0][self.edges[0] > RELEASE]
        self.first_frame = float(after[0])
        self.start_edge = int(round((self.first_frame - FIRST_EDGE) / PERIOD)) + offset
        self.misses = []
        self.slicer_errors = 0
        self.checked = []
        self.worst = {}

    def transitions(self, node):
        return crossings(self.time, self.data[node], self.half, "both")

    def decision(self, k, edge):
        following = self.edges[k][self.edges[k] > edge + PERIOD / 2]
        if following.size == 0:
            return None, False
        return level(self.time, self.data[f"q{k}"], following[0] - SETTLE_BEFORE_EDGE, self.vdd), True

    def check_bits(self):
        for launch in self.clk_fall:
            start = frame_start(launch, self.edges[0], PERIOD)
            if start is None or start < self.first_frame - 1e-12:
                continue
            capture = self.clk_rise[self.clk_rise > launch]
            if capture.size == 0 or capture[0] > self.time[-1] - 20e-12:
                continue
            words = []
            for name in OUTPUTS:
                k, offset = line_slicer(name, PERIOD)
                nearest = self.edges[k][np.argmin(np.abs(self.edges[k] - (start + offset)))]
                if abs(nearest - (start + offset)) > UI / 2:
                    raise kit.BenchError(f"{self.name}: no ck{k} edge near {(start + offset) * 1e12:.0f} ps")
                wanted, complete = self.decision(k, nearest)
                if not complete:
                    break
                got = level(self.time, self.data[name], capture[0], self.vdd)
                words.append((name, k, nearest, wanted, got))
            else:
                for name, k, nearest, wanted, got in words:
                    kind = None
                    if k % 2 == 0:
                        kind = "5 mV" if small_input(k, period_index(k, nearest) + self.offset) else "full-swing"
                    self.checked.append((name, wanted, kind))
                    if wanted is None or got != wanted:
                        self.misses.append(f"{name}@{capture[0] * 1e12:.0f}ps wanted {wanted} got {got}")
                    if k % 2 == 0 and wanted is not None:
                        if wanted != expected_input(k, self.bits[k], nearest, self.offset):
                            self.slicer_errors += 1

    def stage(self, label, pairs):
        timing = [(clock_edges, self.transitions(node)) for clock_edges, node in pairs]
        self.worst[label] = worst_margins(timing, self.first_frame)

    def check_timing(self):
        cells = range(8)
        wiring = cell_wiring()
        self.stage("capture", [(self.edges[wiring[k][0]], f"q{k}") for k in cells])
        self.stage("select", [(self.edges[wiring[k][1]], f"xdemux.{wiring[k][3]}") for k in cells])
        self.stage("split", [(self.edges[wiring[k][2]], f"xdemux.xcell{k}.{line}_d")
                             for k in cells for line in ("early", "late")])
        self.stage("retime", [(self.clk_fall, f"xdemux.xcell{k}.{line}_q")
                              for k in cells for line in ("early", "late")])
        self.stage("clk2g", [(self.clk_rise, name) for name in OUTPUTS])

        self.launch = launch_window([self.transitions(name) for name in OUTPUTS], self.clk_fall, self.first_frame)
        if self.launch is None:
            raise kit.BenchError(f"{self.name}: no d2g or e2g line changed after reset")

        window = self.time >= self.first_frame
        current = -self.data["i(vddd)"][window]
        self.power = float(np.trapezoid(current, self.time[window]) / np.ptp(self.time[window]) * self.vdd)

    def check_buffers(self):
        """Delay from each ring crossing to its phase, duty cycle, and the current the buffers draw from vring."""
        delays, duties = [], []
        late = self.time[-1] - PERIOD
        for k in range(8):
            difference = self.data[f"ring{k}"] - self.data[f"ring{(k + 4) % 8}"]
            clock = self.data[f"ck{k}"]
            rises = crossings(self.time, clock, self.rail / 2, "rise")
            falls = crossings(self.time, clock, self.rail / 2, "fall")
            for direction, outputs in (("rise", rises), ("fall", falls)):
                references = crossings(self.time, difference, 0.0, direction)
                references = references[(references > self.first_frame - PERIOD / 2) & (references < late)]
                try:
                    delays.append(edge_delays(references, outputs, PERIOD / 2))
                except ValueError as exc:
                    raise kit.BenchError(f"{self.name}: phase buffer {k}: {exc}") from exc
            try:
                duties.append(duty_cycles(rises[rises > self.first_frame - PERIOD / 2], falls))
            except ValueError as exc:
                raise kit.BenchError(f"{self.name}: phase buffer {k}: {exc}") from exc
        self.buffer_delay = extent(delays)
        self.buffer_duty = extent(duties)
        window = self.time >= self.first_frame
        current = -self.data["i(vring)"][window]
        self.buffer_current = float(np.trapezoid(current, self.time[window]) / np.ptp(self.time[window]))

    @property
    def bits_checked(self):
        return len(self.checked)

    def report(self):
        problems = list(self.misses)
        if self.start_edge % 2 != self.offset:
            problems.insert(0, f"divider started on pattern edge {self.start_edge}, wanted parity {self.offset}")
        decided = [entry for entry in self.checked if entry[1] is not None]
        problems[:0] = coverage_problems(decided, OUTPUTS, WORDS, ("5 mV", "full-swing"))
        margin_text = " ".join(f"{label} {s * 1e12:.1f}/{h * 1e12:.1f}ps" for label, (s, h) in self.worst.items())
        detail = (f"bits {self.bits_checked} slicer_errors {self.slicer_errors} setup/hold {margin_text} "
                  f"launch {self.launch[0] * 1e12:.1f}-{self.launch[1] * 1e12:.1f}ps power {self.power * 1e3:.3f}mW "
                  f"buffers {self.buffer_delay[0] * 1e12:.1f}-{self.buffer_delay[1] * 1e12:.1f}ps "
                  f"duty {self.buffer_duty[0] * 100:.2f}-{self.buffer_duty[1] * 100:.2f}% "
                  f"vring {self.buffer_current * 1e6:.1f}uA")
        if problems:
            shown = "; ".join(problems[:6]) + (f"; {len(problems) - 6} more" if len(problems) > 6 else "")
            print(f"case {self.name} miss {shown} | {detail}")
        else:
            print(f"case {self.name} ok {detail}")
        return len(problems)


def run_case(setup, start, bits, nodesets):
    name = f"{setup.corner}_{start}"
    offset = PATTERN_OFFSETS[start]
    setup.run(name, deck(setup, offset, bits, transient(f"{name}.txt"), nodesets))
    saved = [f"v({node})" for node in vectors()] + CURRENTS
    raw = kit.read_wrdata(setup.workdir / f"{name}.txt", saved)
    data = {"time": raw["time"]}
    data.update({current: raw[current] for current in CURRENTS})
    data.update({node: raw[f"v({node})"] for node in vectors()})
    case = Case(name, data, setup.vdd, offset, bits, kit.ring_rail(setup.corner))
    case.check_bits()
    case.check_timing()
    case.check_buffers()
    return case


def cpu_seconds():
    """CPU time of this process and its finished ngspice runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff (tt by default)")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    parser.add_argument("--start", choices=sorted(PATTERN_OFFSETS), action="append", help="divider start, both by default")
    args = parser.parse_args()

    setup = kit.Setup("demux", ["phase_buffer", "slicer", "div2", "demux_cell"], corner_name=args.corner,
                      temp=args.temp, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    bits = patterns(int(stop_time() / PERIOD) + 2 + max(PATTERN_OFFSETS.values()))
    nodesets = operating_point(setup, bits)
    cases = []
    misses = 0
    for start in args.start or list(PATTERN_OFFSETS):
        case = run_case(setup, start, bits, nodesets)
        misses += case.report()
        cases.append(case)

    worst = {label: (min(c.worst[label][0] for c in cases), min(c.worst[label][1] for c in cases))
             for label in cases[0].worst}
    values = {"demux_misses": misses, "bits_checked": sum(c.bits_checked for c in cases),
              "slicer_errors": sum(c.slicer_errors for c in cases)}
    for label, (setup_margin, hold_margin) in worst.items():
        values[f"{label}_setup_ps"] = setup_margin * 1e12
        values[f"{label}_hold_ps"] = hold_margin * 1e12
    values["launch_min_ps"] = min(c.launch[0] for c in cases) * 1e12
    values["launch_max_ps"] = max(c.launch[1] for c in cases) * 1e12
    values["power_mw"] = max(c.power for c in cases) * 1e3
    values["buffer_delay_min_ps"] = min(c.buffer_delay[0] for c in cases) * 1e12
    values["buffer_delay_max_ps"] = max(c.buffer_delay[1] for c in cases) * 1e12
    values["buffer_duty_min_pct"] = min(c.buffer_duty[0] for c in cases) * 100
    values["buffer_duty_max_pct"] = max(c.buffer_duty[1] for c in cases) * 100
    values["buffer_current_ua"] = max(c.buffer_current for c in cases) * 1e6
    values["cpu_s"] = cpu_seconds()
    kit.figures(**values)
    if misses or values["slicer_errors"]:
        raise kit.BenchError(f"{misses} demux misses and {values['slicer_errors']} slicer errors")


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, ValueError) as exc:
        print(f"demux: {exc}")
        sys.exit(1)
