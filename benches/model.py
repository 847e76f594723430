#!/usr/bin/env python3
"""Blocks characterised on transistors, the model's parameters, the logic on the model and the hand-over to the lane."""

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac_step  # noqa: E402
import lane as lanebench  # noqa: E402
import ring as ringbench  # noqa: E402
from rxbench import (  # noqa: E402
    ber, cdrmargin, channel, characterise, jtol, kit, measure, mismatch, modeleye, modelparams, peaking, period,
    rawfile, ringstep, ringtable, rl, trimcalc, verilate,
)

UI = channel.UI
T_RING = 4 * UI
IDLE_END = 0.2e-9
# Slicer decks at 3 ps found the same thresholds and sampling instant as at 1 ps (typical).
STEP = "3p"

# pulse from a step
PULSE_SPAN = 3.6e-9
PULSE_STEP = 1e-12
# The slicers sit in reset through the step, since clocked ones hold the run
# near 1 ps steps. Against a run at 1 ps with clocked slicers that moved the
# pulse by 1.1 mV at most and the model's eye by 0.13% (typical). In reset the
# slicers' trim inputs carry no kickback, so the trim network is left out.
PULSE_RUN_STEP = "2p"

# CTLE peaking codes: AC of the far end to the slicer input on the step run's deck
PEAK_AC_STEP = 50e6
PEAK_AC_STOP = 30e9
# the model bench's channel variants (dB)
MODEL_LOSSES = (8, 14, 20)
# The other channels run the reset code alone and take every other code's
# response from 14 dB, which holds while the pads' voltage follows no code.
PAD_SPREAD = 0.01
PAD_BAND = 20e9

# slicer thresholds: a wide staircase, then a narrow one on its result (half span, levels, largest step)
# The narrow stages found the same flips at 1, 2 and 3 ps at typical.
OFFSET_STAGES = [(0.064, 17, "3p"), (0.006, 13, "3p")]
TRIM_STAGES = [(0.13, 27, "3p"), (0.008, 17, "3p")]
TRIM_CODES = [0, 16, 32, 48, 63, 88, 108, 127]
LEAD_CYCLES = 2
MAX_DITHER = 0.003
# the second CTLE stage's load resistor, the source impedance the slicers see
INPUT_OHMS = 160
# The bare slicers' trim inputs see about the mux's four pass gates in series and
# its hold capacitor.
BARE_TRIM_OHMS = 20e3
BARE_TRIM_FARADS = 2e-15

# aperture: input steps swept across the clock edge, 1 ps apart over eight slicers
APERTURE_FIRST = -20e-12
APERTURE_STEP = 1e-12
APERTURE_CYCLES = 8
APERTURE_SWING = 0.15
APERTURE_EDGE = 10e-12
APERTURE_ZONE = 3e-12

# ring
BAND_START = 4
BAND_RATIO_GUESS = 1.08
MID_CODE = 512
# codes between the loaded clock run and the lock code beyond which the loaded run is repeated
NEAR_CODES = 2
# Runs of the ring alone take the whole lane's step, so that the loaded run's
# level differs from theirs by the loads alone.
LIGHT_STEP = lanebench.WHOLE_STEP
# The first run of the ring alone lets its supply settle: from an operating
# point the regulator's pass device slews for about 5 ns, and the ring's period
# moves by 0.3% meanwhile (typical). Later runs start settled and need only a
# few periods, read after SHORT_LIGHT's skip.
SETTLE_LIGHT = {"stop": 6e-9, "skip": 4.5e-9, "step": "5p"}
SHORT_LIGHT = {"stop": 1.7e-9, "skip": 0.5e-9, "cycles": 3}

# The lane run starts from the pre-run's state on every node of the lane, so
# its first bit needs no settling time ahead of it.
TX_EARLIEST = 0.05e-9

# logic on the model
CHECK_BITS = 1_000_000
# figures of a run that adapted the CTLE
ADAPTED = ["ctle_code", "adapt_us"]
# The lane bench's lock run checks this many bits, since its check starts only
# once the adaptation is done and so hands over the adapted code.
LANE_CHECK_BITS = 100_000
# jitter tolerance: frequency (MHz), the row's limit (UIpp) and the amplitudes
# searched. The bench runs each row's limit alone, so a figure equal to the
# limit is a lower bound; make jtol sweeps the whole curve outside CI.
JTOL_MHZ = {1.0: (1.0, (1.0,)),
            10.0: (0.3, (0.3,)),
            50.0: (0.3, (0.3,))}
PPM = 400
# Each run of the logic stops here if it has neither locked nor faulted.
STOP_US = 60.0

# noise and jitter
# Stated supply noise on every supply at once, white over ber.SUPPLY_BAND_HZ
# (architecture, Model and benches).
SUPPLY_NOISE_MV = 5.0
NOISE_POINTS_PER_DECADE = 20
# slicer noise: one slicer, nominal devices, balanced inputs, a settling cycle and two read
SLICER_NOISE_CYCLES = 3
SLICER_NOISE_STEP = "1p"
# An integration ends where a latch output has fallen by the threshold of its
# PMOS load (pmos_slvt at 100 nA a fin, 0.109 V at tt), where regeneration starts.
SLICER_NOISE_DROP = 0.11
# Short-channel excess noise factor of the input pair, taken at 1 rather than 2/3.
SLICER_GAMMA = 1.0


def log(text):
    print(f"# {text}", flush=True)


def bench_clocks(high, same_phase=False, start=50e-12):
    """Eight clock phases from 0 to high with 20 ps edges through 50 ohm; all on phase 0 when same_phase."""
    lines = []
    for k in range(8):
        delay = start + (0 if same_phase else k * T_RING / 8)
        lines.append(f"vck{k} ck{k}_drv 0 pulse(0 {high} {delay:.5g} 20p 20p {T_RING / 2 - 20e-12:.5g} {T_RING:.5g})")
        lines.append(f"rck{k} ck{k}_drv ck{k} 50")
    return "\n".join(lines) + "\n"


def held_clocks():
    """Every clock held low through 50 ohm, so the slicers sit in reset."""
    return "".join(f"vck{k} ck{k}_drv 0 0\nrck{k} ck{k}_drv ck{k} 50\n" for k in range(8))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def lane_codes(lane, **values):
    """Codes of a deck, with the short-reach pin of the run."""
    return lanebench.Codes(**values, low_bias=getattr(lane, "low_bias", False))


def idle_far_end(loss, sources):
    """The far end held at the common mode, each leg's source replaced by `sources[leg]` after its DC level."""
    far = channel.far_end([], ui=UI, start=1e-9, idle=1e-9, loss_db=loss)
    for leg, source in sources.items():
        far, count = re.subn(rf"^(Vfe{leg} \S+ 0) PWL\(.*\)$", rf"\1 dc {channel.COMMON_MODE:g} {source}", far,
                             flags=re.MULTILINE)
        if count != 1:
            raise kit.BenchError(f"the far end has no source Vfe{leg}")
    return far


class Characterisation:
    def __init__(self, lane, settle_loaded=True):
        self.lane = lane
        self.s = lane.s
        self.vdd = lane.vdd
        # Only a lane run needs the loaded ring's level within a few hundred ppm.
        self.loaded_run = ((lanebench.LOADED_RUN, lanebench.LOADED_SKIP) if settle_loaded
                           else (lanebench.WARM_RUN, lanebench.WARM_SKIP))

    @property
    def rail(self):
        return self.lane.rail

    # pulse and short leak

    def pulse(self):
        lane = self.lane
        stop = IDLE_END + PULSE_SPAN + 0.05e-9
        bits = [1] * (int((stop - IDLE_END) / UI) + 2)
        body = lane.drivers(0, 0.05e-9) + channel.far_end(bits, ui=UI, start=IDLE_END, idle=IDLE_END)
        body += held_clocks() + self.bare_trim([64] * 8)
        control = f"tran {PULSE_RUN_STEP} {stop:.5g}\n" + kit.wrdata_lines("step.txt", ["v(xlane.slp)", "v(xlane.sln)"])
        lane.run("step", lane.deck("step response", "bare_front", body, control), "bare_front")
        data = kit.read_wrdata(self.s.workdir / "step.txt", ["slp", "sln"])
        diff = data["slp"] - data["sln"]
        grid, pulse, idle = characterise.pulse_from_step(data["time"], diff, IDLE_END, UI, PULSE_STEP, PULSE_SPAN)
        step_level = measure.mean_level(data["time"], diff, stop - T_RING, stop) - idle
        if step_level <= 0:
            raise kit.BenchError(f"the step left {step_level * 1e3:.3g} mV at the slicer input")
        return {"pulse": pulse * 1e3, "idle": idle, "step_mv": step_level * 1e3}

    # every peaking code by AC

    def peak_responses(self, loss, codes=range(peaking.CODES), leak=False):
        """{code: (frequency, response, pads)} from the far end's sources through one channel variant.

        response is the slicer input's and pads the pads' differential voltage.
        With leak, the key "short" holds the same at the reset code with the
        trim short closed.
        The sources drive half the leg swing each, in opposite phase, so the
        response carries the transmitter's differential step. The slicers sit
        in reset and their trim inputs on sources, as in the step run.
        """
        lane = self.lane
        half = channel.LEG_SWING / 2
        far = idle_far_end(loss, {"p": f"ac {half:g} 0", "n": f"ac {half:g} 180"})
        name = f"peak_ac_{loss}db"
        points = int(round(PEAK_AC_STOP / PEAK_AC_STEP)) + 1
        control = []
        columns = ["re", "im", "pad_re", "pad_im"]
        # key of the result, peaking code, trim short closed, file tag
        runs = [(code, code, False, f"c{code}") for code in codes]
        if leak:
            runs.append(("short", lanebench.PEAK_RESET, True, "short"))
        for _, code, closed, tag in runs:
            for pin, level in lane_codes(lane, peak=code).pins(lane.vdd).items():
                if pin.startswith("peak"):
                    control.append(f"alter v{pin} dc={level:.4g}")
            if closed:
                control.append(f"alter vshort dc={lane.vdd:.4g}")
            control += [f"ac lin {points} 0 {PEAK_AC_STOP:g}", "let re = real(v(xlane.slp) - v(xlane.sln))",
                        "let im = imag(v(xlane.slp) - v(xlane.sln))", "let pad_re = real(v(padp) - v(padn))",
                        "let pad_im = imag(v(padp) - v(padn))", kit.wrdata_lines(f"{name}_{tag}.txt", columns)]
        body = lane.drivers(0, None) + far + held_clocks() + self.bare_trim([64] * 8)
        lane.run(name, lane.deck(f"peaking codes through {loss} dB", "bare_front", body, "\n".join(control)),
                 "bare_front")
        responses = {}
        for key, _, _, tag in runs:
            data = kit.read_wrdata(self.s.workdir / f"{name}_{tag}.txt", columns)
            responses[key] = (data["time"], data["re"] + 1j * data["im"], data["pad_re"] + 1j * data["pad_im"])
        return responses

    # idle level at the slicer input with the trim short closed

    def idle_level(self):
        lane = self.lane
        body = lane.drivers(1, None) + channel.far_end([], ui=UI, start=1e-9, idle=1e-9) + bench_clocks(self.rail)
        control = "op\necho IDLE $&v(xlane.slp) $&v(xlane.sln)\n"
        out = lane.run("idle", lane.deck("idle level, trim short closed", "front", body, control), "front")
        match = re.search(r"^IDLE (\S+) (\S+)\s*$", out, re.MULTILINE)
        if not match:
            raise kit.BenchError("the idle operating point printed no slicer input")
        slp, sln = float(match.group(1)), float(match.group(2))
        return slp - sln, 0.5 * (slp + sln)

    # slicer thresholds on the lane's slicers, one staircase each

    def slicer_body(self, inputs, same_phase):
        """Slicer inputs through the CTLE's output resistance, and the bench clocks."""
        lines = []
        for k, (inp, inn) in enumerate(inputs):
            lines += [f"vinp{k} inp{k}_src 0 {inp}", f"rinp{k} inp{k}_src inp{k} {INPUT_OHMS}",
                      f"vinn{k} inn{k}_src 0 {inn}", f"rinn{k} inn{k}_src inn{k} {INPUT_OHMS}"]
        return "\n".join(lines) + "\n" + bench_clocks(self.rail, same_phase=same_phase)

    def bare_trim(self, codes):
        """Trim inputs of the bare slicers from sources at their codes' levels, through the mux's stand-in."""
        lines = []
        for k, code in enumerate(codes):
            for pin, level in zip(("trp", "trn"), self.trim_levels[code]):
                lines += [f"v{pin}{k} {pin}{k}_src 0 {level:.6g}", f"r{pin}{k} {pin}{k}_src {pin}{k} {BARE_TRIM_OHMS:g}",
                          f"c{pin}{k} {pin}{k} 0 {BARE_TRIM_FARADS:g}"]
        return "\n".join(lines) + "\n"

    def staircase(self, codes, centres, span, count, max_step, name, common_mode, bare=False):
        """Threshold of each slicer at its code: one rising staircase, a level a clock cycle.

        With bare set the run leaves out the ladder and the muxes, and the trim
        levels of the operating points drive the slicers instead.
        """
        lane = self.lane
        vdd = self.vdd
        cycles = LEAD_CYCLES + count
        first_edge = 50e-12 + 10e-12
        levels = {}
        inputs = []
        for k, centre in enumerate(centres):
            steps = np.linspace(centre - span, centre + span, count)
            levels[k] = steps
            ladder = np.concatenate([np.full(LEAD_CYCLES, steps[0]), steps])
            points_p, points_n = [(0, common_mode + ladder[0] / 2)], [(0, common_mode - ladder[0] / 2)]
            for cycle, level in enumerate(ladder[1:], start=1):
                switch = first_edge + cycle * T_RING - T_RING / 2
                points_p += [(switch, points_p[-1][1]), (switch + 10e-12, common_mode + level / 2)]
                points_n += [(switch, points_n[-1][1]), (switch + 10e-12, common_mode - level / 2)]
            inputs.append((pwl(points_p), pwl(points_n)))
        body = lane.drivers(0, 0.05e-9, lane_codes(lane, trim=codes)) + self.slicer_body(inputs, True)
        kind = "slicers"
        if bare:
            body += self.bare_trim(codes)
            kind = "bare_slicers"
        stop = first_edge + cycles * T_RING
        vectors = [f"v(ck{k})" for k in range(8)] + [f"v(xlane.q{k})" for k in range(8)]
        names = [f"ck{k}" for k in range(8)] + [f"q{k}" for k in range(8)]
        limit = f" 0 {max_step}" if max_step else ""
        control = f"tran {STEP} {stop:.5g}{limit}\n" + kit.wrdata_lines(f"{name}.txt", vectors)
        lane.run(name, lane.deck(name, kind, body, control), kind)
        data = kit.read_wrdata(self.s.workdir / f"{name}.txt", names)
        found = []
        for k in range(8):
            falls, bits = measure.sample_lines(data["time"], data[f"ck{k}"], {"q": data[f"q{k}"]}, self.rail / 2, edge="fall")
            if falls.size < cycles:
                raise kit.BenchError(f"{name}: slicer {k} saw {falls.size} clock cycles of {cycles}")
            try:
                found.append(trimcalc.flip_threshold(levels[k], bits[LEAD_CYCLES:cycles, 0], MAX_DITHER))
            except trimcalc.TrimError as exc:
                raise kit.BenchError(f"{name}: slicer {k} at code {codes[k]}: {exc}") from exc
        return np.array(found)

    def thresholds(self, codes, name, common_mode, stages):
        # The wide stage only centres the narrow one, so it runs on the bare slicers.
        wide = self.staircase(codes, [0.0] * 8, *stages[0], f"{name}_wide", common_mode, bare=True)
        return self.staircase(codes, wide, *stages[1], f"{name}_narrow", common_mode)

    def trim_voltages(self):
        """V(trp) - V(trn) of every code, sixteen operating points of the ladder and eight muxes.

        The slicers' trim inputs are PMOS gates and draw no DC current, so they
        are left out. Both levels of every code are kept in trim_levels.
        """
        lane = self.lane
        vdd = self.vdd
        body = lane.drivers(0, None)
        control = []
        for j in range(16):
            codes = lane_codes(lane, trim=[8 * j + k for k in range(8)])
            for pin, level in codes.pins(vdd).items():
                if pin.startswith(("sign", "m")):
                    control.append(f"alter v{pin} dc={level:.4g}")
            control.append("op")
            control += [f"echo TRIMV {8 * j + k} $&v(xlane.trp{k}) $&v(xlane.trn{k})" for k in range(8)]
        text = lane.deck("trim voltages", "trim", body, "\n".join(control) + "\n")
        out = lane.run("trim_voltage", text, "trim")
        found = {}
        for match in re.finditer(r"^TRIMV (\d+) (\S+) (\S+)\s*$", out, re.MULTILINE):
            found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
        if sorted(found) != list(range(128)):
            raise kit.BenchError(f"trim voltages read for {len(found)} of 128 codes")
        self.trim_levels = found
        return np.array([found[code][0] - found[code][1] for code in range(128)])

    def offsets_and_trim(self, common_mode, voltages):
        """Thresholds at code 64 and at the trim anchors on the same slicers, so each slicer's own offset cancels."""
        middle = self.thresholds([64] * 8, "offset", common_mode, OFFSET_STAGES)
        anchors = self.thresholds(TRIM_CODES, "trim", common_mode, TRIM_STAGES)
        moved = {64: 0.0}
        for k, code in enumerate(TRIM_CODES):
            moved[code] = anchors[k] - middle[k]
        codes = sorted(moved)
        try:
            table = characterise.trim_table(codes, [moved[code] for code in codes], voltages)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"trim table: {exc}") from exc
        return middle, table

    # sampling instant after the clock edge

    def aperture(self, cm, bare=False):
        lane = self.lane
        vdd = self.vdd
        cycles = LEAD_CYCLES + APERTURE_CYCLES
        edge_at = 50e-12 + 10e-12
        half = APERTURE_SWING / 2
        inputs = []
        delays = {}
        for k in range(8):
            p, n = [(0, cm - half)], [(0, cm + half)]
            delays[k] = []
            for cycle in range(LEAD_CYCLES, cycles):
                edge = edge_at + cycle * T_RING
                delay = APERTURE_FIRST + ((cycle - LEAD_CYCLES) * 8 + k) * APERTURE_STEP
                delays[k].append(delay)
                cross = edge + delay
                reset = edge - T_RING / 2 + 20e-12
                for points, sign in ((p, 1), (n, -1)):
                    points += [(reset, cm - sign * half), (cross - APERTURE_EDGE / 2, cm - sign * half),
                               (cross + APERTURE_EDGE / 2, cm + sign * half)]
            p.append((edge_at + cycles * T_RING - T_RING / 2 + 20e-12, cm + half))
            n.append((edge_at + cycles * T_RING - T_RING / 2 + 20e-12, cm - half))
            inputs.append((pwl(p), pwl(n)))
        body = lane.drivers(0, 0.05e-9) + self.slicer_body(inputs, True)
        kind = "slicers"
        if bare:
            body += self.bare_trim([64] * 8)
            kind = "bare_slicers"
        stop = edge_at + cycles * T_RING
        vectors = [f"v(ck{k})" for k in range(8)] + [f"v(xlane.q{k})" for k in range(8)]
        names = [f"ck{k}" for k in range(8)] + [f"q{k}" for k in range(8)]
        control = f"tran {STEP} {stop:.5g}\n" + kit.wrdata_lines("aperture.txt", vectors)
        lane.run("aperture", lane.deck("sampling instant", kind, body, control), kind)
        data = kit.read_wrdata(self.s.workdir / "aperture.txt", names)
        # The sweep interleaves the slicers a picosecond apart, so their points are
        # pooled. A 15 mV offset moves a slicer's instant by 1 ps on this step.
        after_edge, decided = [], []
        for k in range(8):
            rises, _ = measure.sample_lines(data["time"], data[f"ck{k}"], {"x": data[f"ck{k}"]}, self.rail / 2, edge="rise")
            falls, bits = measure.sample_lines(data["time"], data[f"ck{k}"], {"q": data[f"q{k}"]}, self.rail / 2, edge="fall")
            if rises.size < cycles or falls.size < cycles:
                raise kit.BenchError(f"aperture: slicer {k} saw {rises.size} clock edges of {cycles}")
            crossing = np.array([edge_at + (LEAD_CYCLES + i) * T_RING + d for i, d in enumerate(delays[k])])
            after_edge += list(crossing - rises[LEAD_CYCLES:cycles])
            decided += list(bits[LEAD_CYCLES:cycles, 0])
        try:
            return -characterise.flip_point(-np.array(after_edge), decided, APERTURE_ZONE)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"sampling instant: {exc}") from exc

    # ring

    def ring_light(self, band, code, stop, skip, cycles=4, start=None, keep=False, step=LIGHT_STEP,
                   bench_loads=False):
        """Ring alone with lumped clock loads: frequency, mean tail and rail and, when kept, the final state.

        start holds the running tail and rail of an earlier run, where the ring's
        low and high nodes begin, and its final state, which the nodes of the
        ring's supply take. The means are taken after skip. With bench_loads the
        clocks carry the ring bench's slicers, demux inputs and divider instead,
        and the run also returns its waveforms.
        """
        lane = self.lane
        codes = lane_codes(lane, band=band, dac=code)
        # Reset stays released: in reset the kick draws about 2 mA more, and the
        # regulator's pass device then slews for about 5 ns after the release.
        body = lane.drivers(0, None, codes)
        if bench_loads:
            # the clock routes are rx_lane's own
            body += "".join(line + "\n" for line in ringbench.loads().splitlines() if not line.startswith("Croute"))
        else:
            body += "".join(f"cload{k} ck{k} 0 3f\n" for k in range(8))
        name = f"ring_b{band}_c{code}" + ("_loaded" if bench_loads else "")
        if start is None:
            ic = lanebench.ring_start(self.rail)
        else:
            # The DAC's cascodes settle for about 2 ns when the tail starts far from its running level.
            ic = lanebench.ring_start(start["rail"], start["tail"]) + f".ic v(xlane.xring.tail)={start['tail']:.4g}\n"
            supply_nodes = lanebench.supply_nodes()
            if supply_nodes:
                ic += kit.ic_lines(start["state"], prefix=supply_nodes)
            name += "_warm"
        supply = lanebench.ring_supply_node()
        vectors = [f"v({port})" for port in lanebench.CLOCK_PORTS] + ["v(xlane.xring.tail)", f"v({supply})"]
        columns = lanebench.CLOCK_PORTS + ["tail", "rail"]
        if bench_loads:
            vectors.append("v(clk2g)")
            columns.append("clk2g")
        control = f"tran {step} {stop}\n" + kit.wrdata_lines(f"{name}.txt", vectors)
        if keep:
            control += f"set filetype=binary\nwrite {name}.raw\n"
        # Only ratios of these runs enter the table, and the loaded run sets its level.
        if bench_loads:
            # The bench's loads stay nominal, as in the ring bench, but still
            # take part in the check that every transistor carries its value.
            bare = lane.deck(name, "ring", body, control, ic=ic, draw=False)
            devices = mismatch.devices(mismatch.expand_includes(bare, base=self.s.workdir))
            table = {path: 0.0 for path, _model, _fins in devices} | lane.drawn("ring")
            text = bare.replace(".control\n", ".control\n" + mismatch.alter_lines(table), 1)
            mismatch.verify(self.s.run(name, text), table)
        else:
            lane.run(name, lane.deck(name, "ring", body, control, ic=ic), "ring")
        data = kit.read_wrdata(self.s.workdir / f"{name}.txt", columns)
        window = data["time"] > skip
        found = {
            "f": lane.clock_frequency(data, window, cycles),
            "tail": float(np.mean(data["tail"][window])),
            "rail": float(np.mean(data["rail"][window])),
        }
        if keep:
            found["state"] = self.lane.take_state(name)
        if bench_loads:
            found["data"], found["window"] = data, window
        return found

    def ring_bench_point(self, shape):
        """Supply sensitivity and kT/C period jitter at the lock point, from the ring bench's own runs.

        The ring bench's deck has nominal devices, the ring on its regulator with
        rx_bias, and the ring bench's loads; each run starts from an operating
        point at its supply, every supply 5 mV up and then down.
        """
        s = self.s
        band, code = shape["band"], shape["code"]
        try:
            nominal = ringtable.cell_currents(s, ringbench.TAIL_GUESS, name="dac_nominal", decode=True, codes=(code,))
            runs = ringbench.Runs(s, nominal["states"])
            bound = 1.05 / lanebench.F_TARGET
            # As in the ring bench, a run at the corner's supply sets the tail
            # and the operating point that both supply runs start from.
            tail = ringbench.TAIL_AT_0C[s.corner] + ringbench.TAIL_PER_C * s.temp
            centre = runs.measure(band, code, tail, bound)
            up = runs.measure(band, code, centre.tail, bound, delta=ringbench.SUPPLY_STEP)
            down = runs.measure(band, code, centre.tail, bound, delta=-ringbench.SUPPLY_STEP)
            cycle, tracked = ringbench.jitter(s, f"band{band}_code{code}_up", 0.5 * (up.frequency + down.frequency),
                                              ringtable.dac_currents(nominal)[code])
        except (period.PeriodError, ringtable.RingTableError, ringstep.StepError) as exc:
            raise kit.BenchError(f"ring bench runs at band {band} code {code}: {exc}") from exc
        try:
            sensitivity = characterise.supply_ppm_per_mv(up.frequency, down.frequency, ringbench.SUPPLY_STEP)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"supply sensitivity: {exc}") from exc
        log(f"ring bench deck, band {band} code {code}, every supply {ringbench.SUPPLY_STEP * 1e3:g} mV up and down: "
            f"{up.frequency / 1e9:.5f} and {down.frequency / 1e9:.5f} GHz, {sensitivity:+.2f} ppm/mV; "
            f"kT/C jitter {cycle * 1e12:.4f} ps a period, {tracked * 1e12:.3f} ps tracked at "
            f"{ringbench.TRACKING_HZ / 1e6:g} MHz")
        return {"supply_ppm_per_mv": sensitivity, "jitter_ps": cycle * 1e12, "tracked_ps": tracked * 1e12}

    # noise of the front end and the slicers

    def front_end_noise(self):
        """Rms differential noise at the slicer inputs, from .noise of the front end."""
        frequency, density = noise_spectrum(self.lane)
        try:
            return ber.integrated_noise_mv(frequency, density), (frequency[0], frequency[-1])
        except ber.BerError as exc:
            raise kit.BenchError(f"front-end noise: {exc}") from exc

    def slicer_noise(self, common_mode):
        """Input-referred noise of one slicer, from its input pair and integrating nodes (nominal devices).

        The slicer's ground and supply currents are read through sources of
        their own, so the charge the pair draws from its integrating nodes is
        known, and the input devices' gm is saved through each run. Trim sits
        at code 64.
        """
        s = self.s
        clock_start = 50e-12
        trp, trn = self.trim_levels[64]
        stop = clock_start + SLICER_NOISE_CYCLES * T_RING
        saved = ["v(ck)", "v(xnoise.drain_p)", "v(xnoise.drain_n)", "v(xnoise.out_p)", "v(xnoise.out_n)",
                 "i(vground)", "i(vsupply)", "@n.xnoise.ninp[gm]", "@n.xnoise.ninn[gm]"]
        lines = [
            "* slicer noise",
            s.includes().rstrip(),
            ".option rshunt=1e9",
            f"vvddd vddd 0 {self.vdd}",
            f"vck ck_drv 0 pulse(0 {self.rail} {clock_start:.5g} 20p 20p {T_RING / 2 - 20e-12:.5g} {T_RING:.5g})",
            "rck ck_drv ck 50",
            "croute ck 0 {1f*wire_clock}",
            f"vinp inp_src 0 {common_mode:.6g}",
            f"rinp inp_src inp {INPUT_OHMS}",
            f"vinn inn_src 0 {common_mode:.6g}",
            f"rinn inn_src inn {INPUT_OHMS}",
            f"vtrp trp 0 {trp:.6g}",
            f"vtrn trn 0 {trn:.6g}",
            "vsupply vddd slicer_vdd 0",
            "vground slicer_vss 0 0",
            "xnoise inp inn ck trp trn q qb slicer_vdd slicer_vss slicer",
            "cq q 0 0.15f",
            "cqb qb 0 0.15f",
            ".control",
            "save " + " ".join(saved),
            f"tran {SLICER_NOISE_STEP} {stop:.5g}",
            kit.wrdata_lines("slicer_noise.txt", saved).rstrip(),
            ".endc",
            ".end",
        ]
        s.run("slicer_noise", "\n".join(lines) + "\n")
        data = kit.read_wrdata(s.workdir / "slicer_noise.txt",
                               ["ck", "dp", "dn", "op", "on", "ground", "supply", "gm_p", "gm_n"])
        try:
            windows = characterise.integration_windows(data["time"], data["ck"], data["op"], data["on"], self.rail / 2,
                                                       SLICER_NOISE_DROP)
            if len(windows) != SLICER_NOISE_CYCLES:
                raise characterise.CharacteriseError(f"{len(windows)} integrations of {SLICER_NOISE_CYCLES}")
            found = characterise.slicer_noise(data["time"], data["dp"], data["dn"], data["ground"] - data["supply"],
                                              0.5 * (data["gm_p"] + data["gm_n"]), windows[1:], s.temp, SLICER_GAMMA)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"slicer noise: {exc}") from exc
        log(f"slicer noise: integrating nodes {found.node_f * 1e15:.2f} fF, pair's gm over the integration "
            f"{found.gm_integral_f * 1e15:.2f} fF ({found.window_s * 1e12:.1f} ps), "
            f"{found.sigma_v * 1e3:.3f} mV rms at the input")
        return found

    def ring_loaded(self, band, code, start):
        """Ring with every load the lane puts on it, from the settled ring alone: frequency, phase skews, clk2g delay."""
        lane = self.lane
        body = lane.drivers(0, None, lane_codes(lane, band=band, dac=code))
        name = f"clock_b{band}_c{code}"
        stop, skip = self.loaded_run
        vectors = [f"v(ck{k})" for k in range(8)] + ["v(clk2g)"]
        control = f"tran {lanebench.WHOLE_STEP} {stop}\n" + kit.wrdata_lines(f"{name}.txt", vectors)
        control += f"set filetype=binary\nwrite {name}.raw\n"
        lane.run_whole(name, "clock", body, control, kit.ic_lines(start, prefix=lanebench.ring_nodes()))
        data = kit.read_wrdata(self.s.workdir / f"{name}.txt", [f"ck{k}" for k in range(8)] + ["clk2g"])
        window = data["time"] > skip
        time = data["time"][window]
        f = lane.clock_frequency(data, window)
        edges = {k: lanebench.rising_edges(time, data[f"ck{k}"][window], self.rail / 2) for k in range(8)}
        clk2g = lanebench.rising_edges(time, data["clk2g"][window], self.vdd / 2)
        self.loaded_state = self.lane.take_state(name)
        try:
            return f, characterise.phase_skews(edges, f), characterise.delay_after(edges[0], clk2g)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"loaded clock run: {exc}") from exc

    def dac_currents(self, tail):
        """Tail current of every code from operating points of the DAC with the lane's own draw."""
        table = {}
        for path, _model, _fins in ringtable.dac_devices(self.s):
            lane_path = "n.xlane.xring." + path[len("n."):]
            if lane_path not in self.lane.table:
                raise kit.BenchError(f"the lane's draw has no device {lane_path}")
            table[path] = self.lane.table[lane_path]
        try:
            cells = ringtable.cell_currents(self.s, tail, table, name="dac_currents", decode=True)
            currents = ringtable.dac_currents(cells)
        except ringtable.RingTableError as exc:
            raise kit.BenchError(f"DAC currents: {exc}") from exc
        return currents

    def ring_shape(self, for_lane=True):
        """Band and the shape of the table from runs of the ring alone and the DAC currents.

        For the lane a last run at the 4 GHz code gives the state its loaded
        clock run starts from.
        """
        points = {}
        tails = []

        # A first run lets the ring's supply settle, and every later run starts
        # from its state, tail and rail. Its frequency, at a coarse step, only
        # guides the choice of band.
        settled = self.ring_light(BAND_START, MID_CODE, keep=True, **SETTLE_LIGHT)
        f_start = settled["f"]
        self.start = settled
        log(f"ring alone, band {BAND_START} code {MID_CODE}, supply settled: {f_start / 1e9:.5f} GHz, "
            f"tail {settled['tail']:.4f} V, rail {settled['rail']:.4f} V")

        def light(band, code):
            if (band, code) not in points:
                run = self.ring_light(band, code, start=settled, **SHORT_LIGHT)
                points[(band, code)] = run["f"]
                tails.append(run["tail"])
                log(f"ring alone, band {band} code {code}: {run['f'] / 1e9:.5f} GHz")
            return points[(band, code)]

        guess = BAND_START + np.log(lanebench.F_TARGET / f_start) / np.log(BAND_RATIO_GUESS)
        other = int(np.clip(round(guess), 0, 7))
        if other == BAND_START:
            other = BAND_START + (1 if f_start < lanebench.F_TARGET else -1)
        f_other = light(other, MID_CODE)
        ratio = (f_other / f_start) ** (1.0 / (other - BAND_START))
        if ratio <= 1:
            raise kit.BenchError(f"band {other} runs at {f_other / 1e9:.4f} GHz against {f_start / 1e9:.4f} GHz in band {BAND_START}")
        band = int(np.clip(round(BAND_START + np.log(lanebench.F_TARGET / f_start) / np.log(ratio)), 0, 7))
        f_mid = light(band, MID_CODE)
        light(band, 128 if f_mid > lanebench.F_TARGET else 896)
        # the bands' fit needs a second band
        if len({measured for measured, _ in points}) < 2:
            light(BAND_START, MID_CODE)

        currents = self.dac_currents(float(np.mean(tails)))
        try:
            table, exponent = characterise.ring_table(currents, points, band)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"ring table: {exc}") from exc
        # The logic keeps the band whose 4 GHz code lies nearest mid-range,
        # which need not be the one measured, whose row then gives the level.
        chosen, code = characterise.lock_band(table, lanebench.F_TARGET, MID_CODE)
        if code in (0, 1023):
            raise kit.BenchError(f"the ring alone reaches 4 GHz only at a rail of band {chosen}")
        if chosen != band:
            log(f"band {chosen} puts 4 GHz at code {code}, nearer mid-range than band {band}")
            band = chosen

        shape = {"table": table, "band": band, "code": code, "exponent": exponent, "rail": settled["rail"]}
        if for_lane:
            shape["state"] = self.ring_light(band, code, start=settled, keep=True, **SHORT_LIGHT)["state"]
        return shape

    def dac_steps(self, code):
        """Phase jumps of the thermometer carry nearest the code and of an LSB step below it, both ways."""
        carry = 64 * int(np.clip(round(code / 64), 1, 15))
        low = carry - 2
        sequence = [carry - 1, (carry, True), (carry - 1, True), (low, True), (carry - 1, True)]
        try:
            results = dac_step.run_sequence(self.s, sequence, "_model")
        except ringstep.StepError as exc:
            raise kit.BenchError(f"DAC steps: {exc}") from exc
        up, down, settle = {}, {}, []
        for before, after, step in results:
            (up if after > before else down)[dac_step.highest_bit(before, after)] = step.jump_ui
            settle.append(step.settle_s)
            log(f"DAC step {before} to {after}: {step.jump_ui:+.5f} UI, settled in {step.settle_s * 1e12:.0f} ps")
        thermometer = dac_step.highest_bit(carry - 1, carry)
        if sorted(up) != [0, thermometer] or sorted(down) != [0, thermometer]:
            raise kit.BenchError(f"DAC steps measured bits {sorted(up)} up and {sorted(down)} down")
        # binary carries take the LSB's jump and thermometer carries the measured one
        return {
            "up": [up[0]] * 6 + [up[thermometer]] * 4,
            "down": [down[0]] * 6 + [down[thermometer]] * 4,
            "settle": max(settle),
            "steps": f"{carry - 1} and {carry}, {low} and {low + 1}",
        }

    def ring_loaded_at(self, shape):
        band, code = shape["band"], shape["code"]
        row = shape["table"][band * 1024:(band + 1) * 1024]
        f_loaded, skews, clk2g = self.ring_loaded(band, code, shape["state"])
        loaded = {code: f_loaded}
        scale = characterise.table_scale(row, loaded, lanebench.F_TARGET)
        log(f"ring with the lane's loads, band {band} code {code}: {f_loaded / 1e9:.5f} GHz, "
            f"{(scale - 1) * 1e6:.0f} ppm from the ring alone; exponent {shape['exponent']:.3f}")

        # The table's slope between codes is good to about a quarter, so a
        # second run next to the code the logic will lock at sets the level
        # there. It starts from the ring alone at that code, because a start
        # from another code's state leaves the DAC settling through the run.
        near = int(np.argmin(np.abs(row * scale - lanebench.F_TARGET)))
        if abs(near - code) > NEAR_CODES and 0 < near < 1023:
            code = near
            state = self.ring_light(band, code, start=self.start, keep=True, **SHORT_LIGHT)["state"]
            f_loaded, skews, clk2g = self.ring_loaded(band, code, state)
            loaded[code] = f_loaded
            scale = characterise.table_scale(row, loaded, lanebench.F_TARGET)
            log(f"ring with the lane's loads, band {band} code {code}: {f_loaded / 1e9:.5f} GHz; "
                f"table {(scale - 1) * 1e6:.0f} ppm from the ring alone at the lock")
        return {**shape, "table": shape["table"] * scale, "skews": skews, "clk2g": clk2g, "loaded_hz": f_loaded,
                "loaded_code": code, "loaded_codes": sorted(loaded)}


    def ring_at_lock(self, shape):
        """Ring alone with the ring bench's clock loads at the 4 GHz code: table level, phase skews, clk2g delay.

        The model bench stands this short run in for the lane's loaded clock
        run, which only the lane needs within a few hundred ppm.
        """
        band, code = shape["band"], shape["code"]
        row = shape["table"][band * 1024:(band + 1) * 1024]
        run = self.ring_light(band, code, start=self.start, bench_loads=True, **SHORT_LIGHT)
        data, window = run["data"], run["window"]
        time = data["time"][window]
        edges = {k: lanebench.rising_edges(time, data[f"ck{k}"][window], self.rail / 2) for k in range(8)}
        clk2g = lanebench.rising_edges(time, data["clk2g"][window], self.vdd / 2)
        try:
            skews = characterise.phase_skews(edges, run["f"])
            delay = characterise.delay_after(edges[0], clk2g)
            scale = characterise.table_scale(row, {code: run["f"]}, lanebench.F_TARGET)
        except characterise.CharacteriseError as exc:
            raise kit.BenchError(f"ring with the bench loads: {exc}") from exc
        log(f"ring with the ring bench's loads, band {band} code {code}: {run['f'] / 1e9:.5f} GHz, "
            f"{(scale - 1) * 1e6:.0f} ppm from the table; exponent {shape['exponent']:.3f}")
        return {**shape, "table": shape["table"] * scale, "skews": skews, "clk2g": delay, "loaded_hz": run["f"],
                "loaded_code": code, "loaded_codes": [code]}

    def calibrate_band(self, band, code):
        """Loaded ring at a band the table has not been scaled in, from the settled ring alone there."""
        state = self.ring_light(band, code, start=self.start, keep=True, **SHORT_LIGHT)["state"]
        f_loaded, _, _ = self.ring_loaded(band, code, state)
        log(f"ring with the lane's loads, band {band} code {code}: {f_loaded / 1e9:.5f} GHz")
        return f_loaded


class FallingTable(Exception):
    """The ring table falls or holds at some DAC codes."""

    def __init__(self, count):
        super().__init__(f"the ring table falls or holds at {count} DAC codes")
        self.count = count


def characterise_blocks(lane, pool, for_lane=False, losses=MODEL_LOSSES):
    """Every block run the model needs, two ngspice runs at a time.

    Only the lane needs the ring table's level within a few hundred ppm, so
    only the lane runs the whole lane's loaded clock deck. The model bench
    takes the level, the phase skews and the clk2g delay from a short run of
    the ring alone with the ring bench's loads.
    """
    char = Characterisation(lane, settle_loaded=for_lane)
    shape = pool.submit(char.ring_shape, for_lane)
    voltages = pool.submit(char.trim_voltages).result()
    idle = pool.submit(char.idle_level)
    pulse = pool.submit(char.pulse)
    idle, common_mode = idle.result()
    log(f"slicer input with the trim short closed: {idle * 1e3:.2f} mV at {common_mode:.3f} V common mode")

    # A DAC that fails its table stops the bench before the slicer runs start.
    shape = shape.result()
    falls = characterise.falling_codes(shape["table"])
    if falls:
        raise FallingTable(falls)
    # From here the bench clocks swing to the ring's own rail, and every clock
    # edge is read at half of it.
    if not 0.5 * lane.vdd < shape["rail"] <= lane.vdd:
        raise kit.BenchError(f"the ring's rail sits at {shape['rail']:.4f} V")
    lane.rail = shape["rail"]
    log(f"ring rail {lane.rail:.4f} V")
    slicers = pool.submit(char.offsets_and_trim, common_mode, voltages)
    # The trim network moved the sampling instant by 0.00001 ps against the bare slicers (typical).
    aperture = pool.submit(char.aperture, common_mode, bare=True)
    ring = pool.submit(char.ring_loaded_at if for_lane else char.ring_at_lock, shape)
    steps = pool.submit(char.dac_steps, shape["code"])
    point = pool.submit(char.ring_bench_point, shape)
    front = pool.submit(char.front_end_noise)
    slicer = pool.submit(char.slicer_noise, common_mode)
    nominal = pool.submit(char.peak_responses, channel.NOMINAL_DB, leak=True)
    others = {loss: pool.submit(char.peak_responses, loss, [lanebench.PEAK_RESET])
              for loss in losses if loss != channel.NOMINAL_DB}
    pulse, ring, aperture, steps = pulse.result(), ring.result(), aperture.result(), steps.result()
    point, (front_mv, band_hz), slicer = point.result(), front.result(), slicer.result()
    middle, trim_mv = slicers.result()
    trim_mv = trim_mv * 1e3
    offset_mv = [characterise.input_offset(th, idle, trim_mv[64] * 1e-3) * 1e3 for th in middle]
    clock_delay_ps = (ring["skews"] + aperture) * 1e12
    t_main, peak = characterise.main_cursor(pulse["pulse"], PULSE_STEP * 1e12)
    nominal = nominal.result()
    leak, leak_hz = short_leak(nominal)
    log(f"pulse: main cursor {peak:.1f} mV at {t_main:.1f} ps, step {pulse['step_mv']:.1f} mV")
    log(f"trim short closed: {leak:.3g} of the far end's signal at the slicer input, largest at {leak_hz / 1e9:.3g} GHz")
    log("offsets (mV): " + " ".join(f"{v:.2f}" for v in offset_mv))
    log(f"trim: {trim_mv[0]:.2f} to {trim_mv[127]:.2f} mV; trim voltage {voltages[0] * 1e3:.1f} to {voltages[127] * 1e3:.1f} mV")
    log(f"sampling instant {aperture * 1e12:.2f} ps after the clock edge")
    log("clock_delay_ps: " + " ".join(f"{v:.2f}" for v in clock_delay_ps) + f"; clk2g {ring['clk2g'] * 1e12:.1f} ps")
    log(f"front-end noise at the slicer input {front_mv:.3f} mV rms ({band_hz[0]:.3g} to {band_hz[1]:.3g} Hz, .noise)")

    table = {
        "ui_ps": UI * 1e12,
        "pulse_step_ps": PULSE_STEP * 1e12,
        "pulse_mv": [float(v) for v in pulse["pulse"]],
        "dc_mv": 0.0,
        "short_leak": leak,
        "offset_mv": offset_mv,
        "trim_mv": [float(v) for v in trim_mv],
        "noise_mv": front_mv,
        "slicer_noise_mv": slicer.sigma_v * 1e3,
        "clock_delay_ps": [float(v) for v in clock_delay_ps],
        "ring_hz": [float(v) for v in ring["table"]],
        "dac_jump_up_ui": steps["up"],
        "dac_jump_down_ui": steps["down"],
        "dac_settle_ns": steps["settle"] * 1e9 / 3,
        "jitter_ps": point["jitter_ps"],
        "supply_ppm_per_mv": point["supply_ppm_per_mv"],
        "supply_noise_mv": SUPPLY_NOISE_MV,
        "supply_noise_low_hz": ber.SUPPLY_BAND_HZ[0],
        "supply_noise_high_hz": ber.SUPPLY_BAND_HZ[1],
        "ring_max_hz": 0.0,
        "ring_stopped": 0.0,
        "clk2g_delay_ps": ring["clk2g"] * 1e12,
        "ref_hz": 500e6,
    }
    if for_lane:
        clocks = [
            "clock_delay_ps: phase skew of the loaded ring plus the slicers' sampling instant after the clock edge, pooled",
            f"ring_hz: DAC currents from operating points, f as current to the power {ring['exponent']:.3f} from the ring alone,",
            f"  scaled to the loaded ring at band {ring['band']}, codes {ring['loaded_codes']}, last at "
            f"{ring['loaded_hz'] / 1e9:.5f} GHz",
            "  (with two codes the factor is linear in the code and read where the scaled table meets 4 GHz)",
        ]
    else:
        clocks = [
            "clock_delay_ps: phase skew of the ring alone with the ring bench's clock loads plus the slicers'",
            "  sampling instant after the clock edge, pooled; clk2g_delay_ps from the same run",
            f"ring_hz: DAC currents from operating points, f as current to the power {ring['exponent']:.3f} from the ring alone,",
            f"  scaled to the ring alone with the ring bench's clock loads at band {ring['band']}, code "
            f"{ring['loaded_code']}, {ring['loaded_hz'] / 1e9:.5f} GHz",
        ]
    title = "\n".join([
        f"written by benches/model.py at corner {lane.s.corner}, with the lane's mismatch draw {lanebench.SEED} unless stated",
        "pulse_mv: step of the far end at the slicer input, differentiated over one UI, front deck with the slicers in reset;",
        "  dc_mv is 0 because the pulse is taken from the idle level, which offset_mv carries",
        f"short_leak: largest ratio of the slicer input with trim_short closed to it open, AC of the far end through",
        f"  {channel.NOMINAL_DB} dB at code {lanebench.PEAK_RESET}, {rl.LEAK_BAND[0] / 1e6:g} MHz to {rl.LEAK_BAND[1] / 1e9:g} GHz",
        "offset_mv: slicer thresholds at code 64 from staircases through the CTLE's output resistance, less the",
        "  CTLE's output with trim_short closed from an operating point of the front end",
        "trim_mv: trim voltages from operating points of ladder and muxes, and threshold shifts at eight codes",
        "  from staircases on the same slicers, linear in the trim voltage between them",
        *clocks,
        f"dac_jump_up_ui, dac_jump_down_ui: ring alone in band {dac_step.BAND}, nominal devices, steps between codes",
        f"  {steps['steps']}; the other binary carries take the LSB's jump and the other thermometer carries",
        "  the measured carry's; dac_settle_ns is a third of the longest settling time of these steps",
        f"noise_mv: .noise of the front end, differential at the slicer input with the slicers in reset, "
        f"{band_hz[0]:.3g} to {band_hz[1]:.3g} Hz",
        "slicer_noise_mv: one slicer, nominal devices, balanced inputs, input-referred: the pair's channel noise",
        f"  4kT*gamma/G with gamma {SLICER_GAMMA:g} and G the integral of its gm over the integration "
        f"({slicer.gm_integral_f * 1e15:.2f} fF over",
        f"  {slicer.window_s * 1e12:.1f} ps, to the onset of regeneration), and the integrating nodes' precharge "
        f"2kT*C/G^2 with C {slicer.node_f * 1e15:.2f} fF",
        f"jitter_ps: kT/C period jitter of the ring by the ring bench's estimate, band {shape['band']} code "
        f"{shape['code']}, nominal devices",
        "supply_ppm_per_mv: the ring bench's runs at the same point, every supply 5 mV up and down",
        f"supply_noise_mv: stated, {SUPPLY_NOISE_MV:g} mV rms on every supply, white from 100 kHz to 100 MHz",
    ])
    states = {ring["band"]: char.loaded_state} if for_lane else {}
    responses = channel_responses(nominal, {loss: job.result() for loss, job in others.items()})
    channels, fit = channel_tables(table, title, responses, sorted(set(losses) | {channel.NOMINAL_DB}))
    return channels[channel.NOMINAL_DB][0], channels[channel.NOMINAL_DB][1], {
        "t_main": t_main * 1e-12, "states": states, "char": char, "channels": channels, "pulse_fit_pct": fit}


def short_leak(nominal):
    """Share of the far end's signal at the slicer input with the trim short closed, and where it is largest."""
    reset = lanebench.PEAK_RESET
    if "short" not in nominal or reset not in nominal:
        raise kit.BenchError("the peaking run has no trim short run beside the reset code")
    frequency, response, _ = nominal.pop("short")
    if not np.array_equal(frequency, nominal[reset][0]):
        raise kit.BenchError("the trim short's run and the reset code's differ in frequency")
    positive = frequency > 0
    try:
        return rl.short_leak(frequency[positive], nominal[reset][1][positive], response[positive], *rl.LEAK_BAND)
    except ValueError as exc:
        raise kit.BenchError(f"trim short: {exc}") from exc


def channel_responses(nominal, others):
    """Every code's response through each channel, from all codes through 14 dB and the reset code through the rest."""
    reset = lanebench.PEAK_RESET
    try:
        spread = peaking.pad_spread({code: (f, pads) for code, (f, _, pads) in nominal.items()}, reset, PAD_BAND)
        if spread > PAD_SPREAD:
            raise peaking.PeakingError(f"the pads' voltage moves by {spread * 100:.2f}% between codes, over "
                                       f"{PAD_SPREAD * 100:g}%, so the codes do not carry over between channels")
        responses = {channel.NOMINAL_DB: {code: (f, h) for code, (f, h, _) in nominal.items()}}
        for loss, found in others.items():
            responses[loss] = peaking.through_channel(responses[channel.NOMINAL_DB], reset, found[reset][:2])
    except peaking.PeakingError as exc:
        raise kit.BenchError(f"peaking codes: {exc}") from exc
    log(f"pads' voltage through {channel.NOMINAL_DB} dB within {spread * 100:.2f}% over the codes "
        f"up to {PAD_BAND / 1e9:g} GHz")
    return responses


def channel_tables(table, title, responses, losses):
    """Parameters of each channel variant with every peaking code's pulse, and the AC pulse's fit in percent.

    Each code's pulse is its AC pulse plus the residual of the transistor pulse
    against the AC pulse at the reset code through 14 dB, so the model is
    exactly the transistor pulse there. The other variants take their own
    reset code's pulse as pulse_mv, whose main cursor is the model's phase
    reference.
    """
    transistor = np.array(table["pulse_mv"])
    step = table["pulse_step_ps"] * 1e-12

    def ac_pulse(loss, code):
        frequency, response = responses[loss][code]
        return peaking.bit_pulse(frequency, response * 1e3, UI, channel.EDGE, step, transistor.size)

    try:
        reference = ac_pulse(channel.NOMINAL_DB, lanebench.PEAK_RESET)
        fit = peaking.fit_pct(reference, transistor)
        residual = transistor - reference
        pulses = {loss: peaking.code_pulses({code: (f, h * 1e3) for code, (f, h) in responses[loss].items()},
                                            residual, UI, channel.EDGE, step)
                  for loss in losses}
    except peaking.PeakingError as exc:
        raise kit.BenchError(f"peaking codes: {exc}") from exc
    log(f"AC pulse at code {lanebench.PEAK_RESET} through {channel.NOMINAL_DB} dB: main cursor {reference.max():.1f} mV "
        f"against {transistor.max():.1f} mV on transistors, largest difference {fit:.1f}% of it")
    size = transistor.size
    note = [
        f"peak_pulse_mv: pulse of each CTLE code, AC of the far end's source to the slicer input, the front deck with the",
        f"  slicers in reset, through {channel.NOMINAL_DB} dB, and through other channels its ratio to the reset code's there;",
        f"  times the transmitter's bit, plus the transistor pulse's residual",
        f"  against the AC pulse at code {lanebench.PEAK_RESET} through {channel.NOMINAL_DB} dB "
        f"(largest difference {fit:.1f}% of the main cursor)",
    ]
    channels = {}
    for loss in losses:
        blocks = pulses[loss]
        peak_maxima = " ".join(f"{blocks[code * size:(code + 1) * size].max():.1f}" for code in range(peaking.CODES))
        log(f"main cursors through {loss} dB, codes 0 to 7 (mV): {peak_maxima}")
        variant = {**table, "peak_pulse_mv": [float(v) for v in blocks]}
        lines = [f"channel of {loss} dB at {channel.REFERENCE / 1e9:g} GHz"] + note
        if loss != channel.NOMINAL_DB:
            reset = lanebench.PEAK_RESET
            variant["pulse_mv"] = [float(v) for v in blocks[reset * size:(reset + 1) * size]]
            lines.append(f"pulse_mv: the code {reset} pulse of peak_pulse_mv through this channel, not a transistor run")
        t_main, _ = characterise.main_cursor(variant["pulse_mv"], table["pulse_step_ps"])
        channels[loss] = (variant, title + "\n" + "\n".join(lines), t_main * 1e-12)
    return channels, fit


def params_name(loss):
    return "model_params.txt" if loss == channel.NOMINAL_DB else f"model_params_{loss}db.txt"


# logic on the model

def model_eye(binary, params, tx_ppm, peak_code=None):
    return modeleye.run(binary, params, tx_ppm=tx_ppm, peak_code=peak_code)


def code_eyes(binary, params, pool):
    """Eye of the model at every peaking code, and the code with the largest eye height."""
    jobs = {code: pool.submit(model_eye, binary, params, 0, code) for code in range(peaking.CODES)}
    eyes = {code: job.result() for code, job in jobs.items()}
    try:
        best = peaking.best_code({code: eye["eye_mv"] for code, eye in eyes.items()})
    except peaking.PeakingError as exc:
        raise kit.BenchError(f"eyes by code: {exc}") from exc
    return eyes, best


def logic_run(binary, params, folder, name, require=verilate.LOCKED, adapted=False, **plusargs):
    """Figures of one run of the logic on the model, which must lock with no fault (and adapt, when adapted)."""
    figures = verilate.run(binary, verilate.plusargs(params, stop_us=STOP_US, **plusargs),
                           Path(folder) / f"{name}.log", require=verilate.FIGURES)
    if figures["locked"] != 1 or figures["fault"] != 0:
        raise kit.BenchError(f"{name}: no lock on the model by {STOP_US:g} us "
                             f"(locked {figures['locked']:g}, fault {figures['fault']:g})")
    try:
        verilate.parse_required(figures, require)
    except kit.BenchError as exc:
        raise kit.BenchError(f"{name}: {exc}") from exc
    if "locked_after" in require and figures["locked_after"] != 1:
        raise kit.BenchError(f"{name}: the logic lost its lock during the check (locked_after "
                             f"{figures['locked_after']:g})")
    if adapted and figures["adapt_us"] < 0:
        raise kit.BenchError(f"{name}: the logic never finished adapting the CTLE (code {figures['ctle_code']:g})")
    return figures


def train(setup, params, pool, both_offsets, losses=(), logic=None, lock_bits=None, busy=False):
    """The lock at 0 ppm, the checks at +-400 ppm and a check at 0 ppm through each other channel in losses.

    Each +-400 ppm check logs data slicer 0's phase once a word, which the
    error-rate estimate takes as the CDR's phase histogram. Every check starts
    once the logic has adapted the CTLE. logic holds the plusargs of the
    CTLE's mode, and lock_bits gives the lock run a check of its own. With
    busy set, one more run trains with the far end sending from reset (runs
    key "busy"), and it may fault or never lock.
    """
    logic = logic or {}
    held = bool(logic.get("peak_hold"))
    folder = setup.workdir / "logic"
    binary, _ = verilate.build(folder)
    trace = setup.workdir / "training_trace.csv"
    lock_require = verilate.LOCKED + ADAPTED if lock_bits is None else verilate.CHECKED + ADAPTED
    jobs = {"lock": pool.submit(logic_run, binary, params, folder, "lock_0ppm", require=lock_require, tx_ppm=0,
                                trace=trace, check_bits=lock_bits, adapted=bool(lock_bits) and not held, **logic)}
    if both_offsets:
        for sign, tag in ((1, "plus"), (-1, "minus")):
            jobs[tag] = pool.submit(logic_run, binary, params, folder, f"check_{tag}{PPM}",
                                    require=verilate.CHECKED + ADAPTED, tx_ppm=sign * PPM, check_bits=CHECK_BITS,
                                    phase_log=folder / f"phase_{tag}.csv", adapted=not held, **logic)
    for loss in losses:
        jobs[f"{loss}db"] = pool.submit(logic_run, binary, setup.workdir / params_name(loss), folder,
                                        f"check_{loss}db", require=verilate.CHECKED + ADAPTED, tx_ppm=0,
                                        check_bits=CHECK_BITS, adapted=not held, **logic)
    if busy:
        jobs["busy"] = pool.submit(busy_run, binary, params, folder, **logic)
    return {name: job.result() for name, job in jobs.items()}, binary


# training with the far end sending from reset

def busy_run(binary, params, folder, **logic):
    """Figures of a run with the far end sending PRBS7 at +400 ppm from reset, locked or not."""
    return verilate.run(binary, verilate.plusargs(params, stop_us=STOP_US, tx_ppm=PPM, tx_during_trim=True,
                                                  check_bits=CHECK_BITS, **logic),
                        Path(folder) / f"busy_plus{PPM}.log", require=verilate.FIGURES)


def busy_figures(run, params_path):
    """busy_* figures of busy_run: lock time if it locked, the check, and the threshold error its trim left."""
    try:
        params = modelparams.read(params_path)
        codes = [int(run[f"trim{k}"]) for k in range(8)]
        residual, slicer = trimcalc.residual_mv(params["dc_mv"], params["offset_mv"], params["trim_mv"], codes)
    except (modelparams.ParameterError, trimcalc.TrimError, KeyError) as exc:
        raise kit.BenchError(f"busy run's residual offset: {exc}") from exc
    figures = {"busy_errors": run["sent_errors"], "busy_bits": run["bits"], "busy_residual_mv": residual}
    outcome = f"no lock by {STOP_US:g} us"
    if "fault_us" in run:
        outcome = f"fault {run['fault']:g} at {run['fault_us']:g} us, no lock"
    if "lock_us" in run:
        figures["busy_lock_us"] = run["lock_us"]
        outcome = f"locked at {run['lock_us']:g} us" + (f", fault {run['fault']:g} later" if run["fault"] else "")
    log(f"far end sending from reset at +{PPM:g} ppm: {outcome}; {run['sent_errors']:g} errors against the bits "
        f"sent in {run['bits']:g}; residual offset {residual:.2f} mV at slicer {slicer}, trim codes "
        + " ".join(str(code) for code in codes))
    return figures


def tolerance(setup, binary, params, pool):
    """Sinusoidal jitter carried with no error at each of JTOL_MHZ, from its row's limit."""
    folder = setup.workdir / "jtol"
    jobs = {mhz: pool.submit(jtol.tolerance, binary, params, mhz, folder, amplitudes=amplitudes, floor_ui=floor)
            for mhz, (floor, amplitudes) in JTOL_MHZ.items()}
    figures = {}
    for mhz, job in jobs.items():
        result = job.result()
        trail = " ".join(f"{amplitude:g}{'+' if ok else '-'}" for amplitude, ok, _ in result.runs)
        log(f"jitter tolerance at {mhz:g} MHz: {result.ui_pp:g} UIpp"
            f"{', the limit run alone, so at least this' if result.capped else ''} ({trail}; {result.cpu_s:.1f} CPU s)")
        figures[f"jtol_{mhz:g}mhz_ui"] = result.ui_pp
    return figures


def training_figures(setup, table, runs, eyes):
    """lock_us, the checks, the CDR's phase margin and the CTLE's codes from the runs of train().

    lock_us is the latest lock the logic made in the 14 dB runs. The error
    counts are the testbench's own comparison of the received words with the
    bits sent, over the bits it compared. eyes holds, for each channel, the
    model's eye at every code and the code of the largest eye height.
    """
    nominal = [run for name, run in runs.items() if not name.endswith("db")]
    figures = {"lock_us": max(run["lock_us"] for run in nominal),
               "model_errors": max(run["model_errors"] for run in runs.values())}
    checks = {tag: runs[tag] for tag in ("plus", "minus") if tag in runs}
    for tag, run in checks.items():
        figures[f"errors_{tag}400"] = run["sent_errors"]
        figures[f"bits_{tag}400"] = run["bits"]
        log(f"check at {'+' if tag == 'plus' else '-'}{PPM:g} ppm: {run['sent_errors']:g} errors against the bits sent "
            f"in {run['bits']:g}, the logic's own checker counted {run['errors']:g}; locked after: "
            f"{run['locked_after']:g}; CTLE code {run['ctle_code']:g}, adapted at {run['adapt_us']:g} us")
    for name, run in runs.items():
        if name.endswith("db"):
            loss = name[:-2]
            figures[f"errors_{loss}db"] = run["sent_errors"]
            figures[f"bits_{loss}db"] = run["bits"]
            log(f"check through {loss} dB at 0 ppm: {run['sent_errors']:g} errors against the bits sent in "
                f"{run['bits']:g}; CTLE code {run['ctle_code']:g}, adapted at {run['adapt_us']:g} us")
    for loss, (codes_eyes, best) in eyes.items():
        adapted = ([runs[f"{loss}db"]["ctle_code"]] if f"{loss}db" in runs
                   else [run["ctle_code"] for run in checks.values()])
        log(f"model eye through {loss} dB by code (mV): "
            + " ".join(f"{codes_eyes[code]['eye_mv']:.1f}" for code in range(peaking.CODES)) + f"; best code {best}")
        figures[f"ctle_code_{loss}db"] = adapted[0]
        figures[f"best_code_{loss}db"] = best
        figures[f"code_miss_{loss}db"] = max(abs(code - best) for code in adapted)
    if checks:
        try:
            margins = [cdrmargin.phase_margin_ui(eyes[channel.NOMINAL_DB][0][int(run["ctle_code"])], {tag: run},
                                                 table["clock_delay_ps"], UI * 1e12)
                       for tag, run in checks.items()]
        except cdrmargin.MarginError as exc:
            raise kit.BenchError(f"phase margin: {exc}") from exc
        margin, side = min(margins)
        log(f"CDR phase margin {margin:.3f} UI on the {side} side of the model's eye at each check's code over "
            f"the +-{PPM:g} ppm checks")
        figures["phase_margin_ui"] = margin
    return figures


def handover_lines(lock):
    trims = " ".join(f"{int(lock[f'trim{k}'])}" for k in range(8))
    return [
        f"handover from the 0 ppm lock on the model at {lock['lock_us']:.2f} us:",
        f"band {int(lock['band'])}, integral DAC code {int(lock['dac_int'])}, trim codes {trims}, "
        f"phase_ui {lock['phase_ui']:.4f}",
    ]


# noise and the error rate from the +-400 ppm checks

def noise_spectrum(lane):
    """Differential noise density at the slicer inputs, from a .noise run of the front end with the far end idle.

    Every clock is held low, so the slicers sit in reset and their own devices,
    which slicer_noise_mv stands for, stay quiet.
    """
    far = channel.far_end([], ui=UI, start=1e-9, idle=1e-9)
    far, count = re.subn(r"^(Vfep \S+ 0) PWL\(.*\)$", rf"\1 dc {channel.COMMON_MODE:g} ac 1", far, flags=re.MULTILINE)
    if count != 1:
        raise kit.BenchError("the far end has no source Vfep to drive the noise run")
    clocks = held_clocks()
    low, high = ber.NOISE_BAND_HZ
    control = (f"noise v(xlane.slp,xlane.sln) vfep dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}\n"
               "setplot noise1\n" + kit.wrdata_lines("noise.txt", ["onoise_spectrum"]))
    out = lane.run("noise", lane.deck("slicer input noise", "front", lane.drivers(0, None) + far + clocks, control),
                   "front")
    # KLU gives wrong .noise results, so a run that picked it up is refused.
    if re.search(r"using klu", out, re.IGNORECASE):
        raise kit.BenchError("the noise run used KLU")
    try:
        return ber.read_spectrum(lane.s.workdir / "noise.txt")
    except ber.BerError as exc:
        raise kit.BenchError(str(exc)) from exc


def error_rate(setup, params_path):
    """ber_log10 from the +-400 ppm checks' phase histogram at this corner's noise, and bathtub.csv."""
    folder = setup.workdir / "logic"
    try:
        params = modelparams.read(params_path)
        runs = [((folder / f"check_{tag}{PPM}.log").read_text(), folder / f"phase_{tag}.csv") for tag in ("plus", "minus")]
        result, notes = ber.model_estimate(params, runs)
        ber.write_bathtub(setup.workdir / "bathtub.csv", result.bathtub,
                          f"corner {setup.corner}, model, from the +-{PPM:g} ppm checks' phase histogram\n"
                          + "\n".join(notes))
    except (modelparams.ParameterError, ber.BerError, OSError) as exc:
        raise kit.BenchError(f"error rate: {exc}") from exc
    for line in notes:
        log(f"error rate: {line}")
    supply_ps = ber.supply_jitter_ps(params["supply_ppm_per_mv"], params["supply_noise_mv"], ringbench.TRACKING_HZ)
    return {
        "ber_log10": result.ber_log10,
        "noise_front_mv": params["noise_mv"],
        "noise_slicer_mv": params["slicer_noise_mv"],
        "jitter_cycle_ps": params["jitter_ps"],
        "supply_ppm_per_mv": params["supply_ppm_per_mv"],
        "supply_noise_mv": params["supply_noise_mv"],
        "supply_jitter_ps": supply_ps,
    }


# the transistor lane at the codes the logic found

def run_lane(setup, lane, params, extras, lock, loss, eye_binary):
    band, dac, code = int(lock["band"]), int(lock["dac_int"]), int(lock["ctle_code"])
    lane.codes = lane_codes(lane, band=band, dac=dac, trim=[int(lock[f"trim{k}"]) for k in range(8)], peak=code)
    frequency, edges, state = lane.pre_run("prerun", stop=lanebench.WARM_RUN, start=extras["states"][band])
    model_hz = params["ring_hz"][band * 1024 + dac]
    ring_error = characterise.ring_error_ppm(frequency, model_hz)
    ui = 1 / frequency / 4
    tx_offset_ppm = (lanebench.UI_NOMINAL / ui - 1) * 1e6
    log(f"pre-run: ring at {frequency / 1e9:.5f} GHz, model {model_hz / 1e9:.5f} GHz ({ring_error:+.0f} ppm); "
        f"transmitter bit time {ui * 1e12:.4f} ps ({tx_offset_ppm:+.0f} ppm)")
    if abs(tx_offset_ppm) > lanebench.TX_LIMIT_PPM:
        raise kit.BenchError(f"transmitter would run {tx_offset_ppm:.0f} ppm from 16 Gb/s (limit {lanebench.TX_LIMIT_PPM:g})")

    t_main = extras["channels"][loss][2]
    clock_edge = edges[-1] - lanebench.WARM_RUN
    t_first = characterise.transmitter_start(clock_edge, params["clock_delay_ps"][0] * 1e-12, t_main,
                                             lock["phase_ui"], ui, earliest=TX_EARLIEST)
    stop = t_first + (lanebench.PREAMBLE + lanebench.COMPARED) * ui + t_main + lanebench.DEMUX_DELAY
    log(f"lane run: first bit at {t_first * 1e9:.4f} ns, main cursor {t_main * 1e12:.1f} ps later, "
        f"{lanebench.PREAMBLE + lanebench.COMPARED} bits to {stop * 1e9:.3f} ns")
    bits, data = lane.lane_run(ui, t_first, state, stop)
    result = lanebench.analyse(lane.vdd, bits, data, ui, t_first, t_main, rail=lane.rail)
    eye = model_eye(eye_binary, setup.workdir / params_name(loss), tx_offset_ppm, code)
    agree = characterise.agree_pct(eye["eye_mv"], result["eye_mv"])
    log(f"eye at the slicer input through {loss} dB at CTLE code {code}: {result['eye_mv']:.1f} mV on transistors, "
        f"{eye['eye_mv']:.1f} mV on the model")
    log(f"edge decisions between equal data bits: {result['edge_errors']} wrong of {result['edges_checked']}")
    log("energy split pJ/bit: " + ", ".join(f"{k} {v:.3f}" for k, v in result["split"].items()))
    return result, {"tx_offset_ppm": tx_offset_ppm, "ring_error_ppm": ring_error, "agree_pct": agree,
                    "model_eye_mv": eye["eye_mv"]}


def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    kit.wire_arguments(parser)
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane (bench lane)")
    parser.add_argument("--ppm", action="store_true",
                        help="with --lane, also check the lock at +-400 ppm on the model (margin sweep)")
    parser.add_argument("--channel-db", type=int, choices=channel.LOSSES, default=channel.NOMINAL_DB,
                        help="with --lane, the far end's channel in every deck and the model's")
    parser.add_argument("--fixed-peak", action="store_true", help="with --lane, the logic holds the reset code")
    parser.add_argument("--low-bias", action="store_true",
                        help="with --lane, short-reach mode in every deck and in the logic")
    parser.add_argument("--folder", help="work folder outside signoff")
    args = parser.parse_args(argv)
    if not args.lane and (args.channel_db != channel.NOMINAL_DB or args.fixed_peak or args.low_bias):
        parser.error("--channel-db, --fixed-peak and --low-bias go with --lane")
    start = cpu_now()
    setup = kit.Setup("lane" if args.lane else "model", kit.LEAVES, corner_name=args.corner,
                      workdir=Path(args.folder).resolve() if args.folder else None,
                      wire_scale=args.wire_scale, groups=kit.wire_groups(args))
    lane = lanebench.Lane(setup)
    lane.low_bias = args.low_bias
    if args.low_bias:
        lane.codes = lane_codes(lane)
    lane.loss_db = args.channel_db
    logic = {"peak_hold": 1 if args.fixed_peak else None, "low_bias": 1 if args.low_bias else None}
    loss = args.channel_db
    losses = (loss,) if args.lane else MODEL_LOSSES
    log(f"mismatch draw {lanebench.SEED} on {lane.draw_mismatch()} transistors, corner {setup.corner}")
    split = {}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        try:
            table, title, extras = characterise_blocks(lane, pool, for_lane=args.lane, losses=losses)
        except FallingTable as stop:
            # The logic is not run on such a table, which the model's check_ring
            # would refuse, so every figure but this count is left out and its
            # row fails for want of it.
            kit.figures(falling_codes=stop.count, cpu_s=cpu_now() - start)
            print(f"{'lane' if args.lane else 'model'} bench: the ring table falls or holds at {stop.count} DAC codes, "
                  "so the logic is not run on the model and no other figure is printed", file=sys.stderr)
            return 0
        for variant, (values, text, _) in extras["channels"].items():
            try:
                modelparams.write(setup.workdir / params_name(variant), values, text)
            except modelparams.ParameterError as exc:
                raise kit.BenchError(f"model parameters: {exc}") from exc
        params_path = setup.workdir / params_name(loss)
        split["characterisation"] = cpu_now() - start
        log(f"characterisation done at {split['characterisation']:.0f} CPU s, parameters in {params_path}")

        both = not args.lane or args.ppm
        # eye_tb at -O1 runs an eye in a third of the time at -O0, which pays for its build over 24 eyes
        eye_job = pool.submit(modeleye.build, setup.workdir / "eye", "-O1")
        runs, binary = train(setup, params_path, pool, both_offsets=both,
                             losses=[] if args.lane else [v for v in losses if v != channel.NOMINAL_DB],
                             logic=logic, lock_bits=LANE_CHECK_BITS if args.lane else None, busy=not args.lane)
        eye_binary, _ = eye_job.result()
        lock = runs["lock"]
        figures = {"pulse_fit_pct": extras["pulse_fit_pct"]}
        if "busy" in runs:
            figures.update(busy_figures(runs.pop("busy"), params_path))
        if both:
            eyes = {variant: code_eyes(eye_binary, setup.workdir / params_name(variant), pool)
                    for variant in (losses if not args.lane else (loss,))}
            figures.update(training_figures(setup, table, runs, eyes))
        figures["falling_codes"] = 0
        split["training"] = cpu_now() - start - split["characterisation"]
        if not args.lane:
            for line in handover_lines(lock):
                log(line)
            figures.update(error_rate(setup, params_path))
            split["error rate"] = cpu_now() - start - split["characterisation"] - split["training"]
            figures.update(tolerance(setup, binary, params_path, pool))
            split["jitter tolerance"] = cpu_now() - start - sum(split.values())
            log("CPU split (s): " + ", ".join(f"{name} {value:.0f}" for name, value in split.items()))
            kit.figures(**figures, cpu_s=cpu_now() - start)
            return 0

    # Two bands can lie about equally near mid-range, and the logic may lock in
    # the one the loaded runs did not scale. That band's row is then scaled to a
    # loaded run at the lock code, and the logic trains again.
    band, dac = int(lock["band"]), int(lock["dac_int"])
    if band not in extras["states"]:
        log(f"the logic locked in band {band}, where the table is not scaled to a loaded run")
        char = extras["char"]
        row = slice(band * 1024, (band + 1) * 1024)
        alone = np.array(table["ring_hz"][row])
        loaded = {dac: char.calibrate_band(band, dac)}
        # As in the first band, a second loaded run next to the new lock code
        # sets the level there when the lock moved by more than NEAR_CODES.
        for attempt in (1, 2):
            factor = characterise.table_scale(alone, loaded, lanebench.F_TARGET)
            scaled = [float(f * factor) for f in alone]
            table["ring_hz"][row] = scaled
            extras["states"][band] = char.loaded_state
            note = (f"\nring_hz of band {band} scaled by {(factor - 1) * 1e6:+.0f} ppm to loaded runs at codes "
                    f"{sorted(loaded)}, where the logic locked")
            for variant, (values, text, _) in extras["channels"].items():
                values["ring_hz"][row] = scaled
                try:
                    modelparams.write(setup.workdir / params_name(variant), values, text + note)
                except modelparams.ParameterError as exc:
                    raise kit.BenchError(f"model parameters: {exc}") from exc
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                runs, _ = train(setup, params_path, pool, both_offsets=args.ppm, logic=logic,
                                lock_bits=LANE_CHECK_BITS)
                if args.ppm:
                    eyes = {loss: code_eyes(eye_binary, params_path, pool)}
            lock = runs["lock"]
            if int(lock["band"]) not in extras["states"]:
                raise kit.BenchError(f"training again gave no lock in a scaled band (band {lock['band']:g})")
            new_dac = int(lock["dac_int"])
            if int(lock["band"]) != band or attempt == 2 or min(abs(new_dac - c) for c in loaded) <= NEAR_CODES:
                break
            log(f"the lock moved to code {new_dac}; loaded run there")
            loaded = {max(loaded): loaded[max(loaded)], new_dac: char.calibrate_band(band, new_dac)}
        if args.ppm:
            figures = {**figures, **training_figures(setup, table, runs, eyes), "falling_codes": 0}
    for line in handover_lines(lock):
        log(line)
    log(f"CTLE code {lock['ctle_code']:g} through {loss} dB"
        + (" (held at the reset code)" if args.fixed_peak else f", adapted at {lock['adapt_us']:g} us")
        + (", short-reach mode" if args.low_bias else ""))

    result, handover = run_lane(setup, lane, table, extras, lock, loss, eye_binary)
    figures.setdefault("lock_us", lock["lock_us"])
    figures.setdefault("model_errors", lock["model_errors"])
    kit.figures(
        **figures,
        ctle_code=lock["ctle_code"],
        errors=result["errors"],
        bits=result["bits"],
        eye_mv=result["eye_mv"],
        eye_ui=result["eye_ui"],
        energy_pj=result["energy_pj"],
        edge_errors=result["edge_errors"],
        tx_offset_ppm=handover["tx_offset_ppm"],
        phase_first_ui=result["phase_first_ui"],
        phase_last_ui=result["phase_last_ui"],
        mean_mv=result["mean_mv"],
        agree_pct=handover["agree_pct"],
        ring_error_ppm=handover["ring_error_ppm"],
        cpu_s=cpu_now() - start,
    )
    return 0


def entry(argv):
    try:
        return main(argv)
    except (kit.BenchError, mismatch.MismatchError, characterise.CharacteriseError, period.PeriodError,
            rawfile.RawError, ringstep.StepError, ringtable.RingTableError, ValueError) as exc:
        print(f"{'lane' if '--lane' in argv else 'model'} bench failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
