# Model bench: decks, results and failures

import os
import re
import stat
import subprocess
import sys

import numpy as np
import pytest

import bench
from netlist_rules import ROOT

CASES = ROOT / "tests" / "cases"
SEQUENCE_LOG = (CASES / "model_sequence.log").read_text()


# Settling runs

def test_sequence_is_read_from_the_log():
    found = bench.read_sequence(SEQUENCE_LOG)
    assert list(found["input"]) == [1.02, 0.84, 1.1, 0.7]
    assert list(found["output"]) == [0.658702, 1.01846, 0.49886, 1.29829]
    assert (found["sample"] - found["amplify"])[0] == pytest.approx(96.485e-9, abs=1e-13)
    assert bench.printed_figure(SEQUENCE_LOG, "settle_ns") == 53.5336


@pytest.mark.parametrize("change", [
    ("timing 3: input", "timing 9: input"),
    ("sample 2: 1.01846 V at the sampling instant", "sample 2: V at the sampling instant"),
    ("amplify 5.04423E-07 s", "amplify -1 s"),
    ("start 0.563951 V\ntiming 4", "start nan V\ntiming 4"),
])
def test_incomplete_sequence_fails(change):
    with pytest.raises(bench.BenchError):
        bench.read_sequence(SEQUENCE_LOG.replace(*change))


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.printed_figure(SEQUENCE_LOG.replace("settle_ns = 53.5336\n", ""), "settle_ns")


# Decks

def lines_of(text):
    return text.splitlines()


def test_pedestal_deck_overrides_the_inputs_after_the_testbench():
    lines = lines_of(bench.sequence_deck("header.spice", "cells.spice", 1, inputs=[0.9, 0.9, 0.9]))
    include = lines.index(f".include {bench.BENCHES / 'settle_fast.spice'}")
    assert lines.index(".param vin1=0.9 vin2=0.9 vin3=0.9") > include
    assert lines.index("save xcore.p2") < include


def test_pedestal_deck_writes_the_reset_waveform():
    lines = lines_of(bench.sequence_deck("header.spice", "cells.spice", 1, inputs=[0.9, 0.9, 0.9], reset_wave="reset_wave.txt"))
    assert lines.index("save xcore.p2 xcore.xstage.x xcore.p1e") < lines.index(f".include {bench.BENCHES / 'settle_fast.spice'}")
    assert "wrdata reset_wave.txt v(xcore.xstage.x) v(xcore.p1e)" in lines


def test_slew_deck_steps_past_the_range_with_fast_edges():
    lines = lines_of(bench.slew_deck("header.spice", "cells.spice", 1, 200e-9))
    assert lines.index(f".include {bench.BENCHES / 'stage_levels.inc'}") < lines.index(f".include {bench.BENCHES / 'stage_loop.inc'}")
    assert "Vref06 ref06source 0 {vref06}" in lines and "Vref09 ref09source 0 {vref09}" in lines

    # Read the input's corners: high, a 1 ns fall to low, a hold, and a 1 ns rise back
    source = next(line for line in lines if line.startswith("Vinput"))
    points = [float(value.rstrip("n")) * (1e-9 if value.endswith("n") else 1) for value in source[source.index("(") + 1:-1].split()]
    times, values = points[0::2], points[1::2]
    assert values[0] - values[2] == pytest.approx(2 * bench.SLEW_SWING, rel=1e-9)
    assert times[2] - times[1] == pytest.approx(1e-9, rel=1e-6) and times[4] - times[3] == pytest.approx(1e-9, rel=1e-6)


def test_sequence_deck_of_each_mode_and_clock():
    slow = lines_of(bench.sequence_deck("header.spice", "cells.spice", 0, period=125e-9))
    include = slow.index(f".include {bench.BENCHES / 'settle_slow.spice'}")
    assert slow.index(".param period=1.25e-07") > include
    assert not any(line.startswith(".param vin") for line in slow)


@pytest.mark.parametrize("deck, testbench", [(bench.gain_deck, "opamp_gain.spice"), (bench.loop_deck, "loop_pm.spice")])
def test_block_decks_set_the_speed_after_the_testbench(deck, testbench):
    lines = lines_of(deck("header.spice", "cells.spice", 0))
    assert lines.index(".param speed=0") > lines.index(f".include {bench.BENCHES / testbench}")


# Block results

def write_columns(path, *vectors):
    scale = np.arange(len(vectors[0]), dtype=float)
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (scale, vector)]))


def test_loop_file_gives_the_complex_gain(tmp_path):
    write_columns(tmp_path / "loop.txt", np.full(12, 20.0), np.full(12, -90.0))
    _, loop_gain = bench.read_loop(tmp_path / "loop.txt")
    assert loop_gain == pytest.approx(np.full(12, -10j), abs=1e-12)


def test_curve_file_gives_its_gain(tmp_path):
    output = np.arange(0.48, 1.3201, 0.02)
    write_columns(tmp_path / "curve.txt", output, 0.6 - (output - 0.6) / 2000)
    assert bench.read_curve(tmp_path / "curve.txt").least_gain() == pytest.approx(2000, rel=1e-6)


@pytest.mark.parametrize("how", ["missing", "words", "columns", "nan", "short"])
def test_garbled_block_result_fails(tmp_path, how):
    path = tmp_path / "curve.txt"
    output = np.arange(0.48, 1.3201, 0.02)
    if how == "words":
        path.write_text("frequency gain\n" * 20)
    elif how == "columns":
        np.savetxt(path, np.column_stack([output, output, output]))
    elif how == "nan":
        write_columns(path, output, np.where(output > 1, np.nan, 0.6))
    elif how == "short":
        write_columns(path, output[:5], output[:5])
    with pytest.raises(bench.BenchError):
        bench.read_curve(path)


# Whole bench against a stand-in simulator

STAND_IN = '''
import os, shutil, sys
import numpy as np

deck = sys.argv[2]
broken = os.environ["BROKEN"]
cases = os.environ["CASES"]
print("Using SPARSE 1.3 as Direct Linear Solver")


def columns(name, scale, *vectors):
    np.savetxt(name, np.column_stack([column for vector in vectors for column in (scale, vector)]))


def timing(inputs, outputs):
    for index, (vin, out) in enumerate(zip(inputs, outputs), 1):
        rise = (index + 0.5) * 200e-9
        fall = rise + (2e-6 if index == 4 else 100e-9)
        print(f"sample {index}: {out} V at the sampling instant")
        print(f"timing {index}: input {vin} V, clock rise {rise:.6g} s, amplify {rise + 4e-9:.6g} s, "
              f"clock fall {fall:.6g} s, sample {fall + 0.4e-9:.6g} s, start 0.56 V")


if deck == "reset.sp":
    print("level: 0.6")
    shutil.copy(os.path.join(cases, "noise_small.raw"), "reset_noise.raw")
elif deck == "amplify.sp":
    print("level: 0.9\\nbeta: 0.27\\nmim_area: 2\\nmim_width: 0.15")
    shutil.copy(os.path.join(cases, "noise_small.raw"), "amplify_noise.raw")
elif deck == "gain_fast.sp" and broken != "gain":
    output = np.arange(0.48, 1.3201, 0.02)
    columns("gain_curve.txt", output, output, 0.6 - (output - 0.6) / 3000)
elif deck == "gain_fast.sp":
    open("gain_curve.txt", "w").write("0.5 0.5 0.5 nan\\n" * 40)
elif deck == "loop_fast.sp" and broken != "loop":
    print("pm_deg = 75")
    frequency = np.logspace(3, 10, 351)
    s = 2j * np.pi * frequency
    for level, zero in (("0.5", 2.0e8), ("0.9", 2.1e8), ("1.3", 2.2e8)):
        gain = 1200 * (1 + s / zero) / ((1 + s / 1.7e5) * (1 + s / (2.3 * zero)) * (1 + s / 1.4e9 + (s / 1.6e9) ** 2))
        columns(f"loop_{level}.txt", frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))))
elif deck == "slew_fast.sp" and broken != "slew":
    time = np.linspace(0, 220e-9, 2201)
    columns("slew_wave.txt", time, 0.5 + np.clip((time - 20e-9) * 70e6, 0, 0.8) - np.clip((time - 120e-9) * 75e6, 0, 0.8))
elif deck == "pedestal_fast.sp" and broken != "pedestal":
    timing([0.9, 0.9, 0.9, 0.7], [0.8988, 0.8988, 0.8988, 1.2983])

    # S_az closed 5 ns after each clock fall, until 1 ns after the next rise, with X relaxing over 12 ns
    time = np.arange(0, 1.0e-6, 0.25e-9)
    since = np.mod(time - 5e-9, 200e-9)
    closed = since < 96.5e-9
    node = 0.598 + np.where(closed, 0.02 * np.exp(-since / 12e-9), 0.0)
    columns("reset_wave.txt", time, node, np.where(closed, 1.8, 0.0))
elif deck == "sequence_fast.sp" and broken != "sequence":
    print(open(os.path.join(cases, "model_sequence.log")).read())
elif deck == "sequence_fast_8mhz.sp" and broken != "check":
    print(open(os.path.join(cases, "model_sequence_8mhz.log")).read())
'''


def run_bench(tmp_path, broken):
    folder, tools = tmp_path / "run", tmp_path / "bin"
    folder.mkdir()
    tools.mkdir()
    (tools / "stand_in.py").write_text(STAND_IN)
    simulator = tools / "ngspice"
    simulator.write_text(f"#!/bin/sh\nexec {sys.executable} {tools / 'stand_in.py'} \"$@\"\n")
    simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                               for cell in ("fresma_opamp", "fresma_bias", "fresma_clkgen", "fresma_tg", "fresma_capnet")))
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt", BROKEN=broken, CASES=str(CASES))
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_prints_its_figures(tmp_path):
    done = run_bench(tmp_path, "")
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert set(figures) == {"pedestal_mv", "model_settle_ns", "circuit_settle_ns", "settle_error_pct", "end_error_mv",
                            "end_error_8mhz_mv"}
    assert float(figures["circuit_settle_ns"]) == pytest.approx(53.534, abs=1e-3)
    model_settle, circuit_settle = float(figures["model_settle_ns"]), float(figures["circuit_settle_ns"])
    assert float(figures["settle_error_pct"]) == pytest.approx(100 * abs(model_settle - circuit_settle) / circuit_settle, abs=0.01)

    # Recompute the distance from the printed samples, which carry 10 uV steps
    for clock, figure in (("", "end_error_mv"), (" at 8 MHz", "end_error_8mhz_mv")):
        pairs = re.findall(rf"(?m)^fast sample \d{clock}: VIN \S+ V, model (\S+) V, transistors (\S+) V", done.stdout)
        assert len(pairs) == 4
        worst = max(abs(float(ours) - float(theirs)) for ours, theirs in pairs)
        assert float(figures[figure]) == pytest.approx(1e3 * worst, abs=0.011)

    # Check that the 8 MHz run is the settling testbench at a 125 ns period
    deck = (tmp_path / "run" / "sequence_fast_8mhz.sp").read_text()
    assert ".param period=1.25e-07" in deck and "settle_fast.spice" in deck


@pytest.mark.parametrize("broken, reason", [
    ("gain", "gain_curve.txt holds a value that is not finite"),
    ("loop", "the loop bench printed no phase margin"),
    ("slew", "no slew_wave.txt"),
    ("pedestal", "settling run timed samples []"),
    ("sequence", "settling run timed samples []"),
    ("check", "settling run timed samples []"),
])
def test_bench_fails_on_a_missing_or_garbled_block(tmp_path, broken, reason):
    done = run_bench(tmp_path, broken)
    assert done.returncode != 0
    assert "end_error_mv" not in done.stdout and "settle_error_pct" not in done.stdout
    assert f"model bench failed: " in done.stderr and reason in done.stderr
