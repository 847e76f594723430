"""DAC cell currents from DC operating points, and the ring table built on them."""

import re

import numpy as np

from rxbench import kit, mismatch

DAC_FULL = 1023
BIAS_NODES = {"ibdac", "iref", "ib1", "ib2", "ibreg"}
BINARY = [f"bit{bit}" for bit in range(6)]
UNITS = [f"unit{unit}" for unit in range(1, 16)]
CELLS = BINARY + UNITS


class RingTableError(ValueError):
    pass


# codes whose cell states show which cells each code bit turns on
DECODE_CODES = [64 * level for level in range(16)] + [1 << bit for bit in range(6)]
# Each decode code is held for a segment and the cells are read 20 ps before
# its end. A dumped LSB cell reaches the rail within about 30 ps.
DECODE_SEGMENT = 0.4e-9
DECODE_SAMPLE = 10e-12
DECODE_STEP = 20e-12


def bias_lines(reference="20u", regulator=False):
    """Bench reference current through rx_bias into ibdac, its other outputs into diodes.

    The CTLE tails stand as diodes, and so does the regulator's input unless the
    deck has the regulator. The diodes sit in a subcircuit of their own, because a
    mismatch draw cannot reach a top-level transistor.
    """
    diodes = [("ctle1", "ib1", 20), ("ctle2", "ib2", 20)] + ([] if regulator else [("regulator", "ibreg", 8)])
    lines = [".subckt bias_loads " + " ".join(node for _, node, _ in diodes) + " vss"]
    lines += [f"N{name} {node} {node} vss vss nmos_lvt l=20n nfin={fins} {kit.junctions(fins)}" for name, node, fins in diodes]
    lines += [".ends bias_loads",
              f"Iref iref 0 {reference}",
              "Xbias iref ib1 ib2 ibdac ibreg vdda 0 rx_bias",
              "Xbias_loads " + " ".join(node for _, node, _ in diodes) + " 0 bias_loads"]
    return "\n".join(lines)


def dac_deck(s, tail_v, table=None, name="dac", nodeset=None, code=0, options=""):
    """ring_dac alone with its tail held at tail_v, at one code (default 0).

    Its reference comes through rx_bias from the bench's 20 uA, and its supply is
    the ring's rail at the corner. It prints the base current and every cell's
    current.
    """
    lines = [
        f"* ring DAC cell currents, {name}",
        s.includes().rstrip(),
        f".option rshunt=1e9 {options}".rstrip(),
        "vdda vdda 0 {vdd}",
        bias_lines(),
        f"vtail tail 0 {tail_v:.6g}",
        f"vsupply vdd 0 {kit.ring_rail(s.corner):.6g}",
    ]
    lines += [f"vdac{bit} dac{bit} 0 {((code >> bit) & 1) * s.vdd:.4g}" for bit in range(10)]
    lines += ["Xdac " + " ".join(f"dac{bit}" for bit in range(10)) + " ibdac tail vdd 0 ring_dac"]
    if nodeset:
        lines.append(nodeset_lines(nodeset).rstrip())
    lines.append(".control")
    if table:
        lines.append(mismatch.alter_lines(table).rstrip())
    lines += ["op", "set filetype=ascii", f"write {name}_state.raw all", "echo CELLS_BEGIN", "print -i(vtail)"]
    lines += [f"print @r.xdac.r{cell}[i]" for cell in CELLS]
    lines += ["echo CELLS_END", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _printed(block):
    values = {}
    for line in block.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        try:
            values[parts[0].strip().lower()] = float(parts[1].split()[0])
        except (ValueError, IndexError) as exc:
            raise RingTableError(f"unparsed line {line.strip()!r}") from exc
    return values


def parse_cells(log):
    """Base current and cell currents from the printed block of a DC run."""
    start, end = log.find("CELLS_BEGIN"), log.find("CELLS_END")
    if start < 0 or end < start:
        raise RingTableError("the run printed no cell currents")
    printed = _printed(log[start:end])
    values = {}
    if "-i(vtail)" in printed:
        values["base"] = printed["-i(vtail)"]
    for cell in CELLS:
        key = f"@r.xdac.r{cell}[i]"
        if key in printed:
            values[cell] = abs(printed[key])
    missing = [cell for cell in ["base"] + CELLS if cell not in values]
    if missing:
        raise RingTableError(f"no current printed for {', '.join(missing)}")
    if not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise RingTableError("a cell current is zero, negative or not a number")
    return values


def code_sources(vdd, codes, segment, edge=20e-12, prefix="vdac", node="dac", offset=0.0):
    """One PWL source a DAC bit, holding each code for a segment and stepping with the given edge.

    Code k (from 1) starts at offset + k * segment.
    """
    lines = []
    for bit in range(10):
        levels = [((code >> bit) & 1) * vdd for code in codes]
        points = [f"0 {levels[0]:.4g}"]
        for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
            if before != after:
                time = offset + index * segment
                points.append(f"{time:.6g} {before:.4g} {time + edge:.6g} {after:.4g}")
        lines.append(f"{prefix}{bit} {node}{bit} 0 pwl " + " ".join(points))
    return lines


def decode_deck(s, tail_v, table=None, name="dac_decode", nodeset=None):
    """ring_dac stepped through DECODE_CODES with its tail held, writing every cell's output node."""
    lines = [
        f"* ring DAC decode, {name}",
        s.includes().rstrip(),
        ".option rshunt=1e9",
        "vdda vdda 0 {vdd}",
        bias_lines(),
        f"vtail tail 0 {tail_v:.6g}",
        f"vsupply vdd 0 {kit.ring_rail(s.corner):.6g}",
    ]
    lines += code_sources(s.vdd, DECODE_CODES, DECODE_SEGMENT)
    lines += ["Xdac " + " ".join(f"dac{bit}" for bit in range(10)) + " ibdac tail vdd 0 ring_dac"]
    if nodeset:
        lines.append(nodeset_lines(nodeset).rstrip())
    lines += [f".tran {DECODE_STEP:g} {DECODE_SEGMENT * len(DECODE_CODES):g}", ".control"]
    if table:
        lines.append(mismatch.alter_lines(table).rstrip())
    lines += ["run", kit.wrdata_lines(f"{name}.txt", [f"v(xdac.{cell})" for cell in CELLS]).rstrip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode_from_wave(wave, tail_v):
    """Cells that each code of DECODE_CODES turns on, from their output nodes at the end of its segment.

    A cell switched to the tail sits just below tail_v, since its current flows in
    from the tail, so 30 mV above it is taken as on. A dumped one sits more than
    80 mV above it.
    """
    time = np.asarray(wave.get("time", []), dtype=float)
    if time.size < 2 or time[-1] < DECODE_SEGMENT * len(DECODE_CODES) * (1 - 1e-6):
        raise RingTableError("the decode run stops before its last code")
    decode = {}
    for index, code in enumerate(DECODE_CODES):
        at = (index + 1) * DECODE_SEGMENT - DECODE_SAMPLE
        on = set()
        for cell in CELLS:
            if cell not in wave:
                raise RingTableError(f"the decode run wrote no node of {cell}")
            level = float(np.interp(at, time, wave[cell]))
            if tail_v + 0.03 < level < tail_v + 0.08:
                raise RingTableError(f"{cell} sits at {level:.3f} V at code {code}, neither on nor dumped")
            if level <= tail_v + 0.03:
                on.add(cell)
        decode[code] = on
    return decode


def initial_solution(log):
    """Node voltages of the operating point a transient started from, as ngspice prints it in batch mode.

    Branch currents and the nodes ngspice adds inside devices are left out.
    """
    start = log.find("Initial Transient Solution")
    if start < 0:
        raise RingTableError("the run printed no initial transient solution")
    state = {}
    for line in log[start:].splitlines()[3:]:
        parts = line.split()
        if not parts:
            if state:
                break
            continue
        if len(parts) != 2 or parts[0] in ("Node", "----"):
            continue
        try:
            value = float(parts[1])
        except ValueError as exc:
            raise RingTableError(f"unparsed line {line.strip()!r}") from exc
        if not np.isfinite(value):
            raise RingTableError(f"node {parts[0]} is not a number")
        if "#" not in parts[0]:
            state[parts[0]] = value
    if not state:
        raise RingTableError("the initial transient solution lists no node")
    return state


def nodeset_lines(state, prefix=""):
    """`.nodeset` cards for the DAC's internal nodes under an instance prefix, and for rx_bias.

    rx_bias and its outputs keep their top-level names, as in every deck that uses them.

    A draw starts its operating point from the nominal one, which takes about a
    tenth of the Newton iterations of a cold start.
    """
    cards = []
    for node, value in state.items():
        if node.startswith("xdac."):
            cards.append(f"v({prefix}{node})={value:.6g}")
        elif node in BIAS_NODES or node.startswith("xbias."):
            cards.append(f"v({node})={value:.6g}")
    if not cards:
        raise RingTableError("the saved state holds no DAC node")
    return "".join(f".nodeset {card}\n" for card in cards)


def cell_of(node):
    """The cell whose output, source or switch stack a DAC node belongs to, or None."""
    match = re.fullmatch(r"xdac\.(bit\d|unit\d+)(?:_\w+)?", node)
    return match.group(1) if match and match.group(1) in CELLS else None


def code_nodeset(off, on, cells):
    """A guess at a code's DAC state, with the listed cells' nodes from the all-on state."""
    return {node: (on[node] if cell_of(node) in cells and node in on else value) for node, value in off.items()}


def cell_currents(s, tail_v, table=None, name="dac", decode=False, nodeset=None, codes=()):
    """Current of the base and of every DAC cell at the corner of s, with an optional mismatch table.

    Every cell draws the same current on or off, so one operating point at code 0
    gives them all. The base is the tail current at code 0. The result also holds
    the node voltages of that operating point under "state", those of each code
    in codes under "states", and with decode set the cells each code of
    DECODE_CODES turns on under "decode". nodeset may hold a state from an
    earlier run to start the operating point from.
    """
    table = completed(s, table)
    log = s.run(name, dac_deck(s, tail_v, table, name, nodeset))
    if table:
        mismatch.verify(log, table)
    cells = parse_cells(log)
    cells["state"] = _state(s, name)
    if codes:
        cells["states"] = {0: cells["state"]}
        full = f"{name}_full"
        _run_code(s, full, tail_v, table, cells["state"], DAC_FULL)
        cells["states"][DAC_FULL] = _state(s, full)
        for code in codes:
            if code not in cells["states"]:
                cells["states"][code] = code_state(s, tail_v, cells["states"], code, table, f"{name}_code{code}")
    if decode:
        run = f"{name}_decode"
        log = s.run(run, decode_deck(s, tail_v, table, run, cells["state"]))
        if table:
            mismatch.verify(log, table)
        wave = kit.read_wrdata(s.workdir / f"{run}.txt", CELLS)
        cells["decode"] = decode_from_wave(wave, tail_v)
    return cells


def code_state(s, tail_v, states, code, table=None, name=None):
    """Node voltages of the DAC's operating point at a code.

    states holds the operating points at codes 0 and 1023, from which the guess
    takes every node of the cells that the code turns on by design.
    """
    name = name or f"dac_code{code}"
    guess = code_nodeset(states[0], states[DAC_FULL], _designed_cells(nominal_decode(), code))
    _run_code(s, name, tail_v, completed(s, table), guess, code)
    return _state(s, name)


def completed(s, table):
    """A draw on the DAC's devices, with every other device of the DAC deck at zero."""
    if not table:
        return table
    text = mismatch.expand_includes(dac_deck(s, 0.3), base=s.workdir)
    full = {path: 0.0 for path, _model, _fins in mismatch.devices(text)}
    unknown = sorted(set(table) - set(full))
    if unknown:
        raise RingTableError(f"the draw holds devices outside the DAC deck: {unknown[:3]}")
    return full | table


def _run_code(s, name, tail_v, table, guess, code):
    """One DAC operating point at a code, from a guess.

    From the guess a code with a thermometer unit on still needs a homotopy,
    because the nodes inside the units' decode stacks follow every code bit.
    Source stepping alone takes a third fewer iterations there than ngspice's
    default of gmin stepping first, and the default remains if it fails.
    """
    log = None
    if code >> 6:
        try:
            log = s.run(name, dac_deck(s, tail_v, table, name, guess, code, "noopiter gminsteps=0"))
        except kit.BenchError:
            log = None
    if log is None:
        log = s.run(name, dac_deck(s, tail_v, table, name, guess, code))
    if table:
        mismatch.verify(log, table)
    return log


def _state(s, name):
    state = kit.read_raw_last(s.workdir / f"{name}_state.raw")
    return {key[2:-1]: value for key, value in state.items() if key.startswith("v(")}


def _designed_cells(decode, code):
    cells = set(decode[64 * (code >> 6)])
    for bit in range(6):
        if code >> bit & 1:
            cells |= decode[1 << bit]
    return cells


def dac_devices(s):
    """Devices of ring_dac in the DAC deck, for mismatch.draw."""
    text = mismatch.expand_includes(dac_deck(s, 0.3), base=s.workdir)
    found = [device for device in mismatch.devices(text) if device[0].startswith("n.xdac.")]
    if not found:
        raise RingTableError("the DAC deck holds no device of ring_dac")
    return found


def nominal_decode():
    """The designed decode: unit j on while dac[9:6] >= j, bit k on with dac[k]."""
    decode = {64 * level: {f"unit{unit}" for unit in range(1, level + 1)} for level in range(16)}
    decode.update({1 << bit: {f"bit{bit}"} for bit in range(6)})
    return decode


def dac_currents(cells, decode=None):
    """Tail current at each of the 1024 codes from the cell currents and the decode.

    decode maps each code of DECODE_CODES to the cells it turns on; it defaults
    to cells["decode"] and then to the designed decode. A code turns on the cells
    of its thermometer level and of each of its set binary bits.
    """
    decode = decode or cells.get("decode") or nominal_decode()
    missing = [code for code in DECODE_CODES if code not in decode]
    if missing:
        raise RingTableError(f"the decode lacks codes {missing}")
    names = [name for name in CELLS if name in cells]
    if len(names) != len(CELLS) or "base" not in cells:
        raise RingTableError("the cell currents are incomplete")
    current = {name: cells[name] for name in names}
    binary = [sum(current[name] for name in decode[1 << bit]) for bit in range(6)]
    low = np.array([sum(binary[bit] for bit in range(6) if code >> bit & 1) for code in range(64)])
    levels = np.array([sum(current[name] for name in decode[64 * level]) for level in range(16)])
    codes = np.arange(1024)
    return cells["base"] + low[codes & 63] + levels[codes >> 6]


def full_code_edges(low, high):
    """Every band's edge at full code from its edge at code 0 and the bands measured at both.

    low maps every band to its frequency at code 0, high some bands (at least two,
    among them the lowest and highest) to theirs at full code. The log of the span
    high / low runs smoothly with the band's capacitance, so between measured bands
    it is interpolated linearly in the band number.
    """
    if sorted(low) != list(range(8)):
        raise RingTableError(f"code-0 edges of bands {sorted(low)}, all eight needed")
    measured = sorted(high)
    if len(measured) < 2 or measured[0] != 0 or measured[-1] != 7:
        raise RingTableError(f"full-code edges of bands {measured}, bands 0 and 7 needed")
    for band, frequency in list(low.items()) + list(high.items()):
        if not np.isfinite(frequency) or frequency <= 0:
            raise RingTableError(f"frequency {frequency} in band {band}")
    spans = np.interp(np.arange(8), measured, [np.log(high[band] / low[band]) for band in measured])
    return {band: float(low[band] * np.exp(spans[band])) for band in range(8)}


def band_fit(currents, points):
    """Per band, the frequency as a power of the DAC current through its measured codes.

    points maps (band, code) to a frequency; every band needs two codes. Between
    more than two codes the fit is piecewise in log-log, and it extends the end
    pieces beyond them.
    """
    fits = {}
    for (band, code), frequency in points.items():
        if not 0 <= code < 1024 or not 0 <= band < 8:
            raise RingTableError(f"point outside the table: band {band} code {code}")
        if not np.isfinite(frequency) or frequency <= 0:
            raise RingTableError(f"frequency {frequency} at band {band} code {code}")
        fits.setdefault(band, []).append((currents[code], frequency))
    for band in range(8):
        if band not in fits or len({c for c, _ in fits[band]}) < 2:
            raise RingTableError(f"band {band} needs points at two codes")
        fits[band].sort()
    return fits


def frequency_at(fit, current):
    """Frequency of one band's fit at the given currents."""
    logs_i = np.log([c for c, _ in fit])
    logs_f = np.log([f for _, f in fit])
    x = np.log(np.asarray(current, dtype=float))
    index = np.clip(np.searchsorted(logs_i, x) - 1, 0, len(fit) - 2)
    slope = (logs_f[index + 1] - logs_f[index]) / (logs_i[index + 1] - logs_i[index])
    return np.exp(logs_f[index] + slope * (x - logs_i[index]))


def ring_table(cells, points, nominal=None):
    """Ring frequency at band*1024+code (8192 entries) from cell currents and measured points.

    cells are the currents of the draw to tabulate. points are measured
    frequencies keyed by (band, code); they belong to the currents in nominal
    (the cells of the run that measured them), which default to cells.
    """
    measured = dac_currents(nominal or cells)
    fits = band_fit(measured, points)
    currents = dac_currents(cells)
    return np.concatenate([frequency_at(fits[band], currents) for band in range(8)])


def least_overlap(table):
    """Least overlap of adjacent bands (Hz) in frequency order, from a ring table."""
    table = np.asarray(table, dtype=float).reshape(8, 1024)
    low, high = table.min(axis=1), table.max(axis=1)
    order = np.argsort(low)
    return float(min(high[a] - low[b] for a, b in zip(order, order[1:])))


def steps_ppm(table):
    """Smallest and largest step between adjacent codes within a band, in ppm of the frequency."""
    table = np.asarray(table, dtype=float).reshape(8, 1024)
    steps = np.diff(table, axis=1) / table[:, :-1] * 1e6
    return float(steps.min()), float(steps.max())
