#!/usr/bin/env python3
"""CTLE gain and peaking from its own input pins to the slicer inputs."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, rl  # noqa: E402

CELLS = ["rx_term", "ctle_stage1", "ctle_stage2", "rx_bias", "slicer"]
SLICERS = 8
IREF = 20e-6

# A current-fed node of an unbiased ASAP7 device can leave the first Newton step
# singular, which kit treats as fatal, so every node gets 1 Gohm to ground.
SHUNT = ".option rshunt=1e9\n"

# Peaking codes and bias modes of one run, the reset code first. Short-reach
# mode is read at every code for its tail margins, though it is only used at
# the lowest codes.
PEAK_RESET = 4
CODES = range(8)
LOW_FIGURE_CODES = (0, 1)
RUNS = [(PEAK_RESET, False)] + [(code, False) for code in CODES if code != PEAK_RESET] + [(code, True) for code in CODES]
SWEPT = [(code, low_bias) for code, low_bias in RUNS if not low_bias or code in LOW_FIGURE_CODES]

# trim short: the slicer inputs with it open and closed, reset code
LEAK_RUNS = (("open", 0), ("closed", 1))

# Source stepping finds each operating point about five times faster than the
# default gmin stepping, to the same microvolt; the default remains if it fails.
FAST_OPTIONS = ".option noopiter gminsteps=0\n"

# tail name, drain node and device in the ctle level
TAILS = [
    ("stage1p", "xctle.xstage1.sp", "n.xctle.xstage1.ntailp"),
    ("stage1n", "xctle.xstage1.sn", "n.xctle.xstage1.ntailn"),
    ("stage2p", "xctle.xstage2.sp", "n.xctle.xstage2.ntailp"),
    ("stage2n", "xctle.xstage2.sn", "n.xctle.xstage2.ntailn"),
]


def loads():
    lines = ["vclock clock 0 0", "vtrimp trp 0 0.2", "vtrimn trn 0 0.2"]
    for index in range(SLICERS):
        lines.append(f"Xslicer{index} outp outn clock trp trn q{index} qb{index} vdd 0 slicer")
    return "\n".join(lines) + "\n"


def tail_lines(tag):
    lines = []
    for name, drain, device in TAILS:
        lines += [
            f"let vds_{name} = v({drain})",
            f"let vdsat_{name} = @{device}[vdssat]",
            f'echo "tail {name}_{tag} $&vds_{name} $&vdsat_{name}"',
        ]
    return "\n".join(lines)


def run_lines(vdd):
    """One operating point and AC sweep for every code and bias mode, the pins set by alter."""
    lines = []
    for code, low_bias in RUNS:
        tag = rl.run_label(code, low_bias)
        lines += [f"alter v{pin} {level:.4g}" for pin, level in rl.peak_pins(code, low_bias, vdd).items()]
        lines += [
            "op",
            "let supply_ma = -i(vsupply)*1000",
            "let input_cm = (v(inp)+v(inn))/2",
            "let middle_cm = (v(xctle.midp)+v(xctle.midn))/2",
            "let output_cm = (v(outp)+v(outn))/2",
            f'echo "operating {tag} supply_ma $&supply_ma input_cm $&input_cm middle_cm $&middle_cm output_cm $&output_cm"',
            tail_lines(tag),
        ]
        if (code, low_bias) in SWEPT:
            lines += [
                "ac dec 50 10meg 40g",
                "let hre = real((v(outp)-v(outn))/(v(inp)-v(inn)))",
                "let him = imag((v(outp)-v(outn))/(v(inp)-v(inn)))",
                kit.wrdata_lines(f"ctle_ac_{tag}.txt", ["hre", "him"]).rstrip(),
            ]
    lines += [f"alter v{pin} {level:.4g}" for pin, level in rl.peak_pins(PEAK_RESET, False, vdd).items()]
    for name, closed in LEAK_RUNS:
        lines += [
            f"alter vshort {closed * vdd:.4g}",
            "ac dec 50 10meg 40g",
            "let ore = real(v(outp)-v(outn))",
            "let oim = imag(v(outp)-v(outn))",
            kit.wrdata_lines(f"ctle_leak_{name}.txt", ["ore", "oim"]).rstrip(),
        ]
    lines.append("alter vshort 0")
    return "\n".join(lines)


def deck(setup, options=FAST_OPTIONS):
    levels = rl.peak_pins(PEAK_RESET, False, setup.vdd)
    pins = "\n".join(f"v{pin} {pin} 0 {level:.4g}" for pin, level in levels.items())
    return f"""* CTLE gain
{setup.includes(levels=["ctle"])}
vsupply vdd 0 {{vdd}}
{SHUNT}{options}iref iref 0 {IREF}
Xbias iref ib1 ib2 ibdac ibreg vdd 0 rx_bias
* ring DAC and regulator inputs
Ndac ibdac ibdac 0 0 nmos_slvt l=20n nfin=4 {kit.junctions(4)}
Nreg ibreg ibreg 0 0 nmos_lvt l=20n nfin=4 {kit.junctions(4)}

* pads, termination and CTLE
Cpadp inp 0 {{200f*cap_scale}}
Cpadn inn 0 {{200f*cap_scale}}
Xterm inp inn tap vdd 0 rx_term
vshort short 0 0
{pins}
Xctle inp inn tap outp outn short peak0 peak1 peak2 lowbias ib1 ib2 vdd 0 ctle
{loads()}
* differential port, blocked at DC so the tap sets the common mode
vportp sourcep 0 dc 0 ac 0.5
vportn sourcen 0 dc 0 ac 0.5 180
Rportp sourcep blockp 50
Rportn sourcen blockn 50
Cblockp blockp inp 1
Cblockn blockn inn 1

.control
{run_lines(setup.vdd)}
.endc
.end
"""


def bias_deck(setup):
    return f"""* Ring DAC bias over its compliance range
{setup.includes()}
vsupply vdd 0 {{vdd}}
{SHUNT}iref iref 0 {IREF}
Xbias iref ib1 ib2 ibdac ibreg vdd 0 rx_bias
vstage1 ib1 0 0.3
vregulator ibreg 0 0.3
vstage2 ib2 0 0.3
vdac ibdac 0 0.3

.control
dc vdac 0.2 0.45 0.01
let dac_ua = i(vdac)*1e6
{kit.wrdata_lines("bias.txt", ["dac_ua"])}
.endc
.end
"""


OPERATING = ("supply_ma", "input_cm", "middle_cm", "output_cm")


def operating_point(log, tag):
    """The operating point one run printed, every value present and once."""
    found = re.findall(rf"^operating {re.escape(tag)} (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise kit.BenchError(f"operating point of {tag} printed {len(found)} times")
    fields = found[0].split()
    try:
        point = {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}
    except (IndexError, ValueError) as exc:
        raise kit.BenchError(f"garbled operating point '{found[0]}'") from exc
    missing = [name for name in OPERATING if name not in point]
    if missing or not all(np.isfinite(value) for value in point.values()):
        raise kit.BenchError(f"garbled operating point '{found[0]}'")
    return point


def code_figures(peaking):
    """Range and least step of the peaking over the codes, from one value in dB a code."""
    codes = list(CODES)
    if sorted(peaking) != codes:
        raise ValueError(f"peaking for codes {sorted(peaking)}, expected {codes}")
    values = np.array([peaking[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("peaking holds non-numbers")
    return {
        "peaking_step_min_db": float(np.diff(values).min()),
        "peaking_low_db": values[0],
        "peaking_high_db": values[-1],
    }


def least_margins(margins):
    """Each tail's least margin over every run, from margins named TAIL_RUN."""
    least = {}
    for name, _, _ in TAILS:
        values = [margin for key, margin in margins.items() if key.startswith(f"{name}_")]
        if len(values) != len(RUNS):
            raise ValueError(f"tail {name} has {len(values)} margins for {len(RUNS)} runs")
        least[name] = min(values)
    return least


def require_cells(text, cells):
    """Refuse a netlist that leaves out a subcircuit the bench instantiates."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    missing = [cell for cell in cells if cell.lower() not in defined]
    if missing:
        raise kit.BenchError(f"the netlist defines no {', '.join(missing)}")


def cpu_seconds():
    """CPU time of this process and its finished ngspice runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner outside signoff (default tt)")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's own")
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    args = parser.parse_args()

    try:
        setup = kit.Setup("ctle_ac", CELLS, corner_name=args.corner, wire_scale=args.wire_scale,
                           temp=args.temp, groups=kit.wire_groups(args))
        require_cells(setup.netlist.read_text(), CELLS)
        try:
            log = setup.run("ctle_ac", deck(setup))
        except kit.BenchError:
            log = setup.run("ctle_ac", deck(setup, options=""))
        points = {rl.run_label(code, low_bias): operating_point(log, rl.run_label(code, low_bias)) for code, low_bias in RUNS}
        gains = {}
        for code, low_bias in SWEPT:
            tag = rl.run_label(code, low_bias)
            wave = kit.read_wrdata(setup.workdir / f"ctle_ac_{tag}.txt", ["hre", "him"])
            gains[tag] = rl.gain_figures(wave["time"], wave["hre"] + 1j * wave["him"])
        names = [f"{name}_{rl.run_label(code, low_bias)}" for name, _, _ in TAILS for code, low_bias in RUNS]
        margins = least_margins(rl.tail_margins(log, names))
        span = code_figures({code: gains[rl.run_label(code, False)]["peaking_db"] for code in CODES})
        leak = {}
        for name, _ in LEAK_RUNS:
            wave = kit.read_wrdata(setup.workdir / f"ctle_leak_{name}.txt", ["ore", "oim"])
            leak[name] = (wave["time"], wave["ore"] + 1j * wave["oim"])
        if not np.array_equal(leak["open"][0], leak["closed"][0]):
            raise kit.BenchError("the trim short's two sweeps differ in frequency")
        leak_ratio, leak_hz = rl.short_leak(leak["open"][0], leak["open"][1], leak["closed"][1], *rl.LEAK_BAND)
        setup.run("bias", bias_deck(setup))
        dac = kit.read_wrdata(setup.workdir / "bias.txt", ["dac_ua"])["dac_ua"]
    except (kit.BenchError, ValueError) as exc:
        sys.exit(f"CTLE bench failed: {exc}")

    figures = gains[rl.run_label(PEAK_RESET, False)]
    point = points[rl.run_label(PEAK_RESET, False)]
    per_code = {}
    for code in CODES:
        gain = gains[rl.run_label(code, False)]
        per_code.update({f"dc_db_c{code}": gain["dc_db"], f"gain_8g_db_c{code}": gain["nyquist_db"],
                         f"peaking_db_c{code}": gain["peaking_db"]})
    for code in LOW_FIGURE_CODES:
        gain = gains[rl.run_label(code, True)]
        per_code.update({f"low_dc_db_c{code}": gain["dc_db"], f"low_gain_8g_db_c{code}": gain["nyquist_db"],
                         f"low_peaking_db_c{code}": gain["peaking_db"]})
    low_point = points[rl.run_label(LOW_FIGURE_CODES[0], True)]

    print(f"# {setup.corner} at {setup.temp:g} C, loaded by {SLICERS} slicers; plain figures at the reset code {PEAK_RESET}")
    print(f"# trim short closed: {leak_ratio * 100:.3g}% of the far end's signal at the slicer inputs, "
          f"largest at {leak_hz / 1e9:.3g} GHz of {rl.LEAK_BAND[0] / 1e6:g} MHz to {rl.LEAK_BAND[1] / 1e9:g} GHz")
    kit.figures(
        dc_db=figures["dc_db"],
        peak_db=figures["peak_db"],
        peak_ghz=figures["peak_ghz"],
        gain_8g_db=figures["nyquist_db"],
        peaking_db=figures["peaking_db"],
        front_power_mw=point["supply_ma"] * setup.vdd,
        input_cm_v=point["input_cm"],
        middle_cm_v=point["middle_cm"],
        output_cm_v=point["output_cm"],
        short_leak_pct=leak_ratio * 100,
        ibdac_min_ua=dac.min(),
        ibdac_max_ua=dac.max(),
        **{f"tail_{name}_margin_mv": margin for name, margin in margins.items()},
        tail_margin_mv=min(margins.values()),
        **per_code,
        **span,
        low_front_power_mw=low_point["supply_ma"] * setup.vdd,
        low_middle_cm_v=low_point["middle_cm"],
        low_output_cm_v=low_point["output_cm"],
        cpu_s=cpu_seconds(),
    )


if __name__ == "__main__":
    main()
