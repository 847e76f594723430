#!/usr/bin/env python3
"""Differential return loss at the pads, 50 MHz to 8 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import kit, rl  # noqa: E402

# signoff hands this bench rx_term and ctle_stage1 only
CELLS = ["rx_term", "ctle_stage1", "ctle_stage2", "rx_bias"]
LOW = 50e6
HIGH = 8e9
REFERENCE = 100.0

# A current-fed node of an unbiased ASAP7 device can leave the first Newton step
# singular, which kit treats as fatal, so every node gets 1 Gohm to ground.
SHUNT = ".option rshunt=1e9\n"


def deck(setup):
    return f"""* Differential return loss
{setup.includes()}
vsupply vdd 0 {{vdd}}
{SHUNT}
* pads and ESD
Cpadp inp 0 {{200f*cap_scale}}
Cpadn inn 0 {{200f*cap_scale}}

Xterm inp inn vdd 0 rx_term
vshort short 0 0
Xstage1 inp inn outp outn short ib vdd 0 ctle_stage1

* 40 uA bias with a 200 kohm source, as from rx_bias
Ibias vdd ib 40u
Rbias vdd ib 200k

* ctle_stage2 is not in the signoff netlist of this bench, so its input
* stands here as the 10 fF a leg that an AC run of it shows at 8 GHz.
Cloadp outp 0 10f
Cloadn outn 0 10f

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()

    try:
        setup = kit.Setup("rl", CELLS, corner_name=args.corner, wire_scale=args.wire_scale)
        setup.run("rl", deck(setup))
        wave = kit.read_wrdata(setup.workdir / "rl.txt", ["vre", "vim"])
        impedance = rl.differential_impedance(wave["vre"] + 1j * wave["vim"], 1.0, REFERENCE)
        loss = rl.return_loss_db(impedance, REFERENCE)
        worst, frequency = rl.worst_over_band(wave["time"], loss, LOW, HIGH)
    except (kit.BenchError, ValueError) as exc:
        sys.exit(f"return loss bench failed: {exc}")

    print(f"# worst at {frequency / 1e9:.3g} GHz, corner {setup.corner}")
    kit.figures(rl_db=worst)


if __name__ == "__main__":
    main()
