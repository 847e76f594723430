#!/usr/bin/env python3
"""Differential return loss at the pads, 50 MHz to 8 GHz."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, rl  # noqa: E402

CELLS = ["rx_term", "ctle_stage1", "ctle_stage2", "rx_bias", "slicer"]
SLICERS = 8
IREF = 20e-6
LOW = 50e6
HIGH = 8e9
REFERENCE = 100.0

# The degeneration and the tails' bias set how much of the input pair's gate
# capacitance the pads see, so the least and most peaking are both run, and
# short-reach mode at the least.
RUNS = [(0, False), (7, False), (0, True)]
# Source stepping finds the operating point about five times faster than the
# default gmin stepping; the default remains if it fails.
FAST_OPTIONS = ".option noopiter gminsteps=0\n"

# A current-fed node of an unbiased ASAP7 device can leave the first Newton step
# singular, which kit treats as fatal, so every node gets 1 Gohm to ground.
SHUNT = ".option rshunt=1e9\n"


def slicer_loads():
    lines = ["vclock clock 0 0", "vtrimp trp 0 0.2", "vtrimn trn 0 0.2"]
    for index in range(SLICERS):
        lines.append(f"Xslicer{index} outp outn clock trp trn q{index} qb{index} vdd 0 slicer")
    return "\n".join(lines) + "\n"


def run_lines(vdd):
    lines = []
    for code, low_bias in RUNS:
        lines += [f"alter v{pin} {level:.4g}" for pin, level in rl.peak_pins(code, low_bias, vdd).items()]
        lines += [
            "ac dec 100 10meg 20g",
            "let vre = real(v(inp)-v(inn))",
            "let vim = imag(v(inp)-v(inn))",
            kit.wrdata_lines(f"rl_{rl.run_label(code, low_bias)}.txt", ["vre", "vim"]).rstrip(),
        ]
    return "\n".join(lines)


def deck(setup, options=FAST_OPTIONS):
    pins = "\n".join(f"v{pin} {pin} 0 {level:.4g}" for pin, level in rl.peak_pins(*RUNS[0], setup.vdd).items())
    return f"""* Differential return loss
{setup.includes(levels=["ctle"])}
vsupply vdd 0 {{vdd}}
{SHUNT}{options}
* reference current and bias, as in the lane
iiref iref 0 {IREF}
riref iref 0 10meg
Xbias iref ib1 ib2 ibdac ibreg vdd 0 rx_bias
Ndac ibdac ibdac 0 0 nmos_slvt l=20n nfin=4 {kit.junctions(4)}
Nreg ibreg ibreg 0 0 nmos_lvt l=20n nfin=4 {kit.junctions(4)}

* pads and ESD
Cpadp inp 0 {{200f*cap_scale}}
Cpadn inn 0 {{200f*cap_scale}}

* termination, CTLE and the eight slicers it drives
Xterm inp inn tap vdd 0 rx_term
vshort short 0 0
{pins}
Xctle inp inn tap outp outn short peak0 peak1 peak2 lowbias ib1 ib2 vdd 0 ctle
{slicer_loads()}
* 100 ohm differential port, blocked at DC so the tap sets the common mode
vportp sourcep 0 dc 0 ac 0.5
vportn sourcen 0 dc 0 ac 0.5 180
Rportp sourcep blockp {REFERENCE / 2:g}
Rportn sourcen blockn {REFERENCE / 2:g}
Cblockp blockp inp 1
Cblockn blockn inn 1

.control
{run_lines(setup.vdd)}
.endc
.end
"""


def cpu_seconds():
    """CPU time of this process and its finished ngspice runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire-scale", type=float)
    kit.wire_arguments(parser, scale=False)
    args = parser.parse_args()

    try:
        setup = kit.Setup("rl", CELLS, corner_name=args.corner, wire_scale=args.wire_scale, groups=kit.wire_groups(args))
        try:
            setup.run("rl", deck(setup))
        except kit.BenchError:
            setup.run("rl", deck(setup, options=""))
        worst = {}
        for code, low_bias in RUNS:
            wave = kit.read_wrdata(setup.workdir / f"rl_{rl.run_label(code, low_bias)}.txt", ["vre", "vim"])
            impedance = rl.differential_impedance(wave["vre"] + 1j * wave["vim"], 1.0, REFERENCE)
            loss = rl.return_loss_db(impedance, REFERENCE)
            worst[rl.run_label(code, low_bias)] = rl.worst_over_band(wave["time"], loss, LOW, HIGH)
    except (kit.BenchError, ValueError) as exc:
        sys.exit(f"return loss bench failed: {exc}")

    tag = rl.worst_run(worst)
    print(f"# worst at {worst[tag][1] / 1e9:.3g} GHz, peaking code {tag}, corner {setup.corner}")
    kit.figures(rl_db=worst[tag][0], **{f"rl_db_{key}": value[0] for key, value in worst.items()}, cpu_s=cpu_seconds())


if __name__ == "__main__":
    main()
