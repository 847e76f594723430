import math

import pytest

from rxbench import modelparams


def table(**changes):
    """A small valid parameter set."""
    values = {
        "ui_ps": 62.5,
        "pulse_step_ps": 0.5,
        "pulse_mv": [0.0] * 1000 + [100.0] + [0.0] * 1000,
        "dc_mv": 0.0,
        "short_leak": 0.97,
        "offset_mv": [0.0] * 8,
        "trim_mv": [code - 63.5 for code in range(128)],
        "noise_mv": 0.0,
        "clock_delay_ps": [0.0] * 8,
        "ring_hz": [3e9 + 1e5 * code + 2e8 * band for band in range(8) for code in range(1024)],
        "dac_jump_up_ui": [0.0] * 10,
        "dac_jump_down_ui": [0.0] * 10,
        "dac_settle_ns": 1.0,
        "jitter_ps": 0.0,
        "ring_max_hz": 0.0,
        "ring_stopped": 0.0,
        "clk2g_delay_ps": 30.0,
        "ref_hz": 500e6,
    }
    values.update(changes)
    return values


def test_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    modelparams.write(path, table(dc_mv=-1.25), "title line\nsecond line")
    lines = path.read_text().splitlines()
    assert lines[0] == "# title line" and lines[1] == "# second line"
    back = modelparams.read(path)
    assert back["dc_mv"] == -1.25
    assert back["pulse_mv"][1000] == 100.0 and len(back["pulse_mv"]) == 2001
    assert back["ring_hz"][1024] == 3.2e9


@pytest.mark.parametrize("changes", [
    {"dc_mv": math.nan},
    {"offset_mv": [0.0] * 7},
    {"pulse_mv": [100.0] * 400},
    {"trim_mv": [63.5 - code for code in range(128)]},
])
def test_write_refuses(tmp_path, changes):
    with pytest.raises(modelparams.ParameterError):
        modelparams.write(tmp_path / "p.txt", table(**changes), "t")


def test_falling_ring_code_is_written_for_the_model_to_report(tmp_path):
    ring = table()["ring_hz"]
    ring[3 * 1024 + 64], ring[3 * 1024 + 63] = ring[3 * 1024 + 63], ring[3 * 1024 + 64]
    modelparams.write(tmp_path / "p.txt", table(ring_hz=ring), "t")
    back = modelparams.read(tmp_path / "p.txt")
    assert back["ring_hz"][3 * 1024 + 64] < back["ring_hz"][3 * 1024 + 63]


def test_zero_ring_frequency_refused(tmp_path):
    ring = table()["ring_hz"]
    ring[2 * 1024 + 5] = 0.0
    with pytest.raises(modelparams.ParameterError, match="band 2"):
        modelparams.write(tmp_path / "p.txt", table(ring_hz=ring), "t")


def test_read_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "p.txt"
    with pytest.raises(modelparams.ParameterError, match="missing"):
        modelparams.read(path)
    modelparams.write(path, table(), "t")
    text = path.read_text()
    for bad in (text.replace("dc_mv 0 0", "dc_mv 0 abc"),
                text.replace("dc_mv 0 0", "dc_mv 0"),
                text.replace("pulse_mv 5 0\n", ""),
                text.replace("ref_hz 0 500000000\n", "")):
        path.write_text(bad)
        with pytest.raises(modelparams.ParameterError):
            modelparams.read(path)


def test_peak_pulses_round_trip(tmp_path):
    pulse = table()["pulse_mv"]
    peaks = [float(code) for code in range(8) for _ in pulse]
    path = tmp_path / "p.txt"
    modelparams.write(path, table(peak_pulse_mv=peaks), "t")
    back = modelparams.read(path)
    assert len(back["peak_pulse_mv"]) == 8 * len(pulse)
    assert back["peak_pulse_mv"][5 * len(pulse) + 3] == 5.0
    assert "peak_pulse_mv" not in modelparams.read(_plain(tmp_path))


def _plain(tmp_path):
    path = tmp_path / "plain.txt"
    modelparams.write(path, table(), "t")
    return path


@pytest.mark.parametrize("count", [0, 7, 8 * 2001 - 1, 8 * 2001 + 1, 9 * 2001])
def test_peak_pulses_wrong_count_refused(tmp_path, count):
    with pytest.raises(modelparams.ParameterError):
        modelparams.write(tmp_path / "p.txt", table(peak_pulse_mv=[1.0] * count), "t")


def test_peak_pulses_garbled_refused(tmp_path):
    path = tmp_path / "p.txt"
    modelparams.write(path, table(peak_pulse_mv=[1.0] * (8 * 2001)), "t")
    text = path.read_text()
    for bad in (text.replace("peak_pulse_mv 17 1\n", ""), text.replace("peak_pulse_mv 17 1\n", "peak_pulse_mv 17 nan\n")):
        path.write_text(bad)
        with pytest.raises(modelparams.ParameterError):
            modelparams.read(path)
