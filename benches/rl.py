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

# A current-fed node of an unbiased ASAP7 device can leave the first Newton step
# singular, which kit treats as fatal, so every node gets 1 Gohm to ground.
SHUNT = ".option rshunt=1e9\n"


def slicer_loads():
    lines = ["vclock clock 0 0", "vtrimp trp 0 0.2", "vtrimn trn 0 0.2"]
    for index in range(SLICERS):
        lines.append(f"Xslicer{index} outp outn clock trp trn q{index} qb{index} vdd 0 slicer")
    return "\n".join(lines) + "\n"


def deck(setup):
    return f"""* Differential return loss
{setup.includes(levels=["ctle"])}
vsupply vdd 0 {{vdd}}
{SHUNT}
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
Xterm inp inn vdd 0 rx_term
vshort short 0 0
Xctle inp inn outp outn short ib1 ib2 vdd 0 ctle
{slicer_loads()}
* 100 ohm differential port, blocked at DC so the tap sets the common mode
vportp sourcep 0 dc 0 ac 0.5
vportn sourcen 0 dc 0 ac 0.5 180
Rportp sourcep blockp {REFERENCE / 2:g}
Rportn sourcen blockn {REFERENCE / 2:g}
Cblockp blockp inp 1
Cblockn blockn inn 1

.control
ac dec 100 10meg 20g
let vre = real(v(inp)-v(inn))
let vim = imag(v(inp)-v(inn))
{kit.wrdata_lines("rl.txt", ["vre", "vim"])}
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
        setup.run("rl", deck(setup))
        wave = kit.read_wrdata(setup.workdir / "rl.txt", ["vre", "vim"])
        impedance = rl.differential_impedance(wave["vre"] + 1j * wave["vim"], 1.0, REFERENCE)
        loss = rl.return_loss_db(impedance, REFERENCE)
        worst, frequency = rl.worst_over_band(wave["time"], loss, LOW, HIGH)
    except (kit.BenchError, ValueError) as exc:
        sys.exit(f"return loss bench failed: {exc}")

    print(f"# worst at {frequency / 1e9:.3g} GHz, corner {setup.corner}")
    kit.figures(rl_db=worst, cpu_s=cpu_seconds())


if __name__ == "__main__":
    main()
