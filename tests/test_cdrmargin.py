import pytest

from rxbench import cdrmargin as cm

BIT = 62.5
# eye from 20 ps before the main cursor to 25 ps after it: -0.32 to +0.40 UI
EYE = {"eye_left_ps": 980.0, "eye_right_ps": 1025.0, "main_cursor_ps": 1000.0}
SAME = [5.0] * 8


def test_known_margin_on_the_early_side():
    runs = {"plus": {"phase_low_ui": -0.10, "phase_high_ui": 0.05}}
    margin, side = cm.phase_margin_ui(EYE, runs, SAME, BIT)
    assert margin == pytest.approx(0.22)
    assert side == "early"


def test_known_margin_on_the_late_side():
    runs = {"plus": {"phase_low_ui": 0.0, "phase_high_ui": 0.30}}
    margin, side = cm.phase_margin_ui(EYE, runs, SAME, BIT)
    assert margin == pytest.approx(0.10)
    assert side == "late"


def test_a_later_data_slicer_sets_the_late_margin():
    runs = {"plus": {"phase_low_ui": -0.10, "phase_high_ui": 0.05}}
    delays = [5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0 + 0.25 * BIT, 5.0]
    margin, side = cm.phase_margin_ui(EYE, runs, delays, BIT)
    assert margin == pytest.approx(0.10)
    assert side == "late"


def test_an_edge_slicer_does_not_count():
    runs = {"plus": {"phase_low_ui": -0.10, "phase_high_ui": 0.05}}
    delays = [5.0, 5.0, 5.0, 5.0 + 0.3 * BIT, 5.0, 5.0, 5.0, 5.0]
    assert cm.phase_margin_ui(EYE, runs, delays, BIT)[0] == pytest.approx(0.22)


@pytest.mark.parametrize("order", [("plus", "minus"), ("minus", "plus")])
def test_worst_run_in_either_order(order):
    table = {"plus": {"phase_low_ui": -0.05, "phase_high_ui": 0.0},
             "minus": {"phase_low_ui": -0.20, "phase_high_ui": 0.0}}
    runs = {name: table[name] for name in order}
    assert cm.phase_margin_ui(EYE, runs, SAME, BIT)[0] == pytest.approx(0.12)


def test_missing_or_garbled_input_fails():
    runs = {"plus": {"phase_low_ui": -0.1, "phase_high_ui": 0.05}}
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui({"eye_left_ps": 980.0, "main_cursor_ps": 1000.0}, runs, SAME, BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui(EYE, {"plus": {"phase_low_ui": -0.1}}, SAME, BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui(EYE, {"plus": {"phase_low_ui": 0.2, "phase_high_ui": 0.1}}, SAME, BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui(EYE, {"plus": {"phase_low_ui": "nan", "phase_high_ui": 0.1}}, SAME, BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui({**EYE, "eye_left_ps": 1010.0}, runs, SAME, BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui(EYE, runs, SAME[:7], BIT)
    with pytest.raises(cm.MarginError):
        cm.phase_margin_ui(EYE, {}, SAME, BIT)
