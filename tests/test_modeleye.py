import shutil

import numpy as np
import pytest

from rxbench import modeleye, modelparams
from rxbench.kit import BenchError
from test_modelparams import table

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")

STEP = 0.5
UI = 62.5
CURSOR = 500.0


def triangle(grid, centre, height):
    return height * np.clip(1 - np.abs(grid - centre) / UI, 0, None)


def pulse(main=100.0, second=20.0, second_at=CURSOR + UI, third=0.0):
    grid = np.arange(0, 1200, STEP)
    return list(triangle(grid, CURSOR, main) + triangle(grid, second_at, second) + triangle(grid, CURSOR - UI, third))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path, _ = modeleye.build(tmp_path_factory.mktemp("eye_build"))
    return path


def eye(binary, tmp_path, **changes):
    path = tmp_path / "params.txt"
    modelparams.write(path, table(**changes), "test")
    return modeleye.run(binary, path)


def test_post_cursor_eye(binary, tmp_path):
    # Worst one at phase x after the cursor is (A - B)(1 - 2x/UI), and before it
    # A(1 - 2|x|/UI) - B, so with A = 100 and B = 20 the eye is 160 mV tall and
    # open from 25 ps before the cursor to 31.25 ps after it. The scan grid
    # starts from the interpolated cursor, 0.03 ps off the peak here.
    figures = eye(binary, tmp_path, pulse_mv=pulse())
    assert figures["eye_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["eye_phase_ps"] == pytest.approx(CURSOR, abs=0.1)
    assert figures["eye_left_ps"] == pytest.approx(CURSOR - 25.0, abs=0.05)
    assert figures["eye_right_ps"] == pytest.approx(CURSOR + 31.25, abs=0.05)
    assert figures["eye_ui"] == pytest.approx(0.9, abs=0.002)
    assert figures["main_cursor_mv"] == pytest.approx(100.0, abs=0.01)


def test_pre_cursor_mirrors_the_eye(binary, tmp_path):
    figures = eye(binary, tmp_path, pulse_mv=pulse(second_at=CURSOR - UI))
    assert figures["eye_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["eye_left_ps"] == pytest.approx(CURSOR - 31.25, abs=0.05)
    assert figures["eye_right_ps"] == pytest.approx(CURSOR + 25.0, abs=0.05)


def test_closed_eye(binary, tmp_path):
    figures = eye(binary, tmp_path, pulse_mv=pulse(main=100.0, second=60.0, third=60.0))
    assert figures["eye_mv"] < 0
    assert figures["eye_ui"] == 0


def test_missing_file_fails(binary, tmp_path):
    with pytest.raises(BenchError):
        modeleye.run(binary, tmp_path / "none.txt")


@pytest.mark.parametrize("old, new", [
    ("dc_mv 0 0\n", "dc_mv 0 nan\n"),
    ("dc_mv 0 0\n", "dc_mv 0\n"),
    ("dc_mv 0 0\n", "dc_mv x 0\n"),
    ("dc_mv 0 0\n", "dc_level 0 0\n"),
    ("ref_hz 0 500000000\n", ""),
])
def test_garbled_file_fails(binary, tmp_path, old, new):
    path = tmp_path / "params.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(BenchError):
        modeleye.run(binary, path)


def test_short_pulse_fails(binary, tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("pulse_mv ") or int(line.split()[1]) < 400]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        modeleye.run(binary, path)


def test_ring_dac_slip_fails(binary, tmp_path):
    # a DAC code that runs slower than the one below it must stop the eye bench
    path = tmp_path / "params.txt"
    override = tmp_path / "slip.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    override.write_text("ring_hz 2112 2.0e9\n")
    with pytest.raises(BenchError, match="falls"):
        modeleye.run(binary, path, override=override)


def test_override_replaces_entry(binary, tmp_path):
    path = tmp_path / "params.txt"
    override = tmp_path / "more.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    override.write_text("# larger main cursor\npulse_mv 1000 200\n")
    figures = modeleye.run(binary, path, override=override)
    assert figures["main_cursor_mv"] == pytest.approx(200.0, abs=1.0)


def with_peak_pulses(path, pulses):
    """Append peak_pulse_mv, code-major, to a written parameter file."""
    lines = [f"peak_pulse_mv {code * len(values) + i} {value:.9g}"
             for code, values in enumerate(pulses) for i, value in enumerate(values)]
    path.write_text(path.read_text() + "\n".join(lines) + "\n")


def test_peak_code_takes_its_own_pulse(binary, tmp_path):
    # code k has a post-cursor of 10k mV on a 100 mV cursor, so an eye of 200 - 20k
    path = tmp_path / "params.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    with_peak_pulses(path, [pulse(second=10.0 * code) for code in range(8)])
    assert modeleye.run(binary, path, peak_code=1)["eye_mv"] == pytest.approx(180.0, abs=0.1)
    assert modeleye.run(binary, path, peak_code=6)["eye_mv"] == pytest.approx(80.0, abs=0.1)
    assert modeleye.run(binary, path)["eye_mv"] == pytest.approx(160.0, abs=0.1)


def test_every_code_uses_pulse_mv_without_peak_pulses(binary, tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    assert modeleye.run(binary, path, peak_code=0)["eye_mv"] == pytest.approx(160.0, abs=0.1)
    assert modeleye.run(binary, path, peak_code=7)["eye_mv"] == pytest.approx(160.0, abs=0.1)


def test_peak_pulses_of_a_wrong_count_fail(binary, tmp_path):
    path = tmp_path / "params.txt"
    modelparams.write(path, table(pulse_mv=pulse()), "test")
    pulses = [pulse() for _ in range(8)]
    pulses[7] = pulses[7][:-1]
    with_peak_pulses(path, pulses)
    with pytest.raises(BenchError, match="peak_pulse_mv"):
        modeleye.run(binary, path, peak_code=3)
    with pytest.raises(BenchError):
        modeleye.run(binary, path, peak_code=8)
