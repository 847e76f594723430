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


# lock time, falling ring table and the +-400 ppm checks

def tb_figures(**changes):
    figures = {name: 0 for name in model.verilate.FIGURES}
    figures.update(locked=1, lock_us=21.5, bits=1_000_032, phase_low_ui=-0.1, phase_high_ui=0.05, locked_after=1)
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def fake_binary(tmp_path, figures, extra=""):
    script = tmp_path / "Vtb_lane"
    lines = "".join(f"{name} = {value}\n" for name, value in figures.items())
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{lines}{extra}END\n")
    script.chmod(0o755)
    return script


def test_locked_run_gives_its_own_lock_time(tmp_path):
    binary = fake_binary(tmp_path, tb_figures(lock_us=17.25))
    figures = model.logic_run(binary, tmp_path / "params.txt", tmp_path, "lock_0ppm", tx_ppm=0)
    assert figures["lock_us"] == 17.25


def test_run_without_lock_fails_the_bench(tmp_path):
    binary = fake_binary(tmp_path, tb_figures(locked=0, fault=9, lock_us=None))
    with pytest.raises(model.kit.BenchError, match="no lock"):
        model.logic_run(binary, tmp_path / "params.txt", tmp_path, "lock_0ppm", tx_ppm=0)


def test_check_that_loses_its_lock_fails_the_bench(tmp_path):
    binary = fake_binary(tmp_path, tb_figures(locked_after=0))
    with pytest.raises(model.kit.BenchError, match="lost its lock"):
        model.logic_run(binary, tmp_path / "p.txt", tmp_path, "check_plus400", require=model.verilate.CHECKED,
                        tx_ppm=400, check_bits=1000)


@pytest.mark.parametrize("missing", ["sent_errors", "phase_low_ui", "lock_us"])
def test_check_with_a_missing_figure_fails_the_bench(tmp_path, missing):
    binary = fake_binary(tmp_path, tb_figures(**{missing: None}))
    with pytest.raises(model.kit.BenchError, match=missing):
        model.logic_run(binary, tmp_path / "p.txt", tmp_path, "check_minus400", require=model.verilate.CHECKED,
                        tx_ppm=-400, check_bits=1000)


def test_garbled_figure_fails_the_bench(tmp_path):
    binary = fake_binary(tmp_path, tb_figures(), extra="sent_errors = many\n")
    with pytest.raises(model.kit.BenchError, match="garbled"):
        model.logic_run(binary, tmp_path / "p.txt", tmp_path, "check_plus400", require=model.verilate.CHECKED,
                        tx_ppm=400, check_bits=1000)


@pytest.mark.parametrize("order", [(18.0, 23.5), (23.5, 18.0)])
def test_training_figures_take_the_sent_comparison_and_the_latest_lock(monkeypatch, tmp_path, order):
    monkeypatch.setattr(model.cdrmargin, "phase_margin_ui", lambda *args: (0.3, "late"))
    setup = type("Setup", (), {"workdir": tmp_path})()
    runs = {
        "lock": tb_figures(lock_us=12.0),
        "plus": tb_figures(lock_us=order[0], errors=0, sent_errors=7, bits=1_000_000, ctle_code=4, adapt_us=30),
        "minus": tb_figures(lock_us=order[1], errors=65535, sent_errors=0, bits=999_968, ctle_code=4, adapt_us=31),
    }
    figures = model.training_figures(setup, {"clock_delay_ps": [0.0] * 8}, runs, eyes_at(4))
    assert figures["lock_us"] == 23.5
    assert (figures["errors_plus400"], figures["bits_plus400"]) == (7, 1_000_000)
    assert (figures["errors_minus400"], figures["bits_minus400"]) == (0, 999_968)


def eyes_at(best):
    return {14: ({code: {"eye_mv": 100.0 - abs(code - best)} for code in range(8)}, best)}


@pytest.mark.parametrize("codes", [(3, 6), (6, 3)])
def test_code_miss_is_the_worse_check_and_each_channel_its_own(monkeypatch, tmp_path, codes):
    margins = {}

    def margin(eye, runs, *args):
        margins[next(iter(runs))] = eye["eye_mv"]
        return (0.2 if eye["eye_mv"] < 99 else 0.3, "early")

    monkeypatch.setattr(model.cdrmargin, "phase_margin_ui", margin)
    setup = type("Setup", (), {"workdir": tmp_path})()
    runs = {
        "lock": tb_figures(ctle_code=4, adapt_us=-1),
        "plus": tb_figures(ctle_code=codes[0], adapt_us=30),
        "minus": tb_figures(ctle_code=codes[1], adapt_us=30),
        "8db": tb_figures(ctle_code=1, adapt_us=25, sent_errors=2, bits=1_000_000, lock_us=40.0),
        "20db": tb_figures(ctle_code=7, adapt_us=25, sent_errors=0, bits=999_999),
    }
    eyes = {**eyes_at(4), **{8: eyes_at(3)[14], 20: eyes_at(7)[14]}}
    figures = model.training_figures(setup, {"clock_delay_ps": [0.0] * 8}, runs, eyes)
    assert figures["code_miss_14db"] == 2
    assert figures["best_code_14db"] == 4 and figures["ctle_code_14db"] == codes[0]
    assert (figures["ctle_code_8db"], figures["best_code_8db"], figures["code_miss_8db"]) == (1, 3, 2)
    assert (figures["ctle_code_20db"], figures["code_miss_20db"]) == (7, 0)
    assert (figures["errors_8db"], figures["bits_8db"], figures["errors_20db"], figures["bits_20db"]) == (
        2, 1_000_000, 0, 999_999)
    # the lock time stays the 14 dB runs'; the phase margin is the worse check's at its own code
    assert figures["lock_us"] == 21.5
    assert figures["phase_margin_ui"] == 0.2
    assert margins == {"plus": 100.0 - abs(codes[0] - 4), "minus": 100.0 - abs(codes[1] - 4)}


def test_run_that_never_adapts_fails_the_bench(tmp_path):
    binary = fake_binary(tmp_path, tb_figures(ctle_code=4, adapt_us=-1))
    with pytest.raises(model.kit.BenchError, match="adapting"):
        model.logic_run(binary, tmp_path / "p.txt", tmp_path, "check_8db", require=model.verilate.CHECKED
                        + model.ADAPTED, adapted=True, tx_ppm=0, check_bits=1000)
    binary = fake_binary(tmp_path, tb_figures(ctle_code=None, adapt_us=None))
    with pytest.raises(model.kit.BenchError, match="ctle_code"):
        model.logic_run(binary, tmp_path / "p.txt", tmp_path, "check_8db", require=model.verilate.CHECKED
                        + model.ADAPTED, adapted=True, tx_ppm=0, check_bits=1000)


def test_channel_tables_make_the_reference_exact():
    import numpy as np
    step = 1.0
    count = 3600
    time = np.arange(count) * 1e-12
    transistor = 200.0 * np.exp(-((time - 1.15e-9) / 20e-12) ** 2)
    frequency = np.arange(0, 30e9 + 1, 50e6)

    def response(delay, gain):
        return frequency, gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * 15e-12)

    responses = {loss: {code: response(1.1e-9 * loss / 14, 0.3 * (1 + 0.05 * code) * 14 / loss)
                        for code in range(8)} for loss in (8, 14)}
    table = {"pulse_mv": list(transistor), "pulse_step_ps": step}
    channels, fit = model.channel_tables(table, "title", responses, [8, 14])
    nominal, _, t_nominal = channels[14]
    assert np.allclose(nominal["peak_pulse_mv"][4 * count:5 * count], transistor, atol=1e-9)
    assert nominal["pulse_mv"] == list(transistor)
    short, title, t_short = channels[8]
    assert short["pulse_mv"] == short["peak_pulse_mv"][4 * count:5 * count]
    assert t_short < t_nominal - 0.3e-9
    assert "channel of 8 dB" in title and "not a transistor run" in title
    assert fit > 10


class FakeSetup:
    def __init__(self, *args, **kwargs):
        self.corner = "tt"


class FakeLane:
    def __init__(self, setup):
        self.s = setup

    def draw_mismatch(self):
        return 0


@pytest.mark.parametrize("args", [["--corner", "tt"], ["--corner", "tt", "--lane"]])
def test_falling_table_prints_its_count_and_nothing_else(monkeypatch, capsys, args):
    def falls(*_args, **_kwargs):
        raise model.FallingTable(63)
    monkeypatch.setattr(model.kit, "Setup", FakeSetup)
    monkeypatch.setattr(model.lanebench, "Lane", FakeLane)
    monkeypatch.setattr(model, "characterise_blocks", falls)
    assert model.main(args) == 0
    out, err = capsys.readouterr()
    figures = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    assert figures == ["falling_codes", "cpu_s"]
    assert "falling_codes = 63" in out
    assert "no other figure" in err


def test_tolerance_names_each_frequency_and_starts_at_its_limit(monkeypatch, tmp_path):
    calls = {}

    def fake(binary, params, mhz, folder, amplitudes, floor_ui):
        calls[mhz] = (floor_ui, amplitudes)
        return model.jtol.Tolerance(mhz, {1.0: 1.5, 10.0: 0.4, 50.0: 0.2}[mhz], False, [(floor_ui, True, {})])

    monkeypatch.setattr(model.jtol, "tolerance", fake)
    setup = type("Setup", (), {"workdir": tmp_path})()
    with model.concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        figures = model.tolerance(setup, "Vtb_lane", tmp_path / "p.txt", pool)
    assert figures == {"jtol_1mhz_ui": 1.5, "jtol_10mhz_ui": 0.4, "jtol_50mhz_ui": 0.2}
    assert {mhz: floor for mhz, (floor, _) in calls.items()} == {1.0: 1.0, 10.0: 0.3, 50.0: 0.3}
    assert all(floor in amplitudes for floor, amplitudes in calls.values())


def test_error_rate_without_the_checks_phase_logs_fails(tmp_path):
    setup = type("Setup", (), {"workdir": tmp_path, "corner": "tt"})()
    (tmp_path / "logic").mkdir()
    with pytest.raises(model.kit.BenchError, match="error rate"):
        model.error_rate(setup, CASES / "model_typical.txt")


def test_channel_responses_carry_the_codes_and_refuse_moving_pads():
    import numpy as np
    frequency = np.arange(0, 30e9 + 1, 50e6)
    base = 1 / (1 + 2j * np.pi * frequency * 15e-12)
    nominal = {code: (frequency, base * (1 + 0.1 * code), base) for code in range(8)}
    other = {4: (frequency, base * 1.4 * 0.5, base * 0.5)}
    found = model.channel_responses(nominal, {8: other})
    assert np.allclose(found[8][7][1], base * 1.7 * 0.5)
    assert np.allclose(found[14][2][1], base * 1.2)
    moving = dict(nominal)
    moving[0] = (frequency, base, base * 1.02)
    with pytest.raises(model.kit.BenchError, match="pads"):
        model.channel_responses(moving, {8: other})


# training with the far end sending from reset

def busy_params(tmp_path):
    """The typical set with dc 1 mV, slicer 5 offset 3 mV and the rest 0, trim 1 mV a count."""
    table = model.modelparams.read(CASES / "model_typical.txt")
    table.update(dc_mv=1.0, offset_mv=[0.0] * 5 + [3.0] + [0.0] * 2, trim_mv=[code - 63.5 for code in range(128)])
    path = tmp_path / "busy_params.txt"
    model.modelparams.write(path, table, "busy bench test")
    return path


def test_busy_run_that_faults_prints_its_figures_without_a_lock(tmp_path):
    figures = tb_figures(locked=0, fault=9, lock_us=None, bits=0, sent_errors=0, phase_low_ui=None,
                         phase_high_ui=None, **{f"trim{k}": 64 for k in range(8)})
    binary = fake_binary(tmp_path, figures)
    binary.write_text(binary.read_text().replace("#!/bin/sh\n", '#!/bin/sh\necho "$@" > args.txt\n'))
    run = model.busy_run(binary, tmp_path / "p.txt", tmp_path)
    args = (tmp_path / "args.txt").read_text().split()
    assert "+tx_during_trim" in args and f"+tx_ppm={model.PPM}" in args and f"+check_bits={model.CHECK_BITS}" in args
    found = model.busy_figures(run, busy_params(tmp_path))
    assert "busy_lock_us" not in found
    assert (found["busy_errors"], found["busy_bits"]) == (0, 0)
    assert found["busy_residual_mv"] == pytest.approx(3.0 + 1.0 + 0.5)


@pytest.mark.parametrize("codes", [(60, 70), (70, 60)])
def test_busy_figures_take_the_worst_slicer_and_the_lock(tmp_path, codes):
    trims = {f"trim{k}": 64 for k in range(8)}
    trims["trim1"], trims["trim6"] = codes
    run = tb_figures(lock_us=24.5, sent_errors=3, bits=1_000_032, **trims)
    found = model.busy_figures(run, busy_params(tmp_path))
    assert found == {"busy_lock_us": 24.5, "busy_errors": 3, "busy_bits": 1_000_032,
                     "busy_residual_mv": pytest.approx(1.0 + 6.5)}


def test_busy_figures_with_a_garbled_set_or_a_missing_code_fail(tmp_path):
    run = tb_figures(**{f"trim{k}": 64 for k in range(8)})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(busy_params(tmp_path).read_text().replace("offset_mv 3 ", "offset_mv 3 x"))
    with pytest.raises(model.kit.BenchError, match="residual"):
        model.busy_figures(run, garbled)
    del run["trim7"]
    with pytest.raises(model.kit.BenchError, match="residual"):
        model.busy_figures(run, busy_params(tmp_path))
