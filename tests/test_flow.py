import importlib.util
import os
import re
import shutil
import subprocess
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


# synthesis

def test_cells_and_flops_of_the_whole_design_with_a_kept_module():
    assert flow.read_cells(case("flow_synth.txt")) == (57, 14)


def test_cells_and_flops_of_a_flat_design():
    assert flow.read_cells(case("flow_synth_flat.txt")) == (21, 5)


@pytest.mark.parametrize("name", [
    "flow_synth_garbled.txt",
    "flow_synth_cut.txt",
    "flow_power.txt",
])
def test_bad_synthesis_report_fails(name):
    with pytest.raises(BenchError):
        flow.read_cells(case(name))


def test_synthesis_report_without_the_whole_design_fails():
    text = case("flow_synth.txt")
    with pytest.raises(BenchError):
        flow.read_cells(text[:text.index("=== design hierarchy ===")])
    with pytest.raises(BenchError):
        flow.read_cells(text.replace("11.361 cells", "11.361 total"))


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


def test_vectorless_power_is_read_from_its_own_section():
    text = case("flow_power.txt")
    assert flow.read_power_mw(text, name="vectorless") == pytest.approx(6.4198)
    first, _, rest = text.partition("== activity\n")
    activity, _, power = rest.partition("== power\n")
    vectorless = first.partition("== vectorless\n")[2]
    swapped = "== power\n" + power.replace("== end\n", "") + "== activity\n" + activity + \
        "== vectorless\n" + vectorless + "== end\n"
    assert flow.read_power_mw(swapped) == pytest.approx(2.1009)
    assert flow.read_power_mw(swapped, name="vectorless") == pytest.approx(6.4198)


def test_power_without_the_vectorless_section_fails():
    text = case("flow_power.txt")
    with pytest.raises(BenchError):
        flow.read_power_mw(text.replace("== vectorless", "== other"), name="vectorless")


@pytest.mark.parametrize("name", ["flow_power_garbled.txt", "flow_analysis_slow.txt"])
def test_bad_power_report_fails(name):
    with pytest.raises(BenchError):
        flow.read_power_mw(case(name))


def test_activity_that_clocks_every_register_passes():
    flow.check_activity(case("flow_power.txt"))


@pytest.mark.parametrize("name", [
    "flow_power_unclocked.txt",
    "flow_power_unbounded.txt",
    "flow_power_garbled.txt",
    "flow_analysis_slow.txt",
])
def test_bad_activity_fails(name):
    with pytest.raises(BenchError):
        flow.check_activity(case(name))


@pytest.mark.parametrize("old, new", [
    ("without activity 0", "without activity 1"),
    ("register clock pins 1570", "register clock pins 0"),
    ("1.00000e+09 to 1.00000e+09", "0 to 1.00000e+09"),
    ("1.00000e+09 to 1.00000e+09", "1.00000e+09 to nan"),
    ("1.00000e+09 to 1.00000e+09", "1.00000e+09 to 1.0OOOOe+09"),
    ("decisions per second 1.00000e+09 to 1.00000e+09\n", ""),
    ("register clock pins 1570 without activity 0\n", ""),
    # decisions at 0.5 a clk2g cycle of 2 GHz, within 10%
    ("1.00000e+09 to 1.00000e+09", "1.00000e+09 to 1.12000e+09"),
    ("1.00000e+09 to 1.00000e+09", "0.88000e+09 to 1.00000e+09"),
    ("1.00000e+09 to 1.00000e+09", "2.00000e+09 to 2.00000e+09"),
    ("1.00000e+09 to 1.00000e+09", "5.00000e+08 to 5.00000e+08"),
    # nets from the simulation
    ("simulation 7061 of 7061", "simulation 6900 of 7061"),
    ("simulation 7061 of 7061", "simulation 0 of 0"),
    ("over 2.000 us", "over 0.000 us"),
    ("over 2.000 us", "over nan us"),
    ("nets from simulation 7061 of 7061 over 2.000 us\n", ""),
])
def test_activity_with_an_idle_clock_pin_or_a_bad_rate_fails(old, new):
    text = case("flow_power.txt")
    assert old in text
    with pytest.raises(BenchError):
        flow.check_activity(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("1.00000e+09 to 1.00000e+09", "0.95000e+09 to 1.05000e+09"),
    ("simulation 7061 of 7061", "simulation 7000 of 7061"),
])
def test_activity_within_its_bounds_passes(old, new):
    flow.check_activity(case("flow_power.txt").replace(old, new))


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
    shutil.copy(CASES / "flow_synth.txt", reports / "synth_stat.txt")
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
    assert values["power_vectorless_mw"] == pytest.approx(6.4198)
    assert values["cells"] == 57
    assert values["flops"] == 14


def test_folder_with_unclocked_registers_fails(tmp_path):
    folder = flow_folder(tmp_path, "flow_derate.txt", "flow_derate.txt")
    shutil.copy(CASES / "flow_power_unclocked.txt", folder / flow.STEM / "analysis_typical.log")
    with pytest.raises(BenchError):
        flow.measure(folder)


@pytest.mark.parametrize("report", [flow.STEM / "5_2_route.log", flow.REPORTS / "synth_stat.txt"])
def test_folder_without_a_report_fails(tmp_path, report):
    folder = flow_folder(tmp_path, "flow_derate.txt", "flow_derate.txt")
    (folder / report).unlink()
    with pytest.raises(BenchError):
        flow.measure(folder)


# implementation key

def stock_flow(tmp_path):
    home = tmp_path / "orfs"
    shutil.copytree(CASES / "flow_home", home)
    return home


def project_copy(tmp_path, name="project"):
    root = tmp_path / name
    shutil.copytree(ROOT / "flow", root / "flow")
    (root / "rtl").mkdir()
    for source in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(source, root / "rtl")
    return root


def run_key(root, home, **settings):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("FLOW_CORES", "MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    environment.update(FLOW_HOME=str(home), **settings)
    return subprocess.run([str(root / "flow" / "run.sh"), "--key"], env=environment,
                          capture_output=True, text=True, timeout=60)


def key(root, home, **settings):
    result = run_key(root, home, **settings)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"[0-9a-f]{16}\n", result.stdout), result.stdout
    return result.stdout


def append(path):
    with open(path, "a") as handle:
        handle.write("# changed\n")


def test_key_holds_for_a_copy_of_the_project(tmp_path):
    home = stock_flow(tmp_path)
    first = project_copy(tmp_path, "first")
    second = project_copy(tmp_path, "second")
    assert key(first, home) == key(second, home) == key(first, home)


@pytest.mark.parametrize("tree, name", [
    ("project", "flow/run.sh"),
    ("project", "flow/config.mk"),
    ("project", "flow/rx_logic.sdc"),
    ("project", "flow/ocv.sdc"),
    ("project", "flow/pre_cts.tcl"),
    ("project", "flow/post_cts.tcl"),
    ("project", "rtl/rx_logic.sv"),
    ("flow", "Makefile"),
    ("flow", "scripts/detail_route.tcl"),
    ("flow", "scripts/variables.mk"),
    ("flow", "util/utils.mk"),
    ("flow", "platforms/common/lcu_kogge_stone.v"),
    ("flow", "platforms/asap7/config.mk"),
    ("flow", "platforms/asap7/setRC.tcl"),
    ("flow", "platforms/asap7/lef/asap7_tech.lef"),
    ("flow", "platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_SS.lib"),
])
def test_a_changed_input_changes_the_key(tmp_path, tree, name):
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    before = key(root, home)
    append((root if tree == "project" else home) / name)
    assert key(root, home) != before


def test_a_new_platform_file_or_a_changed_link_target_changes_the_key(tmp_path):
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    lib = home / "platforms" / "asap7" / "lib" / "NLDM"
    before = key(root, home)
    (lib / "asap7sc7p5t_SIMPLE_RVT_FF_new.lib").write_text("library (fast) { }\n")
    (lib / "asap7sc7p5t_SIMPLE_RVT_FF.lib").symlink_to("asap7sc7p5t_SIMPLE_RVT_FF_new.lib")
    linked = key(root, home)
    assert linked != before
    append(lib / "asap7sc7p5t_SIMPLE_RVT_FF_new.lib")
    assert key(root, home) != linked


def test_the_core_count_changes_the_key(tmp_path):
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    default = key(root, home)
    assert key(root, home, FLOW_CORES="4") == default
    assert key(root, home, FLOW_CORES="8") != default
    assert key(root, home, FLOW_CORES="2") != key(root, home, FLOW_CORES="8")


def test_a_tool_version_changes_the_key(tmp_path):
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    assert key(root, home, STAND_IN_OPENROAD_VERSION="26Q3") != key(root, home)


def test_the_sign_off_timing_script_leaves_the_key(tmp_path):
    # the planted fault in signoff_sta.tcl must take up the routed design
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    before = key(root, home)
    append(root / "flow" / "signoff_sta.tcl")
    assert key(root, home) == before


@pytest.mark.parametrize("name", ["activity.py", "activity_tb.sv"])
def test_the_activity_simulation_leaves_the_key(tmp_path, name):
    # only the power analysis reads the activity, which keeps its own digest
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    before = key(root, home)
    append(root / "flow" / name)
    assert key(root, home) == before


def dangling_platform_link(root, home):
    (home / "platforms" / "asap7" / "lib" / "NLDM" / "missing.lib").symlink_to("nowhere.lib")


def config_as_folder(root, home):
    (root / "flow" / "config.mk").unlink()
    (root / "flow" / "config.mk").mkdir()


def no_rtl(root, home):
    for source in (root / "rtl").glob("*.sv"):
        source.unlink()


def no_platform(root, home):
    shutil.rmtree(home / "platforms" / "asap7")


def no_tool_named(root, home):
    makefile = home / "Makefile"
    makefile.write_text(makefile.read_text().replace("OPENROAD_EXE =", "OTHER_EXE ="))


@pytest.mark.parametrize("damage", [dangling_platform_link, config_as_folder, no_rtl, no_platform, no_tool_named])
def test_an_unreadable_input_fails(tmp_path, damage):
    home = stock_flow(tmp_path)
    root = project_copy(tmp_path)
    damage(root, home)
    result = run_key(root, home)
    assert result.returncode != 0
    assert result.stdout == ""


def test_a_failing_tool_fails(tmp_path):
    result = run_key(project_copy(tmp_path), stock_flow(tmp_path), STAND_IN_FAIL="1")
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_flow_home_fails(tmp_path):
    result = run_key(project_copy(tmp_path), tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""
