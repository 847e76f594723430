import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxbench import kit, prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = 62.5e-12
T_FIRST = 0.5e-9
LATENCY = 1.0e-9
VDD = 0.7


def synthetic_run(flip=None, swap_edges=False, delay_words=3):
    """Waveforms of an ideal lane: known eye, ideal clocks, d2g and e2g carrying the bits sent."""
    bits = prbs.prbs7(lane.PREAMBLE + lane.COMPARED)
    step = 0.5e-12
    time = np.arange(0.0, T_FIRST + LATENCY + (len(bits) + 40) * UI, step)

    # slicer input, 0.4 V peak to peak, 60 ps ramps so the eye peaks at the bit centre
    first_edge = T_FIRST + LATENCY - 0.5 * UI
    index = np.floor((time - first_edge) / UI).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), np.take(np.array(bits) * 2 - 1, np.clip(index, 0, len(bits) - 1)), 0)
    kernel = np.ones(int(60e-12 / step)) / int(60e-12 / step)
    diff = 0.2 * np.convolve(level, kernel, mode="same")

    # ck0 rises at the centre of every fourth bit
    ck_phase = ((time - (T_FIRST + LATENCY)) / (4 * UI)) % 1.0
    ck0 = np.where(ck_phase < 0.5, VDD, 0.0)

    # clk2g rises every eight bits, lines change half a period before
    word_phase = (time / (8 * UI)) % 1.0
    clk2g = np.where(word_phase < 0.5, VDD, 0.0)
    word = np.floor(time / (8 * UI) - 0.5).astype(int)
    received = np.array(([0] * 8 * delay_words) + list(bits) + [0] * 64)
    if flip is not None:
        received[8 * delay_words + flip] ^= 1
    data = {"time": time, "slp": 0.5 + diff / 2, "sln": 0.5 - diff / 2, "ck0": ck0, "clk2g": clk2g}
    for line in range(8):
        positions = np.clip(word * 8 + line, 0, len(received) - 1)
        data[f"d2g{line}"] = received[positions] * VDD
        edge_line = (line + 4) % 8 if swap_edges else line
        data[f"e2g{line}"] = received[np.clip(word * 8 + edge_line, 0, len(received) - 1)] * VDD
    data["ia"] = np.full_like(time, -1e-3)
    data["ic"] = np.full_like(time, -0.5e-3)
    data["id"] = np.zeros_like(time) - 1e-9
    return bits, data


def test_clean_run_reads_known_figures():
    bits, data = synthetic_run()
    result = lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)
    assert result["errors"] == 0
    assert result["bits"] == 127
    assert result["eye_mv"] == pytest.approx(400, abs=5)
    assert result["eye_ui"] > 0.8
    assert result["edge_errors"] == 0
    assert abs(result["phase_first_ui"]) < 0.05 and abs(result["phase_last_ui"]) < 0.05
    assert result["split"]["vdda"] == pytest.approx(0.7 * 1e-3 * UI * 1e12, rel=0.01)
    assert result["split"]["vddc"] == pytest.approx(0.7 * 0.5e-3 * UI * 1e12, rel=0.01)
    assert result["energy_pj"] == pytest.approx(0.7 * 1.5e-3 * UI * 1e12, rel=0.01)


def test_one_wrong_bit_is_one_error():
    bits, data = synthetic_run(flip=lane.PREAMBLE + 40)
    assert lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)["errors"] == 1


def test_bit_outside_the_compared_window_is_not_counted():
    bits, data = synthetic_run(flip=10)
    assert lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)["errors"] == 0


def test_swapped_edge_halves_are_caught():
    bits, data = synthetic_run(swap_edges=True)
    assert lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)["edge_errors"] > 10


def test_inverted_data_is_not_corrected():
    bits, data = synthetic_run()
    for line in range(8):
        data[f"d2g{line}"] = VDD - data[f"d2g{line}"]
    assert lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)["errors"] > 40


def test_sampling_half_a_bit_late_shows_in_the_phase():
    bits, data = synthetic_run()
    shift = int(round(0.25 * UI / 0.5e-12))
    data["ck0"] = np.roll(data["ck0"], shift)
    result = lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)
    assert result["phase_first_ui"] == pytest.approx(0.25, abs=0.03)


def run_bench(env_changes):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_changes)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_header_fails(tmp_path):
    proc = run_bench({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)})
    assert proc.returncode != 0
    assert "missing" in proc.stderr
    assert "errors =" not in proc.stdout


def test_unknown_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    proc = run_bench({"SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(header), "SIGNOFF_DIR": str(tmp_path)})
    assert proc.returncode != 0
    assert "unknown corner" in proc.stderr


def test_garbled_waveform_fails():
    with pytest.raises(kit.BenchError):
        kit.read_wrdata(CASES / "garbled_wave.txt", ["slp", "sln"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(kit.BenchError):
        kit.read_wrdata(tmp_path / "absent.txt", ["slp"])


@pytest.mark.parametrize("log", [
    "Error: Transient op failed, timestep too small\n",
    "tran simulation(s) aborted\n",
    "Error: unknown subckt: xlane.xring\n",
])
def test_failed_run_in_the_log_fails_with_exit_zero(log):
    with pytest.raises(kit.BenchError):
        kit.check_log("case", 0, log)


def test_failed_run_by_exit_code_fails():
    with pytest.raises(kit.BenchError):
        kit.check_log("case", 1, "")


def test_clean_log_passes():
    kit.check_log("case", 0, "Note: Simulation executed from .control section\n")


# reduced decks read from rx_lane

def test_ring_level_takes_the_regulator_with_the_ring(monkeypatch):
    monkeypatch.setattr(lane.kit, "LEVELS", CASES / "levels_regulated")
    assert lane.ring_level() == (("xreg", "xring"), "vring")
    assert lane.keep("ring") == ("xbias", "xreg", "xring", "croute")
    assert lane.ring_nodes() == ("xlane.xreg.", "xlane.xring.", "xlane.vring")
    assert lane.keep("clock") == ("xterm", "xctle", "xbias", "xslicer0", "xreg", "xring", "croute0")


def test_ring_level_on_the_supply_itself(monkeypatch):
    monkeypatch.setattr(lane.kit, "LEVELS", CASES / "levels_plain")
    assert lane.ring_level() == (("xring",), "vddc")
    assert "xreg" not in lane.keep("clock")


def test_bias_outputs_without_their_load_are_loaded(monkeypatch):
    monkeypatch.setattr(lane.kit, "LEVELS", CASES / "levels_regulated")
    assert lane.open_bias("front") == ["ibdac", "ibreg"]
    assert lane.open_bias("ring") == []
    assert lane.open_bias("clock") == []
    assert lane.open_bias("slicers") == []
    assert lane.extra_ports("bare_front")[-18:-16] == ["ibdac", "ibreg"]


def test_lane_without_a_ring_fails(monkeypatch):
    monkeypatch.setattr(lane.kit, "LEVELS", CASES / "levels_no_ring")
    with pytest.raises(kit.BenchError):
        lane.keep("ring")


def test_missing_levels_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(lane.kit, "LEVELS", tmp_path)
    with pytest.raises(OSError):
        lane.keep("clock")


def test_ring_start_puts_the_high_nodes_at_the_rail():
    cards = lane.ring_start(0.55)
    assert ".ic v(xlane.xring.p0)=0.55\n" in cards and ".ic v(xlane.xring.n3)=0.55\n" in cards
    assert ".ic v(xlane.xring.n0)=0.25\n" in cards and ".ic v(xlane.xring.p3)=0.25\n" in cards
    assert cards.count(".ic") == 8


def test_lane_state_leaves_the_trim_network_out():
    state = {"v(xlane.xring.p0)": 0.5, "v(xlane.trp3)": 0.2, "v(xlane.xmux3.coarse)": 0.1, "v(xlane.slp)": 0.45,
             "v(padp)": 0.4}
    assert lane.lane_state(state) == {"v(xlane.xring.p0)": 0.5, "v(xlane.slp)": 0.45, "v(padp)": 0.4}
    assert kit.ic_lines(lane.lane_state(state)) == ".ic v(xlane.xring.p0)=0.5\n.ic v(xlane.slp)=0.45\n"


def test_sampling_phase_reads_the_clock_at_half_its_rail():
    bits, data = synthetic_run()
    # ck0 swinging to 0.55 V on 40 ps edges: read at half of 0.7 V it crosses
    # (0.35 - 0.275) / 0.55 of an edge late
    step = data["time"][1] - data["time"][0]
    width = int(round(40e-12 / step))
    data["ck0"] = np.convolve(data["ck0"] * 0.55 / VDD, np.ones(width) / width, mode="same")
    at_rail = lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY, rail=0.55)
    at_vdd = lane.analyse(VDD, bits, data, UI, T_FIRST, LATENCY)
    assert at_rail["phase_first_ui"] == pytest.approx(0.0, abs=0.03)
    late = (0.35 - 0.275) / 0.55 * 40e-12 / UI
    assert at_vdd["phase_first_ui"] - at_rail["phase_first_ui"] == pytest.approx(late, abs=0.005)


def test_codes_drive_the_peaking_pins_at_the_reset_code():
    pins = lane.Codes().pins(0.7)
    assert lane.PEAK_RESET == 4
    assert (pins["peak0"], pins["peak1"], pins["peak2"], pins["lowbias"]) == (0.0, 0.0, 0.7, 0.0)


def test_codes_drive_a_peaking_code_and_short_reach():
    pins = lane.Codes(peak=6, low_bias=True).pins(0.7)
    assert (pins["peak0"], pins["peak1"], pins["peak2"], pins["lowbias"]) == (0.0, 0.7, 0.7, 0.7)


def test_every_control_port_of_the_lane_is_driven():
    driven = set(lane.Codes().pins(0.7)) | {"short", "rst_n", "iref", "vdda", "vddc", "vddd", "vss", "padp", "padn"}
    outputs = {f"d2g{i}" for i in range(8)} | {f"e2g{i}" for i in range(8)} | {"clk2g"}
    assert set(lane.lane_ports()) == driven | outputs


# option sets of a whole-lane run

class WholeLane(lane.Lane):
    """A lane whose runs fail for the option sets named in `failing`."""

    def __init__(self, failing):
        self.failing = failing
        self.tried = []

    def deck(self, title, kind, body, control, ic="", draw=True, options=""):
        return options

    def run(self, name, deck, kind, draw=True):
        self.tried.append(deck)
        if deck in self.failing:
            raise kit.BenchError("no operating point")
        return "log"


def test_whole_run_takes_the_first_option_set_that_runs():
    first = WholeLane(failing=())
    assert first.run_whole("clock", "clock", "", "", "") == "log"
    assert first.tried == [lane.WHOLE_LANE_OPTIONS]
    last = WholeLane(failing=(lane.WHOLE_LANE_OPTIONS, lane.WHOLE_LANE_FALLBACK))
    assert last.run_whole("clock", "clock", "", "", "") == "log"
    assert last.tried == [lane.WHOLE_LANE_OPTIONS, lane.WHOLE_LANE_FALLBACK, lane.WHOLE_LANE_LAST]
    assert "klu" not in lane.WHOLE_LANE_LAST


def test_whole_run_fails_when_every_option_set_fails():
    none = WholeLane(failing=(lane.WHOLE_LANE_OPTIONS, lane.WHOLE_LANE_FALLBACK, lane.WHOLE_LANE_LAST))
    with pytest.raises(kit.BenchError):
        none.run_whole("clock", "clock", "", "", "")
    assert len(none.tried) == 3
