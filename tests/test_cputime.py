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
