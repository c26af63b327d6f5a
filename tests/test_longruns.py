import json
import shutil
from pathlib import Path

import pytest

from mica import longruns

CASES = Path(__file__).parent / "cases" / "long"


def test_figures_are_echo_lines_only():
    text = (CASES / "stress/sim/spec/stress/ss_cold_code_0.0/run.log").read_text()
    assert longruns.run_figures(text) == {"gap_max_v": 0.41, "vbias_end_v": 6.01, "lv_max_v": 1.31}
    assert longruns.run_cpu(text) == 2900.5
    assert longruns.run_cpu("no cpu line") is None


def test_case_record_keeps_figures_cpu_and_failures():
    record = longruns.case_record(CASES / "stress")
    assert [run["where"] for run in record["runs"]] == ["ff_hot_code_0.0", "ss_cold_code_0.0"]
    stopped, finished = record["runs"]
    # the stopped run printed a zero gap and a cpu line, neither of which is a result
    assert stopped["figures"] == {} and stopped["stopped"]
    assert finished["figures"]["lv_max_v"] == 1.31 and finished["cpu"] == 2900.5
    assert record["rows"][0] == ("stress_devices", "ss_cold code=0.0", "1.31", "V")
    assert any("timestep too small" in line for line in record["failures"])
    assert any("gave no value" in line for line in record["failures"])


def test_record_says_what_ran_what_failed_and_what_did_not(tmp_path):
    path = tmp_path / "long_runs.rst"
    longruns.write_record([longruns.case_record(CASES / "stress")], path, longruns.SUITES["long"])
    text = path.read_text()
    assert "commit abc1234" in text and "stopped with exit status 1" in text
    assert "Run ss_cold_code_0.0, CPU 2900 s:" in text and "lv_max_v 1.31" in text
    assert "Run ff_hot_code_0.0, CPU 50 s: stopped before its end or failed its own check, no figure kept." in text
    assert "Failure:" in text
    assert "wake: not run" in text and "agreement: not run" in text


def test_missing_case_file_or_values_fail(tmp_path):
    with pytest.raises(longruns.RecordError):
        longruns.case_record(tmp_path)
    copy = tmp_path / "stress"
    shutil.copytree(CASES / "stress", copy)
    (copy / "sim/spec/values.csv").unlink()
    record = longruns.case_record(copy)
    assert any("values.csv is missing" in line for line in record["failures"])
    (copy / "sim/spec/values.csv").write_text("where,value\nx,1\n")
    with pytest.raises(longruns.RecordError, match="column row"):
        longruns.read_rows(copy / "sim")


def test_unfinished_case_is_said_so(tmp_path):
    copy = tmp_path / "stress"
    shutil.copytree(CASES / "stress", copy)
    info = json.loads((copy / "case.json").read_text())
    del info["exit"], info["finished"]
    (copy / "case.json").write_text(json.dumps(info))
    assert longruns.case_record(copy)["failures"][0].startswith("still running")


def test_command_lines_carry_corners_and_sweeps():
    case = longruns.Case("x", "retn", ["tt", "ff_hot"], {"code": [0, 63]})
    assert case.runs() == 4
    words = case.command("benches/long.toml", "build/long/x/sim", 4)
    assert words[:4] == ["signoff", "sim", "benches/long.toml", "retn"]
    assert "tt,ff_hot" in words and "code=0,63" in words and words[words.index("-j") + 1] == "4"


def test_record_keeps_sections_of_cases_without_a_folder(tmp_path):
    path = tmp_path / "long_runs.rst"
    suite = longruns.SUITES["long"]
    path.write_text("Long runs\n=========\n\nintro\n\n"
                    "wake: enable to release\n-----------------------\n\nBench ``wake`` at tt, commit 1111111.\n\n"
                    "Failure: see /work/other/build/long/wake/sim/run.log\n\n"
                    "stress_old: cold start, older list\n----------------------------------\n\nBench ``stress``.\n")
    longruns.write_record([longruns.case_record(CASES / "stress")], path, suite)
    text = path.read_text()
    wake = text.index("wake: enable to release")
    assert text.index(longruns.KEPT, wake) < text.index("commit 1111111", wake)
    assert "see build/long/wake/sim/run.log" in text and "/work/other" not in text
    assert "stress_old: cold start, older list" in text
    assert "agreement: not run" in text and "stress_old: not run" not in text
    # written twice, the kept sentence stays single
    once = path.read_text()
    longruns.write_record([longruns.case_record(CASES / "stress")], path, suite)
    assert path.read_text().count(longruns.KEPT) == 2
    assert path.read_text() == once


def test_failure_lines_name_paths_from_the_checkout():
    lines = longruns.failures("settle: ngspice exited with status 1 (see /work/x2/build/long/a/run.log)\nplain line\n")
    assert lines == ["settle: ngspice exited with status 1 (see build/long/a/run.log)"]


def test_figure_names_are_not_failures_but_missed_rows_are():
    text = ("release ss_cold code=0.0: drop_mv=405.1, release_error_pct=6.52\n"
            "row release_error, missed on the schematic: 6.52 % (at most 0.81) at ss_cold code=0.0\n"
            "filter ss_hot: ngspice: Error: the held state did not settle\n")
    assert longruns.failures(text) == text.splitlines()[1:]


def test_suites_name_their_own_config_record_and_folder():
    long, crossed = longruns.SUITES["long"], longruns.SUITES["crossed"]
    assert (long.config, long.record, str(long.out)) == ("benches/long.toml", "doc/long_runs.rst", "build/long")
    assert (crossed.config, crossed.record, str(crossed.out)) == (
        "benches/crossed.toml", "doc/crossed_corners.rst", "build/crossed")
    assert all(set(case.corners) <= set(longruns.CROSSED) for case in crossed.cases)
    assert not set(longruns.CROSSED) & {"tt", "ss_cold", "ff_hot"}


def test_row_table_widens_for_long_places(tmp_path):
    record = longruns.case_record(CASES / "stress")
    record["rows"] = [("stress_devices", "ss_cold_hv code=63.0 extra", "1.31", "V")]
    lines = longruns.record_lines(record)
    rule = next(line for line in lines if line.startswith("===="))
    row = next(line for line in lines if line.startswith("stress_devices"))
    # every cell starts inside its column, so the table parses
    assert row.index("1.31") == rule.index("=", rule.index("  ", 32) + 2)


def test_run_that_failed_its_own_check_keeps_no_figure(tmp_path):
    copy = tmp_path / "stress"
    shutil.copytree(CASES / "stress", copy)
    log = copy / "sim/spec/stress/ss_cold_code_0.0/run.log"
    log.write_text("error: the held state did not settle to the operating point\n" + log.read_text())
    record = longruns.case_record(copy)
    finished = [run for run in record["runs"] if run["where"] == "ss_cold_code_0.0"][0]
    assert finished["figures"] == {} and finished["stopped"]
    assert any("own check failed (error: the held state" in line for line in record["failures"])
