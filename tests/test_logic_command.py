import pytest

from abbrect.logic import LogicError, read_figures, run

OUTPUT = """climb_up           optimum 19, held 19, done at cycle  24, 0 failures, codes 16 17 18 19 20 19
failures = 2
unknown_outputs = 0
"""


def test_figures_are_read_from_their_lines():
    assert read_figures(OUTPUT) == {"failures": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("unknown_outputs = 0\n", ""),
    OUTPUT + "failures = 0\n",
    OUTPUT.replace("failures = 2", "failures = x"),
    OUTPUT.replace("failures = 2", "failures = -1"),
    OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = 1.5"),
    "",
])
def test_a_missing_or_odd_figure_is_an_error(text):
    with pytest.raises(LogicError):
        read_figures(text)


def test_a_failed_tool_is_an_error(tmp_path):
    with pytest.raises(LogicError, match="exited with 1"):
        run(["false"], tmp_path / "false.log", 10)
    with pytest.raises(LogicError, match="not found"):
        run([str(tmp_path / "missing_tool")], tmp_path / "missing.log", 10)


def test_a_run_past_its_time_is_an_error(tmp_path):
    with pytest.raises(LogicError, match="still running"):
        run(["sleep", "10"], tmp_path / "sleep.log", 0.2)
