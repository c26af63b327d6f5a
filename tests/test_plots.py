import shutil
from pathlib import Path

import pytest

from mica import plots

CASES = Path(__file__).parent / "cases" / "plots"


def test_every_curve_is_written(tmp_path):
    assert plots.main(["--run", str(CASES), "--out", str(tmp_path)]) == 0
    names = sorted(path.name for path in tmp_path.glob("*.png"))
    assert names == ["datasheet_output.png", "datasheet_ripple.png", "datasheet_startup.png", "datasheet_tail.png"]


def test_transistor_points_are_read_per_code():
    points = plots.transistor_outputs(CASES / "spec" / "settle" / "tt" / "command.log")
    assert points == {0: 5.991, 63: 9.982}


@pytest.mark.parametrize("name, text", [("steps.csv", "code,vreg_v,vbias_v,pad_v,step_db\n0,0.4,6.0,x,\n"),
                                        ("steps.csv", "code,vreg_v,vbias_v,step_db\n0,0.4,6.0,\n"),
                                        ("tail.csv", "")])
def test_garbled_or_short_tables_are_refused(tmp_path, name, text):
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    (run / "spec" / "model" / "tt" / "icarus" / "model" / name).write_text(text)
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "out")]) == 1


def test_missing_settle_figures_are_refused(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES, run)
    (run / "spec" / "settle" / "tt" / "command.log").write_text("vout_code0_v = 5.991\n")
    assert plots.main(["--run", str(run), "--out", str(tmp_path / "out")]) == 1
