# Datasheet tables

import pytest

import datasheet_tables

HEADER = "row,where,value,unit,netlist\n"


def test_worst_follows_the_limit_in_both_orders():
    assert datasheet_tables.worst([61.0, 42.0], {"max": 80}) == 61.0
    assert datasheet_tables.worst([42.0, 61.0], {"max": 80}) == 61.0
    assert datasheet_tables.worst([61.0, 42.0], {"min": 55}) == 42.0
    assert datasheet_tables.worst([42.0, 61.0], {"min": 55}) == 42.0


def test_reported_row_takes_the_largest_magnitude_in_both_orders():
    assert datasheet_tables.worst([-0.07, -0.15], {}) == -0.15
    assert datasheet_tables.worst([-0.15, 0.02], {}) == -0.15


def test_modes_and_samples_are_kept_apart(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "gain,tt speed=0,70.5,dB,schematic\ngain,tt speed=1,68.1,dB,schematic\n"
                      "pm_reset_mismatch,ss_hot speed=1 sample 2,84,deg,schematic\n"
                      "offset_sigma,\"tt, sigma of 30 samples\",1.6,mV,schematic\n")
    found = datasheet_tables.values_by_place(values)
    assert found[("gain", "tt", "slow")] == [70.5]
    assert found[("gain", "tt", "fast")] == [68.1]
    assert found[("pm_reset_mismatch", "ss_hot", "fast")] == [84.0]
    assert found[("offset_sigma", "tt", "")] == [1.6]


def test_miss_is_marked():
    assert datasheet_tables.cell([201.0, 150.0], {"max": 200}) == "**201** (missed)"
    assert datasheet_tables.cell([150.0], {"max": 200}) == "150"


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "settle_fast,tt,fast,ns,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_tables.values_by_place(values)


def test_unreadable_place_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "settle_fast,somewhere else,40,ns,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_tables.values_by_place(values)


def test_empty_table_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER)
    with pytest.raises(SystemExit):
        datasheet_tables.values_by_place(values)


def test_row_without_figures_is_listed_as_not_run():
    rows = {"model_agreement": {"figure": "model.end_error_mv", "max": 1, "unit": "mV"}}
    text = datasheet_tables.table(rows, {}, set())
    assert "not run" in text
