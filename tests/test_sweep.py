"""Known answers for the 40-corner sweep and the worst corner of its table."""
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import sweep_corners  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = {
    "q": ("response", "q_error_pct", None, 10),
    "startup": ("wake", "start_us", None, 3),
    "stability": ("loop", "pm_deg", 60, None),
}


def results_of(corners, q_error, start, margin):
    results = {}
    for corner, q, s, m in zip(corners, q_error, start, margin):
        results[(corner, "response")] = ({"q_error_pct": str(q)}, None)
        results[(corner, "wake")] = ({"start_us": str(s)}, None)
        results[(corner, "loop")] = ({"pm_deg": str(m)}, None)
    return results


# corner list
def test_every_combination_once():
    corners = sweep_corners.corners()
    print(len(corners), corners[:2])
    assert len(corners) == 40
    assert len({name for name, *_ in corners}) == 40
    assert len({tuple(rest) for _, *rest in corners}) == 40


@pytest.mark.parametrize("combination, name", [
    (("sf", 1.62, -40, "low"), "sf_lowrc_1v62_m40c"),
    (("fs", 1.98, 125, "high"), "fs_highrc_1v98_125c"),
    (("tt", 1.98, -40, "high"), "tt_highrc_1v98_m40c"),
])
def test_corner_names(combination, name):
    assert sweep_corners.corner_name(*combination) == name
    assert (name, *combination) in sweep_corners.corners()


def test_configuration_holds_what_it_names():
    config = tomllib.loads(sweep_corners.render())
    corner = {entry["name"]: entry for entry in config["corner"]}["sf_lowrc_1v62_m40c"]
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("sf", 1.62, -40)
    assert corner["res"] == corner["cap"] == "low"
    assert corner["params"]["vddd"] == 1.62
    assert [bench["name"] for bench in config["bench"]] == ["response", "loop", "wake"]


def test_shared_settings_stop_at_the_first_corner():
    text = (CASES / "sweep_shared.toml").read_text()
    shared = sweep_corners.shared_settings(text)
    print(shared)
    assert shared == 'kind = "models"\n\n# Leaf blocks\n[library]\ncells = ["follower"]\n'
    config = tomllib.loads(sweep_corners.render(text))
    assert config["library"]["cells"] == ["follower"]
    assert len(config["corner"]) == 40


def test_shared_settings_without_a_corner_fail():
    with pytest.raises(ValueError):
        sweep_corners.shared_settings((CASES / "sweep_no_corners.toml").read_text())


def test_committed_configuration_is_current():
    assert (ROOT / "sweep" / "sweep.toml").read_text() == sweep_corners.render()
    assert len(crossings.load_corners(ROOT, "sweep/sweep.toml")) == 40


def test_configuration_without_corners_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.load_corners(ROOT, "tests/cases/sweep_no_corners.toml")


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.load_corners(ROOT, "tests/cases/sweep_garbled.toml")


# worst and where
@pytest.mark.parametrize("values, corners", [
    ([4.95, 16.8, 7.0], ["a", "b", "c"]), ([16.8, 4.95, 7.0], ["b", "a", "c"]),
])
def test_worst_of_a_max_row_names_its_corner(values, corners):
    assert crossings.worst_corner(values, corners, None, 10) == (16.8, "b")


@pytest.mark.parametrize("values, corners", [
    ([61.5, 58.0], ["a", "b"]), ([58.0, 61.5], ["b", "a"]),
])
def test_worst_of_a_min_row_names_its_corner(values, corners):
    assert crossings.worst_corner(values, corners, 60, None) == (58.0, "b")


def test_worst_with_a_failed_run_has_no_corner():
    assert crossings.worst_corner([4.95, None], ["a", "b"], None, 10) == (None, None)


def test_sweep_rows_have_their_limits():
    rows = crossings.load_rows(ROOT, crossings.SWEEP_ROWS)
    print(rows)
    assert rows["startup"] == ("wake", "start_us", None, 3)
    assert rows["stability_n1_q1"] == ("loop", "pm_n1_q1_deg", 60, None)
    assert list(rows) == list(crossings.SWEEP_ROWS)


def test_sweep_table_names_the_worst_corners():
    corners = ["sf_lowrc_1v62_m40c", "fs_highrc_1v98_125c", "tt_lowrc_1v62_m40c"]
    results = results_of(corners, [12.5, 2.0, 1.2], [1.1, 3.9, 0.9], [70.0, 75.0, 58.5])
    table = crossings.render(ROWS, corners, results, "abc1234", crossings.STUDIES["sweep"])
    print(table)
    assert table.startswith("# Response, loop and wake benches at the 40 corners\n")
    assert "`make sweep` from revision abc1234" in table
    assert "| sf_lowrc_1v62_m40c | 12.5 missed | 1.1 met | 70 met | q |" in table
    assert "| worst | 12.5 missed | 3.9 missed | 58.5 missed |  |" in table
    assert "| worst at | sf_lowrc_1v62_m40c | fs_highrc_1v98_125c | tt_lowrc_1v62_m40c |  |" in table


def test_sweep_table_shows_a_failed_run():
    corners = ["a", "b"]
    results = results_of(corners, [1.0, 2.0], [1.0, 1.0], [70.0, 70.0])
    results[("b", "wake")] = ({}, "exit 1")
    table = crossings.render(ROWS, corners, results, "abc1234", crossings.STUDIES["sweep"])
    assert "| b | 2 met | failed (exit 1) | 70 met | startup |" in table
    assert "| worst | 2 met | failed (a run failed) | 70 met |  |" in table
    assert "| worst at | b |  | a |  |" in table
