# Crossing table

import subprocess
import sys
from pathlib import Path

import pytest

import crossing_table
import scale_wiring

ROOT = Path(__file__).resolve().parent.parent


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
    assert lines == [["ss_hot", "60.00", "62.00", "65.10", "-2.00 (-3.2%)", "+3.10 (+5.0%)"],
                     ["fs_1v7_hot", "79.00", "81.00", "83.43", "-2.00 (-2.5%)", "+2.43 (+3.0%)"]]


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


# Wiring scaling script

NETLIST = """* fresma_opamp, extracted by Magic
.subckt fresma_opamp VDD VSS INP INN OUT IBN P1 P1B
X0 VDD IBN tail VDD sky130_fd_pr__pfet_01v8_lvt ad=5.655 pd=39.58 as=2.8275 ps=19.79 w=19.5 l=1
X33 nc nb sky130_fd_pr__cap_mim_m3_1 l=25.35 w=25.35
Cw2 IBN OUT 1.3467e-13
cw3 IBN VDD 2f
.ends fresma_opamp
"""


def test_scaling_touches_every_wiring_capacitor_and_nothing_else():
    print("scaling a MIM X line, a MOS X line and two C lines by 1.2", flush=True)
    lines, count = scale_wiring.scale_lines(NETLIST.splitlines(), 1.2)
    assert count == 2
    original = NETLIST.splitlines()
    for before, after in zip(original, lines):
        if before.lower().startswith("c"):
            name, plus, minus, value = after.split()
            assert (name, plus, minus) == tuple(before.split()[:3])
            assert float(value) == pytest.approx(1.2 * scale_wiring.farads(before.split()[3]), rel=1e-6)
        else:
            assert after == before
    assert lines[4] == "Cw2 IBN OUT 1.61604e-13"
    assert lines[5] == "cw3 IBN VDD 2.4e-15"


@pytest.mark.parametrize("line", ["Cw9 IBN OUT", "Cw9 IBN OUT c=1e-15", "Cw9 IBN OUT -1e-15",
                                  "C33 nc nb sky130_fd_pr__cap_mim_m3_1 l=25.35 w=25.35"])
def test_scaling_refuses_a_capacitor_it_cannot_read(line):
    print(f"scaling {line!r}", flush=True)
    with pytest.raises(SystemExit):
        scale_wiring.scale_lines([".subckt cell A B", line, ".ends"], 0.8)


def test_scaling_refuses_a_continued_capacitor():
    print("scaling a C line continued on the next", flush=True)
    with pytest.raises(SystemExit, match="continued"):
        scale_wiring.scale_lines([".subckt cell A B", "Cw9 IBN OUT 1e-15", "+ m=2", ".ends"], 0.8)


def run_script(tmp_path, netlist, scale="0.8"):
    output = tmp_path / "out" / "scaled.spice"
    print(f"running benches/scale_wiring.py on {netlist.name}", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "scale_wiring.py"), str(netlist), str(output), scale],
                            capture_output=True, text=True)
    return result, output


def test_script_writes_a_generated_copy(tmp_path):
    netlist = tmp_path / "fresma_opamp.spice"
    netlist.write_text(NETLIST)
    result, output = run_script(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    text = output.read_text().splitlines()
    assert text[0].startswith("* Generated by benches/scale_wiring.py") and "do not edit" in text[0]
    assert text[1:] == scale_wiring.scale_lines(NETLIST.splitlines(), 0.8)[0]
    assert "scaled 2 wiring capacitors by 0.8" in result.stderr


@pytest.mark.parametrize("case", ["missing", "not text", "no subcircuit", "no capacitor", "empty", "zero scale"])
def test_script_fails_on_a_bad_input(tmp_path, case):
    netlist = tmp_path / "fresma_opamp.spice"
    scale = "0.8"
    if case == "not text":
        netlist.write_bytes(b"\x89GDS\xff\xfe\x00\x01")
    elif case == "no subcircuit":
        netlist.write_text("Cw2 IBN OUT 1.3467e-13\n")
    elif case == "no capacitor":
        netlist.write_text("\n".join(line for line in NETLIST.splitlines() if not line.lower().startswith("c")))
    elif case == "empty":
        netlist.write_text("")
    elif case == "zero scale":
        netlist.write_text(NETLIST)
        scale = "0"
    result, output = run_script(tmp_path, netlist, scale)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not output.exists()
