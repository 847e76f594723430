"""Parameter files of the lane's real-number model: one `key index value` a line."""

import math
from pathlib import Path

UI_PS = 62.5
RING_CODES = 1024
BANDS = 8
PEAK_CODES = 8

# key: number of entries, or None for a list of any length from index 0
SIZES = {
    "ui_ps": 1,
    "pulse_step_ps": 1,
    "pulse_mv": None,
    "dc_mv": 1,
    "short_leak": 1,
    "offset_mv": 8,
    "trim_mv": 128,
    "noise_mv": 1,
    "clock_delay_ps": 8,
    "ring_hz": BANDS * RING_CODES,
    "dac_jump_up_ui": 10,
    "dac_jump_down_ui": 10,
    "dac_settle_ns": 1,
    "jitter_ps": 1,
    "ring_max_hz": 1,
    "ring_stopped": 1,
    "clk2g_delay_ps": 1,
    "ref_hz": 1,
}

# Slicer and supply noise: a file gives all five or none, and the model
# injects neither when they are absent (model/lane_params.sv).
NOISE_KEYS = {
    "slicer_noise_mv": 1,
    "supply_ppm_per_mv": 1,
    "supply_noise_mv": 1,
    "supply_noise_low_hz": 1,
    "supply_noise_high_hz": 1,
}
# One pulse a CTLE peaking code on pulse_mv's grid, code-major. Without it
# every code takes pulse_mv.
PEAK_KEYS = {"peak_pulse_mv": None}
ALL_SIZES = {**SIZES, **NOISE_KEYS, **PEAK_KEYS}


class ParameterError(ValueError):
    pass


def _values(key, value):
    if key not in ALL_SIZES:
        raise ParameterError(f"unknown key {key}")
    values = [value] if isinstance(value, (int, float)) else list(value)
    size = ALL_SIZES[key]
    if size is not None and len(values) != size:
        raise ParameterError(f"{key} needs {size} values, got {len(values)}")
    if not values:
        raise ParameterError(f"{key} is empty")
    for item in values:
        if not isinstance(item, (int, float)) or not math.isfinite(item):
            raise ParameterError(f"{key} holds a value that is not a finite number: {item!r}")
    return values


def check(table):
    """Raise on a missing key, a wrong count or a value the model would refuse."""
    missing = [key for key in SIZES if key not in table]
    if missing:
        raise ParameterError(f"missing keys: {', '.join(missing)}")
    noise = [key for key in NOISE_KEYS if key in table]
    if noise and len(noise) != len(NOISE_KEYS):
        raise ParameterError(f"the noise keys {', '.join(NOISE_KEYS)} come all together or not at all; "
                             f"given {', '.join(noise)}")
    peak = [key for key in PEAK_KEYS if key in table]
    values = {key: _values(key, table[key]) for key in list(SIZES) + noise + peak}
    if peak and len(values["peak_pulse_mv"]) != PEAK_CODES * len(values["pulse_mv"]):
        raise ParameterError(f"peak_pulse_mv needs {PEAK_CODES} x {len(values['pulse_mv'])} values, "
                             f"got {len(values['peak_pulse_mv'])}")
    if noise:
        if values["slicer_noise_mv"][0] < 0 or values["supply_noise_mv"][0] < 0:
            raise ParameterError("slicer_noise_mv and supply_noise_mv must not be negative")
        if not 0 < values["supply_noise_low_hz"][0] < values["supply_noise_high_hz"][0] < 1e9:
            raise ParameterError("supply noise needs 0 < supply_noise_low_hz < supply_noise_high_hz < 1 GHz")
    if values["pulse_step_ps"][0] <= 0 or values["ui_ps"][0] <= 0:
        raise ParameterError("ui_ps and pulse_step_ps must be positive")
    span = len(values["pulse_mv"]) * values["pulse_step_ps"][0]
    if span < 4 * values["ui_ps"][0]:
        raise ParameterError(f"pulse_mv spans {span:g} ps, shorter than four unit intervals")
    trim = values["trim_mv"]
    if any(b <= a for a, b in zip(trim, trim[1:])):
        raise ParameterError("trim_mv must rise with the code")
    ring = values["ring_hz"]
    for band in range(BANDS):
        row = ring[band * RING_CODES:(band + 1) * RING_CODES]
        if min(row) <= 0:
            raise ParameterError(f"ring_hz of band {band} is not positive")
    return values


def write(path, table, title):
    """Write a parameter file whose first line is `title` as a comment."""
    values = check(table)
    lines = [f"# {line}" for line in title.strip().splitlines()]
    for key in values:
        lines += [f"{key} {index} {value:.9g}" for index, value in enumerate(values[key])]
    Path(path).write_text("\n".join(lines) + "\n")


def _entries(path, entries):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing parameter file {path}")
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ParameterError(f"{path}:{number}: expected `key index value`, got {raw!r}")
        key, index, value = fields
        try:
            index = int(index)
            value = float(value)
        except ValueError as exc:
            raise ParameterError(f"{path}:{number}: {exc}") from exc
        if key not in ALL_SIZES or index < 0 or not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: bad entry {raw!r}")
        entries.setdefault(key, {})[index] = value


def read(path, override=None):
    """Read a parameter file into {key: [values]}, raising on anything garbled.

    Entries of the override file replace the same key and index, as the
    model's +override does.
    """
    entries = {}
    _entries(path, entries)
    if override is not None:
        _entries(override, entries)
    table = {}
    for key, items in entries.items():
        if sorted(items) != list(range(len(items))):
            raise ParameterError(f"{path}: indices of {key} are not 0 to {len(items) - 1}")
        table[key] = [items[i] for i in range(len(items))]
        if ALL_SIZES[key] == 1:
            table[key] = table[key][0]
    check(table)
    return table
