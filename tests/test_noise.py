# Noise estimate

import os
import re
import stat
import subprocess
import sys

import numpy as np
import pytest
from scipy import special

import noise
from netlist_rules import ROOT

CASES = ROOT / "tests" / "cases"
TT_AREA = 2e-15
TT_OFFSET = 0.15


def test_ktc_of_one_picofarad():
    assert noise.ktc_noise(1e-12, 300 - 273.15) * 1e6 == pytest.approx(64.4, abs=0.05)


def test_ktc_follows_temperature():
    ratio = noise.ktc_noise(1e-12, 70) / noise.ktc_noise(1e-12, 0)
    assert ratio == pytest.approx(np.sqrt(343.15 / 273.15), rel=1e-9)


def test_frozen_charge_is_referred_through_cs():
    frozen = noise.frozen_charge_noise(2.2e-12, 1.2e-12, 27)
    assert frozen == pytest.approx(noise.ktc_noise(2.2e-12, 27) * 2.2 / 1.2, rel=1e-9)


def test_mim_unit_is_0p6_pf():
    assert noise.mim_capacitance(17.17, 17.17, TT_AREA, TT_OFFSET) == pytest.approx(0.6e-12, rel=1e-3)


def test_capnet_gives_cs_of_two_units():
    found = noise.capnet_capacitors((ROOT / "spice" / "fresma_capnet.spice").read_text(), TT_AREA, TT_OFFSET)
    assert found["Cf"] == pytest.approx(1.0e-12, rel=2e-3)
    assert found["Cs"] == pytest.approx(2.0e-12, rel=2e-3)


def test_capnet_with_one_unit_of_cs_is_caught():
    found = noise.capnet_capacitors((CASES / "capnet_single_cs.spice").read_text(), TT_AREA, TT_OFFSET)
    assert found["Cs"] == pytest.approx(0.6e-12, rel=2e-3)
    assert noise.ktc_noise(found["Cs"], 27) == pytest.approx(np.sqrt(2) * noise.ktc_noise(1.2e-12, 27), rel=2e-3)


def test_capnet_without_cf_fails():
    text = (ROOT / "spice" / "fresma_capnet.spice").read_text().replace("XCF X F", "XCF X VSS")
    with pytest.raises(noise.NoiseError):
        noise.capnet_capacitors(text, TT_AREA, TT_OFFSET)


def grid():
    return np.logspace(3, 10, 7 * noise.POINTS_PER_DECADE + 1)


def test_single_pole_integrates_to_known_answer():
    frequency, pole, floor = grid(), 10e6, 10e-9
    density = floor / np.sqrt(1 + (frequency / pole) ** 2)
    exact = floor * np.sqrt(pole * (np.arctan(frequency[-1] / pole) - np.arctan(frequency[0] / pole)))
    assert noise.integrate_density(frequency, density) == pytest.approx(exact, rel=2e-3)


def test_flicker_noise_under_autozero_integrates_to_known_answer():
    frequency, hold, coefficient = grid(), 100e-9, 1e-12
    density = np.sqrt(coefficient / frequency)
    low, high = 2 * np.pi * hold * frequency[[0, -1]]
    exact = np.sqrt(coefficient * (np.log(high / low) - special.sici(high)[1] + special.sici(low)[1]))
    found = noise.integrate_density(frequency, density, hold)
    assert found == pytest.approx(exact, rel=5e-3)
    assert found < 0.8 * noise.integrate_density(frequency, density)


def test_autozero_keeps_white_noise():
    frequency = grid()
    density = np.full_like(frequency, 5e-9)
    weighted = noise.integrate_density(frequency, density, noise.HOLD_TIME)
    assert weighted == pytest.approx(noise.integrate_density(frequency, density), rel=1e-3)


@pytest.mark.parametrize("density", [[1e-9, np.nan, 1e-9], [1e-9, np.inf, 1e-9]])
def test_non_finite_density_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.integrate_density([1e3, 1e4, 1e5], density)


def test_raw_file_is_read_and_split():
    vectors = noise.read_raw(CASES / "noise_small.raw")
    frequency, amplifier, rest = noise.split_density(vectors)
    assert list(frequency) == [1e3, 1e6, 1e9]
    assert list(amplifier) == pytest.approx([3e-9, 2e-9, 1e-9], rel=1e-9)
    assert list(rest) == pytest.approx([4e-9, 4e-9, 0], abs=1e-18)


def garble(text, how):
    if how == "truncated":
        return text[: text.index(" 2\t")]
    if how == "not a number":
        return text.replace("4.000000000000000e-09", "4.0e-09x", 1)
    if how == "short variable list":
        return text.replace("No. Variables: 7", "No. Variables: 8")
    if how == "no header":
        return text[text.index("Values:"):]
    raise ValueError(how)


@pytest.mark.parametrize("how", ["truncated", "not a number", "short variable list", "no header"])
def test_garbled_raw_file_fails(tmp_path, how):
    path = tmp_path / "garbled.raw"
    path.write_text(garble((CASES / "noise_small.raw").read_text(), how))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "reset_noise.raw")


def test_contributions_must_add_up():
    vectors = noise.read_raw(CASES / "noise_small.raw")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.split_density(vectors)


@pytest.mark.parametrize("log", ["Error: no such plot named noise1", "doAnalyses: Too many iterations without convergence",
                                 "Using KLU as Direct Linear Solver"])
def test_simulator_log_errors_are_found(log):
    assert noise.log_errors("Using SPARSE 1.3 as Direct Linear Solver\n" + log)


def test_clean_log_passes_and_silent_solver_fails():
    assert noise.log_errors("Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 351\n") == []
    assert noise.log_errors("No. of Data Rows : 351\n")


def run_script(tmp_path, output):
    """Run model/noise.py against a stand-in ngspice that writes the given noise output."""
    folder, tools = tmp_path / "run", tmp_path / "bin"
    folder.mkdir()
    tools.mkdir()
    write = {
        "copy": f"cp {CASES / 'noise_small.raw'} $raw",
        "missing": "true",
        "garbled": f"head -c 600 {CASES / 'noise_small.raw'} > $raw",
    }[output]
    simulator = tools / "ngspice"
    simulator.write_text(f"""#!/bin/sh
echo 'Using SPARSE 1.3 as Direct Linear Solver'
case "$2" in
  reset.sp) printf 'level: 0.6\\n'; raw=reset_noise.raw ;;
  amplify.sp) printf 'level: 0.9\\nbeta: 0.27\\nmim_area: 2\\nmim_width: 0.15\\n'; raw=amplify_noise.raw ;;
esac
{write}
""")
    simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in noise.CELLS))
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_sum_of_its_parts(tmp_path):
    done = run_script(tmp_path, "copy")
    assert done.returncode == 0, done.stderr
    figure = float(re.search(r"^noise_uvrms = (\S+)$", done.stdout, re.M)[1])

    # Recompute the figure from the same case
    frequency, amplifier, rest = noise.split_density(noise.read_raw(CASES / "noise_small.raw"))
    found = noise.capnet_capacitors((ROOT / "spice" / "fresma_capnet.spice").read_text(), TT_AREA, TT_OFFSET)
    cs, node = found["Cs"], found["Cf"] / 0.27
    weighted = noise.integrate_density(frequency, amplifier, noise.HOLD_TIME)
    parts = [weighted * node / cs, noise.frozen_charge_noise(node, cs, 27), noise.ktc_noise(cs, 27),
             weighted / 2, noise.integrate_density(frequency, rest) / 2]
    assert figure == pytest.approx(1e6 * np.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)
    assert len(re.findall(r"(?m)^\w+ = ", done.stdout)) == 1

    # Check that the reset deck reads the charge on X with the shares of Cs and Cf
    deck = (tmp_path / "run" / "reset.sp").read_text()
    shares = re.search(r"^Echarge charge 0 POLY\(3\) x 0 \S+\.l 0 \S+\.f 0 0 1 (\S+) (\S+)$", deck, re.M)
    assert [float(shares[1]), float(shares[2])] == pytest.approx([-cs / node, -found["Cf"] / node], rel=1e-4)
    assert "noise v(charge) Vref06" in deck


@pytest.mark.parametrize("output", ["missing", "garbled"])
def test_script_fails_on_bad_noise_output(tmp_path, output):
    done = run_script(tmp_path, output)
    assert done.returncode != 0
    assert "noise_uvrms" not in done.stdout
