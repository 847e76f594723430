"""The demux bench reads each cell's clocks and select net from the demux level."""

import sys
from pathlib import Path

import pytest

from rxbench import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import demux  # noqa: E402

LEVEL = """\
* two-cell demux level for the parser
.subckt demux q0 q1 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 rst_n clk2g vdd vss
Xcell0 q0 ck4 ck6 ck2 {select0} clk2g d2g0 d2g4 vdd vss demux_cell
Xcell1 q1 ck5 ck0 ck3 sel clk2g e2g0 e2g4 vdd vss demux_cell
Xcell2 q2 ck6 ck0 ck4 sel clk2g d2g1 d2g5 vdd vss demux_cell
Xcell3 q3 ck7 ck1 ck5 sel clk2g e2g1 e2g5 vdd vss demux_cell
Xcell4 q4 ck0 ck7 ck3 sel_early clk2g d2g2 d2g6 vdd vss demux_cell
Xcell5 q5 ck1 ck0 ck4 sel clk2g e2g2 e2g6 vdd vss demux_cell
Xcell6 q6 ck2 ck1 ck5 sel clk2g d2g3 d2g7 vdd vss demux_cell
Xcell7 q7 ck3 ck2 ck6 sel clk2g e2g3 e2g7 vdd vss demux_cell
.ends demux
"""


def with_level(monkeypatch, tmp_path, text):
    (tmp_path / "demux.sp").write_text(text)
    monkeypatch.setattr(kit, "LEVELS", tmp_path)


def test_project_level_selects_early_on_ck6_and_ck7():
    wiring = demux.cell_wiring()
    for k in range(8):
        expected = "sel_early" if wiring[k][1] in (6, 7) else "sel"
        assert wiring[k][3] == expected, k
    assert wiring[0][:3] == (4, 6, 2)


def test_each_cell_keeps_its_own_select(monkeypatch, tmp_path):
    with_level(monkeypatch, tmp_path, LEVEL.format(select0="sel_early"))
    wiring = demux.cell_wiring()
    assert (wiring[0][3], wiring[1][3], wiring[4][3]) == ("sel_early", "sel", "sel_early")
    assert wiring[1][:3] == (5, 0, 3)


def test_unknown_select_net_fails(monkeypatch, tmp_path):
    with_level(monkeypatch, tmp_path, LEVEL.format(select0="clk2g"))
    with pytest.raises(kit.BenchError, match="selects on clk2g"):
        demux.cell_wiring()


def test_missing_cell_fails(monkeypatch, tmp_path):
    text = "\n".join(line for line in LEVEL.format(select0="sel").splitlines() if not line.startswith("Xcell5"))
    with_level(monkeypatch, tmp_path, text + "\n")
    with pytest.raises(kit.BenchError, match="not 0 to 7"):
        demux.cell_wiring()
