import importlib.util
import sys
from pathlib import Path

import pytest

from rxbench import kit

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("ctle_bench", ROOT / "benches" / "ctle_ac.py")
ctle_ac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctle_ac)

CELLS_WITHOUT_SLICER = "".join(
    f".subckt {cell} a b\n.ends {cell}\n" for cell in ctle_ac.CELLS if cell != "slicer"
)


class FakeSetup:
    vdd = 0.7

    def includes(self, levels=()):
        return "* includes\n"


def test_deck_loads_the_ctle_with_eight_slicers():
    text = ctle_ac.deck(FakeSetup())
    slicers = [line for line in text.splitlines() if line.lower().startswith("xslicer")]
    assert len(slicers) == 8
    assert all(line.split()[1:3] == ["outp", "outn"] for line in slicers)
    assert "10f" not in text


def test_netlist_with_every_cell_passes():
    ctle_ac.require_cells(CELLS_WITHOUT_SLICER + ".SUBCKT Slicer a b\n.ends\n", ctle_ac.CELLS)


def test_netlist_without_the_slicer_fails():
    with pytest.raises(kit.BenchError, match="slicer"):
        ctle_ac.require_cells(CELLS_WITHOUT_SLICER, ctle_ac.CELLS)


def test_missing_slicer_under_signoff_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(kit.header_text("tt"))
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(CELLS_WITHOUT_SLICER)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["ctle_ac.py"])
    with pytest.raises(SystemExit) as failure:
        ctle_ac.main()
    assert "slicer" in str(failure.value.code)
    assert not (tmp_path / "ctle_ac.sp").exists()


def test_missing_slicer_file_fails(tmp_path, monkeypatch):
    spice = tmp_path / "spice"
    spice.mkdir()
    for cell in ctle_ac.CELLS:
        if cell != "slicer":
            (spice / f"{cell}.sp").write_text(f".subckt {cell} a b\n.ends {cell}\n")
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setattr(kit, "SPICE", spice)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["ctle_ac.py", "--corner", "tt"])
    with pytest.raises(SystemExit) as failure:
        ctle_ac.main()
    assert "slicer" in str(failure.value.code)
