import pytest

from mica import model


def test_figures_are_read_with_failure_lines_between():
    text = "FAIL at 1024 us: ready low\nstep_min_db = 0.0702\nstep_max_db = 0.0709\nfailures = 1\n"
    figures = model.parse_figures(text, ("step_min_db", "step_max_db", "failures"))
    assert figures == {"step_min_db": 0.0702, "step_max_db": 0.0709, "failures": 1.0}


@pytest.mark.parametrize("text", ["step_min_db = 0.07x\n", "step_min_db = nan\n",
                                  "step_min_db = 0.07\nstep_min_db = 0.08\n", "step_max_db = 0.07\n", ""])
def test_garbled_repeated_or_missing_figures_are_refused(text):
    with pytest.raises(model.RunError):
        model.parse_figures(text, ("step_min_db",))
