#!/usr/bin/env python3
"""Self-checking bench of rx_logic around the lane model, and its reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rxbench import modeleye, verilate  # noqa: E402
from rxbench.kit import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMS = {name: CASES / f"model_{name}.txt" for name in ("typical", "slow", "fast")}

# Parameter files with a pulse for every CTLE peaking code (peak_pulse_mv), at
# 8, 14 and 20 dB of channel loss, for the adaptation cases
ADAPT_FOLDER = CASES
LOSS_SUFFIX = {8: "_8db", 14: "", 20: "_20db"}
PEAK_CODES = 8

TARGET_HZ = 4.0e9
HIGHEST_HZ = 4.8e9
BANDS = 8
CODES = 1024

# fault codes of the sequencer
RING = 1
BAND = 2
TRIM_RAIL = 7
TRIM_TIMEOUT = 8
TRIM_CHECK = 9
CDR = 10
SNAPSHOT = 11
FREQUENCY = 12
ADAPT = 13

# sequencer states
IDLE_STATE = 0
RESTART_STATE = 1
CDR_STATE = 9
LOCKED_STATE = 10
FAULT_STATE = 11
STATES = 12

# lock budget from reset, in us
BAND_US = 4.0
DAC_US = 7.0
TRIM_END_US = 16.0
LOCK_US = 30.0
RESET_US = 0.01
RESTART_US = 5.0

# time-outs of the sequencer, in us
RING_LIMIT_US = 1.0
BAND_LIMIT_US = 5.0
CDR_LIMIT_US = 32.0
SNAPSHOT_LIMIT_US = 0.5
LOCK_HOLD_US = 14.4
MONITOR_WINDOW_US = 2.048

# The ring monitor bounds the integral at 6 counts of 8192 (732 ppm), read
# with one count (122 ppm) of quantisation. A bounded integral code may pass
# that by what the loop moves it in one monitor window, so we allow 1000 ppm.
BOUND_PPM = 1000.0

# far end idle for this long after a restart that retrains the trim
IDLE_AFTER_RESTART_US = 20.0

# noise at the slicer input, override files of each case that states its noise
CORNER_NOISE = "logic_noise_corner.txt"
STRESS_NOISE = "logic_noise_stress.txt"


# parameter files

def read_params(path):
    """A model parameter file as {key: {index: value}}; raise on a garbled line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != 3:
            raise BenchError(f"{path}:{number}: expected `key index value`: {line}")
        try:
            index = int(body[1])
            value = float(body[2])
        except ValueError as exc:
            raise BenchError(f"{path}:{number}: garbled line: {line}") from exc
        if not np.isfinite(value):
            raise BenchError(f"{path}:{number}: not a finite number: {line}")
        table.setdefault(body[0], {})[index] = value
    if not table:
        raise BenchError(f"parameter file {path} is empty")
    return table


def merged(*tables):
    """Later tables replace the same key and index of earlier ones."""
    out = {}
    for table in tables:
        for key, values in table.items():
            out.setdefault(key, {}).update(values)
    return out


def vector(table, key, size):
    values = table.get(key, {})
    if sorted(values) != list(range(size)):
        raise BenchError(f"parameter {key} needs indices 0 to {size - 1}")
    return np.array([values[i] for i in range(size)])


def scalar(table, key):
    if 0 not in table.get(key, {}):
        raise BenchError(f"parameter {key} is missing")
    return table[key][0]


def ring_table(table):
    """Ring frequency by band and DAC code, with the stress cap applied."""
    ring = vector(table, "ring_hz", BANDS * CODES).reshape(BANDS, CODES)
    cap = scalar(table, "ring_max_hz")
    return np.minimum(ring, cap) if cap > 0 else ring


def ideal_codes(table):
    """Code of each slicer whose trim best cancels its offset with the inputs shorted."""
    trim = vector(table, "trim_mv", 128)
    offset = vector(table, "offset_mv", 8)
    idle = scalar(table, "dc_mv") * scalar(table, "short_leak")
    return [int(np.argmin(np.abs(offset[k] + idle + trim))) for k in range(8)]


def override_lines(values):
    return "".join(f"{key} {index} {value:.9g}\n" for key, index, value in values)


def scaled_ring(table, band, code):
    """The ring table scaled so that `band` at `code` gives the 4 GHz target."""
    ring = vector(table, "ring_hz", BANDS * CODES).reshape(BANDS, CODES)
    scale = TARGET_HZ / ring[band, code]
    return [("ring_hz", i, value * scale) for i, value in enumerate(ring.ravel())]


def nearest_band(table, code):
    """The band whose 4 GHz code lies nearest `code`."""
    ring = vector(table, "ring_hz", BANDS * CODES).reshape(BANDS, CODES)
    costs = []
    for band in range(BANDS):
        reach = np.searchsorted(ring[band], TARGET_HZ)
        costs.append(abs(reach - code) if 0 < reach < CODES else CODES)
    return int(np.argmin(costs))


def range_edge_offsets(table):
    """Offsets that need codes 3 steps inside either end, alternating sign."""
    trim = vector(table, "trim_mv", 128)
    idle = scalar(table, "dc_mv") * scalar(table, "short_leak")
    return [("offset_mv", k, -(trim[3] if k % 2 == 0 else trim[124]) - idle) for k in range(8)]


# traces and logs

def read_trace(path):
    """Training trace rows as (time_us, band, dac); raise on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing trace {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("time_us,band,dac"):
        raise BenchError(f"trace {path} has no header")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 13:
            raise BenchError(f"garbled trace line in {path}: {line}")
        try:
            rows.append((float(fields[0]), int(fields[1]), int(fields[2])))
        except ValueError as exc:
            raise BenchError(f"garbled trace line in {path}: {line}") from exc
    if not rows:
        raise BenchError(f"trace {path} is empty")
    return rows


def highest_frequency(rows, ring):
    for _, band, code in rows:
        if not (0 <= band < BANDS and 0 <= code < CODES):
            raise BenchError(f"trace holds band {band} code {code}, out of range")
    return max(ring[band, code] for _, band, code in rows)


def reset_figure(text, name):
    """One count the Icarus reset test prints; raise if it is missing or repeated."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no single {name} line")
    return int(found[0])


def reset_unknowns(text):
    return reset_figure(text, "reset_unknowns")


# case checks, each returns its problems

def trained(f):
    problems = []
    if f["fault"] != 0:
        problems.append(f"fault code {f['fault']:g}")
    if f["model_errors"] != 0:
        problems.append(f"{f['model_errors']:g} model assertion errors")
    if f["band_us"] > BAND_US:
        problems.append(f"band search ended at {f['band_us']:g} us")
    if f["dac_us"] - f["band_us"] > DAC_US:
        problems.append(f"DAC search took {f['dac_us'] - f['band_us']:g} us")
    if f["trim_us"] > TRIM_END_US:
        problems.append(f"trim ended at {f['trim_us']:g} us")
    return problems


def locked_clean(f, bits):
    problems = trained(f)
    if f["locked"] != 1 or "lock_us" not in f:
        return problems + ["no lock"]
    if f["lock_us"] > LOCK_US:
        problems.append(f"lock at {f['lock_us']:g} us")
    if f["bits"] < bits:
        problems.append(f"only {f['bits']:g} bits checked")
    if f["sent_errors"] != 0 or f["errors"] != 0 or f.get("word_mismatches", 0) != 0:
        problems.append(f"{f['sent_errors']:g} errors against the sent bits, {f['errors']:g} counted by the "
                        f"checker, {f.get('word_mismatches', 0):g} self-synchronised mismatches")
    if f["locked_after"] != 1:
        problems.append("lock lost while checking")
    return problems


def codes_near(f, ideal):
    codes = [int(f[f"trim{k}"]) for k in range(8)]
    far = [k for k in range(8) if abs(codes[k] - ideal[k]) > 1]
    if far:
        return [f"trim codes {codes} against ideal {ideal} (slicers {far})"]
    return []


def fault_within(f, code, limit_us):
    """The run ended in fault `code` (or one of a tuple of codes) by limit_us, unlocked."""
    codes = code if isinstance(code, tuple) else (code,)
    problems = []
    if f["fault"] not in codes:
        problems.append(f"fault code {f['fault']:g}, expected {' or '.join(str(c) for c in codes)}")
    if f["locked"] != 0:
        problems.append("locked")
    if "fault_us" not in f or f["fault_us"] > limit_us:
        problems.append(f"fault at {f.get('fault_us', 'never')} us, limit {limit_us:g}")
    return problems


def best_peak_code(eyes):
    """Peaking code of the largest eye height, the lower code on a tie."""
    if eyes is None or len(eyes) != PEAK_CODES:
        raise BenchError("no eye height at every peaking code")
    return int(np.argmax(eyes))


def adapted(f, context, bits):
    """Locked throughout, adaptation done, code within one of the model's largest eye."""
    if "peak_pulse_mv" not in context["table"]:
        return ["the parameter file has no peak_pulse_mv"]
    problems = locked_clean(f, bits)
    if f["lock_drops"] != 0:
        problems.append(f"lock dropped {f['lock_drops']:g} times")
    if f["adapt_done"] != 1:
        problems.append(f"adaptation not done after {f['adapt_steps']:g} windows")
    best = best_peak_code(context["eyes"])
    if abs(f["ctle_code"] - best) > 1:
        eyes = ", ".join(f"{eye:.0f}" for eye in context["eyes"])
        problems.append(f"adapted to code {f['ctle_code']:g}, the largest eye is at code {best} ({eyes} mV)")
    return problems


def held(f, context, bits, code):
    """The start code held, no adaptation, the low-bias pin set."""
    problems = locked_clean(f, bits)
    if f["ctle_code"] != code or f["adapt_done"] != 0 or f["adapt_steps"] != 0:
        problems.append(f"code {f['ctle_code']:g} after {f['adapt_steps']:g} windows, held at {code}")
    if f["low_bias"] != 1:
        problems.append("ctle_low_bias not set")
    return problems


# the cases

class Case:
    """One run of tb_lane. `guards` names the part the case covers, and
    `reference` a function of the first case's figures that gives plusargs
    taken from that run, such as the time a state is entered."""

    def __init__(self, name, params="typical", override=None, generated=None, check=None,
                 trace=False, guards="", reference=None, miss=None, **plusargs):
        self.name = name
        self.miss = miss
        self.params = params
        self.override = override
        self.generated = generated
        self.check = check
        self.trace = trace
        self.guards = guards
        self.reference = reference
        self.plusargs = plusargs


def lock_case(name, params, bits=20000, override=None, guards=""):
    return Case(name, params, override=override, guards=guards,
                check=lambda f, c: locked_clean(f, bits) + codes_near(f, ideal_codes(c["table"])),
                check_bits=bits)


def range_edge_case(name, params):
    return Case(name, params, override=CORNER_NOISE, generated=range_edge_offsets, guards="V5",
                check=lambda f, c: trained(f) + codes_near(f, ideal_codes(c["table"])),
                stop_us=TRIM_END_US + 2)


def entered(figures, state):
    name = f"entered{state}_us"
    if name not in figures:
        raise BenchError(f"the reference run never entered state {state}")
    return figures[name]


def adapt_params(loss, corner="typical"):
    """Key of an adaptation parameter file, resolved in ADAPT_FOLDER when the case runs."""
    return f"adapt:model_{corner}{LOSS_SUFFIX[loss]}.txt"


def params_path(key):
    if key.startswith("adapt:"):
        return Path(ADAPT_FOLDER) / key.split(":", 1)[1]
    return PARAMS[key]


def adapt_case(loss, start, corner="typical", bits=20000, miss=None):
    name = f"adapt_{loss}db_from{start}" if corner == "typical" else f"adapt_{corner}_{loss}db_from{start}"
    return Case(name, adapt_params(loss, corner), guards="adaptive CTLE", miss=miss,
                check=lambda f, c: adapted(f, c, bits), peak_start=start, check_bits=bits)


# Misses of the adaptation, kept in the bench and counted apart from its failures
# (design notes, Logic, 'Adaptation criterion at every corner' and 'Adaptation at +700 ppm')
ADAPT_MISSES = {
    ("slow", 20): "the loop's null lies two codes below the largest eye on the long channel at ss",
}
SLIP_700PPM = "the CDR slips at +700 ppm while the adaptation steps the code, at most seeds"


def running_restart_case(state):
    """The far end idles for the usual 20 us from the restart, unless the trim is kept."""
    plusargs = {"restart_state": state, "check_bits": 20000}
    if state in (IDLE_STATE, RESTART_STATE):
        plusargs.update(restart_us=1.0, tx_idle_us=1.0 + IDLE_AFTER_RESTART_US)
        return Case(f"restart_{state}_running", check=restart_running(state), guards="P5", **plusargs)
    if state in (CDR_STATE, LOCKED_STATE):
        return Case(f"restart_{state}_running", check=restart_running(state), guards="P5, V3", **plusargs)
    if state == FAULT_STATE:
        # The rail fault, and the restart with it, come within the trim's budget.
        return Case(f"restart_{state}_running", override="logic_offset_beyond.txt", check=restart_running(state),
                    guards="P5", restart_state=state, tx_idle_us=TRIM_END_US + IDLE_AFTER_RESTART_US)
    return Case(f"restart_{state}_running", check=restart_running(state), guards="P5",
                reference=lambda f: {"tx_idle_us": round(entered(f, state) + IDLE_AFTER_RESTART_US, 3)},
                **plusargs)


def stopped_restart_case(state):
    """The ring stops 4 ns into the state and the restart follows 10 ns into it."""
    check = restart_stopped(state)
    if state in (IDLE_STATE, RESTART_STATE):
        return Case(f"restart_{state}_stopped", check=check, guards="P5",
                    restart_state=state, restart_us=1.0, ring_stop_us=0.9, stop_us=4.0)
    if state == FAULT_STATE:
        return Case(f"restart_{state}_stopped", override="logic_ring_stopped.txt", check=check,
                    guards="P5", restart_state=state, stop_us=4.0)
    return Case(f"restart_{state}_stopped", check=check, guards="P5",
                reference=lambda f: {"ring_stop_us": round(entered(f, state) + 0.004, 4),
                                     "stop_us": round(entered(f, state) + 4.0, 3)},
                restart_state=state)


def band_climb(f, context):
    problems = trained(f)
    if f["band_visited"] > f["band"] + 2:
        problems.append(f"visited band {f['band_visited']:g} for band {f['band']:g}")
    highest = highest_frequency(read_trace(context["trace"]), ring_table(context["table"]))
    if highest > HIGHEST_HZ:
        problems.append(f"ring ran at {highest / 1e9:.3f} GHz")
    return problems


def carry_lock(f, context):
    problems = locked_clean(f, 200000)
    if abs(f["dac_int"] - 512) > 8:
        problems.append(f"integral code {f['dac_int']:g} is not at the carry")
    return problems


def rail_fault(f, context, since_us=0.0):
    problems = fault_within(f, TRIM_RAIL, since_us + TRIM_END_US + 1)
    if not int(f["trim_rail"]) & (1 << 3):
        problems.append(f"rail mask {int(f['trim_rail']):#04x} misses slicer 3")
    return problems


def restarted(f, context, bits=20000):
    """Training restarted over the register port keeps its budgets from the restart."""
    if "restart_us" not in f:
        return ["no restart was written"]
    start = f["restart_us"]
    if f["band_us"] <= start:
        return [f"band search ended at {f['band_us']:g} us, before the restart"]
    shifted = dict(f)
    for name in ("band_us", "dac_us", "trim_us", "lock_us"):
        if name in f:
            shifted[name] = f[name] - start
    return locked_clean(shifted, bits)


def restart_state(f, state):
    if f.get("restart_from") != state:
        return [f"restart written in state {f.get('restart_from', 'none')}, not {state}"]
    return []


def same_codes(f):
    """Trim codes kept through a restart."""
    before = [int(f.get(f"trim_before{k}", -1)) for k in range(8)]
    after = [int(f[f"trim{k}"]) for k in range(8)]
    if before != after:
        return [f"trim codes {after} after the restart, {before} before"]
    return []


def integral_ppm(f, context):
    """Ring frequency at the integral code in the final band, against 4 GHz."""
    band, code = int(f["band"]), int(f["dac_int"])
    if not (0 <= band < BANDS and 0 <= code < CODES):
        raise BenchError(f"band {band} code {code} out of range")
    return (ring_table(context["table"])[band, code] / TARGET_HZ - 1) * 1e6


def bounded(f, context):
    ppm = integral_ppm(f, context)
    if abs(ppm) > BOUND_PPM:
        return [f"integral code {f['dac_int']:g} puts the ring at {ppm:+.0f} ppm, beyond {BOUND_PPM:g}"]
    return []


def lock_or_fault(f, context, bits, since_us):
    """A clean lock, or fault 10 within the CDR's time-out, with the integral inside its bound.

    A lock shorter than the lock hold does not restart the time-out, so the
    fault may come up to one hold later.
    """
    if f["locked"] == 1 and f["fault"] == 0:
        problems = locked_clean(f, bits)
    else:
        problems = fault_within(f, CDR, since_us + CDR_LIMIT_US + LOCK_HOLD_US + 0.1)
    return problems + bounded(f, context)


def drift_tracked(f, context, tx_ppm, drift_ppm):
    """Locked through the ring's drift, the integral moved to the drifted code."""
    problems = locked_clean(f, DRIFT_BITS)
    ring = ring_table(context["table"])[int(f["band"])] * (1 + drift_ppm * 1e-6)
    wanted = int(np.argmin(np.abs(ring - TARGET_HZ * (1 + tx_ppm * 1e-6))))
    if abs(f["dac_int"] - wanted) > 3:
        problems.append(f"integral code {f['dac_int']:g}, the drifted ring needs {wanted}")
    return problems


def wandered_after_lock(f, context, start_us):
    """A ring pulled far off after lock: fault 12 within two monitor windows of the end of the pull."""
    problems = fault_within(f, FREQUENCY, start_us + WANDER_US + 2 * MONITOR_WINDOW_US + 0.1)
    if "lock_us" not in f or f["lock_us"] > start_us:
        problems.append("no lock before the ring wandered")
    if f["locked_after"] != 0:
        problems.append("locked still high at the end")
    return problems


def stopped_after_lock(f, context, stop_us):
    # A stopped ring sends no snapshot and no count, so whichever of the
    # watchdog and the ring monitor ends its window first reports it.
    problems = fault_within(f, (SNAPSHOT, FREQUENCY), stop_us + SNAPSHOT_LIMIT_US + 0.05)
    if "lock_us" not in f or f["lock_us"] > stop_us:
        problems.append("no lock before the ring stopped")
    if f["locked_after"] != 0:
        problems.append("locked still high at the end")
    return problems


def retrained_in_full(f, context):
    """A full retrain with the far end sending trims again and locks within the budgets from the restart."""
    problems = restarted(f, context) + codes_near(f, ideal_codes(context["table"]))
    if f["trim_us"] <= f["dac_us"]:
        problems.append("the trim did not run again after the restart")
    return problems


def restart_running(state):
    """Restart from `state` with the ring running: trains again and locks."""
    def check(f, context):
        problems = restart_state(f, state)
        if state == FAULT_STATE:
            problems += rail_fault(f, context, f.get("restart_us", 0))
            if f.get("fault_us", 0) <= f.get("restart_us", 0):
                problems.append("no fault after the restart")
            return problems
        problems += restarted(f, context)
        if state in (CDR_STATE, LOCKED_STATE):
            return problems + same_codes(f)
        return problems + codes_near(f, ideal_codes(context["table"]))
    return check


def restart_stopped(state):
    """Restart from `state` with the ring stopped: the ring fault within its time-out."""
    def check(f, context):
        problems = restart_state(f, state)
        if "restart_us" not in f:
            return problems + ["no restart was written"]
        return problems + fault_within(f, RING, f["restart_us"] + RING_LIMIT_US)
    return check


DRIFT_START_US = 22.0
DRIFT_US = 100.0
DRIFT_PPM = 2000.0
DRIFT_BITS = 1_700_000
RING_STOP_US = 25.0
WANDER_START_US = 25.0
WANDER_US = 1.0
WANDER_PPM = 8000.0
STEP_US = 25.0

CASE_LIST = [
    # the first case is the reference of the restart cases
    lock_case("lock_typical", "typical"),
    lock_case("lock_slow", "slow"),
    lock_case("lock_fast", "fast"),
    lock_case("lock_typical_noise", "typical", override=CORNER_NOISE, guards="P3"),
    lock_case("lock_slow_noise", "slow", override=CORNER_NOISE, guards="P3"),
    lock_case("lock_fast_noise", "fast", override=CORNER_NOISE, guards="P3"),
    lock_case("lock_stress_noise", "typical", override=STRESS_NOISE, guards="P3, stress"),
    range_edge_case("trim_range_edge_typical_noise", "typical"),
    range_edge_case("trim_range_edge_slow_noise", "slow"),
    range_edge_case("trim_range_edge_fast_noise", "fast"),
    Case("band_climb", check=band_climb, trace=True, stop_us=TRIM_END_US + 2),
    Case("ring_stopped", override="logic_ring_stopped.txt",
         check=lambda f, c: fault_within(f, RING, RESET_US + RING_LIMIT_US)),
    Case("ring_3g3", override="logic_ring_3g3.txt",
         check=lambda f, c: fault_within(f, BAND, RESET_US + RING_LIMIT_US + BAND_LIMIT_US)),
    Case("ring_3g9", override="logic_ring_3g9.txt",
         check=lambda f, c: fault_within(f, BAND, RESET_US + RING_LIMIT_US + BAND_LIMIT_US)),
    Case("band_edge_plus400", generated=lambda t: scaled_ring(t, nearest_band(t, CODES - 1), CODES - 1),
         check=lambda f, c: locked_clean(f, 200000),
         tx_ppm=400, check_bits=200000),
    Case("band_edge_minus400", generated=lambda t: scaled_ring(t, nearest_band(t, 0), 0),
         check=lambda f, c: locked_clean(f, 200000),
         tx_ppm=-400, check_bits=200000),
    Case("cdr_700ppm", check=lambda f, c: locked_clean(f, 50000), miss=SLIP_700PPM,
         tx_ppm=700, check_bits=50000),
    Case("cdr_1500ppm", check=lambda f, c: lock_or_fault(f, c, 50000, f["trim_us"]), guards="P8, V4",
         tx_ppm=1500, check_bits=50000, run_to_us=60),
    Case("cdr_minus1500ppm", check=lambda f, c: lock_or_fault(f, c, 50000, f["trim_us"]), guards="P8, V4",
         tx_ppm=-1500, check_bits=50000, run_to_us=60),
    Case("step_plus1500", check=lambda f, c: lock_or_fault(f, c, 0, STEP_US + 1), guards="P8, V4",
         tx_step_ppm=1500, tx_step_us=STEP_US, run_to_us=STEP_US + CDR_LIMIT_US + LOCK_HOLD_US + 3, stop_us=STEP_US),
    Case("step_minus1500", check=lambda f, c: lock_or_fault(f, c, 0, STEP_US + 1), guards="P8, V4",
         tx_step_ppm=-1500, tx_step_us=STEP_US, run_to_us=STEP_US + CDR_LIMIT_US + LOCK_HOLD_US + 3, stop_us=STEP_US),
    Case("drift_plus400", check=lambda f, c: drift_tracked(f, c, 400, DRIFT_PPM), guards="V4",
         tx_ppm=400, ring_drift_ppm=DRIFT_PPM, ring_drift_start_us=DRIFT_START_US, ring_drift_us=DRIFT_US,
         check_bits=DRIFT_BITS, stop_us=DRIFT_START_US),
    Case("drift_minus400", check=lambda f, c: drift_tracked(f, c, -400, DRIFT_PPM), guards="V4",
         tx_ppm=-400, ring_drift_ppm=DRIFT_PPM, ring_drift_start_us=DRIFT_START_US, ring_drift_us=DRIFT_US,
         check_bits=DRIFT_BITS, stop_us=DRIFT_START_US),
    Case("ring_stop_after_lock", check=lambda f, c: stopped_after_lock(f, c, RING_STOP_US), guards="P4",
         ring_stop_us=RING_STOP_US, run_to_us=RING_STOP_US + 2, stop_us=RING_STOP_US),
    Case("ring_wander_after_lock", check=lambda f, c: wandered_after_lock(f, c, WANDER_START_US), guards="P4",
         ring_drift_ppm=WANDER_PPM, ring_drift_start_us=WANDER_START_US, ring_drift_us=WANDER_US,
         run_to_us=WANDER_START_US + 8, stop_us=WANDER_START_US),
    Case("dac_carry_plus400", generated=lambda t: scaled_ring(t, nearest_band(t, 512), 512),
         check=carry_lock, tx_ppm=400, check_bits=200000),
    Case("dac_carry_minus400", generated=lambda t: scaled_ring(t, nearest_band(t, 512), 512),
         check=carry_lock, tx_ppm=-400, check_bits=200000),
    Case("trim_known", override="logic_offsets_known.txt",
         check=lambda f, c: trained(f) + codes_near(f, ideal_codes(c["table"])),
         stop_us=TRIM_END_US + 2),
    Case("trim_range_edge", generated=lambda t: range_edge_offsets(t) + [("noise_mv", 0, 0.0)],
         check=lambda f, c: trained(f) + codes_near(f, ideal_codes(c["table"])),
         stop_us=TRIM_END_US + 2),
    Case("trim_beyond_range", override="logic_offset_beyond.txt", check=rail_fault),
    Case("tx_during_trim", check=lambda f, c: locked_clean(f, 20000) + codes_near(f, ideal_codes(c["table"])),
         guards="P3", tx_during_trim=True, check_bits=20000),
    Case("restart", check=restarted, restart_us=RESTART_US, check_bits=20000),
    Case("restart_locked_30us", check=lambda f, c: restarted(f, c) + same_codes(f), guards="V3",
         restart_us=30.0, check_bits=20000),
    Case("full_retrain_30us", check=retrained_in_full, guards="V3",
         restart_us=30.0, restart_full=True, check_bits=20000),
] + [running_restart_case(state) for state in range(STATES)] + [
    stopped_restart_case(state) for state in range(STATES)] + [
    adapt_case(loss, start) for loss in (8, 14, 20) for start in (0, 7)] + [
    # slow and fast from the reset code alone, to keep the bench's CPU down
    adapt_case(loss, 4, corner, miss=ADAPT_MISSES.get((corner, loss)))
    for corner in ("slow", "fast") for loss in (8, 14, 20)] + [
    Case("adapt_held_6", adapt_params(14), guards="adaptive CTLE",
         check=lambda f, c: held(f, c, 20000, 6), peak_start=6, peak_hold=1, low_bias=1, check_bits=20000),
]


def eye_heights(binary, path):
    """Eye height of the model at every peaking code of one parameter file."""
    return [modeleye.run(binary, path, peak_code=code)["eye_mv"] for code in range(PEAK_CODES)]


def run_case(case, binary, workdir, reference=None, eyes=None):
    """Run one case; returns (problems, figures)."""
    plusargs = dict(case.plusargs)
    if case.reference:
        if not reference:
            raise BenchError("its reference run gave no figures")
        plusargs.update(case.reference(reference))
    folder = workdir / case.name
    folder.mkdir(parents=True, exist_ok=True)
    params = params_path(case.params)
    table = read_params(params)
    override = None
    if case.override or case.generated:
        text = ""
        if case.override:
            text += (CASES / case.override).read_text()
            table = merged(table, read_params(CASES / case.override))
        if case.generated:
            values = case.generated(table)
            text += override_lines(values)
            extra = {}
            for key, index, value in values:
                extra.setdefault(key, {})[index] = value
            table = merged(table, extra)
        override = folder / "override.txt"
        override.write_text(text)
    context = {"table": table, "trace": folder / "trace.csv", "eyes": (eyes or {}).get(params)}
    args = verilate.plusargs(params, override,
                             trace=context["trace"] if case.trace else None, **plusargs)
    figures = verilate.run(binary, args, folder / "run.log")
    return case.check(figures, context), figures


def reset_test(workdir):
    """Icarus reset test; returns the unknown outputs it counts and its own problems."""
    folder = workdir / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "tb_reset.sv"]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset"] + [str(p) for p in sources],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    (folder / "iverilog.log").write_bytes(compile_run.stdout)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout.decode(errors='replace')[-2000:]}")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    text = sim.stdout.decode(errors="replace")
    (folder / "vvp.log").write_text(text)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}")
    problems = []
    if reset_figure(text, "reset_fault") != 1 or reset_figure(text, "reset_fault_code") != RING:
        problems.append("with clk2g still the ring fault is not reported over the register port")
    return reset_unknowns(text), problems


def main():
    global ADAPT_FOLDER
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR or build/bench/logic)")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--adapt-folder", help=f"folder of the adaptation cases' parameter files (default {ADAPT_FOLDER})")
    args = parser.parse_args()
    if args.adapt_folder:
        ADAPT_FOLDER = Path(args.adapt_folder).resolve()

    default = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / "logic"
    workdir = Path(args.workdir or default).resolve()
    # every run builds afresh, so no result of an earlier run is reused
    if workdir.exists() and not args.workdir and not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    known = [case.name for case in CASE_LIST]
    unknown = [name for name in args.only or [] if name not in known]
    if unknown:
        raise BenchError(f"no case {', '.join(unknown)} (cases: {', '.join(known)})")
    cases = [case for case in CASE_LIST if not args.only or case.name in args.only]
    start = time.process_time()

    unknowns, reset_problems = reset_test(workdir)
    binary, _ = verilate.build(workdir)

    # The model's eye at every peaking code of each adaptation file, with
    # eye_tb built at -O1, which runs an eye in a third of the time at -O0.
    eyes = {}
    eye_problems = {}
    eye_files = sorted({params_path(case.params) for case in cases if case.params.startswith("adapt:")})
    if eye_files:
        def eye_attempt(path):
            try:
                return eye_heights(eye_binary, path)
            except BenchError as exc:
                return f"no eye heights: {exc}"

        try:
            eye_binary, _ = modeleye.build(workdir / "eye", cflags="-O1")
            with ThreadPoolExecutor(max_workers=2) as pool:
                heights = list(pool.map(eye_attempt, eye_files))
        except BenchError as exc:
            heights = [f"no eye bench: {exc}"] * len(eye_files)
        for path, height in zip(eye_files, heights):
            if isinstance(height, str):
                eye_problems[path] = height
            else:
                eyes[path] = height
                print(f"eye_mv by peaking code, {path.name}: {' '.join(f'{eye:.1f}' for eye in height)}")

    def attempt(case, reference=None):
        if case.params.startswith("adapt:") and params_path(case.params) in eye_problems:
            return [f"did not run: {eye_problems[params_path(case.params)]}"], {}
        try:
            return run_case(case, binary, workdir, reference, eyes)
        except BenchError as exc:
            return [f"did not run: {exc}"], {}

    # two simulations at a time, the cases that need the reference run after it
    first = [case for case in cases if not case.reference]
    later = [case for case in cases if case.reference]
    if later and CASE_LIST[0] not in first:
        first.insert(0, CASE_LIST[0])
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip([case.name for case in first], pool.map(attempt, first)))
        if later:
            reference = results[CASE_LIST[0].name][1]
            results.update(zip([case.name for case in later],
                               pool.map(lambda case: attempt(case, reference), later)))
    results = [results[case.name] for case in cases]

    failures = 0
    listed = 0
    tests = len(cases) + 1
    if reset_problems:
        failures += 1
        print(f"FAIL reset_ring_fault: {'; '.join(reset_problems)}")
    else:
        print("pass reset_ring_fault")
    for case, (problems, figures) in zip(cases, results):
        lock = f" lock {figures['lock_us']:.2f} us" if "lock_us" in figures else ""
        if case.params.startswith("adapt:") and "ctle_code" in figures:
            lock += f", code {figures['ctle_code']:g} after {figures['adapt_steps']:g} windows"
            if figures["adapt_us"] >= 0:
                lock += f" at {figures['adapt_us']:.2f} us"
        guards = f" ({case.guards})" if case.guards else ""
        if problems and case.miss:
            listed += 1
            print(f"MISS {case.name}{guards}{lock}: {'; '.join(problems)} (listed: {case.miss})")
        elif problems:
            failures += 1
            print(f"FAIL {case.name}{guards}{lock}: {'; '.join(problems)}")
        elif case.miss:
            print(f"pass {case.name}{guards}{lock} (listed as a miss: {case.miss})")
        else:
            print(f"pass {case.name}{guards}{lock}")

    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"tests = {tests}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
