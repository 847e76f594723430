"""Threshold mismatch drawn outside ngspice, one table per named seed.

Each transistor's draw depends only on the seed name and its instance path, so
the lane, the model's characterisation and the block benches see the same
offset on the same device, whatever the order of the decks.
"""

import hashlib
import math
import re
from pathlib import Path

import numpy as np

SIGMA_ONE_FIN = 0.015
SEEDS = ("lane_a", "lane_b", "lane_c")


class MismatchError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|;", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def expand_includes(path_or_text, base=None, skip=("/models/",)):
    """Deck text with its .include files pasted in, model cards left out."""
    if isinstance(path_or_text, Path):
        base = path_or_text.parent
        text = path_or_text.read_text()
    else:
        text = path_or_text
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute() and base is not None:
                target = base / target
            if any(part in str(target) for part in skip):
                continue
            if not target.is_file():
                raise MismatchError(f"missing include {target}")
            out.append(expand_includes(target, skip=skip))
        else:
            out.append(line)
    return "\n".join(out)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text, params=None):
    """A SPICE number, or a braced expression of numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        names = dict(params or {})
        expression = text[1:-1]
        if not re.fullmatch(r"[\w\s.*/+\-()]+", expression):
            raise MismatchError(f"expression outside arithmetic: {text!r}")
        tokens = re.findall(r"[a-zA-Z_]\w*|\d+\.?\d*(?:e[+-]?\d+)?[a-zA-Z]*|\S", expression)
        python = []
        for token in tokens:
            if re.match(r"[a-zA-Z_]", token):
                if token.lower() not in names:
                    raise MismatchError(f"unknown parameter {token} in {text!r}")
                python.append(repr(names[token.lower()]))
            elif re.match(r"\d", token):
                python.append(repr(number(token)))
            else:
                python.append(token)
        return float(eval("".join(python), {"__builtins__": {}}, {}))
    match = re.fullmatch(r"([+-]?\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MismatchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def assignments(tokens, params):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            try:
                values[key.lower()] = number(value, {**params, **values})
            except MismatchError:
                continue
    return values


def parse(text):
    """Subcircuits and top-level lines of a flattened deck text."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = line.split()
            if len(tokens) < 2:
                raise MismatchError(f"garbled subckt line: {line!r}")
            current = tokens[1].lower()
            subckts[current] = []
        elif lower.startswith(".ends"):
            if current is None:
                raise MismatchError(".ends without .subckt")
            current = None
        elif lower.startswith(".control"):
            current = "#control"
            subckts[current] = []
        elif lower.startswith(".endc"):
            current = None
        elif current is None:
            top.append(line)
        else:
            subckts[current].append(line)
    if current not in (None,):
        raise MismatchError(f"subckt {current} is not closed")
    subckts.pop("#control", None)
    return subckts, top


def _fins(line, params=None):
    tokens = line.split()
    values = {}
    for token in tokens[5:]:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    if len(tokens) < 6 or "=" in tokens[5]:
        raise MismatchError(f"garbled transistor line: {line!r}")
    count = 1.0
    for key in ("nfin", "nf", "m"):
        if key in values:
            count *= number(values[key], params)
    if "nfin" not in values:
        raise MismatchError(f"transistor without nfin: {line!r}")
    if count <= 0:
        raise MismatchError(f"transistor with no fins: {line!r}")
    return tokens[5].lower(), count


def devices(text):
    """Every transistor of the deck as (ngspice path, model, fins)."""
    subckts, top = parse(text)
    found = []

    def walk(lines, prefix, depth, params):
        if depth > 20:
            raise MismatchError("subcircuit nesting deeper than 20")
        params = dict(params)
        for line in lines:
            if line.lower().startswith(".param"):
                params.update(assignments(line.split()[1:], params))
        for line in lines:
            kind = line[0].lower()
            name = line.split()[0].lower()
            if kind == "n":
                model, fins = _fins(line, params)
                path = "n." + ".".join(prefix + [name]) if prefix else name
                found.append((path, model, fins))
            elif kind == "x":
                tokens = [t for t in line.split() if "=" not in t and t.lower() != "params:"]
                target = tokens[-1].lower()
                if target not in subckts:
                    raise MismatchError(f"instance {name} of unknown subcircuit {target}")
                walk(subckts[target], prefix + [name], depth + 1,
                     {**headers.get(target, {}), **assignments(line.split()[1:], params)})

    headers = {}
    for line in logical_lines(text):
        if line.lower().startswith(".subckt"):
            tokens = line.split()
            headers[tokens[1].lower()] = assignments(tokens[2:], {})
    walk(top, [], 0, {})
    if not found:
        raise MismatchError("no transistors in the deck")
    return found


def draw(device_list, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold shift in volts for each device path."""
    table = {}
    for path, _model, fins in device_list:
        digest = hashlib.sha256(f"{seed}:{path}".encode()).digest()
        generator = np.random.default_rng(int.from_bytes(digest[:8], "little"))
        table[path] = sigma_one_fin / math.sqrt(fins) * float(generator.standard_normal())
    return table


def write_table(path, device_list, table, seed):
    rows = [f"# delvtrand draw '{seed}', {SIGMA_ONE_FIN * 1e3:g} mV at one fin over sqrt(fins); written by rxbench/mismatch.py"]
    rows.append("device\tmodel\tfins\tdelvtrand_v")
    for device, model, fins in device_list:
        rows.append(f"{device}\t{model}\t{fins:g}\t{table[device]:.6e}")
    Path(path).write_text("\n".join(rows) + "\n")


def alter_lines(table):
    """Control lines that apply the draw and read every device's value back."""
    devices = [device for device in table if device.startswith("n.")]
    lines = [f"alter @{device}[delvtrand]={table[device]:.6e}" for device in devices]
    lines += ["echo MISMATCH_BEGIN", "show n : delvtrand"]
    lines += [f"print @{device}[delvtrand]" for device in devices]
    lines += ["echo MISMATCH_END"]
    return "\n".join(lines) + "\n"


def verify(log, table, tolerance=2e-6):
    """Every transistor in the circuit carries its drawn value, and no other exists.

    ngspice's device listing cuts long names, so it is only counted, and each
    drawn device is read back by name.
    """
    block = re.search(r"MISMATCH_BEGIN(.*?)MISMATCH_END", log, re.DOTALL)
    if not block:
        raise MismatchError("the run did not list the devices' delvtrand")
    expected = {device: value for device, value in table.items() if device.startswith("n.")}
    top_level = sorted(device for device in table if not device.startswith("n."))
    if top_level:
        raise MismatchError(f"top-level transistors cannot take a draw by alter: {top_level[:3]}")
    listed = 0
    seen = {}
    for line in block.group(1).splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "device":
            listed += len(tokens) - 1
        match = re.match(r"@(\S+)\[delvtrand\]\s*=\s*(\S+)", line.strip())
        if match:
            seen[match.group(1).lower()] = float(match.group(2))
        if "not available" in line:
            raise MismatchError(f"a drawn device is not in the circuit: {line.strip()}")
    if listed != len(expected):
        raise MismatchError(f"the circuit has {listed} transistors, the draw {len(expected)}")
    missing = sorted(set(expected) - set(seen))
    if missing:
        raise MismatchError(f"no value read back for {missing[:5]}")
    wrong = [d for d, v in expected.items() if abs(seen[d] - v) > max(tolerance, 1e-3 * abs(v))]
    if wrong:
        raise MismatchError(f"{len(wrong)} devices do not carry their draw, e.g. {wrong[0]}")
    return listed
