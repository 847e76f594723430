import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import link_budget as lb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "link_budget"


def test_known_budget():
    rows, vertical, horizontal = lb.budget(lb.gather(CASES / "good", "tt"))
    # sigma 5 mV: 300 - 2*7.034*5 - 2*2 - 2*5
    assert vertical == pytest.approx(300 - 70.34 - 4 - 10)
    # 0.1 ps a period under a 4 MHz loop at 4 GHz is 0.1 * sqrt(1000 / (16 pi)) = 0.892 ps,
    # with 0.8 ps from the supply 1.198 ps: 0.9 - 2*7.034*1.198/62.5
    assert horizontal == pytest.approx(0.9 - 14.068 * 1.19824 / 62.5, rel=1e-4)
    items = {item: value for item, value, *_ in rows}
    assert items["Random jitter of the ring under a 4 MHz loop"] == pytest.approx(0.89206, rel=1e-4)
    items = {item: value for item, value, *_ in rows}
    assert items["CTLE gain at 8 GHz"] == 11.5
    assert items["Residual offset after trim, both sides"] == -4


def test_missing_figure_bench_or_corner_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    log = tmp_path / "run" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("ber_log10 = -20\n", ""))
    with pytest.raises(lb.BudgetError, match="ber_log10"):
        lb.gather(tmp_path / "run", "tt")
    with pytest.raises(lb.BudgetError, match="missing"):
        lb.gather(CASES / "good", "ss")


def test_garbled_or_repeated_figure_fails(tmp_path):
    with pytest.raises(lb.BudgetError, match="garbled"):
        lb.read_figures(CASES / "garbled" / "lane" / "tt" / "command.log", ["eye_mv", "eye_ui"])
    twice = tmp_path / "command.log"
    twice.write_text("eye_mv = 300\neye_mv = 310\neye_ui = 0.9\n")
    with pytest.raises(lb.BudgetError, match="twice"):
        lb.read_figures(twice, ["eye_mv", "eye_ui"])
