import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import iref_sweep_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "iref_sweep"


def rows(values):
    text = iref_sweep_table.render(CASES / "config.toml", CASES / values)
    lines = text.splitlines()
    table = {line.split(" | ")[0].strip("| "): [cell.strip("| ") for cell in line.split(" | ")]
             for line in lines[2:] if line.startswith("| ")}
    return table, lines[-1]


def test_max_row_takes_the_highest_in_both_orders():
    # the higher settle time comes second at 0 pF and first at 10 pF
    table, _ = rows("values.csv")
    assert table["settle"][2:5] == ["250", "480", "**520**"]


def test_min_row_takes_the_lowest_in_both_orders():
    # the lower margin comes second at 0 pF and first at 10 pF
    table, _ = rows("values.csv")
    assert table["margin"][1] == "at least 50 deg"
    assert table["margin"][2:5] == ["55", "52", "51"]


def test_largest_capacitance_stops_at_the_first_miss():
    assert rows("values.csv")[1] == "Every row holds up to 10 pF."
    # met again at 5 pF after a miss at 2 pF, which does not count
    assert rows("early_miss.csv")[1] == "Every row holds up to 0 pF."


def test_missing_value_fails():
    with pytest.raises(ValueError, match="margin has no value at 2 pF"):
        iref_sweep_table.render(CASES / "config.toml", CASES / "missing.csv")


def test_run_without_the_sweep_fails():
    with pytest.raises(ValueError, match="no iref_cap_pf"):
        iref_sweep_table.render(CASES / "config.toml", CASES / "unswept.csv")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="unexpected header"):
        iref_sweep_table.render(CASES / "config.toml", CASES / "garbled.csv")
