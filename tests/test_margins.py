import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import margins  # noqa: E402


def result(case, bench, corner, temp, figures, status="ok"):
    return {"case": case, "bench": bench, "corner": corner, "temp": temp, "status": status,
            "problem": None if status == "ok" else "exit 1: failed", "figures": figures}


def test_figures_are_read_and_a_garbled_one_fails():
    assert margins.parse_figures("# note\neye_mv = 338.2\ncpu_s = 12\n") == {"eye_mv": 338.2, "cpu_s": 12.0}
    with pytest.raises(margins.SweepError):
        margins.parse_figures("eye_mv = 33x8\n")


@pytest.mark.parametrize("values", [(3.2, 3.4), (3.4, 3.2)])
def test_worst_of_two_points_in_either_order(values):
    low, high = min(values), max(values)
    found = [(v, None) for v in values]
    assert margins.worst(found, max) == (high, None)
    assert margins.worst(found, min) == (low, None)


def test_a_missing_point_leaves_the_margin_unmeasured():
    value, why = margins.worst([(3.2, None), (None, "ss not run")], max)
    assert value is None and why == "ss not run"


def test_derived_walk_margins_and_worst_demux_margin():
    r = margins.derived(result("normal", "lane", "tt", None, {
        "phase_first_ui": 0.05, "phase_last_ui": -0.02, "agree_pct": -3.0}))
    assert r["figures"]["phase_walk_ui"] == pytest.approx(0.07)
    assert r["figures"]["agree_abs_pct"] == pytest.approx(3.0)
    d = margins.derived(result("normal", "demux", "ss", None, {
        "data_setup_ps": 40.0, "edge_setup_ps": 25.0, "data_hold_ps": 10.0, "edge_hold_ps": 30.0}))
    assert d["figures"]["setup_ps"] == 25.0
    assert d["figures"]["hold_ps"] == 10.0


def test_limits_by_rule():
    assert margins.meets(41.0, 40, "min") is True
    assert margins.meets(39.0, 40, "min") is False
    assert margins.meets(61.0, 60, "max") is False
    assert margins.meets(-151.0, 150, "abs") is False
    assert margins.meets(120.0, 150, "abs") is True
    assert margins.meets(1.0, None, None) is None


def test_a_failed_run_names_its_problem():
    results = {"normal/lane_ss": result("normal", "lane", "ss", None, {"lock_us": 21.0}, status="failed")}
    value, why = margins.figure(results, "normal", "lane", "ss", None, "eye_mv")
    assert value is None and "failed" in why
    value, why = margins.figure(results, "normal", "lane", "tt", None, "eye_mv")
    assert value is None and "not run" in why
