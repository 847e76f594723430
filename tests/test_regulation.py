import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxbench import kit, regulation

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("regulator", ROOT / "benches" / "regulator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


regulator = load_bench()


def sweep(low=1e3, high=1e9, points=20):
    decades = np.log10(high / low)
    return low * 10 ** (np.arange(int(decades * points) + 1) / points)


# rejection

def test_flat_gain_is_its_rejection():
    freqs = sweep()
    assert regulation.rejection_at(freqs, np.full(freqs.size, -40.0), 10e6) == pytest.approx(40.0)


def test_rejection_interpolates_in_log_frequency():
    freqs = np.array([1e6, 100e6])
    gain = np.array([-50.0, -30.0])
    assert regulation.rejection_at(freqs, gain, 10e6) == pytest.approx(40.0)


def test_gain_above_the_supply_is_negative_rejection():
    freqs = sweep()
    assert regulation.rejection_at(freqs, np.full(freqs.size, 6.0), 1e6) == pytest.approx(-6.0)


def test_worst_rejection_ignores_the_band_above():
    # one pole at 50 MHz lifting the rail from -50 dB, and a peak far above 20 MHz
    freqs = sweep()
    gain = -50 + 10 * np.log10(1 + (freqs / 50e6) ** 2)
    gain[freqs > 200e6] = 0.0
    expected = 50 - 10 * np.log10(1 + (20e6 / 50e6) ** 2)
    assert regulation.worst_rejection(freqs, gain, 20e6) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("where", [2e4, 5e6])
def test_worst_rejection_finds_a_dip_anywhere_below(where):
    freqs = sweep()
    gain = np.full(freqs.size, -45.0)
    gain[np.argmin(np.abs(freqs - where))] = -31.0
    assert regulation.worst_rejection(freqs, gain, 20e6) == pytest.approx(31.0)


def test_worst_rejection_takes_the_edge_of_the_band():
    freqs = np.array([1e3, 1e6, 30e6])
    gain = np.array([-50.0, -50.0, -20.0])
    edge = regulation.rejection_at(freqs, gain, 20e6)
    assert regulation.worst_rejection(freqs, gain, 20e6) == pytest.approx(edge)
    assert edge < 50.0


def test_sweep_must_start_low_and_reach_the_band_edge():
    freqs = sweep(low=1e4)
    with pytest.raises(regulation.RegulationError):
        regulation.worst_rejection(freqs, np.full(freqs.size, -40.0), 20e6)
    freqs = sweep(high=10e6)
    with pytest.raises(regulation.RegulationError):
        regulation.worst_rejection(freqs, np.full(freqs.size, -40.0), 20e6)


@pytest.mark.parametrize("freqs, gain", [
    ([1e3, 1e6, 1e9], [-40.0, np.nan, -40.0]),
    ([1e3, 1e9, 1e6], [-40.0, -40.0, -40.0]),
    ([1e3, 1e6, 1e9], [-40.0, -40.0]),
    ([], []),
    (["a", "b"], [1, 2]),
])
def test_garbled_sweeps_raise(freqs, gain):
    with pytest.raises(regulation.RegulationError):
        regulation.worst_rejection(freqs, gain, 20e6)


# load regulation

def test_falling_rail_has_negative_slope():
    current = np.linspace(1e-3, 4e-3, 11)
    rail = 0.55 - 0.8 * (current - 1e-3)
    slope, span = regulation.load_regulation(current, rail)
    assert slope == pytest.approx(-0.8)
    assert span == pytest.approx(2.4e-3)


def test_rising_rail_has_positive_slope():
    current = np.linspace(1e-3, 4e-3, 11)
    slope, _ = regulation.load_regulation(current, 0.55 + 0.3 * current)
    assert slope == pytest.approx(0.3)


def test_load_sweep_needs_three_points():
    with pytest.raises(regulation.RegulationError):
        regulation.load_regulation([1e-3, 2e-3], [0.55, 0.549])


# supply sensitivity

def test_relative_slope_in_ppm_per_mv():
    volts = np.array([0.69, 0.70, 0.71])
    current = 20e-6 * (1 + 2.5e-6 * (volts - 0.70) * 1e3)
    assert regulation.ppm_per_mv(volts, current) == pytest.approx(2.5, rel=1e-6)


def test_falling_value_gives_negative_ppm():
    volts = np.array([0.69, 0.70, 0.71])
    current = 20e-6 * (1 - 40e-6 * (volts - 0.70) * 1e3)
    assert regulation.ppm_per_mv(volts, current) == pytest.approx(-40.0, rel=1e-6)


def test_sensitivity_of_nothing_raises():
    with pytest.raises(regulation.RegulationError):
        regulation.ppm_per_mv([0.69, 0.70, 0.71], [0.0, 0.0, 0.0])
    with pytest.raises(regulation.RegulationError):
        regulation.ppm_per_mv([0.69, 0.70], [1.0, 1.0])


# settling

def test_exponential_settles_where_it_enters_the_band():
    tau = 20e-9
    time = np.linspace(0, 400e-9, 40001)
    wave = 0.55 * (1 - np.exp(-time / tau))
    expected = tau * np.log(0.55 / 0.005)
    assert regulation.settle_time(time, wave, 0.005, final=0.55) == pytest.approx(expected, rel=1e-3)
    assert regulation.settle_time(time, wave, 0.005, start=20e-9, final=0.55) == pytest.approx(expected - 20e-9, rel=1e-3)


def test_ringing_settles_after_its_last_excursion():
    time = np.linspace(0, 1e-6, 100001)
    wave = 0.55 + 0.05 * np.exp(-time / 50e-9) * np.cos(2 * np.pi * 20e6 * time)
    settled = regulation.settle_time(time, wave, 0.005, final=0.55)
    assert np.all(np.abs(wave[time >= settled] - 0.55) <= 0.005)
    assert np.abs(wave[time < settled][-1] - 0.55) > 0.005


def test_steady_wave_settles_at_once():
    time = np.linspace(0, 1e-6, 101)
    assert regulation.settle_time(time, np.full(time.size, 0.55), 0.005) == 0.0


def test_wave_still_moving_at_the_end_raises():
    time = np.linspace(0, 100e-9, 1001)
    wave = 0.55 * (1 - np.exp(-time / 40e-9))
    with pytest.raises(regulation.RegulationError):
        regulation.settle_time(time, wave, 0.005, final=0.55)
    with pytest.raises(regulation.RegulationError):
        regulation.settle_time(time, wave, 0.005)


# DAC compliance

def knee(tail, start=0.05, width=0.02, conductance=0.0):
    return 2e-3 * (1 - np.exp(-(tail - start) / width)) * (1 + conductance * (tail - 0.3))


def test_compliance_of_a_known_curve():
    tail = np.arange(0.05, 0.55, 0.0025)
    running = 0.30
    # far above the knee the line is flat, so the crossing is where the exponential reaches 0.1%
    expected = 0.05 + 0.02 * np.log(1e3)
    assert regulation.compliance(tail, knee(tail), running) == pytest.approx(expected, abs=5e-4)


def test_output_conductance_is_not_a_loss_of_compliance():
    tail = np.arange(0.05, 0.55, 0.0025)
    flat = regulation.compliance(tail, knee(tail), 0.30)
    sloped = regulation.compliance(tail, knee(tail, conductance=0.05), 0.30)
    assert sloped == pytest.approx(flat, abs=2e-3)


def test_compliance_moves_with_the_knee():
    tail = np.arange(0.05, 0.55, 0.0025)
    low = regulation.compliance(tail, knee(tail, start=0.05), 0.35)
    high = regulation.compliance(tail, knee(tail, start=0.10), 0.35)
    assert high - low == pytest.approx(0.05, abs=2e-3)


def test_running_tail_outside_the_sweep_raises():
    tail = np.arange(0.05, 0.33, 0.0025)
    with pytest.raises(regulation.RegulationError):
        regulation.compliance(tail, knee(tail), 0.30)
    with pytest.raises(regulation.RegulationError):
        regulation.compliance(tail, knee(tail), 0.02)


def test_current_that_never_falls_raises():
    tail = np.arange(0.20, 0.55, 0.0025)
    with pytest.raises(regulation.RegulationError):
        regulation.compliance(tail, np.full(tail.size, 2e-3), 0.35)


# bench input

def test_operating_line_is_read_with_the_supply_sign():
    rail, supply = regulator.parse_op("noise\nOP rail=0.548 supply=-0.00391\n")
    assert rail == pytest.approx(0.548)
    assert supply == pytest.approx(3.91e-3)


@pytest.mark.parametrize("log", ["no figures here\n", "OP rail=0.548 supply=nan?\n", "OP rail= supply=\n"])
def test_missing_or_garbled_operating_line_raises(log):
    with pytest.raises(kit.BenchError):
        regulator.parse_op(log)


def test_garbled_sweep_file_raises():
    with pytest.raises(kit.BenchError):
        kit.read_wrdata(CASES / "regulator_rejection_garbled.txt", ["gain"])


def test_saved_state_keeps_the_ring_and_drops_driven_nets():
    raw = {"v(vring)": 0.548, "v(xring.p0)": 0.4, "v(xring.tail)": 0.28, "v(vddc)": 0.7, "v(dac3_drive)": 0.7,
           "i(vddc)": -3e-3, "v(xring.xdac#internal)": 0.1}
    state = regulator.node_state(raw)
    assert state == {"vring": 0.548, "xring.p0": 0.4, "xring.tail": 0.28}


def test_saved_state_without_the_ring_raises():
    with pytest.raises(kit.BenchError):
        regulator.node_state({"v(vring)": 0.548})
    with pytest.raises(kit.BenchError):
        regulator.node_state({"v(vring)": 0.548, "v(xring.p0)": 0.4})


def test_missing_raw_state_raises(tmp_path):
    with pytest.raises(kit.BenchError):
        regulator.saved_state(tmp_path / "absent.raw")
