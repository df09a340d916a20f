# Crossing table

import pytest

import crossing_table


def test_worst_follows_the_limit_in_both_orders():
    low, high = ("ss_hot", 61.0), ("ff_cold", 42.0)
    assert crossing_table.worst([low, high], {"max": 80}) == low
    assert crossing_table.worst([high, low], {"max": 80}) == low
    assert crossing_table.worst([low, high], {"min": 55}) == high
    assert crossing_table.worst([high, low], {"min": 55}) == high


def test_worst_of_a_two_sided_row_in_both_orders():
    low, high = ("ff_cold", 1.8), ("ss_hot", 3.9)
    row = {"min": 1, "max": 4}
    assert crossing_table.worst([low, high], row) == high
    assert crossing_table.worst([high, low], row) == high
    assert crossing_table.worst([("ff_cold", 1.05), high], row) == ("ff_cold", 1.05)


def test_holds_checks_each_side():
    assert crossing_table.holds(66.0, {"min": 66})
    assert not crossing_table.holds(65.9, {"min": 66})
    assert not crossing_table.holds(80.1, {"max": 80})


def test_crossing_miss_is_listed(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsettle_fast,tt,40,ns,schematic\nsettle_fast,fs_1v7_hot_high,83,ns,schematic\n")
    lines = crossing_table.table(crossing_table.read_values(values), {"settle_fast": {"name": "settle_fast", "max": 80, "unit": "ns"}})
    assert lines == [["settle_fast", "at most 80 ns", "40 (tt)", "83 (fs_1v7_hot_high)", "fs_1v7_hot_high 83"]]


def test_row_without_figures_is_listed_as_not_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsettle_fast,tt,40,ns,schematic\n")
    rows = {"settle_fast": {"max": 80, "unit": "ns"}, "noise": {"max": 200, "unit": "uV"}}
    lines = crossing_table.table(crossing_table.read_values(values), rows)
    assert lines == [["settle_fast", "at most 80 ns", "40 (tt)", "not run", "not run"],
                     ["noise", "at most 200 uV", "not run", "not run", "not run"]]


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value\nsettle_fast,tt,fast\n", "row,where,value\nsettle_fast,tt,\n"])
def test_garbled_values_fail(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(SystemExit):
        crossing_table.read_values(values)
