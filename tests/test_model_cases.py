import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxbench import characterise, modelparams

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("model_cases", ROOT / "benches" / "model_cases.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def small_table():
    table = {key: 0.0 for key, size in modelparams.SIZES.items() if size == 1}
    table.update(
        ui_ps=62.5, pulse_step_ps=1.0, pulse_mv=list(np.linspace(0, 100, 300)), short_leak=0.98,
        offset_mv=[1.0, -2.0, 3.0, 0.5, 0.0, -1.5, 2.5, -0.5], trim_mv=list(np.linspace(-60, 60, 128)),
        noise_mv=2.3, clock_delay_ps=[8.0] * 8, ring_hz=list(np.linspace(3.4e9, 4.7e9, 8 * 1024)),
        dac_jump_up_ui=[0.001] * 10, dac_jump_down_ui=[-0.001] * 10, dac_settle_ns=0.05, jitter_ps=0.042,
        clk2g_delay_ps=48.0, ref_hz=500e6, slicer_noise_mv=1.7, supply_ppm_per_mv=1.5, supply_noise_mv=5.0,
        supply_noise_low_hz=1e5, supply_noise_high_hz=1e8,
    )
    table["peak_pulse_mv"] = [value * (1 + 0.1 * code) for code in range(8) for value in table["pulse_mv"]]
    return table


def recorded(tmp_path, corner="tt", table=None, name="model_params.txt"):
    folder = tmp_path / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    modelparams.write(path, table or small_table(),
                      f"written by benches/model.py at corner {corner}, with the lane's mismatch draw lane_a")
    return path


def test_case_carries_the_run_values_under_a_generated_header(tmp_path):
    source = recorded(tmp_path, "ss")
    out = tmp_path / "cases"
    out.mkdir()
    assert generator.main(["--runs", str(tmp_path), "--corner", "ss", "--loss", "14", "--out", str(out)]) == 0
    text = (out / "model_slow.txt").read_text()
    lines = text.splitlines()
    assert lines[0] == generator.FIRST_LINE.format(corner="ss")
    assert str(source) in lines[1]
    assert "written by benches/model.py at corner ss" in text
    case, run = modelparams.read(out / "model_slow.txt"), modelparams.read(source)
    assert case == run
    assert case["slicer_noise_mv"] == 1.7 and case["supply_ppm_per_mv"] == 1.5


def test_each_channel_gets_its_own_case(tmp_path):
    for loss, (name, _) in generator.CHANNELS.items():
        table = small_table()
        table["noise_mv"] = float(loss)
        recorded(tmp_path, "tt", table, name)
    out = tmp_path / "cases"
    out.mkdir()
    assert generator.main(["--runs", str(tmp_path), "--corner", "tt", "--out", str(out)]) == 0
    for loss, suffix in ((14, ""), (8, "_8db"), (20, "_20db")):
        case = modelparams.read(out / f"model_typical{suffix}.txt")
        assert case["noise_mv"] == loss and len(case["peak_pulse_mv"]) == 8 * len(case["pulse_mv"])


def test_run_without_peak_pulses_fails(tmp_path):
    table = {key: value for key, value in small_table().items() if key != "peak_pulse_mv"}
    with pytest.raises(generator.CaseError, match="peak_pulse_mv"):
        generator.case_text(recorded(tmp_path, table=table), "tt", "unknown")


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(generator.CaseError):
        generator.case_text(tmp_path / "tt" / "model_params.txt", "tt", "unknown")
    source = recorded(tmp_path)
    source.write_text(source.read_text() + "noise_mv 0 lots\n")
    with pytest.raises(generator.CaseError):
        generator.case_text(source, "tt", "unknown")


def test_run_without_its_noise_or_of_another_corner_fails(tmp_path):
    table = {key: value for key, value in small_table().items() if key not in modelparams.NOISE_KEYS}
    with pytest.raises(generator.CaseError, match="slicer_noise_mv"):
        generator.case_text(recorded(tmp_path, table=table), "tt", "unknown")
    with pytest.raises(generator.CaseError, match="corner ff"):
        generator.case_text(recorded(tmp_path, "tt"), "ff", "unknown")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_sets_come_from_the_model_bench(corner):
    path = CASES / f"model_{generator.NAMES[corner]}.txt"
    assert path.exists(), f"{path.name} is missing"
    lines = path.read_text().splitlines()
    assert lines[0] == generator.FIRST_LINE.format(corner=corner)
    assert any(line.startswith(f"# written by benches/model.py at corner {corner},") for line in lines)
    table = modelparams.read(path)
    assert all(key in table for key in modelparams.NOISE_KEYS)
    assert characterise.falling_codes(table["ring_hz"]) == 0
    assert max(table["pulse_mv"]) > 100


@pytest.mark.parametrize("loss", [8, 14, 20])
def test_committed_typical_sets_carry_every_peaking_code(loss):
    path = CASES / generator.case_name("tt", loss)
    assert path.exists(), f"{path.name} is missing"
    table = modelparams.read(path)
    assert len(table["peak_pulse_mv"]) == modelparams.PEAK_CODES * len(table["pulse_mv"])
    size = len(table["pulse_mv"])
    reset = table["peak_pulse_mv"][4 * size:5 * size]
    if loss == 14:
        assert max(abs(a - b) for a, b in zip(reset, table["pulse_mv"])) < 1e-6
    else:
        assert reset == table["pulse_mv"]
