import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from rxbench import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slicer_char = load("slicer_char")
offset = load("offset")

CELL = """.subckt pair a b vdd vss
Nleft a b vss vss nmos_slvt l=20n nfin=8
Nright b a vss vss nmos_slvt l=20n nfin=2
.ends pair
"""


def pwl_points(text):
    numbers = [float(value) for value in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# ramp stimulus

def test_ramp_reaches_each_level_at_its_edge():
    count, start, stop, common_mode = 13, -2.4e-3, 2.4e-3, 0.48
    edges = slicer_char.ramp_edges(count)
    plus = pwl_points(slicer_char.ramp_source(start, stop, count, common_mode, +1))
    minus = pwl_points(slicer_char.ramp_source(start, stop, count, common_mode, -1))
    difference = np.interp(edges, *plus) - np.interp(edges, *minus)
    middle = 0.5 * (np.interp(edges, *plus) + np.interp(edges, *minus))
    assert np.allclose(difference[slicer_char.LEAD_CYCLES:], np.linspace(start, stop, count), atol=1e-9)
    assert np.allclose(difference[:slicer_char.LEAD_CYCLES], start - 0.2e-3, atol=1e-9)
    assert np.allclose(middle, common_mode, atol=1e-9)
    assert edges[1] - edges[0] == pytest.approx(250e-12)


def test_ramp_corners_stay_off_the_rising_edges():
    count = 11
    edges = np.array(slicer_char.ramp_edges(count))
    times, _ = pwl_points(slicer_char.ramp_source(-1.5e-3, 1.5e-3, count, 0.5, +1))
    for time in times[1:]:
        assert np.abs(edges - time).min() == pytest.approx(125e-12)


# windows and decks

def test_linked_windows_share_one_grid():
    pitch = 0.3e-3
    windows = slicer_char.grid_windows([0.0, 1.0e-3], pitch)
    # origin 0.5 mV, so the windows sit at -0.1 mV and 1.1 mV, four levels apart
    assert windows == pytest.approx([-0.1e-3, 1.1e-3])
    assert slicer_char.grid_windows([2.0e-3], pitch) == pytest.approx([2.0e-3])


def test_bad_grid_fails():
    with pytest.raises(kit.BenchError):
        slicer_char.grid_windows([], 0.3e-3)
    with pytest.raises(kit.BenchError):
        slicer_char.grid_windows([0.0, 1e-3], -0.3e-3)


def test_decks_keep_links_whole():
    sizes = {"a": 2, "b": 1, "c": 1, "d": 3, "e": 1}
    assert slicer_char.deck_groups(sizes, 2) == [["a"], ["b", "c"], ["d"], ["e"]]
    assert slicer_char.deck_groups(sizes, 4) == [["a", "b", "c"], ["d", "e"]]
    with pytest.raises(kit.BenchError):
        slicer_char.deck_groups(sizes, 0)


# draws by instance

def test_draw_follows_the_seed_not_the_instance():
    text = CELL + "xone a b vdd 0 pair\nxtwo c d vdd 0 pair\nxthree e f vdd 0 pair\n"
    table = slicer_char.draw_table(text, {"xone": ("s1", "xpair"), "xtwo": ("s1", "xpair"), "xthree": ("s2", "xpair")})
    assert table["n.xone.nleft"] == table["n.xtwo.nleft"] != table["n.xthree.nleft"]
    assert table["n.xone.nleft"] != table["n.xone.nright"]
    table = slicer_char.draw_table(text, {"xone": (None, "xpair"), "xtwo": ("s1", "xpair"), "xthree": ("s1", "xpair")})
    assert table["n.xone.nleft"] == 0.0 and table["n.xtwo.nleft"] != 0.0


def test_transistor_outside_the_drawn_instances_fails():
    text = CELL + "xone a b vdd 0 pair\nxtwo c d vdd 0 pair\n"
    with pytest.raises(kit.BenchError):
        slicer_char.draw_table(text, {"xone": ("s1", "xpair")})


# counter and thresholds

def test_counter_ends_within_one_step_of_the_crossing():
    thresholds = (12.2 - 0.9 * (np.arange(128) - 63.5)) * 1e-3
    # 0.05 mV at code 77, -0.85 mV at code 78
    assert offset.counter_result(thresholds) == (77, False)
    # 0.85 mV at code 49, -0.05 mV at code 50
    assert offset.counter_result(thresholds - 24.4e-3) == (49, False)


def test_dither_codes_are_both_codes_or_the_rail():
    assert offset.dither_codes(77, False) == [77, 78]
    assert offset.dither_codes(127, True) == [127]
    assert offset.dither_codes(0, True) == [0]


def test_trim_of_the_wrong_sign_runs_to_a_rail():
    thresholds = (12.2 - 0.9 * (np.arange(128) - 63.5)) * 1e-3
    assert offset.counter_result(-thresholds)[1]


def test_counter_past_the_range_reports_a_rail():
    assert offset.counter_result(np.full(128, 0.2)) == (127, True)
    assert offset.counter_result(np.full(128, -0.2)) == (0, True)


def test_draw_curve_passes_through_measured_codes():
    voltage = 4.5e-3 * (np.arange(128) - 63.5)
    shape = -0.24 * voltage
    measured = {64: 5e-3, 80: -1e-3, 81: -2.5e-3}
    curve = offset.draw_curve(voltage, shape, measured)
    for code, value in measured.items():
        assert curve[code] == pytest.approx(value)
    # held beyond the outermost codes, so the shape's slope carries on
    assert curve[100] - curve[81] == pytest.approx(shape[100] - shape[81])
    assert curve[10] - curve[64] == pytest.approx(shape[10] - shape[64])


def test_nominal_curve_needs_a_rising_trim_voltage():
    voltage = 4.5e-3 * (np.arange(128) - 63.5)
    anchors = {0: 69e-3, 64: -0.5e-3, 127: -69e-3}
    assert offset.nominal_curve(voltage, anchors)[64] == pytest.approx(-0.5e-3)
    voltage[127] = voltage[0]
    with pytest.raises(kit.BenchError):
        offset.nominal_curve(voltage, anchors)
