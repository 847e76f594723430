import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from rxbench import verilate  # noqa: E402
from rxbench.kit import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_params(path, step_mv=1.0, offsets=(0.0,) * 8, dc_mv=0.0, leak=1.0, ring=None, cap=0.0):
    lines = [f"dc_mv 0 {dc_mv}", f"short_leak 0 {leak}", f"ring_max_hz 0 {cap}"]
    lines += [f"trim_mv {c} {(c - 63.5) * step_mv}" for c in range(128)]
    lines += [f"offset_mv {k} {value}" for k, value in enumerate(offsets)]
    if ring is not None:
        lines += [f"ring_hz {i} {value}" for i, value in enumerate(np.ravel(ring))]
    path.write_text("# made by the test\n" + "\n".join(lines) + "\n")
    return path


def linear_ring():
    """Bands 8% apart, each spanning 12% over the DAC, from 3 GHz."""
    codes = np.arange(1024)
    return np.array([3e9 * 1.08 ** band * (1 + 0.12 * codes / 1023) for band in range(8)])


def test_ideal_codes_follow_offset_sign_and_step(tmp_path):
    table = logic.read_params(write_params(tmp_path / "a.txt", offsets=(10.2, -10.2, 0, 0, 0, 0, 0, 0)))
    codes = logic.ideal_codes(table)
    # a positive offset needs a negative trim, so a code below mid-scale
    assert codes[0] == 53 and codes[1] == 74
    assert codes[2] in (63, 64)
    doubled = logic.read_params(write_params(tmp_path / "b.txt", step_mv=2.0, offsets=(10.2,) + (0,) * 7))
    assert logic.ideal_codes(doubled)[0] == 58


def test_ideal_codes_include_the_shorted_input(tmp_path):
    table = logic.read_params(write_params(tmp_path / "a.txt", dc_mv=20.0, leak=0.5))
    assert logic.ideal_codes(table)[0] == 53


def test_read_params_rejects_garbled_and_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("offset_mv 0 1.0\noffset_mv one 2.0\n")
    with pytest.raises(BenchError):
        logic.read_params(bad)
    short = tmp_path / "short.txt"
    short.write_text("offset_mv 0\n")
    with pytest.raises(BenchError):
        logic.read_params(short)
    with pytest.raises(BenchError):
        logic.read_params(tmp_path / "none.txt")
    partial = logic.read_params(write_params(tmp_path / "p.txt"))
    del partial["trim_mv"][5]
    with pytest.raises(BenchError):
        logic.ideal_codes(partial)


def test_override_replaces_the_same_key_and_index(tmp_path):
    base = logic.read_params(write_params(tmp_path / "a.txt", offsets=(1, 2, 3, 4, 5, 6, 7, 8)))
    over = tmp_path / "o.txt"
    over.write_text("offset_mv 3 -9\n")
    table = logic.merged(base, logic.read_params(over))
    assert logic.vector(table, "offset_mv", 8).tolist() == [1, 2, 3, -9, 5, 6, 7, 8]


def test_scaled_ring_puts_the_target_on_the_code(tmp_path):
    table = logic.read_params(write_params(tmp_path / "a.txt", ring=linear_ring()))
    values = logic.scaled_ring(table, 5, 1023)
    ring = np.array([value for _, _, value in values]).reshape(8, 1024)
    assert ring[5, 1023] == pytest.approx(4e9, rel=1e-12)
    assert ring[5, 0] == pytest.approx(4e9 / 1.12, rel=1e-9)


def test_nearest_band_and_range_edges(tmp_path):
    table = logic.read_params(write_params(tmp_path / "a.txt", ring=linear_ring()))
    ring = linear_ring()
    reach = [np.searchsorted(ring[b], 4e9) for b in range(8)]
    assert logic.nearest_band(table, 512) == int(np.argmin([abs(r - 512) if 0 < r < 1024 else 1024 for r in reach]))
    offsets = logic.range_edge_offsets(table)
    assert offsets[0][2] == pytest.approx(60.5) and offsets[1][2] == pytest.approx(-60.5)


def test_ring_cap_applies(tmp_path):
    table = logic.read_params(write_params(tmp_path / "a.txt", ring=linear_ring(), cap=3.3e9))
    assert logic.ring_table(table).max() == pytest.approx(3.3e9)


def test_highest_frequency_of_a_trace():
    rows = logic.read_trace(CASES / "logic_trace.csv")
    ring = np.zeros((8, 1024))
    ring[0, 1023] = 3.1e9
    ring[2, 0] = 3.9e9
    ring[1, 1023] = 3.5e9
    assert logic.highest_frequency(rows, ring) == 3.9e9
    assert logic.highest_frequency(list(reversed(rows)), ring) == 3.9e9
    ring[2, 0], ring[0, 1023] = 3.1e9, 3.9e9
    assert logic.highest_frequency(rows, ring) == 3.9e9


def test_garbled_or_missing_trace_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_trace(CASES / "logic_trace_garbled.csv")
    with pytest.raises(BenchError):
        logic.read_trace(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("time_us,band,dac,trim0,trim1,trim2,trim3,trim4,trim5,trim6,trim7,phase_ui,state\n")
    with pytest.raises(BenchError):
        logic.read_trace(empty)


def test_reset_count_is_read_and_required():
    assert logic.reset_unknowns((CASES / "logic_reset.log").read_text()) == 2
    with pytest.raises(BenchError):
        logic.reset_unknowns("reset_checks = 67\n")
    with pytest.raises(BenchError):
        logic.reset_unknowns("reset_unknowns = 0\nreset_unknowns = 3\n")


def figures(**changes):
    base = {name: 0.0 for name in verilate.FIGURES}
    base.update(locked=1.0, locked_after=1.0, lock_us=21.0, bits=20000.0, band_us=3.0, dac_us=9.5,
                trim_us=10.0)
    base.update(changes)
    return base


def test_lock_checks_catch_each_miss():
    assert logic.locked_clean(figures(), 20000) == []
    assert logic.locked_clean(figures(errors=1.0), 20000)
    assert logic.locked_clean(figures(sent_errors=1.0), 20000)
    assert logic.locked_clean(figures(word_mismatches=3.0), 20000)
    assert logic.locked_clean(figures(locked_after=0.0), 20000)
    assert logic.locked_clean(figures(lock_us=31.0), 20000)
    assert logic.locked_clean(figures(trim_us=16.5), 20000)
    assert logic.locked_clean(figures(dac_us=10.5), 20000)
    assert logic.locked_clean(figures(bits=10000.0), 20000)
    missing = figures(locked=0.0)
    del missing["lock_us"]
    assert logic.locked_clean(missing, 20000)


def test_fault_checks_need_code_and_time():
    fault = figures(locked=0.0, fault=1.0, fault_us=0.4)
    del fault["lock_us"]
    assert logic.fault_within(fault, 1, 1.01) == []
    assert logic.fault_within(fault, 2, 1.01)
    assert logic.fault_within(dict(fault, fault_us=1.2), 1, 1.01)
    assert logic.fault_within(fault, (2, 1), 1.01) == []
    assert logic.fault_within(fault, (2, 3), 1.01)


def test_codes_near_allows_one_step_either_way():
    ideal = [10, 20, 30, 40, 50, 60, 70, 80]
    codes = figures(**{f"trim{k}": float(ideal[k] + (1 if k % 2 else -1)) for k in range(8)})
    assert logic.codes_near(codes, ideal) == []
    codes["trim5"] = 62.0
    assert logic.codes_near(codes, ideal)


def test_parse_figures():
    text = "lane_model: seed = 1\nfault = 0\nlock_us = 21.051\n"
    assert verilate.parse(text, ["fault", "lock_us"]) == {"fault": 0.0, "lock_us": 21.051}
    with pytest.raises(BenchError):
        verilate.parse("fault = 0\n", ["fault", "lock_us"])
    with pytest.raises(BenchError):
        verilate.parse("fault = zero\n", ["fault"])
    with pytest.raises(BenchError):
        verilate.parse("fault = nan\n", ["fault"])


def test_plusargs():
    args = verilate.plusargs("p.txt", None, tx_ppm=400, tx_during_trim=True, trace=None, stop_us=18.0)
    assert args[0].startswith("+params=") and args[0].endswith("p.txt")
    assert args[1:] == ["+tx_ppm=400", "+tx_during_trim", "+stop_us=18.0"]


def test_run_needs_a_clean_exit_and_its_figures(tmp_path):
    good = tmp_path / "good.sh"
    good.write_text("#!/bin/sh\necho 'fault = 0'\necho 'lock_us = 21.5'\n")
    good.chmod(0o755)
    figures = verilate.run(good, [], tmp_path / "good.log", require=["fault", "lock_us"])
    assert figures["lock_us"] == 21.5 and figures["cpu_s"] >= 0
    bad = tmp_path / "bad.sh"
    bad.write_text("#!/bin/sh\necho 'fault = 0'\nexit 1\n")
    bad.chmod(0o755)
    with pytest.raises(BenchError):
        verilate.run(bad, [], tmp_path / "bad.log", require=["fault"])
    with pytest.raises(BenchError):
        verilate.run(tmp_path / "none", [], tmp_path / "none.log")


def test_figures_include_the_sent_comparison():
    for name in ("sent_errors", "bits", "locked_after", "ring_error"):
        assert name in verilate.FIGURES
    with pytest.raises(BenchError):
        verilate.parse("fault = 0\nbits = 20000\n", ["fault", "bits", "sent_errors"])


def test_kept_codes_must_match_in_order():
    before = {f"trim_before{k}": float(60 + k) for k in range(8)}
    same = figures(**before, **{f"trim{k}": float(60 + k) for k in range(8)})
    assert logic.same_codes(same) == []
    swapped = dict(same, trim2=63.0, trim3=62.0)
    assert logic.same_codes(swapped)
    missing = dict(same)
    del missing["trim_before5"]
    assert logic.same_codes(missing)


def ring_context(tmp_path):
    table = logic.read_params(write_params(tmp_path / "ring.txt", ring=linear_ring()))
    return {"table": table}


def test_integral_ppm_reads_the_final_band(tmp_path):
    context = ring_context(tmp_path)
    ring = linear_ring()
    code = int(np.searchsorted(ring[3], 4e9))
    expected = (ring[3, code + 3] / 4e9 - 1) * 1e6
    assert logic.integral_ppm(figures(band=3.0, dac_int=float(code + 3)), context) == pytest.approx(expected)
    # the same code in another band is another frequency
    assert logic.integral_ppm(figures(band=4.0, dac_int=float(code + 3)), context) != pytest.approx(expected)
    with pytest.raises(BenchError):
        logic.integral_ppm(figures(band=8.0, dac_int=10.0), context)


def test_bound_holds_both_ways(tmp_path):
    context = ring_context(tmp_path)
    ring = linear_ring()
    code = int(np.searchsorted(ring[3], 4e9))
    step = (ring[3, code + 1] / ring[3, code] - 1) * 1e6
    inside = int(800 / step)
    outside = int(1300 / step)
    for sign in (1, -1):
        assert logic.bounded(figures(band=3.0, dac_int=float(code + sign * inside)), context) == []
        assert logic.bounded(figures(band=3.0, dac_int=float(code + sign * outside)), context)


def test_lock_or_fault(tmp_path):
    context = ring_context(tmp_path)
    code = float(np.searchsorted(linear_ring()[3], 4e9))
    locked = figures(band=3.0, dac_int=code)
    assert logic.lock_or_fault(locked, context, 20000, 10.0) == []
    faulted = figures(band=3.0, dac_int=code, locked=0.0, fault=10.0, fault_us=50.0)
    assert logic.lock_or_fault(faulted, context, 20000, 10.0) == []
    assert logic.lock_or_fault(dict(faulted, fault_us=60.0), context, 20000, 10.0)
    assert logic.lock_or_fault(dict(faulted, fault=9.0), context, 20000, 10.0)
    assert logic.lock_or_fault(dict(faulted, dac_int=code + 200), context, 20000, 10.0)


def test_drift_wants_the_drifted_code(tmp_path):
    context = ring_context(tmp_path)
    ring = linear_ring()[3] * 1.002
    wanted = int(np.argmin(np.abs(ring - 4e9 * 1.0004)))
    good = figures(band=3.0, dac_int=float(wanted + 2), bits=float(logic.DRIFT_BITS))
    assert logic.drift_tracked(good, context, 400, 2000) == []
    assert logic.drift_tracked(dict(good, dac_int=float(wanted + 5)), context, 400, 2000)
    # a drift of the other sign wants another code
    assert logic.drift_tracked(good, context, 400, -2000)
    assert logic.drift_tracked(dict(good, bits=1e6), context, 400, 2000)


def test_ring_stop_needs_the_watchdog_fault_in_time():
    stop = logic.RING_STOP_US
    good = figures(locked=0.0, locked_after=0.0, fault=11.0, fault_us=stop + 0.3, lock_us=21.0)
    assert logic.stopped_after_lock(good, {}, stop) == []
    assert logic.stopped_after_lock(dict(good, fault_us=stop + 0.7), {}, stop)
    assert logic.stopped_after_lock(dict(good, fault=10.0), {}, stop)
    assert logic.stopped_after_lock(dict(good, fault=12.0), {}, stop) == []
    assert logic.stopped_after_lock(dict(good, locked_after=1.0), {}, stop)
    assert logic.stopped_after_lock(dict(good, lock_us=stop + 1), {}, stop)


def centred(tmp_path):
    """Context of a set with no offset, and figures with every slicer at its ideal code."""
    context = {"table": logic.read_params(write_params(tmp_path / "centred.txt"))}
    return context, {f"trim{k}": float(code) for k, code in enumerate(logic.ideal_codes(context["table"]))}


def test_full_retrain_must_trim_again_and_lock(tmp_path):
    context, codes = centred(tmp_path)
    good = figures(restart_us=30.0, band_us=33.0, dac_us=39.5, trim_us=40.0, lock_us=51.0, **codes)
    assert logic.retrained_in_full(good, context) == []
    assert logic.retrained_in_full(dict(good, trim_us=39.5), context)
    assert logic.retrained_in_full(dict(good, trim_us=46.5), context)
    assert logic.retrained_in_full(dict(good, lock_us=61.0), context)
    assert logic.retrained_in_full(dict(good, trim3=codes["trim3"] + 2), context)
    assert logic.retrained_in_full(dict(good, sent_errors=1.0), context)
    faulted = dict(good, locked=0.0, locked_after=0.0, fault=9.0, fault_us=40.0)
    del faulted["lock_us"]
    assert logic.retrained_in_full(faulted, context)


def test_far_end_sending_during_trim_must_lock_at_the_ideal_codes(tmp_path):
    case = next(case for case in logic.CASE_LIST if case.name == "tx_during_trim")
    assert case.plusargs["tx_during_trim"] is True and case.plusargs["check_bits"] >= 20000
    context, codes = centred(tmp_path)
    good = figures(**codes)
    assert case.check(good, context) == []
    assert case.check(dict(good, trim5=codes["trim5"] - 2), context)
    assert case.check(dict(good, bits=0.0), context)
    faulted = dict(good, locked=0.0, locked_after=0.0, fault=9.0, fault_us=12.8, trim_check=255.0)
    del faulted["lock_us"]
    assert case.check(faulted, context)


def test_restart_from_the_fault_state_reaches_it_by_the_rail_fault():
    case = next(case for case in logic.CASE_LIST if case.name == f"restart_{logic.FAULT_STATE}_running")
    assert case.override == "logic_offset_beyond.txt" and "tx_during_trim" not in case.plusargs
    assert case.plusargs["tx_idle_us"] >= logic.TRIM_END_US + logic.IDLE_AFTER_RESTART_US
    good = figures(locked=0.0, locked_after=0.0, fault=7.0, fault_us=27.0, restart_us=12.0, restart_from=11.0,
                   trim_rail=8.0)
    del good["lock_us"]
    assert case.check(good, {}) == []
    assert case.check(dict(good, restart_from=10.0), {})
    assert case.check(dict(good, fault=9.0), {})
    assert case.check(dict(good, fault_us=11.5), {})
    assert case.check(dict(good, fault_us=29.5), {})
    assert case.check(dict(good, trim_rail=1.0), {})


def test_restart_checks_need_the_state(tmp_path):
    stopped = logic.restart_stopped(6)
    good = figures(locked=0.0, locked_after=0.0, fault=1.0, fault_us=3.3, restart_us=3.0, restart_from=6.0)
    del good["lock_us"]
    assert stopped(good, {}) == []
    assert stopped(dict(good, restart_from=7.0), {})
    assert stopped(dict(good, fault_us=4.1), {})
    assert stopped(dict(good, fault=6.0), {})
    kept = logic.restart_running(logic.LOCKED_STATE)
    before = {f"trim_before{k}": 64.0 for k in range(8)}
    relocked = figures(restart_us=21.1, restart_from=10.0, band_us=24.0, dac_us=30.5, trim_us=30.5,
                       lock_us=31.6, **before, **{f"trim{k}": 64.0 for k in range(8)})
    assert kept(relocked, {}) == []
    assert kept(dict(relocked, trim3=65.0), {})
    assert kept(dict(relocked, lock_us=52.0), {})


def test_cases_are_named_once_and_say_what_they_guard():
    names = [case.name for case in logic.CASE_LIST]
    assert len(names) == len(set(names))
    assert logic.CASE_LIST[0].reference is None
    for state in range(logic.STATES):
        assert f"restart_{state}_running" in names and f"restart_{state}_stopped" in names
    for name in ("lock_typical_noise", "lock_slow_noise", "lock_fast_noise", "lock_stress_noise",
                 "trim_range_edge_typical_noise", "restart_locked_30us", "full_retrain_30us",
                 "drift_plus400", "drift_minus400", "ring_stop_after_lock", "ring_wander_after_lock",
                 "cdr_minus1500ppm",
                 "step_plus1500", "step_minus1500"):
        assert name in names
        assert next(case for case in logic.CASE_LIST if case.name == name).guards


def test_a_reference_without_the_state_cannot_run():
    case = next(case for case in logic.CASE_LIST if case.name == "restart_6_stopped")
    with pytest.raises(BenchError):
        case.reference({"entered5_us": 2.5})
    args = case.reference({"entered6_us": 2.835})
    assert args["ring_stop_us"] == pytest.approx(2.839)


def test_noise_overrides_state_their_figures():
    corner = logic.read_params(CASES / logic.CORNER_NOISE)
    assert corner["noise_mv"][0] == 2.9
    sets = [logic.read_params(CASES / f"model_{name}.txt")["noise_mv"][0] for name in ("typical", "slow", "fast")]
    assert corner["noise_mv"][0] > max(sets)
    assert logic.read_params(CASES / logic.STRESS_NOISE)["noise_mv"][0] == 3.3


def test_wander_needs_the_frequency_fault_in_time():
    start = logic.WANDER_START_US
    good = figures(locked=0.0, locked_after=0.0, fault=12.0, fault_us=start + 2.9, lock_us=21.0)
    assert logic.wandered_after_lock(good, {}, start) == []
    assert logic.wandered_after_lock(dict(good, fault_us=start + 5.3), {}, start)
    assert logic.wandered_after_lock(dict(good, fault=11.0), {}, start)
    assert logic.wandered_after_lock(dict(good, locked_after=1.0), {}, start)


def test_best_peak_code_takes_the_tallest_eye_in_either_order():
    rising = [100.0 + 10 * code for code in range(8)]
    assert logic.best_peak_code(rising) == 7
    assert logic.best_peak_code(rising[::-1]) == 0
    assert logic.best_peak_code([50.0, 80.0, 120.0, 90.0, 60.0, 40.0, 30.0, 20.0]) == 2
    assert logic.best_peak_code([5.0] * 8) == 0
    with pytest.raises(BenchError):
        logic.best_peak_code([100.0, 200.0, 150.0])
    with pytest.raises(BenchError):
        logic.best_peak_code(None)


def adapt_context(peak=True):
    table = {"pulse_mv": {0: 1.0}}
    if peak:
        table["peak_pulse_mv"] = {i: 1.0 for i in range(8)}
    return {"table": table, "eyes": [50.0, 80.0, 120.0, 150.0, 130.0, 90.0, 60.0, 40.0]}


def test_adaptation_within_one_code_of_the_largest_eye():
    done = dict(adapt_done=1.0, adapt_steps=12.0, lock_drops=0.0)
    for code in (2, 3, 4):
        assert logic.adapted(figures(ctle_code=float(code), **done), adapt_context(), 20000) == []
    for code in (0, 1, 5, 7):
        assert logic.adapted(figures(ctle_code=float(code), **done), adapt_context(), 20000)
    assert logic.adapted(figures(ctle_code=3.0, **dict(done, lock_drops=1.0)), adapt_context(), 20000)
    assert logic.adapted(figures(ctle_code=3.0, **dict(done, adapt_done=0.0)), adapt_context(), 20000)
    assert logic.adapted(figures(ctle_code=3.0, errors=2.0, **done), adapt_context(), 20000)
    assert logic.adapted(figures(ctle_code=3.0, **done), adapt_context(peak=False), 20000)


def test_held_code_must_stay():
    assert logic.held(figures(ctle_code=6.0, low_bias=1.0), {}, 20000, 6) == []
    assert logic.held(figures(ctle_code=5.0, low_bias=1.0), {}, 20000, 6)
    assert logic.held(figures(ctle_code=6.0, low_bias=1.0, adapt_steps=3.0), {}, 20000, 6)
    assert logic.held(figures(ctle_code=6.0, low_bias=0.0), {}, 20000, 6)


def test_adaptation_files_follow_the_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "ADAPT_FOLDER", tmp_path)
    assert logic.params_path(logic.adapt_params(20)) == tmp_path / "model_typical_20db.txt"
    assert logic.params_path(logic.adapt_params(14, "slow")) == tmp_path / "model_slow.txt"
    assert logic.params_path("typical") == CASES / "model_typical.txt"
