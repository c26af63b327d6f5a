import pytest

from mica import cputime


def write_log(root, bench, corner, text):
    folder = root / "mica_lift" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_last_total_is_taken():
    text = "Total elapsed time (seconds) = 1.5 \nstuff\nTotal elapsed time (seconds) = 12.25 \n"
    assert cputime.run_seconds(text) == 12.25


def test_missing_line_raises():
    with pytest.raises(ValueError):
        cputime.run_seconds("Total analysis time (seconds) = 3.0\n")


def test_garbled_number_raises():
    with pytest.raises(ValueError):
        cputime.run_seconds("Total elapsed time (seconds) = abc\n")


@pytest.mark.parametrize("first, second", [(3.0, 30.0), (30.0, 3.0)])
def test_longest_run_in_either_order(tmp_path, capsys, first, second):
    write_log(tmp_path, "settle", "tt", f"Total elapsed time (seconds) = {first} \n")
    write_log(tmp_path, "wake", "tt", f"Total elapsed time (seconds) = {second} \n")
    assert cputime.main([str(tmp_path)]) == 0
    longest = "settle" if first > second else "wake"
    assert f"longest run: {longest} at tt, 30.0 s" in capsys.readouterr().out


def test_log_without_total_fails(tmp_path):
    write_log(tmp_path, "settle", "tt", "no totals here\n")
    assert cputime.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1


def write_command_bench(root, runs):
    """A settle command bench at tt whose runs sit in the given subfolders."""
    folder = root / "mica_lift" / "spec" / "settle" / "tt"
    for name, seconds in runs:
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(f"Total elapsed time (seconds) = {seconds} \n")
    (folder / "command.log").write_text("vout_code0_v = 6.0\n")


def test_command_bench_runs_are_added_and_total_printed(tmp_path, capsys):
    write_command_bench(tmp_path, [("code0", 100.0), ("code63", 250.0), ("gate", 2.5)])
    write_log(tmp_path, "pump", "tt", "Total elapsed time (seconds) = 50.0 \n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "longest run: settle at tt, 352.5 s" in out
    assert "total: 402 s of CPU in 2 runs" in out


def test_command_bench_without_runs_fails(tmp_path):
    folder = tmp_path / "mica_lift" / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("settle: code63 failed\n")
    assert cputime.main([str(tmp_path)]) == 1


def test_nested_search_runs_and_fault_reruns_count(tmp_path, capsys):
    write_command_bench(tmp_path, [("code0", 100.0), ("pump/code0_pump01", 40.0), ("pump/code0_pump02", 20.0)])
    fault = tmp_path / "mica_lift" / "faults" / "nulling_switch_swapped" / "spec" / "loop" / "tt"
    fault.mkdir(parents=True)
    (fault / "run.log").write_text("Total elapsed time (seconds) = 7.0 \n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "longest run: settle at tt, 160.0 s" in out
    assert "loop (fault)" in out
    assert "total: 167 s of CPU in 2 runs" in out


def write_command_log(root, bench, text):
    folder = root / "mica_lift" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_command_bench_without_ngspice_takes_its_cpu_line(tmp_path, capsys):
    write_command_log(tmp_path, "flow", "setup_slack_slow_ns = 900.1\ncpu_s = 84.5\n")
    write_log(tmp_path, "pump", "tt", "Total elapsed time (seconds) = 20.0 \n")
    assert cputime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "longest run: flow at tt, 84.5 s" in out
    assert "total: 104 s of CPU in 2 runs" in out


def test_cpu_beside_ngspice_runs_is_added_once(tmp_path, capsys):
    folder = write_command_log(tmp_path, "model", "cpu_s = 40.0\ncpu_other_s = 6.0\n")
    (folder / "blocks").mkdir()
    (folder / "blocks" / "run.log").write_text("Total elapsed time (seconds) = 40.0 \n")
    assert cputime.main([str(tmp_path)]) == 0
    assert "total: 46 s of CPU in 1 runs" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = -3\n", "failures = 0\n"])
def test_command_bench_with_garbled_or_missing_cpu_fails(tmp_path, text):
    write_command_log(tmp_path, "logic", text)
    assert cputime.main([str(tmp_path)]) == 1
