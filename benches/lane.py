#!/usr/bin/env python3
"""Whole lane on transistors: PRBS7 from the bench transmitter through the channel to d2g and e2g."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import channel, characterise, kit, measure, mismatch, prbs, rawfile, rl  # noqa: E402

SEED = "lane_a"
# The typical pulse falls under 1 mV a cursor about 10 UI after its main cursor.
PREAMBLE = 12
COMPARED = 127
UI_NOMINAL = 62.5e-12
F_TARGET = 4.0e9
TX_LIMIT_PPM = 400.0
IREF = 20e-6
PRE_RUN = 3e-9
# A run that starts from a settled ring's state needs only a few periods.
WARM_RUN = 1.3e-9
WARM_SKIP = 0.25e-9
WARM_CYCLES = 3
# The loaded clock run settles for about 2.5 ns after the ring alone's state
# (its period rose by 275 ppm at typical while rail, tail and bias held), so
# it runs longer and is read over its end.
LOADED_RUN = 2.8e-9
LOADED_SKIP = 1.5e-9
# nodes that follow the trim codes, which differ between the loaded clock run and the lane
TRIM_NODES = ("xlane.xmux", "xlane.trp", "xlane.trn")
# The last compared bit reached its clk2g sample 0.62 ns after the slicer at
# typical, and a word boundary can add one clk2g period. A run cut short
# compares fewer bits, which fails the rows.
DEMUX_DELAY = 1.3e-9
LEVELS = ["ctle", "ring", "demux", "rx_lane"]
LANE_COLUMNS = ["slp", "sln", "ck0", "clk2g"] + [f"d2g{i}" for i in range(8)] + [f"e2g{i}" for i in range(8)] + ["ia", "ic", "id"]
CLOCK_PORTS = [f"ck{k}" for k in range(8)]
STEP = "1p"
# Runs of the whole lane take 3 ps steps, which they hold for most of the time.
# The ring then reads about 400 ppm slower than at 1 ps, so the loaded clock run
# that sets the model's table, the pre-run and the lane run all take this same
# step. A 4 ps step stalls at the pads.
WHOLE_STEP = "3p"
# KLU ran a 1 ns whole-lane deck at tt in 123 s against 159 s, on the same time
# points and with ck0 edges within a femtosecond. From a state that fixes only
# the ring's nodes, source stepping finds the operating point in half the
# iterations of gmin stepping, and the default remains if it fails.
WHOLE_LANE_OPTIONS = ".option klu noopiter gminsteps=0\n"
WHOLE_LANE_FALLBACK = ".option klu\n"
# With the first stage's gates behind the trim short's switches, KLU found no
# operating point for some clock decks ("trouble with node padp") under either
# set above, while the sparse solver did, so it is the last resort.
WHOLE_LANE_LAST = ""

# Instances of rx_lane that each reduced deck keeps, as name prefixes. `ring`
# (the ring level alone with lumped clock loads) and `clock` (every load the
# lane puts on the ring) are read from rx_lane itself, in keep().
KEEP = {
    "front": ("xterm", "xctle", "xbias", "xladder", "xmux", "xslicer", "croute"),
    "bare_front": ("xterm", "xctle", "xbias", "xslicer", "croute"),
    "slicers": ("xladder", "xmux", "xslicer", "croute"),
    "bare_slicers": ("xslicer", "croute"),
    "trim": ("xladder", "xmux"),
}

# The ring starts from a differential state, as the reset kick leaves it, with
# its low nodes here until a run has found the running tail.
RING_LOW = 0.25


def ring_start(high, low=RING_LOW):
    """`.ic` cards of the ring's kicked state, its high nodes at the ring's rail."""
    levels = {"p0": high, "n0": low, "p1": low, "n1": high, "p2": high, "n2": low, "p3": low, "n3": high}
    return "".join(f".ic v(xlane.xring.{node})={level:.4g}\n" for node, level in levels.items())


# Bias outputs whose load a reduced deck leaves out take a resistor near the
# 0.3 V of the DAC's and the regulator's input diodes, which keeps their
# regulated cascodes in range.
BIAS_LOAD_OHMS = {"ibdac": 15e3, "ibreg": 30e3}


def lane_lines():
    return mismatch.logical_lines((kit.LEVELS / "rx_lane.sp").read_text())


def lane_elements():
    """Every element of rx_lane by name, with the nets it connects."""
    elements = {}
    for line in lane_lines():
        tokens = [token for token in line.lower().split() if "=" not in token]
        if tokens[0].startswith("."):
            continue
        elements[tokens[0]] = tokens[1:-1] if tokens[0].startswith("x") else tokens[1:3]
    return elements


def ring_level():
    """The elements of rx_lane on the ring's supply net (the ring and what supplies it), and that net."""
    ports = None
    for line in mismatch.logical_lines((kit.LEVELS / "ring.sp").read_text()):
        if line.lower().startswith(".subckt ring "):
            ports = line.lower().split()[2:]
    elements = lane_elements()
    if not ports or "vdd" not in ports or "xring" not in elements:
        raise kit.BenchError("rx_lane has no instance xring of a ring with a vdd port")
    supply = elements["xring"][ports.index("vdd")]
    return tuple(name for name, nets in elements.items() if supply in nets), supply


def keep(kind):
    """Name prefixes of the elements a deck keeps, or None for the whole lane."""
    if kind == "lane":
        return None
    if kind == "clock":
        return tuple(lane_elements())
    if kind == "ring":
        return ("xbias",) + ring_level()[0] + ("croute",)
    return KEEP[kind]


def ring_supply_node():
    """The ring's supply as a node of the decks, inside xlane unless it is a port of rx_lane."""
    supply = ring_level()[1]
    return supply if supply in [port.lower() for port in lane_ports()] else f"xlane.{supply}"


def ring_nodes():
    """Node name prefixes of the ring level under xlane, whose state a loaded run takes."""
    names, supply = ring_level()
    return tuple(f"xlane.{name}." for name in names) + (f"xlane.{supply}",)


def supply_nodes():
    """ring_nodes() less the ring's own: those of what supplies it, if anything."""
    return tuple(prefix for prefix in ring_nodes() if prefix != "xlane.xring.")


def lane_ports():
    for line in lane_lines():
        if line.lower().startswith(".subckt rx_lane"):
            return line.split()[2:]
    raise kit.BenchError("no rx_lane port list")


def open_bias(kind):
    """Nets of rx_bias that a deck keeps without their load, among BIAS_LOAD_OHMS."""
    kept = keep(kind)
    if kept is None or "xbias" not in kept:
        return []
    elements = lane_elements()
    used = set()
    for name, nets in elements.items():
        if name != "xbias" and name.startswith(kept):
            used.update(nets)
    return [net for net in elements["xbias"] if net in BIAS_LOAD_OHMS and net not in used]


def extra_ports(kind):
    if kind.startswith("bare_"):
        return extra_ports(kind[len("bare_"):]) + [f"trp{k}" for k in range(8)] + [f"trn{k}" for k in range(8)]
    ports = open_bias(kind)
    if kind in ("ring", "clock", "front"):
        return list(CLOCK_PORTS) + ports
    if kind == "slicers":
        return list(CLOCK_PORTS) + [f"inp{k}" for k in range(8)] + [f"inn{k}" for k in range(8)] + ports
    return ports


def probe_subckt(kind):
    """rx_lane cut down to the instances one deck needs, under the same names."""
    kept = keep(kind)
    name = f"rx_{kind}"
    out = [f".subckt {name} " + " ".join(lane_ports() + extra_ports(kind))]
    for line in lane_lines():
        lower = line.lower()
        if lower.startswith(".subckt"):
            continue
        if lower.startswith(".ends"):
            out.append(f".ends {name}")
            continue
        if not lower.startswith(kept):
            continue
        tokens = line.split()
        if kind in ("slicers", "bare_slicers") and lower.startswith("xslicer"):
            k = tokens[0][len("xslicer"):]
            tokens[1:3] = [f"inp{k}", f"inn{k}"]
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n"


# the CTLE's peaking code out of reset
PEAK_RESET = 4


class Codes:
    """Static codes the bench drives onto the lane's control pins."""

    def __init__(self, band=0, dac=512, trim=None, peak=PEAK_RESET, low_bias=False):
        self.band = band
        self.dac = dac
        self.trim = list(trim) if trim is not None else [64] * 8
        self.peak = peak
        self.low_bias = low_bias

    def pins(self, vdd):
        levels = {}
        for bit in range(3):
            levels[f"band{bit}"] = (self.band >> bit) & 1
        for bit in range(10):
            levels[f"dac{bit}"] = (self.dac >> bit) & 1
        levels.update(rl.peak_pins(self.peak, self.low_bias, 1.0))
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
        # The phase buffers swing from ground to the ring's rail.
        self.rail = kit.ring_rail(setup.corner)
        self.ports = lane_ports()
        self.codes = Codes()
        self.table = None
        # channel variant of the far end in the lane's own runs
        self.loss_db = channel.NOMINAL_DB

    # deck pieces

    def drivers(self, short, rst_rise, codes=None, supply=None):
        """Supplies, bias and control pins; `short` is a level of 0 or 1, or a PWL of the trim short.

        supply moves every supply and control level away from the corner's.
        """
        vdd = self.vdd if supply is None else supply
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
        body += "".join(f"rload_{net} {net} 0 {BIAS_LOAD_OHMS[net]:g}\n" for net in open_bias(kind))
        return (
            f"* {title}\n" + self.s.includes(LEVELS) + ".option rshunt=1e9\n" + options + extra + self.instance(kind)
            + body + ic + ".control\n" + (self.alters(kind) if draw else "") + control + ".endc\n.end\n"
        )

    def drawn(self, kind):
        """The part of the draw that falls on the devices of one deck."""
        prefixes = keep(kind)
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

    def run_whole(self, name, kind, body, control, ic):
        """A long run of the lane or its clock deck, by source stepping first."""
        for options in (WHOLE_LANE_OPTIONS, WHOLE_LANE_FALLBACK):
            try:
                return self.run(name, self.deck(name, kind, body, control, ic=ic, options=options), kind)
            except kit.BenchError:
                pass
        return self.run(name, self.deck(name, kind, body, control, ic=ic, options=WHOLE_LANE_LAST), kind)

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

        start is the saved state of the loaded clock run to begin from, with
        reset held released; without it the ring is kicked from ring_start().
        The clock deck holds every instance of the lane, so all their nodes
        take that state except the trim network's, whose codes differ.
        """
        body = self.drivers(0, 0.1e-9 if start is None else None)
        body += channel.far_end([], ui=UI_NOMINAL, start=stop, idle=stop, loss_db=self.loss_db)
        ic = ring_start(self.rail) if start is None else kit.ic_lines(lane_state(start))
        wave = f"{name}.txt"
        control = (
            f"tran {WHOLE_STEP} {stop:.5g}\n" + kit.wrdata_lines(wave, [f"v(xlane.{port})" for port in CLOCK_PORTS])
            + f"set filetype=binary\nwrite {name}.raw\n"
        )
        self.run_whole(name, "lane", body, control, ic)
        data = kit.read_wrdata(self.s.workdir / wave, CLOCK_PORTS)
        window = data["time"] > (stop / 2 if start is None else WARM_SKIP)
        frequency = self.clock_frequency(data, window)
        edges = rising_edges(data["time"][window], data["ck0"][window], self.rail / 2)
        return frequency, edges, self.take_state(name)

    def clock_frequency(self, data, window, cycles=WARM_CYCLES):
        """Ring frequency from every clock phase of a run over its window."""
        try:
            return characterise.phases_frequency(data["time"][window], [data[port][window] for port in CLOCK_PORTS],
                                                 self.rail / 2, cycles)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"ring frequency: {exc}") from exc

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
        body = self.drivers(0, None) + channel.far_end(bits, ui=ui, start=t_first, idle=t_first, loss_db=self.loss_db)
        vectors = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.ck0)", "v(clk2g)"]
        vectors += [f"v(d2g{i})" for i in range(8)] + [f"v(e2g{i})" for i in range(8)]
        vectors += ["i(vvdda)", "i(vvddc)", "i(vvddd)"]
        control = f"tran {WHOLE_STEP} {stop:.5g}\n" + kit.wrdata_lines("lane.txt", vectors)
        self.run_whole("lane", "lane", body, control, kit.ic_lines(state))
        return bits, kit.read_wrdata(self.s.workdir / "lane.txt", LANE_COLUMNS)


def lane_state(state):
    """A loaded clock run's final state on the lane's nodes, less the trim network's."""
    return {name: value for name, value in state.items() if not name[2:].startswith(TRIM_NODES)}


def rising_edges(time, wave, threshold):
    times, _ = measure.sample_lines(time, wave, {"x": wave}, threshold, edge="rise")
    return times


def analyse(vdd, bits, data, ui, t_first, latency, rail=None):
    """Figures of one lane run from its waveforms; ck0 swings to rail, by default vdd."""
    rail = vdd if rail is None else rail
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

    clock_edges = rising_edges(data["time"], data["ck0"], rail / 2)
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
