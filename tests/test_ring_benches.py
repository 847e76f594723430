import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from rxbench import kit, period, ringstep

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = load("ring")
ring_start = load("ring_start")
dac_step = load("dac_step")

RAIL = 0.55


# ring bench

def test_band_edges_follow_a_period_linear_in_band():
    periods = {band: 300e-12 - 10e-12 * band for band in range(8)}
    measured = {(0, 0): 1 / periods[0], (7, 0): 1 / periods[7], (0, 1023): 1.08 / periods[0], (7, 1023): 1.06 / periods[7]}
    low, high = ring.band_edges(measured)
    for band in range(8):
        assert low[band] == pytest.approx(1 / periods[band], rel=1e-12)
    assert high[0] == pytest.approx(measured[(0, 1023)])
    assert high[7] == pytest.approx(measured[(7, 1023)])
    # the span between is interpolated in its log, so band 3 lies between 6% and 8%
    assert 1.06 < high[3] / low[3] < 1.08


def test_nearest_point_both_sides():
    table = np.full(8 * 1024, 3e9)
    table[3 * 1024 + 700] = 4.002e9
    table[5 * 1024 + 10] = 3.997e9
    assert ring.nearest_point(table) == (3, 700)
    table[5 * 1024 + 10] = 3.9985e9
    assert ring.nearest_point(table) == (5, 10)


def test_supplies_step_every_supply():
    text = ring.supplies(-0.005)
    assert text.splitlines() == ["vddc vddc 0 {vdd+-0.005}", "vdda vdda 0 {vdd+-0.005}", "vddd vddd 0 {vdd+-0.005}"]
    assert ring.supplies() == "vddc vddc 0 {vdd}\nvdda vdda 0 {vdd}\nvddd vddd 0 {vdd}"


# start-up bench

def ring_wave(start, stop=3e-9, frequency=4e9, step=2e-12, common=False):
    """Ring node and clock waveforms that stand still until start and then oscillate."""
    time = np.arange(0.0, stop, step)
    running = time >= start
    phase = 2 * np.pi * frequency * (time - start)
    swing = np.where(running, 0.13 * np.sin(phase), 0.13)
    p0 = 0.42 + swing
    n0 = 0.42 + (swing if common else -swing)
    clock = np.where(running, np.sin(phase) > 0, True).astype(float) * RAIL
    return time, {"p0": p0, "n0": n0, "ck0": clock, "ck4": (RAIL - clock) if not common else clock}


def test_judge_start_known():
    time, wave = ring_wave(0.6e-9)
    ok, detail = ring_start.judge(time, wave, 0.25e-9, RAIL)
    assert ok
    assert "held in reset" in detail
    start = float(detail.split("start ")[1].split(" ns")[0])
    # the first crossing counts only after a half period below zero, one period after the ring starts
    assert start == pytest.approx(0.35 + 0.25, abs=0.05)


def test_judge_late_start_misses():
    time, wave = ring_wave(2.6e-9, stop=5.5e-9)
    ok, _ = ring_start.judge(time, wave, 0.25e-9, RAIL)
    assert not ok


def test_judge_common_mode_misses():
    time, wave = ring_wave(0.5e-9, common=True)
    ok, detail = ring_start.judge(time, wave, 0.25e-9, RAIL)
    assert not ok
    assert "not oscillating differentially" in detail


def test_judge_garbled_wave_fails():
    time, wave = ring_wave(0.5e-9)
    wave["p0"] = wave["p0"][:-10]
    with pytest.raises(period.PeriodError):
        ring_start.judge(time, wave, 0.25e-9, RAIL)


def test_pending_keys_and_unlisted_misses():
    keys = ring_start.pending_keys("# comment\n\nring_start_ramp   reason text\nother_row  more\n")
    assert keys == {"ring_start_ramp", "other_row"}
    misses = ["ramp_slow", "common_mode_fast", "operating_point_slow"]
    assert ring_start.unlisted(misses, keys) == ["common_mode_fast", "operating_point_slow"]
    assert ring_start.unlisted(misses, keys | {"ring_start_common_mode_fast", "ring_start_operating_point"}) == []
    assert ring_start.unlisted([], set()) == []


def test_pending_file_is_read_by_the_bench():
    assert (ROOT / "signoff" / "pending").is_file()
    assert ring_start.PENDING == ROOT / "signoff" / "pending"


# DAC step bench

def eight_phase_wave(frequency=4e9, stop=2e-9, step=1e-12, lead_ui=0.0, t_step=1e-9):
    """Eight clocks 45 degrees apart, whose phase moves ahead by lead_ui at t_step."""
    time = np.arange(0.0, stop, step)
    cycles = frequency * time + np.where(time > t_step, lead_ui / ringstep.UI_PER_CYCLE, 0.0)
    wave = {"time": time}
    for phase in range(8):
        wave[f"ck{phase}"] = RAIL * (np.sin(2 * np.pi * (cycles - phase / 8)) > 0)
    return wave


def test_phase_edges_eight_a_period():
    wave = eight_phase_wave()
    edges = dac_step.phase_edges(wave, RAIL)
    spacing = np.diff(edges)
    assert spacing == pytest.approx(np.full(spacing.size, 1 / 4e9 / 8), abs=2e-12)


@pytest.mark.parametrize("lead", [0.02, -0.02])
def test_phase_edges_give_the_jump(lead):
    wave = eight_phase_wave(lead_ui=lead)
    edges = dac_step.phase_edges(wave, RAIL)
    step = ringstep.phase_jump(edges, 1e-9, dac_step.SETTLE, dac_step.FIT, edges_per_cycle=dac_step.PHASES)
    assert step.jump_ui == pytest.approx(lead, abs=2e-3)


def test_phase_edges_missing_clock_fails():
    wave = eight_phase_wave()
    del wave["ck6"]
    with pytest.raises(KeyError):
        dac_step.phase_edges(wave, RAIL)


def test_sequence_measures_every_carry_both_ways():
    steps = [(before, after) for before, (after, measured) in zip(
        [dac_step.SEQUENCE[0]] + [code for code, _ in dac_step.SEQUENCE[1:]], dac_step.SEQUENCE[1:]) if measured]
    carries = {64 * unit for unit in range(1, 16)}
    assert {after for before, after in steps if after in carries} == carries
    assert {before for before, after in steps if before in carries} == carries
    assert any(dac_step.highest_bit(before, after) == 0 for before, after in steps)
