"""Generates doc/plots/channel_loss.png from ngspice AC runs of the channel at typical."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench import channel, kit  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def loss_curves():
    setup = kit.Setup("channel_plot", [], corner_name="tt")
    deck = (
        "channel insertion loss, bare and with pads\n"
        + setup.includes()
        + channel.channel_leg()
        + "* bare leg\n"
        + "Vbare sb 0 dc 0 ac 1\nRbare sb ib 50\nXbare ib ob channel_leg\nRbareload ob 0 50\n"
        + "* leg with 200 fF pads at each end\n"
        + "Vpads sp 0 dc 0 ac 1\nRpads sp ip 50\nCpadin ip 0 {200f*cap_scale}\n"
        + "Xpads ip op channel_leg\nCpadout op 0 {200f*cap_scale}\nRpadsload op 0 50\n"
        + ".control\nac dec 50 10meg 20g\n"
        + "let bare = -db(2*v(ob))\nlet pads = -db(2*v(op))\n"
        + kit.wrdata_lines("loss.txt", ["bare", "pads"])
        + "ac lin 3 8g 8.002g\n"
        + "let bare = -db(2*v(ob))\nlet pads = -db(2*v(op))\n"
        + kit.wrdata_lines("loss_8g.txt", ["bare", "pads"])
        + ".endc\n.end\n"
    )
    setup.run("loss", deck)
    curves = kit.read_wrdata(setup.workdir / "loss.txt", ["bare", "pads"])
    point = kit.read_wrdata(setup.workdir / "loss_8g.txt", ["bare", "pads"])
    return curves, {key: point[key][0] for key in ("bare", "pads")}


def main():
    data, at_8g = loss_curves()
    frequency = data["time"]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, -data["bare"], label=f"channel ({at_8g['bare']:.1f} dB at 8 GHz)")
    axes.semilogx(frequency, -data["pads"], label=f"channel and pads ({at_8g['pads']:.1f} dB at 8 GHz)")
    axes.axvline(8e9, color="grey", linestyle="--", linewidth=1)
    axes.text(8e9, -2, " 8 GHz", color="grey", va="top", ha="right")
    axes.set_xlim(10e6, 20e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Channel model, ngspice AC analysis, typical corner", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    kit.figures(loss_8g_db=at_8g["bare"], loss_8g_pads_db=at_8g["pads"])


if __name__ == "__main__":
    main()
