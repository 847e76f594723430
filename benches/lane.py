#!/usr/bin/env python3
"""Whole lane on transistors: PRBS7 from the bench transmitter through the channel to d2g and e2g."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import channel, kit, measure, mismatch, period, prbs, rawfile  # noqa: E402

SEED = "lane_a"
# The typical pulse falls under 1 mV a cursor about 10 UI after its main cursor.
PREAMBLE = 12
COMPARED = 127
UI_NOMINAL = 62.5e-12
F_TARGET = 4.0e9
TX_LIMIT_PPM = 400.0
IREF = 20e-6
PRE_RUN = 3e-9
RING_STOP = 3e-9
# A run that starts from a settled ring's state needs only a few periods.
WARM_RUN = 1.5e-9
WARM_SKIP = 0.25e-9
RING_NODES = "xlane.xring."
# The last compared bit reached its clk2g sample 1.03 ns after the slicer at
# typical, and a word boundary can add one clk2g period.
DEMUX_DELAY = 1.7e-9
LEVELS = ["ctle", "ring", "demux", "rx_lane"]
LANE_COLUMNS = ["slp", "sln", "ck0", "clk2g"] + [f"d2g{i}" for i in range(8)] + [f"e2g{i}" for i in range(8)] + ["ia", "ic", "id"]
CLOCK_PORTS = [f"ck{k}" for k in range(8)]
STEP = "1p"
# Runs of the whole lane take 2 ps steps, which they held at 1 ps for 99% of
# the time. The ring then reads about 500 ppm slower than at 1 ps, so the loaded
# clock run that sets the model's table, the pre-run and the lane run all take
# this same step.
WHOLE_STEP = "2p"
# KLU ran a 1 ns whole-lane deck at tt in 123 s against 159 s, on the same time
# points and with ck0 edges within a femtosecond.
WHOLE_LANE_OPTIONS = ".option klu\n"

# Instances of rx_lane that each reduced deck keeps. `ring` is the ring alone
# with lumped clock loads, `clock` carries every load the lane puts on the ring.
KEEP = {
    "ring": ("xbias", "xring", "croute"),
    "clock": ("xterm", "xctle", "xbias", "xladder", "xmux", "xslicer", "xring", "croute", "xdemux"),
    "front": ("xterm", "xctle", "xbias", "xladder", "xmux", "xslicer", "croute"),
    "slicers": ("xladder", "xmux", "xslicer", "croute"),
    "trim": ("xladder", "xmux"),
    "lane": None,
}

# devices of each deck that carry the draw, as path prefixes below xlane
DRAWN = {
    "ring": ("xbias", "xring"),
    "clock": KEEP["clock"],
    "front": KEEP["front"],
    "slicers": KEEP["slicers"],
    "trim": KEEP["trim"],
    "lane": None,
}

# The ring starts from a differential state, as the reset kick leaves it.
RING_START = (
    ".ic v(xlane.xring.p0)={vdd} v(xlane.xring.n0)=0.25 v(xlane.xring.p1)=0.25 v(xlane.xring.n1)={vdd}\n"
    ".ic v(xlane.xring.p2)={vdd} v(xlane.xring.n2)=0.25 v(xlane.xring.p3)=0.25 v(xlane.xring.n3)={vdd}\n"
)


def lane_lines():
    return mismatch.logical_lines((kit.LEVELS / "rx_lane.sp").read_text())


def lane_ports():
    for line in lane_lines():
        if line.lower().startswith(".subckt rx_lane"):
            return line.split()[2:]
    raise kit.BenchError("no rx_lane port list")


def extra_ports(kind):
    if kind in ("ring", "clock", "front"):
        return list(CLOCK_PORTS)
    if kind == "slicers":
        return list(CLOCK_PORTS) + [f"inp{k}" for k in range(8)] + [f"inn{k}" for k in range(8)]
    return []


def probe_subckt(kind):
    """rx_lane cut down to the instances one deck needs, under the same names."""
    keep = KEEP[kind]
    name = f"rx_{kind}"
    out = [f".subckt {name} " + " ".join(lane_ports() + extra_ports(kind))]
    for line in lane_lines():
        lower = line.lower()
        if lower.startswith(".subckt"):
            continue
        if lower.startswith(".ends"):
            out.append(f".ends {name}")
            continue
        if not lower.startswith(keep):
            continue
        tokens = line.split()
        if kind == "slicers" and lower.startswith("xslicer"):
            k = tokens[0][len("xslicer"):]
            tokens[1:3] = [f"inp{k}", f"inn{k}"]
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n"


class Codes:
    """Static codes the bench drives onto the lane's control pins."""

    def __init__(self, band=0, dac=512, trim=None):
        self.band = band
        self.dac = dac
        self.trim = list(trim) if trim is not None else [64] * 8

    def pins(self, vdd):
        levels = {}
        for bit in range(3):
            levels[f"band{bit}"] = (self.band >> bit) & 1
        for bit in range(10):
            levels[f"dac{bit}"] = (self.dac >> bit) & 1
        for slicer, code in enumerate(self.trim):
            sign = (code >> 6) & 1
            magnitude = (code & 63) ^ (0 if sign else 63)
            levels[f"sign{slicer}"] = sign
            for bit in range(6):
                levels[f"m{bit}_{slicer}"] = (magnitude >> bit) & 1
        return {pin: level * vdd for pin, level in levels.items()}


class Lane:
    def __init__(self, setup):
        self.s = setup
        self.vdd = setup.vdd
        self.ports = lane_ports()
        self.codes = Codes()
        self.table = None

    # deck pieces

    def drivers(self, short, rst_rise, codes=None):
        """Supplies, bias and control pins; `short` is a level of 0 or 1, or a PWL of the trim short."""
        vdd = self.vdd
        codes = codes or self.codes
        lines = [
            "* supplies and reference",
            f"vvdda vdda 0 {vdd}",
            f"vvddc vddc 0 {vdd}",
            f"vvddd vddd 0 {vdd}",
            f"iiref iref 0 {IREF}",
            "riref iref 0 10meg",
            "* control pins through 100 ohm",
        ]
        for pin, level in codes.pins(vdd).items():
            lines.append(f"v{pin} {pin}_drv 0 {level:.4g}")
            lines.append(f"r{pin} {pin}_drv {pin} 100")
        if isinstance(short, str):
            lines.append(f"vshort short_drv 0 {short}")
        else:
            lines.append(f"vshort short_drv 0 {short * vdd:.4g}")
        lines.append("rshort short_drv short 100")
        if rst_rise is None:
            lines.append(f"vrst rst_drv 0 {vdd}")
        else:
            lines.append(f"vrst rst_drv 0 pwl(0 0 {rst_rise:.4g} 0 {rst_rise + 20e-12:.4g} {vdd})")
        lines.append("rrst rst_drv rst_n 100")
        return "\n".join(lines) + "\n"

    def instance(self, kind):
        name = "rx_lane" if kind == "lane" else f"rx_{kind}"
        ports = [("0" if port == "vss" else port) for port in self.ports] + extra_ports(kind)
        body = ["xlane"] + ["+ " + " ".join(ports[i:i + 10]) for i in range(0, len(ports), 10)] + [f"+ {name}"]
        return "\n".join(body) + "\n"

    def deck(self, title, kind, body, control, ic="", draw=True, options=""):
        extra = probe_subckt(kind) if kind != "lane" else ""
        return (
            f"* {title}\n" + self.s.includes(LEVELS) + ".option rshunt=1e9\n" + options + extra + self.instance(kind)
            + body + ic + ".control\n" + (self.alters(kind) if draw else "") + control + ".endc\n.end\n"
        )

    def drawn(self, kind):
        """The part of the draw that falls on the devices of one deck."""
        prefixes = DRAWN[kind]
        chosen = {}
        for device, value in self.table.items():
            below = ".".join(device.split(".")[2:])
            if prefixes is None or below.startswith(prefixes):
                chosen[device] = value
        return chosen

    def alters(self, kind):
        if self.table is None:
            raise kit.BenchError("no mismatch draw for the lane yet")
        return mismatch.alter_lines(self.drawn(kind))

    def run(self, name, deck, kind, draw=True):
        """Run a deck and check that its devices carry the draw."""
        log = self.s.run(name, deck)
        if draw:
            mismatch.verify(log, self.drawn(kind))
        return log

    # mismatch draw

    def draw_mismatch(self):
        probe = self.deck("device list", "lane", self.drivers(0, 0.1e-9) + "padp padp_load 0\npadn padn_load 0\n",
                          "", draw=False)
        text = mismatch.expand_includes(probe, base=self.s.workdir)
        devices = mismatch.devices(text)
        self.table = mismatch.draw(devices, SEED)
        mismatch.write_table(self.s.workdir / f"mismatch_{SEED}.tsv", devices, self.table, SEED)
        return len(devices)

    # pre-run and the lane run

    def pre_run(self, name, stop=PRE_RUN, start=None):
        """The whole lane with the far end idle: ring frequency, clock edges and the final state.

        start is the saved state of a settled ring to begin from, with reset
        held released; without it the ring is kicked from RING_START. Only the
        ring's own nodes take that state, because a deck that lacks the channel
        or the front end leaves their nodes elsewhere.
        """
        body = self.drivers(0, 0.1e-9 if start is None else None)
        body += channel.far_end([], ui=UI_NOMINAL, start=stop, idle=stop)
        ic = RING_START if start is None else kit.ic_lines(start, prefix=RING_NODES)
        wave = f"{name}.txt"
        control = (
            f"tran {WHOLE_STEP} {stop:.5g}\n" + kit.wrdata_lines(wave, ["v(xlane.ck0)", "v(xlane.ck4)"])
            + f"set filetype=binary\nwrite {name}.raw\n"
        )
        self.run(name, self.deck(name, "lane", body, control, ic=ic, options=WHOLE_LANE_OPTIONS), "lane")
        data = kit.read_wrdata(self.s.workdir / wave, ["ck0", "ck4"])
        window = data["time"] > (stop / 2 if start is None else WARM_SKIP)
        frequency = period.frequency(data["time"][window], data["ck0"][window], cycles=4, level=self.vdd / 2)
        edges = rising_edges(data["time"][window], data["ck0"][window], self.vdd / 2)
        return frequency, edges, self.take_state(name)

    def take_state(self, name):
        """Last point of a run's binary raw file, which is then deleted."""
        try:
            state = rawfile.read_last(self.s.workdir / f"{name}.raw")
        except rawfile.RawError as exc:
            raise kit.BenchError(str(exc)) from exc
        (self.s.workdir / f"{name}.raw").unlink()
        return state

    def lane_run(self, ui, t_first, state, stop):
        bits = prbs.prbs7(PREAMBLE + COMPARED)
        body = self.drivers(0, None) + channel.far_end(bits, ui=ui, start=t_first, idle=t_first)
        vectors = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.ck0)", "v(clk2g)"]
        vectors += [f"v(d2g{i})" for i in range(8)] + [f"v(e2g{i})" for i in range(8)]
        vectors += ["i(vvdda)", "i(vvddc)", "i(vvddd)"]
        control = f"tran {WHOLE_STEP} {stop:.5g}\n" + kit.wrdata_lines("lane.txt", vectors)
        deck = self.deck("lane", "lane", body, control, ic=kit.ic_lines(state), options=WHOLE_LANE_OPTIONS)
        self.run("lane", deck, "lane")
        return bits, kit.read_wrdata(self.s.workdir / "lane.txt", LANE_COLUMNS)


def rising_edges(time, wave, threshold):
    times, _ = measure.sample_lines(time, wave, {"x": wave}, threshold, edge="rise")
    return times


def analyse(vdd, bits, data, ui, t_first, latency):
    """Figures of one lane run from its waveforms."""
    diff = data["slp"] - data["sln"]
    start = t_first + latency - 0.5 * ui + PREAMBLE * ui
    eye = measure.find_eye(data["time"], diff, ui, bits[PREAMBLE:], start - 0.5 * ui, start + 0.5 * ui, 0.5e-12)
    window = (eye.t0, eye.t0 + COMPARED * ui)
    mean_mv = measure.mean_level(data["time"], diff, *window) * 1e3

    _, words = measure.sample_lines(
        data["time"], data["clk2g"], {f"d2g{i}": data[f"d2g{i}"] for i in range(8)}, vdd / 2, edge="rise")
    _, edge_words = measure.sample_lines(
        data["time"], data["clk2g"], {f"e2g{i}": data[f"e2g{i}"] for i in range(8)}, vdd / 2, edge="rise")
    received = measure.serialise(words, 8)
    edge_bits = measure.serialise(edge_words, 8)
    errors, compared, shift = measure.compare(received, bits, PREAMBLE, COMPARED)
    first = PREAMBLE - shift
    edge_errors, edges_checked = measure.edge_errors(
        received[first:first + COMPARED], edge_bits[first:first + COMPARED - 1])

    currents = {"vdda": data["ia"], "vddc": data["ic"], "vddd": data["id"]}
    energy, split = measure.energy_pj_per_bit(data["time"], currents, vdd, window[0], window[1], COMPARED)

    clock_edges = rising_edges(data["time"], data["ck0"], vdd / 2)
    sampled = clock_edges[(clock_edges > window[0]) & (clock_edges < window[1])]
    if len(sampled) < 2:
        raise kit.BenchError("no slicer clock edges inside the compared bits")
    phases = ((sampled - (eye.t0 + eye.phase * ui)) / ui + 0.5) % 1.0 - 0.5

    return {
        "errors": errors, "bits": compared, "eye_mv": eye.height * 1e3, "eye_ui": eye.width,
        "energy_pj": energy, "phase_first_ui": phases[0], "phase_last_ui": phases[-1],
        "mean_mv": mean_mv, "edge_errors": edge_errors,
        "edges_checked": edges_checked, "split": split, "eye": eye,
    }


if __name__ == "__main__":
    # The lane takes its codes from the logic on the model, so it runs from the model bench.
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import model  # noqa: E402

    sys.exit(model.entry(["--lane"] + sys.argv[1:]))
