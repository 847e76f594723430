import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxbench.kit import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# timing

def test_slack_in_ps_is_read_in_ns_with_its_sign():
    setup, hold = flow.read_timing(case("flow_analysis_slow.txt"))
    assert setup == pytest.approx(0.023456)
    assert hold == pytest.approx(-0.0042)


def test_slack_follows_the_reported_time_unit():
    setup, hold = flow.read_timing(case("flow_analysis_ns.txt"))
    assert setup == pytest.approx(0.125)
    assert hold == pytest.approx(0.031)


@pytest.mark.parametrize("name", [
    "flow_analysis_garbled.txt",
    "flow_analysis_no_hold.txt",
    "flow_analysis_unfinished.txt",
    "flow_analysis_unclocked.txt",
])
def test_bad_timing_report_fails(name):
    with pytest.raises(BenchError):
        flow.read_timing(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(BenchError):
        flow.read_timing("")


# derate

def test_derate_early_and_late():
    assert flow.read_derate_pct(case("flow_derate.txt")) == pytest.approx(5.0)


def test_derate_takes_the_least_of_its_parts_in_either_order():
    text = case("flow_derate_split.txt")
    assert flow.read_derate_pct(text) == pytest.approx(3.0)
    lines = text.splitlines()
    derates = [line for line in lines if line.startswith("set_timing_derate")]
    others = [line for line in lines if not line.startswith("set_timing_derate")]
    assert flow.read_derate_pct("\n".join(others + derates[::-1])) == pytest.approx(3.0)


def test_unequal_early_and_late_give_the_smaller_in_either_order():
    base = case("flow_derate.txt")
    late_small = base.replace("-early 0.9500", "-early 0.9000")
    early_small = base.replace("-late 1.0500", "-late 1.1000")
    assert flow.read_derate_pct(late_small) == pytest.approx(5.0)
    assert flow.read_derate_pct(early_small) == pytest.approx(5.0)
    assert flow.read_derate_pct(base.replace("-early 0.9500", "-early 0.9800")) == pytest.approx(2.0)
    assert flow.read_derate_pct(base.replace("-late 1.0500", "-late 1.0200")) == pytest.approx(2.0)


def test_derate_missing_on_clocks_or_everywhere_counts_as_none():
    assert flow.read_derate_pct(case("flow_derate_data_only.txt")) == 0.0
    assert flow.read_derate_pct(case("flow_derate_none.txt")) == 0.0


def test_bad_derate_dump_fails():
    with pytest.raises(BenchError):
        flow.read_derate_pct(case("flow_derate_garbled.txt"))
    with pytest.raises(BenchError):
        flow.read_derate_pct(case("flow_route.txt"))


# routing

def test_violations_after_the_last_iteration():
    assert flow.read_violations(case("flow_route.txt")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.txt", "flow_route_garbled.txt", "flow_power.txt"])
def test_bad_route_log_fails(name):
    with pytest.raises(BenchError):
        flow.read_violations(case(name))


# power

def test_total_power_in_mw():
    assert flow.read_power_mw(case("flow_power.txt")) == pytest.approx(2.1009)


@pytest.mark.parametrize("name", ["flow_power_garbled.txt", "flow_analysis_slow.txt"])
def test_bad_power_report_fails(name):
    with pytest.raises(BenchError):
        flow.read_power_mw(case(name))


def test_power_in_other_units_fails():
    with pytest.raises(BenchError):
        flow.read_power_mw(case("flow_power.txt").replace("(Watts)", "(mW)"))


# whole folder

def flow_folder(tmp_path, slow_derate, fast_derate):
    logs = tmp_path / flow.STEM
    reports = tmp_path / flow.REPORTS
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_analysis_slow.txt", logs / "analysis_slow.log")
    shutil.copy(CASES / "flow_analysis_ns.txt", logs / "analysis_fast.log")
    shutil.copy(CASES / "flow_power.txt", logs / "analysis_typical.log")
    shutil.copy(CASES / "flow_route.txt", logs / "5_2_route.log")
    shutil.copy(CASES / slow_derate, reports / "timing_slow.sdc")
    shutil.copy(CASES / fast_derate, reports / "timing_fast.sdc")
    return tmp_path


@pytest.mark.parametrize("slow, fast", [
    ("flow_derate.txt", "flow_derate_split.txt"),
    ("flow_derate_split.txt", "flow_derate.txt"),
])
def test_folder_figures_take_the_smaller_derate_of_the_corners(tmp_path, slow, fast):
    values = flow.measure(flow_folder(tmp_path, slow, fast))
    assert values["derate_pct"] == pytest.approx(3.0)
    assert values["setup_slow_ns"] == pytest.approx(0.023456)
    assert values["hold_fast_ns"] == pytest.approx(0.031)
    assert values["violations"] == 3
    assert values["power_mw"] == pytest.approx(2.1009)


def test_folder_without_a_report_fails(tmp_path):
    folder = flow_folder(tmp_path, "flow_derate.txt", "flow_derate.txt")
    (folder / flow.STEM / "5_2_route.log").unlink()
    with pytest.raises(BenchError):
        flow.measure(folder)
