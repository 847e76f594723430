import importlib.util
import sys
from pathlib import Path

import pytest

from rxbench import kit, rl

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


# peaking over the codes

def test_code_figures_known_answer():
    figures = ctle_ac.code_figures(dict(enumerate([4.0, 6.0, 8.0, 10.0, 12.0, 13.0, 15.0, 17.0])))
    assert figures["peaking_step_min_db"] == pytest.approx(1.0)
    assert figures["peaking_low_db"] == pytest.approx(4.0)
    assert figures["peaking_high_db"] == pytest.approx(17.0)


@pytest.mark.parametrize("values, least", [
    ([4.0, 4.4, 7.0, 9.0, 11.0, 13.0, 15.0, 17.0], 0.4),
    ([4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 16.7], 0.7),
])
def test_least_step_found_at_either_end(values, least):
    assert ctle_ac.code_figures(dict(enumerate(values)))["peaking_step_min_db"] == pytest.approx(least)


def test_peaking_that_falls_gives_a_negative_step():
    values = [4.0, 6.0, 8.0, 7.5, 12.0, 14.0, 16.0, 17.0]
    assert ctle_ac.code_figures(dict(enumerate(values)))["peaking_step_min_db"] == pytest.approx(-0.5)


def test_code_figures_without_a_code_fail():
    with pytest.raises(ValueError, match="codes"):
        ctle_ac.code_figures(dict(enumerate([4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0])))


def test_code_figures_with_a_non_number_fail():
    with pytest.raises(ValueError, match="non-numbers"):
        ctle_ac.code_figures(dict(enumerate([4.0, 6.0, float("nan"), 10.0, 12.0, 14.0, 16.0, 17.0])))


# tail margins over every run

def margins_over_runs(value, low=None):
    margins = {}
    for name, _, _ in ctle_ac.TAILS:
        for code, low_bias in ctle_ac.RUNS:
            margins[f"{name}_{rl.run_label(code, low_bias)}"] = value
    if low is not None:
        margins[low[0]] = low[1]
    return margins


@pytest.mark.parametrize("run", ["stage2n_c4", "stage2n_low_c7"])
def test_least_margin_found_in_the_first_and_the_last_run(run):
    least = ctle_ac.least_margins(margins_over_runs(100.0, (run, 12.0)))
    assert least["stage2n"] == pytest.approx(12.0)
    assert least["stage1p"] == pytest.approx(100.0)


def test_margins_with_a_run_missing_fail():
    margins = margins_over_runs(100.0)
    del margins["stage1p_low_c3"]
    with pytest.raises(ValueError, match="stage1p"):
        ctle_ac.least_margins(margins)


def test_runs_cover_every_code_in_both_modes():
    assert sorted(ctle_ac.RUNS) == sorted((code, low) for code in range(8) for low in (False, True))
    assert ctle_ac.RUNS[0] == (ctle_ac.PEAK_RESET, False)
    assert set(ctle_ac.SWEPT) >= {(code, False) for code in range(8)} | {(0, True), (1, True)}


# operating points

LOG = """operating c4 supply_ma 5.2 input_cm 0.455 middle_cm 0.519 output_cm 0.503
operating low_c0 supply_ma 3.6 input_cm 0.455 middle_cm 0.605 output_cm 0.545
"""


def test_operating_point_of_each_run():
    assert ctle_ac.operating_point(LOG, "c4")["supply_ma"] == pytest.approx(5.2)
    assert ctle_ac.operating_point(LOG, "low_c0")["output_cm"] == pytest.approx(0.545)


@pytest.mark.parametrize("log", [
    LOG.replace("operating c4", "operating c5"),
    LOG + LOG.splitlines()[0] + "\n",
    LOG.replace("0.503", "nan"),
    LOG.replace("output_cm 0.503", "output_cm"),
    LOG.replace("middle_cm 0.519 ", ""),
])
def test_missing_repeated_or_garbled_operating_point_fails(log):
    with pytest.raises(kit.BenchError):
        ctle_ac.operating_point(log, "c4")


def test_deck_starts_at_the_reset_code_and_alters_every_run():
    text = ctle_ac.deck(FakeSetup())
    assert "vpeak2 peak2 0 0.7" in text and "vpeak0 peak0 0 0" in text and "vlowbias lowbias 0 0" in text
    assert text.count("\nop\n") == len(ctle_ac.RUNS)
    assert text.count("\nac dec") == len(ctle_ac.SWEPT) + len(ctle_ac.LEAK_RUNS)
    assert "alter vpeak0 0.7\nalter vpeak1 0.7\nalter vpeak2 0.7\nalter vlowbias 0\n" in text
    assert "alter vpeak0 0\nalter vpeak1 0\nalter vpeak2 0\nalter vlowbias 0.7\n" in text


def test_leak_runs_close_the_short_at_the_reset_code_and_open_it_again():
    text = ctle_ac.deck(FakeSetup())
    leak = text[text.index("alter vshort 0\nac dec"):]
    assert leak.index("wrdata ctle_leak_open.txt") < leak.index("alter vshort 0.7") < leak.index(
        "wrdata ctle_leak_closed.txt")
    assert text.rstrip().endswith("alter vshort 0\n.endc\n.end")
    reset = text[:text.index("alter vshort 0\nac dec")]
    assert reset.endswith("alter vpeak0 0\nalter vpeak1 0\nalter vpeak2 0.7\nalter vlowbias 0\n")
