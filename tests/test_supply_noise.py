import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from rxbench import ber, modelparams

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SOURCES = [ROOT / "model" / "lane_params.sv", ROOT / "model" / "lane_ring.sv", ROOT / "model" / "lane_phase_log.sv",
           Path(__file__).parent / "supply_noise_tb.sv"]
LOW, HIGH, SUPPLY = 1e5, 1e8, 5.0
NOISE = {"slicer_noise_mv": 0.0, "supply_ppm_per_mv": 10.0, "supply_noise_mv": SUPPLY,
         "supply_noise_low_hz": LOW, "supply_noise_high_hz": HIGH, "jitter_ps": 0.0}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_build")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "supply_noise_tb",
               "-Mdir", str(folder), "-o", "Vsupply", "-CFLAGS", "-O1"] + [str(path) for path in SOURCES]
    proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    assert proc.returncode == 0, proc.stdout.decode(errors="replace")[-2000:]
    return folder / "Vsupply"


def without_group(folder):
    """The typical set less its slicer and supply noise keys."""
    path = folder / "model_typical_quiet.txt"
    lines = (CASES / "model_typical.txt").read_text().splitlines()
    path.write_text("".join(line + "\n" for line in lines if line.split(" ", 1)[0] not in modelparams.NOISE_KEYS))
    return path


def run(binary, folder, keys, run_us=1000.0, edge_us=50.0, phase_log=None):
    override = folder / "noise.txt"
    override.write_text("".join(f"{key} 0 {value:g}\n" for key, value in keys.items()))
    extra = [f"+phase_log={phase_log}"] if phase_log else []
    return subprocess.run([str(binary), f"+params={without_group(folder)}", f"+override={override}",
                           f"+out={folder / 'run'}", f"+run_us={run_us}", f"+edge_us={edge_us}"] + extra,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)


@pytest.fixture(scope="module")
def noise(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_run")
    proc = run(binary, folder, NOISE, run_us=2000.0)
    assert proc.returncode == 0, proc.stdout.decode(errors="replace")[-2000:]
    edges = np.loadtxt(folder / "run_edges.csv", delimiter=",", skiprows=1)
    blocks = np.loadtxt(folder / "run_blocks.csv", delimiter=",", skiprows=1)
    return edges, blocks


def band_ratio(frequency, density, low, high, corner_low=LOW):
    """Measured over expected density, averaged over a band."""
    inside = (frequency >= low) & (frequency < high)
    expected = ber.supply_density(frequency[inside], SUPPLY, (corner_low, HIGH))
    return density[inside].mean() / expected.mean()


def test_rms_of_the_supply_noise(noise):
    edges, _ = noise
    assert edges[100:, 1].std() == pytest.approx(ber.supply_rms_mv(SUPPLY), rel=0.02)


def test_flat_density_and_upper_corner(noise):
    edges, blocks = noise
    frequency, density = signal.welch(blocks[:, 1], fs=1 / (np.diff(blocks[:, 0]).mean() * 1e-12), nperseg=2 ** 13)
    # block means of 64 edges lose 1% at 5 MHz
    assert band_ratio(frequency, density, 1e6, 5e6) == pytest.approx(1.0, abs=0.04)
    frequency, density = signal.welch(edges[100:, 1], fs=1 / (np.diff(edges[:, 0]).mean() * 1e-12), nperseg=2 ** 14)
    assert band_ratio(frequency, density, 70e6, 140e6) == pytest.approx(1.0, abs=0.04)
    assert band_ratio(frequency, density, 2e6, 20e6) == pytest.approx(1.0, abs=0.06)


def test_lower_corner(noise):
    _, blocks = noise
    frequency, density = signal.welch(blocks[:, 1], fs=1 / (np.diff(blocks[:, 0]).mean() * 1e-12), nperseg=2 ** 13)
    assert band_ratio(frequency, density, 30e3, 300e3) == pytest.approx(1.0, abs=0.1)
    # the same band would read 30% high or more against a corner at twice the frequency
    assert band_ratio(frequency, density, 30e3, 300e3, corner_low=2 * LOW) > 1.3


def test_ring_period_follows_the_supply(noise):
    edges, _ = noise
    supply, period = edges[100:, 1], edges[100:, 2]
    slope = np.polyfit(supply, period / period.mean() - 1, 1)[0]
    assert slope == pytest.approx(-10e-6, rel=0.02)


def test_part_of_the_noise_group_is_refused(binary, tmp_path):
    keys = {key: value for key, value in NOISE.items() if key != "supply_noise_low_hz"}
    proc = run(binary, tmp_path, keys, run_us=0.01)
    assert proc.returncode != 0
    assert b"give all or none" in proc.stdout


def test_a_set_without_the_group_injects_no_supply_noise(binary, tmp_path):
    proc = run(binary, tmp_path, {"jitter_ps": 0.0}, run_us=1.0, edge_us=1.0)
    assert proc.returncode == 0
    assert b"no slicer or supply noise keys" in proc.stdout
    edges = np.loadtxt(tmp_path / "run_edges.csv", delimiter=",", skiprows=1)
    assert np.all(edges[:, 1] == 0)
    assert np.ptp(edges[10:, 2]) < 1e-6


def test_phase_log_once_a_word(binary, tmp_path):
    proc = run(binary, tmp_path, {"jitter_ps": 0.0}, run_us=1.0, edge_us=1.0, phase_log=tmp_path / "phase.csv")
    assert proc.returncode == 0
    lines = (tmp_path / "phase.csv").read_text().splitlines()
    assert lines[0] == ber.PHASE_LOG_HEADER
    rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    # every eighth falling edge, with the phase set at the rising edge before it
    assert len(rows) > 100
    steps = np.diff(rows[:, 1])
    assert steps[steps > 0] == pytest.approx(0.008, abs=1e-6)
    assert np.all((steps > 0) | (rows[1:, 1] < 0.008))
    assert np.diff(rows[:, 0]) == pytest.approx(np.median(np.diff(rows[:, 0])), rel=0.01)
    assert ber.read_phase_log(tmp_path / "phase.csv", 0.0).size == len(rows)
