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


# Slowest crossing

def test_worst_crossing_is_never_a_locked_corner():
    records = [("settle_fast", "ss_hot", 95.0), ("settle_fast", "fs_1v7_hot", 81.1),
               ("settle_fast", "tt", 48.0), ("settle_fast", "fs_1v9_hot", 77.5), ("settle_fast_tt", "sf_1v7_hot", 99.0)]
    for order in (records, records[::-1]):
        print(f"picking from {[where for _, where, _ in order]}", flush=True)
        assert crossing_table.worst_crossing(order) == ("fs_1v7_hot", 81.1)


def test_worst_crossing_fails_on_a_crossing_without_a_figure():
    print("settle_fast printed nothing at one crossing", flush=True)
    records = [("settle_fast", "fs_1v7_hot", 81.1), ("settle_fast", "sf_1v7_hot", None)]
    with pytest.raises(SystemExit, match="sf_1v7_hot"):
        crossing_table.worst_crossing(records)


def test_worst_crossing_fails_when_only_locked_corners_ran():
    print("settle_fast ran at the five corners only", flush=True)
    records = [("settle_fast", corner, 60.0) for corner in crossing_table.LOCKED]
    with pytest.raises(SystemExit, match="any crossing"):
        crossing_table.worst_crossing(records)


# Mismatch section

MISMATCH_ROW = {"name": "settle_fast_mismatch", "max": 80, "unit": "ns"}


def samples_at(corner, values):
    return [("settle_fast_mismatch", f"{corner} sample {index}", value) for index, value in enumerate(values, 1)]


def test_mismatch_gives_worst_spread_and_verdict():
    print("ten samples, four beyond 80 ns", flush=True)
    values = [78.4, 79.0, 79.2, 79.9, 80.3, 80.4, 79.5, 81.9, 82.4, 78.9]
    lines = crossing_table.mismatch_lines(samples_at("fs_1v7_hot", values), "fs_1v7_hot", MISMATCH_ROW, 10, "test")
    assert lines == [["fs_1v7_hot", "10", "82.4", "78.4", "4", "no, 4 of 10 miss"]]

    print("ten samples, all within 80 ns", flush=True)
    values = [70 + index / 10 for index in range(10)]
    lines = crossing_table.mismatch_lines(samples_at("fs_1v7_hot", values), "fs_1v7_hot", MISMATCH_ROW, 10, "test")
    assert lines[0][-1] == "yes"


@pytest.mark.parametrize("case", ["nine samples", "a sample without a figure", "samples at another corner"])
def test_mismatch_fails_on_missing_samples(case):
    print(f"mismatch run with {case}", flush=True)
    records = samples_at("fs_1v7_hot", [79.0] * 10)
    if case == "nine samples":
        records = records[:9]
    elif case == "a sample without a figure":
        records[4] = (records[4][0], records[4][1], None)
    else:
        records = samples_at("ss_hot", [79.0] * 10)
    with pytest.raises(SystemExit):
        crossing_table.mismatch_lines(records, "fs_1v7_hot", MISMATCH_ROW, 10, "test")


# Wiring section

def wiring_run(ss_hot, crossing):
    return [("settle_fast", "ss_hot", ss_hot), ("settle_fast", "fs_1v7_hot", crossing)], "test"


def test_wiring_change_is_measured_from_the_unscaled_run():
    print("three scales at ss_hot and fs_1v7_hot", flush=True)
    runs = {0.8: wiring_run(60.0, 79.0), 1.0: wiring_run(62.0, 81.0), 1.2: wiring_run(65.1, 83.43)}
    lines = crossing_table.wiring_lines(runs, ("ss_hot", "fs_1v7_hot"))
    assert lines == [["ss_hot", "60", "62", "65.1", "-2 (-3.2%)", "+3.1 (+5.0%)"],
                     ["fs_1v7_hot", "79", "81", "83.43", "-2 (-2.5%)", "+2.43 (+3.0%)"]]


@pytest.mark.parametrize("case", ["no unscaled run", "a corner missing", "a figure missing"])
def test_wiring_fails_on_missing_runs(case):
    print(f"wiring runs with {case}", flush=True)
    runs = {0.8: wiring_run(60.0, 79.0), 1.0: wiring_run(62.0, 81.0), 1.2: wiring_run(65.0, 83.0)}
    if case == "no unscaled run":
        del runs[1.0]
    elif case == "a corner missing":
        runs[1.2] = ([("settle_fast", "ss_hot", 65.0)], "test")
    else:
        runs[0.8] = ([("settle_fast", "ss_hot", 60.0), ("settle_fast", "fs_1v7_hot", None)], "test")
    with pytest.raises(SystemExit):
        crossing_table.wiring_lines(runs, ("ss_hot", "fs_1v7_hot"))


def test_missing_values_file_fails(tmp_path):
    print("reading a values.csv that is not there", flush=True)
    with pytest.raises(SystemExit, match="cannot be read"):
        crossing_table.read_records(tmp_path / "values.csv")
