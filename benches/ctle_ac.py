#!/usr/bin/env python3
"""CTLE gain and peaking from its own input pins to the slicer inputs."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, rl  # noqa: E402

CELLS = ["rx_term", "ctle_stage1", "ctle_stage2", "rx_bias", "slicer"]
SLICERS = 8
IREF = 20e-6

# A current-fed node of an unbiased ASAP7 device can leave the first Newton step
# singular, which kit treats as fatal, so every node gets 1 Gohm to ground.
SHUNT = ".option rshunt=1e9\n"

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


def tail_lines():
    lines = []
    for name, drain, device in TAILS:
        lines += [
            f"let vds_{name} = v({drain})",
            f"let vdsat_{name} = @{device}[vdssat]",
            f'echo "tail {name} $&vds_{name} $&vdsat_{name}"',
        ]
    return "\n".join(lines)


def deck(setup):
    return f"""* CTLE gain
{setup.includes(levels=["ctle"])}
vsupply vdd 0 {{vdd}}
{SHUNT}iref iref 0 {IREF}
Xbias iref ib1 ib2 ibdac ibreg vdd 0 rx_bias
* ring DAC and regulator inputs
Ndac ibdac ibdac 0 0 nmos_slvt l=20n nfin=4 {kit.junctions(4)}
Nreg ibreg ibreg 0 0 nmos_lvt l=20n nfin=4 {kit.junctions(4)}

* pads, termination and CTLE
Cpadp inp 0 {{200f*cap_scale}}
Cpadn inn 0 {{200f*cap_scale}}
Xterm inp inn vdd 0 rx_term
vshort short 0 0
Xctle inp inn outp outn short ib1 ib2 vdd 0 ctle
{loads()}
* differential port, blocked at DC so the tap sets the common mode
vportp sourcep 0 dc 0 ac 0.5
vportn sourcen 0 dc 0 ac 0.5 180
Rportp sourcep blockp 50
Rportn sourcen blockn 50
Cblockp blockp inp 1
Cblockn blockn inn 1

.control
op
let supply_ma = -i(vsupply)*1000
let input_cm = (v(inp)+v(inn))/2
let middle_cm = (v(xctle.midp)+v(xctle.midn))/2
let output_cm = (v(outp)+v(outn))/2
echo "operating supply_ma $&supply_ma input_cm $&input_cm middle_cm $&middle_cm output_cm $&output_cm"
{tail_lines()}
ac dec 50 10meg 40g
let input = v(inp)-v(inn)
let output = v(outp)-v(outn)
let hre = real(output/input)
let him = imag(output/input)
{kit.wrdata_lines("ctle_ac.txt", ["hre", "him"])}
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


def operating_point(log):
    match = re.search(r"operating (.*)", log)
    if not match:
        raise kit.BenchError("operating point not printed")
    fields = match.group(1).split()
    try:
        return {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}
    except (IndexError, ValueError) as exc:
        raise kit.BenchError(f"garbled operating point '{match.group(1)}'") from exc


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
        log = setup.run("ctle_ac", deck(setup))
        point = operating_point(log)
        margins = rl.tail_margins(log, [name for name, _, _ in TAILS])
        wave = kit.read_wrdata(setup.workdir / "ctle_ac.txt", ["hre", "him"])
        figures = rl.gain_figures(wave["time"], wave["hre"] + 1j * wave["him"])
        setup.run("bias", bias_deck(setup))
        dac = kit.read_wrdata(setup.workdir / "bias.txt", ["dac_ua"])["dac_ua"]
    except (kit.BenchError, ValueError) as exc:
        sys.exit(f"CTLE bench failed: {exc}")

    print(f"# {setup.corner} at {setup.temp:g} C, loaded by {SLICERS} slicers")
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
        ibdac_min_ua=dac.min(),
        ibdac_max_ua=dac.max(),
        **{f"tail_{name}_margin_mv": margin for name, margin in margins.items()},
        tail_margin_mv=min(margins.values()),
        cpu_s=cpu_seconds(),
    )


if __name__ == "__main__":
    main()
