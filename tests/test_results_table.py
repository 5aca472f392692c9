import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "results"


@pytest.fixture(autouse=True)
def in_cases(monkeypatch):
    monkeypatch.chdir(CASES)


def table(schematic=None):
    lines = results_table.render("config.toml", "values.csv", schematic).splitlines()
    return {line.split(" | ")[0].strip("| "): [cell.strip("| ") for cell in line.split(" | ")] for line in lines[2:]}


def test_min_row_takes_the_lowest_in_both_orders():
    # the lower value comes second at typical and first at slow
    assert table()["gain"][2:5] == ["21.5", "20.5", "-"]


def test_max_row_takes_the_highest_in_both_orders():
    # the higher value comes second at typical and first at fast
    assert table()["loss"][2:5] == ["2.5", "-", "2.9"]


def test_limits_and_rows_without_figures():
    rows = table()
    assert rows["gain"][1] == "at least 20 dB"
    assert rows["loss"][1] == "at most 3 dB"
    assert rows["unbuilt"][2:] == ["-", "-", "-", "not built"]
    assert rows["loss_stretch (stretch, gates nothing)"][2:5] == ["2.5", "-", "2.9"]


def test_source_follows_the_drawn_cell_through_includes():
    rows = table()
    assert rows["gain"][5] == "extracted drawn_cell"
    assert rows["bias"][5] == "schematic"


def test_command_bench_names_its_source():
    assert table()["agreement"][2:6] == ["3.5", "-", "-", "model, fitted to runs with extracted ug_shunt"]


def test_command_bench_without_a_source_fails(monkeypatch):
    monkeypatch.setattr(results_table, "COMMAND_SOURCES", {})
    with pytest.raises(ValueError):
        table()


def test_schematic_figures_stand_beside_in_both_orders():
    rows = table("schematic.csv")
    # gain's lower value comes second at typical and first at slow, loss's higher second and first
    assert rows["gain"][6:9] == ["22.5", "21.5", "-"]
    assert rows["loss"][6:9] == ["2.3", "-", "2.7"]
    assert rows["bias"][6:9] == ["-", "-", "-"]
    assert len(rows["gain"]) == 9


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        results_table.render("config.toml", "absent.csv")
    with pytest.raises(FileNotFoundError):
        results_table.render("config.toml", "values.csv", "absent.csv")


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        results_table.render("config.toml", "garbled.csv")
    with pytest.raises(ValueError):
        results_table.render("config.toml", "values.csv", "garbled.csv")


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        results_table.subcircuits("absent.sp")
