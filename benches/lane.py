#!/usr/bin/env python3
"""Whole lane on transistors: PRBS7 from the bench transmitter through the channel to d2g and e2g."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import channel, kit, measure, mismatch, period, prbs

SEED = "lane_a"
PREAMBLE = 64
COMPARED = 127
UI_NOMINAL = 62.5e-12
F_TARGET = 4.0e9
TX_LIMIT_PPM = 400.0
IREF = 20e-6
LATENCY_SPAN = 2e-9
TRIM_ITERATIONS = 80
DAC_STEPS = 5
RETUNE_PPM = 150
RING_STOP = 3e-9
# slicer input to d2g, about three ring periods plus the retime, with margin
DEMUX_DELAY = 2.0e-9
LEVELS = ["ctle", "ring", "demux", "rx_lane"]
LANE_COLUMNS = ["slp", "sln", "ck0", "clk2g"] + [f"d2g{i}" for i in range(8)] + [f"e2g{i}" for i in range(8)] + ["ia", "ic", "id"]

# instances of rx_lane that each reduced deck keeps
KEEP = {
    "clock": ("xbias", "xring", "croute"),
    "front": ("xterm", "xctle", "xbias", "xladder", "xmux", "xslicer", "croute"),
    "lane": None,
}
CLOCK_PORTS = " ".join(f"ck{k}" for k in range(8))
STEP = "1p"

# The ring starts from a differential state, as the reset kick leaves it.
RING_START = (
    ".ic v(xlane.xring.p0)={vdd} v(xlane.xring.n0)=0.25 v(xlane.xring.p1)=0.25 v(xlane.xring.n1)={vdd}\n"
    ".ic v(xlane.xring.p2)={vdd} v(xlane.xring.n2)=0.25 v(xlane.xring.p3)=0.25 v(xlane.xring.n3)={vdd}\n"
)


def probe_subckt(kind):
    """rx_lane cut down to the instances one search needs, under the same names."""
    keep = KEEP[kind]
    out = [f".subckt rx_{kind} " + " ".join(lane_ports()) + " " + CLOCK_PORTS]
    lines = mismatch.logical_lines((kit.LEVELS / "rx_lane.sp").read_text())
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            continue
        if lower.startswith(".ends"):
            out.append(f".ends rx_{kind}")
        elif not lower.startswith(keep):
            continue
        else:
            out.append(line)
    return "\n".join(out) + "\n"


class Codes:
    """Static codes the bench drives onto the lane's control pins."""

    def __init__(self):
        self.band = 0
        self.dac = 512
        self.trim = [64] * 8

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


def lane_ports():
    for line in mismatch.logical_lines((kit.LEVELS / "rx_lane.sp").read_text()):
        if line.lower().startswith(".subckt rx_lane"):
            return line.split()[2:]
    raise kit.BenchError("no rx_lane port list")


class Lane:
    def __init__(self, setup):
        self.s = setup
        self.vdd = setup.vdd
        self.ports = lane_ports()
        self.codes = Codes()
        self.table = None

    # deck pieces

    def drivers(self, short_level, rst_rise):
        vdd = self.vdd
        lines = [
            "* supplies and reference",
            f"vvdda vdda 0 {vdd}",
            f"vvddc vddc 0 {vdd}",
            f"vvddd vddd 0 {vdd}",
            f"iiref iref 0 {IREF}",
            "riref iref 0 10meg",
            "* control pins through 100 ohm",
        ]
        for pin, level in self.codes.pins(vdd).items():
            lines.append(f"v{pin} {pin}_drv 0 {level:.4g}")
            lines.append(f"r{pin} {pin}_drv {pin} 100")
        lines.append(f"vshort short_drv 0 {short_level * vdd:.4g}")
        lines.append("rshort short_drv short 100")
        if rst_rise is None:
            lines.append(f"vrst rst_drv 0 {vdd}")
        else:
            lines.append(f"vrst rst_drv 0 pwl(0 0 {rst_rise:.4g} 0 {rst_rise + 20e-12:.4g} {vdd})")
        lines.append("rrst rst_drv rst_n 100")
        return "\n".join(lines) + "\n"

    def instance(self, kind):
        name = "rx_lane" if kind == "lane" else f"rx_{kind}"
        ports = [("0" if port == "vss" else port) for port in self.ports]
        ports += [f"ck{k}" for k in range(8)] if kind != "lane" else []
        body = ["xlane"] + ["+ " + " ".join(ports[i:i + 10]) for i in range(0, len(ports), 10)] + [f"+ {name}"]
        return "\n".join(body) + "\n"

    def deck(self, title, kind, body, control, ic=""):
        extra = probe_subckt(kind) if kind != "lane" else ""
        return (
            f"* {title}\n" + self.s.includes(LEVELS) + ".option rshunt=1e9\n" + extra + self.instance(kind) + body + ic
            + ".control\n" + self.alters(kind) + control + ".endc\n.end\n"
        )

    def alters(self, kind):
        if self.table is None:
            return ""
        keep = KEEP[kind]
        chosen = {}
        for device, value in self.table.items():
            parts = device.split(".")
            if keep is None or (len(parts) > 2 and parts[2].startswith(keep)):
                chosen[device] = value
        self._expected = chosen
        return mismatch.alter_lines(chosen)

    def check_mismatch(self, log):
        if self.table is not None:
            mismatch.verify(log, self._expected)

    # mismatch draw

    def draw_mismatch(self):
        probe = self.deck("device list", "lane", self.drivers(0, 0.1e-9) + "padp padp_load 0\npadn padn_load 0\n", "")
        text = mismatch.expand_includes(probe, base=self.s.workdir)
        devices = mismatch.devices(text)
        self.table = mismatch.draw(devices, SEED)
        mismatch.write_table(self.s.workdir / f"mismatch_{SEED}.tsv", devices, self.table, SEED)
        return len(devices)

    # ring frequency

    def ring_frequency(self, kind, name, stop=RING_STOP):
        body = self.drivers(0, 0.1e-9) + "rpadp padp 0 50\nrpadn padn 0 50\n"
        if kind == "clock":
            body += "".join(f"cload{k} ck{k} 0 3f\n" for k in range(8))
        wave = f"{name}.txt"
        control = f"tran {STEP} {stop}\n" + kit.wrdata_lines(wave, ["v(ck0)", "v(ck4)"])
        log = self.s.run(name, self.deck(name, kind, body, control, ic=RING_START))
        self.check_mismatch(log)
        data = kit.read_wrdata(self.s.workdir / wave, ["ck0", "ck4"])
        window = data["time"] > stop / 3
        return period.frequency(data["time"][window], data["ck0"][window], cycles=4, level=self.vdd / 2)

    def search_band_dac(self):
        """Band whose DAC result for 4 GHz lies nearest mid-range, then the DAC code by secant steps."""
        middle = {}
        for band in range(8):
            self.codes.band = band
            self.codes.dac = 512
            middle[band] = self.ring_frequency("clock", f"band{band}")
        band = min(middle, key=lambda b: abs(middle[b] - F_TARGET))
        self.codes.band = band
        points = [(512, middle[band])]
        code = 256 if middle[band] > F_TARGET else 768
        for _ in range(DAC_STEPS):
            self.codes.dac = code
            points.append((code, self.ring_frequency("clock", f"band{band}_dac{code}")))
            (c1, f1), (c2, f2) = points[-2], points[-1]
            if f2 == f1:
                break
            following = int(round(c2 + (F_TARGET - f2) * (c2 - c1) / (f2 - f1)))
            following = min(max(following, 0), 1023)
            if following in [c for c, _ in points]:
                break
            code = following
        self.dac_points = sorted(points)
        best = min(points, key=lambda p: abs(p[1] - F_TARGET))
        if best[0] in (0, 1023):
            raise kit.BenchError(f"DAC search ended at a rail in band {band}: {best[1] / 1e9:.4f} GHz")
        self.codes.dac = best[0]
        return best[1]

    # offset trim

    def front_clocks(self):
        """Eight bench clock phases with 20 ps edges through 50 ohm, as the phase buffers deliver."""
        t_period = 1 / F_TARGET
        lines = []
        for k in range(8):
            delay = k * t_period / 8
            lines.append(
                f"vck{k} ck{k}_drv 0 pulse(0 {self.vdd} {delay + 50e-12:.5g} 20p 20p {t_period / 2 - 20e-12:.5g} {t_period:.5g})"
            )
            lines.append(f"rck{k} ck{k}_drv ck{k} 50")
        return "\n".join(lines) + "\n"

    def trim_step(self, iteration):
        body = self.drivers(1, 0.05e-9) + "rpadp padp 0 1meg\nrpadn padn 0 1meg\n" + self.front_clocks()
        name = f"trim_{iteration:02d}"
        wave = f"{name}.txt"
        stop = 50e-12 + 3 / F_TARGET + 60e-12
        control = f"tran {STEP} {stop:.5g}\n" + kit.wrdata_lines(wave, [f"v(xlane.q{k})" for k in range(8)] + [f"v(ck{k})" for k in range(8)])
        log = self.s.run(name, self.deck(name, "front", body, control))
        self.check_mismatch(log)
        data = kit.read_wrdata(self.s.workdir / wave, [f"q{k}" for k in range(8)] + [f"ck{k}" for k in range(8)])
        votes = []
        for k in range(8):
            _, sampled = measure.sample_lines(data["time"], data[f"ck{k}"], {"q": data[f"q{k}"]}, self.vdd / 2, edge="fall")
            decisions = sampled[:, 0]
            if len(decisions) < 2:
                raise kit.BenchError(f"slicer {k} made {len(decisions)} decisions in the trim step")
            ones = int(decisions[-2:].sum())
            votes.append(+1 if ones == 2 else (-1 if ones == 0 else 0))
        return votes

    def search_trim(self):
        """Up/down counters as the logic runs them: step against the majority, stop once each has dithered."""
        self.codes.trim = [64] * 8
        history = [[] for _ in range(8)]
        done = [False] * 8
        for iteration in range(TRIM_ITERATIONS):
            votes = self.trim_step(iteration)
            for k in range(8):
                if done[k]:
                    continue
                code = self.codes.trim[k]
                history[k].append(code)
                visited = history[k]
                reversed_once = len(visited) >= 3 and visited[-1] == visited[-3] != visited[-2]
                held = len(visited) >= 3 and visited[-1] == visited[-2] == visited[-3]
                if reversed_once or held:
                    done[k] = True
                    low, high = min(visited[-3:]), max(visited[-3:])
                    self.codes.trim[k] = (low + high + 1) // 2
                    continue
                self.codes.trim[k] = min(max(code - votes[k], 0), 127)
            if all(done):
                return iteration + 1
        raise kit.BenchError(f"trim did not settle in {TRIM_ITERATIONS} steps: codes {self.codes.trim}")

    # the transmitter's latency to the slicer input

    def front_latency(self, ui):
        """Time from a bit's start at the transmitter to the centre of its eye at the slicer input."""
        bits = prbs.prbs7(48)
        t_first = 0.2e-9
        far = channel.far_end(bits, ui=ui, start=t_first, idle=t_first)
        body = self.drivers(0, 0.05e-9) + far + self.front_clocks()
        name = "latency"
        wave = f"{name}.txt"
        stop = t_first + 40 * ui + LATENCY_SPAN + 0.2e-9
        control = f"tran {STEP} {stop:.5g}\n" + kit.wrdata_lines(wave, ["v(xlane.slp)", "v(xlane.sln)"])
        log = self.s.run(name, self.deck(name, "front", body, control))
        self.check_mismatch(log)
        data = kit.read_wrdata(self.s.workdir / wave, ["slp", "sln"])
        diff = data["slp"] - data["sln"]
        start = t_first + 8 * ui
        eye = measure.find_eye(data["time"], diff, ui, bits[8:40], start, start + LATENCY_SPAN, 1e-12)
        return eye.t0 - start + eye.phase * ui

    # pre-run and the lane run

    def pre_run(self, name, stop=4e-9):
        """The whole lane with the far end idle: ring frequency, clock edges and the final state."""
        body = self.drivers(0, 0.1e-9) + channel.far_end([], ui=UI_NOMINAL, start=stop, idle=stop)
        wave = f"{name}.txt"
        control = (
            f"tran {STEP} {stop:.5g}\n" + kit.wrdata_lines(wave, ["v(xlane.ck0)", "v(xlane.ck4)"])
            + f"set filetype=ascii\nwrite {name}.raw\n"
        )
        log = self.s.run(name, self.deck(name, "lane", body, control, ic=RING_START))
        self.check_mismatch(log)
        data = kit.read_wrdata(self.s.workdir / wave, ["ck0", "ck4"])
        window = data["time"] > stop / 2
        frequency = period.frequency(data["time"][window], data["ck0"][window], cycles=6, level=self.vdd / 2)
        edges = rising_edges(data["time"][window], data["ck0"][window], self.vdd / 2)
        state = kit.read_raw_last(self.s.workdir / f"{name}.raw")
        return frequency, edges, state, stop

    def lane_run(self, ui, t_first, state, stop):
        bits = prbs.prbs7(PREAMBLE + COMPARED)
        body = self.drivers(0, None) + channel.far_end(bits, ui=ui, start=t_first, idle=t_first)
        vectors = ["v(xlane.slp)", "v(xlane.sln)", "v(xlane.ck0)", "v(clk2g)"]
        vectors += [f"v(d2g{i})" for i in range(8)] + [f"v(e2g{i})" for i in range(8)]
        vectors += ["i(vvdda)", "i(vvddc)", "i(vvddd)"]
        control = f"tran {STEP} {stop:.5g}\n" + kit.wrdata_lines("lane.txt", vectors)
        log = self.s.run("lane", self.deck("lane", "lane", body, control, ic=kit.ic_lines(state)))
        self.check_mismatch(log)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    args = parser.parse_args()
    setup = kit.Setup("lane", kit.LEAVES, corner_name=args.corner)
    lane = Lane(setup)

    devices = lane.draw_mismatch()
    print(f"# mismatch draw {SEED} on {devices} transistors")

    f_search = lane.search_band_dac()
    print(f"# band {lane.codes.band} dac {lane.codes.dac}: {f_search / 1e9:.5f} GHz on the clock deck")

    steps = lane.search_trim()
    print(f"# trim codes {lane.codes.trim} after {steps} steps")

    frequency, edges, state, t_pre = lane.pre_run("prerun")
    error_ppm = (frequency / F_TARGET - 1) * 1e6
    if abs(error_ppm) > RETUNE_PPM:
        # The search deck carries lighter clock loads than the lane, so one
        # secant step from the search's slope brings the lane back to 4 GHz.
        (c1, f1), (c2, f2) = lane.dac_points[0], lane.dac_points[-1]
        step = round((F_TARGET - frequency) * (c2 - c1) / (f2 - f1))
        print(f"# pre-run at {frequency / 1e9:.5f} GHz ({error_ppm:.0f} ppm), DAC {lane.codes.dac} moves by {step}")
        lane.codes.dac = min(max(lane.codes.dac + step, 1), 1022)
        frequency, edges, state, t_pre = lane.pre_run("prerun_retuned")
    ui = 1 / frequency / 4
    tx_offset_ppm = (UI_NOMINAL / ui - 1) * 1e6
    print(f"# ring {frequency / 1e9:.5f} GHz in the lane pre-run, transmitter bit time {ui * 1e12:.4f} ps")
    if abs(tx_offset_ppm) > TX_LIMIT_PPM:
        raise kit.BenchError(f"transmitter would run {tx_offset_ppm:.0f} ppm from 16 Gb/s (limit {TX_LIMIT_PPM:g})")

    latency = lane.front_latency(ui)
    print(f"# transmitter to slicer input, eye centre: {latency * 1e12:.1f} ps")
    t_first = (edges[-1] - t_pre - latency) % ui
    while t_first < 0.3e-9:
        t_first += ui
    stop = t_first + (PREAMBLE + COMPARED) * ui + latency + DEMUX_DELAY
    bits, data = lane.lane_run(ui, t_first, state, stop)

    result = analyse(lane.vdd, bits, data, ui, t_first, latency)
    eye = result["eye"]
    (setup.workdir / "eye.json").write_text(json.dumps({
        "columns": LANE_COLUMNS, "ui": ui, "t0": eye.t0, "phase": eye.phase, "bits": COMPARED,
        "eye_mv": result["eye_mv"], "eye_ui": result["eye_ui"],
    }))
    print(f"# edge decisions between equal data bits: {result['edge_errors']} wrong of {result['edges_checked']}")
    print("# energy split pJ/bit: " + ", ".join(f"{k} {v:.3f}" for k, v in result["split"].items()))
    kit.figures(
        errors=result["errors"],
        bits=result["bits"],
        eye_mv=result["eye_mv"],
        eye_ui=result["eye_ui"],
        energy_pj=result["energy_pj"],
        tx_offset_ppm=tx_offset_ppm,
        phase_first_ui=result["phase_first_ui"],
        phase_last_ui=result["phase_last_ui"],
        mean_mv=result["mean_mv"],
        edge_errors=result["edge_errors"],
        cpu_s=setup.cpu_s,
    )


if __name__ == "__main__":
    try:
        main()
    except (kit.BenchError, mismatch.MismatchError, ValueError) as exc:
        print(f"lane bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
