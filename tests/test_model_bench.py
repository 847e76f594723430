import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plot_training", ROOT / "benches" / "plot_training.py")
plot_training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_training)


def run_bench(env_changes, *args):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_changes)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), *args], env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("args", [(), ("--lane",)])
def test_missing_header_fails(tmp_path, args):
    proc = run_bench({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)}, *args)
    assert proc.returncode != 0
    assert "missing" in proc.stderr
    assert " = " not in proc.stdout


def test_unknown_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    proc = run_bench({"SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path)})
    assert proc.returncode != 0
    assert "unknown corner" in proc.stderr


def test_training_trace_reads_known_codes():
    trace = plot_training.read_trace(CASES / "training_short.csv")
    assert trace["band"] == [0, 1, 5, 5]
    assert trace["dac"][-1] == 240
    assert trace["trim2"][-1] == 29
    assert trace["phase_ui"][-1] == pytest.approx(0.125)


def test_training_plot_is_written(tmp_path):
    out = tmp_path / "training.png"
    plot_training.plot(plot_training.read_trace(CASES / "training_short.csv"), out)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("name", ["training_garbled.csv", "absent.csv", "garbled_wave.txt"])
def test_garbled_or_missing_trace_fails(name):
    with pytest.raises(ValueError):
        plot_training.read_trace(CASES / name)


sys.path.insert(0, str(ROOT / "benches"))
model_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(model_spec)
model_spec.loader.exec_module(model)


def test_bench_clocks_swing_to_the_rail_a_phase_apart():
    lines = model.bench_clocks(0.55).splitlines()
    sources = [line for line in lines if line.startswith("vck")]
    assert len(sources) == 8 and all("pulse(0 0.55 " in line for line in sources)
    delays = [float(line.split("pulse(")[1].split()[2]) for line in sources]
    assert delays[1] - delays[0] == pytest.approx(31.25e-12)
    same = [line for line in model.bench_clocks(0.55, same_phase=True).splitlines() if line.startswith("vck")]
    assert len({line.split("pulse(")[1].split()[2] for line in same}) == 1


def test_held_clocks_keep_every_slicer_in_reset():
    lines = model.held_clocks().splitlines()
    assert [line for line in lines if line.startswith("vck")] == [f"vck{k} ck{k}_drv 0 0" for k in range(8)]
    assert sum(line.startswith("rck") and line.endswith(" 50") for line in lines) == 8


def test_bare_trim_drives_each_slicer_at_its_code():
    char = model.Characterisation.__new__(model.Characterisation)
    char.trim_levels = {code: (0.1 + code * 1e-3, 0.2 - code * 1e-3) for code in range(128)}
    lines = char.bare_trim([0, 127] + [64] * 6).splitlines()
    assert "vtrp0 trp0_src 0 0.1" in lines and "vtrn0 trn0_src 0 0.2" in lines
    assert "vtrp1 trp1_src 0 0.227" in lines and "vtrn1 trn1_src 0 0.073" in lines
    assert f"rtrp7 trp7_src trp7 {model.BARE_TRIM_OHMS:g}" in lines
    assert sum(line.startswith("c") for line in lines) == 16
