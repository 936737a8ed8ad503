"""Known answers for the crossings table."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

ROWS = {
    "q": ("response", "q_error_pct", None, 10),
    "stability": ("loop", "pm_deg", 60, None),
}


def results_of(q_error, margin, corners=("ss_a", "ff_b")):
    return {
        **{(corner, "response"): ({"q_error_pct": str(value)}, None) for corner, value in zip(corners, q_error)},
        **{(corner, "loop"): ({"pm_deg": str(value)}, None) for corner, value in zip(corners, margin)},
    }


# summary line of signoff sim
def test_parse_summary_keeps_values_and_signs():
    text = "signoff: note\nsleep ss_a: iavg=-3.4827e-10, idd_ua=0.00034827\nNot a sign-off.\n"
    figures = crossings.parse_summary(text, "sleep", "ss_a")
    print(figures)
    assert crossings.figure_value(figures, "iavg") == (-3.4827e-10, None)
    assert crossings.figure_value(figures, "idd_ua") == (0.00034827, None)


def test_parse_summary_fails_without_its_line():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("sleep ff_b: idd_ua=0.1\n", "sleep", "ss_a")


def test_parse_summary_fails_on_a_garbled_line():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary("sleep ss_a: idd_ua 0.1\n", "sleep", "ss_a")


def test_garbled_or_missing_figure_has_no_value():
    figures = crossings.parse_summary("loop ss_a: pm_deg=nan, fu=1e6\n", "loop", "ss_a")
    assert crossings.figure_value(figures, "pm_deg")[0] is None
    assert crossings.figure_value(figures, "pm_n1_q8_deg")[0] is None


# verdicts against the limits
@pytest.mark.parametrize("value, low, high, verdict", [
    (9.99, None, 10, "met"), (10.01, None, 10, "missed"), (20.0, None, 10, "missed"),
    (60.1, 60, None, "met"), (59.9, 60, None, "missed"), (-61.0, 60, None, "missed"),
    (-0.2, -0.3, 0.3, "met"), (-0.4, -0.3, 0.3, "missed"), (None, None, 10, "failed"),
])
def test_judge(value, low, high, verdict):
    assert crossings.judge(value, low, high) == verdict


@pytest.mark.parametrize("values", [[4.95, 16.8], [16.8, 4.95]])
def test_worst_of_a_max_row_in_both_orders(values):
    assert crossings.worst(values, None, 10) == 16.8


@pytest.mark.parametrize("values", [[61.5, 58.0], [58.0, 61.5]])
def test_worst_of_a_min_row_in_both_orders(values):
    assert crossings.worst(values, 60, None) == 58.0


@pytest.mark.parametrize("values", [[-0.29, -0.46, 0.1], [0.1, -0.46, -0.29]])
def test_worst_of_a_two_sided_row_in_both_orders(values):
    assert crossings.worst(values, -0.3, 0.3) == -0.46


@pytest.mark.parametrize("values", [[-3.2, 27.3], [27.3, -3.2]])
def test_worst_of_a_two_sided_row_takes_the_high_side(values):
    assert crossings.worst(values, -10, 10) == 27.3


def test_worst_without_a_limit_is_an_error():
    with pytest.raises(crossings.CrossingError):
        crossings.worst([1.0, 2.0], None, None)


def test_worst_with_a_failed_run_is_a_failure():
    assert crossings.worst([4.95, None], None, 10) is None
    assert crossings.worst([], None, 10) is None


# whole table
def test_table_marks_misses_and_worst():
    table = crossings.render(ROWS, ["ss_a", "ff_b"], results_of([16.8, 4.95], [61.5, 58.0]), "abc1234")
    print(table)
    assert "revision abc1234" in table.splitlines()[2]
    assert "| ss_a | 16.8 missed | 61.5 met | q |" in table
    assert "| ff_b | 4.95 met | 58 missed | stability |" in table
    assert "| worst | 16.8 missed | 58 missed |" in table


def test_table_shows_a_crash_as_a_failure():
    results = results_of([4.95, 4.95], [61.5, 61.5])
    results[("ff_b", "loop")] = ({}, "exit 1")
    table = crossings.render(ROWS, ["ss_a", "ff_b"], results, "abc1234")
    print(table)
    assert "| ff_b | 4.95 met | failed (exit 1) | stability |" in table
    assert "| worst | 4.95 met | failed (a run failed) |" in table


def test_table_shows_a_missing_figure_as_a_failure():
    results = results_of([4.95, 4.95], [61.5, 61.5])
    results[("ss_a", "loop")] = ({"pm_n1_q8_deg": "70"}, None)
    table = crossings.render(ROWS, ["ss_a", "ff_b"], results, "abc1234")
    assert "| ss_a | 4.95 met | failed (no pm_deg) | stability |" in table


def test_every_row_has_a_limit_in_the_project():
    rows = crossings.load_rows(ROOT)
    print(rows)
    assert rows["q"] == ("response", "q_error_pct", None, 10)
    assert rows["stability"] == ("loop", "pm_deg", 60, None)
    assert rows["zgain_ratio"] == ("zgain", "ratio_error_pct", None, 3)
    assert len(rows) == len(crossings.ROWS)


def test_missing_row_fails(monkeypatch):
    monkeypatch.setattr(crossings, "ROWS", crossings.ROWS + ("no_such_row",))
    with pytest.raises(crossings.CrossingError):
        crossings.load_rows(ROOT)


def test_parse_summary_drops_a_cut_value():
    text = "loop ss_a: pm_a_deg=61.5, fu_a_hz=4e6 and 39 more\n"
    figures = crossings.parse_summary(text, "loop", "ss_a")
    assert figures == {"pm_a_deg": "61.5"}


def test_run_log_figures_fill_what_the_summary_cut(tmp_path):
    folder = tmp_path / "spec" / "loop" / "ss_a"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("loop: a note\npm_deg = 58.25\npm_n1_q1_deg = -3\nbad line = 1 2\n")
    other = tmp_path / "spec" / "loop" / "ss_a_ncode_0"
    other.mkdir(parents=True)
    (other / "run.log").write_text("pm_deg = 99\n")
    figures = crossings.run_log_figures(tmp_path, "loop", "ss_a")
    assert figures == {"pm_deg": "58.25", "pm_n1_q1_deg": "-3"}
    assert crossings.figure_value(figures, "pm_deg") == (58.25, None)


def test_run_log_figures_of_a_missing_run_are_empty(tmp_path):
    figures = crossings.run_log_figures(tmp_path, "loop", "ss_a")
    assert figures == {}
    assert crossings.figure_value(figures, "pm_deg") == (None, "no pm_deg")


def test_read_bench_takes_the_last_run(tmp_path):
    logs = tmp_path / "build" / "crossings" / "logs"
    logs.mkdir(parents=True)
    (logs / "ss_a.loop.log").write_text("loop ss_a: pm_a_deg=61.5, fu=1 and 9 more\n")
    folder = tmp_path / "build" / "crossings" / "ss_a" / "loop" / "spec" / "loop" / "ss_a"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("pm_deg = 58.25\n")
    figures, reason = crossings.read_bench(tmp_path, "ss_a", "loop", logs)
    assert reason is None
    assert figures == {"pm_a_deg": "61.5", "pm_deg": "58.25"}


def test_read_bench_without_a_last_run_fails(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    figures, reason = crossings.read_bench(tmp_path, "ss_a", "loop", logs)
    assert figures == {}
    assert reason == "no log of an earlier run"

