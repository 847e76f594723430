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
