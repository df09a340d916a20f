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
    frequency, groups = noise.split_density(vectors)
    assert list(frequency) == [1e3, 1e6, 1e9]
    assert list(groups[noise.AMPLIFIER]) == pytest.approx([3e-9, 2e-9, 1e-9], rel=1e-9)
    assert list(groups[noise.SOURCE]) == pytest.approx([4e-9, 4e-9, 0], abs=1e-18)
    assert not np.any(groups[noise.SWITCHES]) and not np.any(groups[noise.NEXT_STAGE])


@pytest.mark.parametrize("name, group", [
    ("onoise.m.xstage.xopamp.xm4a.msky130_fd_pr__nfet_01v8_lvt", noise.AMPLIFIER),
    ("onoise.m.xstage.xbias.xmi.msky130_fd_pr__nfet_01v8", noise.AMPLIFIER),
    ("onoise_r.xstage.xbias.xrg.x0.rend1", noise.AMPLIFIER),
    ("onoise_r.xstage.rref06", noise.AMPLIFIER),
    ("onoise_r.xstage.rsupply", noise.AMPLIFIER),
    ("onoise_r.xstage.rref09", noise.SWITCHES),
    ("onoise_r.xstage.xnetwork.xraz.x0.rbody", noise.SWITCHES),
    ("onoise.m.xstage.xnetwork.xsaz1.xmn.msky130_fd_pr__nfet_01v8_lvt", noise.SWITCHES),
    ("onoise.m.xstage.xnetwork.xsin.xmp.msky130_fd_pr__pfet_01v8_lvt", noise.SWITCHES),
    ("onoise_r.xstage.rinput", noise.SOURCE),
    ("onoise.m.xstage.xsnext.xmn.msky130_fd_pr__nfet_01v8_lvt", noise.NEXT_STAGE),
    ("onoise_r.xstage.rhold", noise.NEXT_STAGE),
])
def test_each_device_has_one_group(name, group):
    assert noise.device_group(name) == group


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


# Parts with known answers
# Every group carries white noise and three times as much power again in a 1/f^2 tail below the hold rate,
# so a part integrated with the wrong weight, group, run or scale moves by a factor of 2 or more.
WHITE_UV = {
    "reset": {noise.AMPLIFIER: 40, noise.SWITCHES: 25, noise.SOURCE: 1, noise.NEXT_STAGE: 2},
    "amplify": {noise.AMPLIFIER: 300, noise.SWITCHES: 30, noise.SOURCE: 70, noise.NEXT_STAGE: 50},
}
DEVICES = {
    noise.AMPLIFIER: ("onoise.m.xstage.xopamp.xm1a.msky130_fd_pr__pfet_01v8_lvt", ".id"),
    noise.SWITCHES: ("onoise.m.xstage.xnetwork.xsaz1.xmn.msky130_fd_pr__nfet_01v8_lvt", ".id"),
    noise.SOURCE: ("onoise_r.xstage.rinput", "_thermal"),
    noise.NEXT_STAGE: ("onoise.m.xstage.xsnext.xmn.msky130_fd_pr__nfet_01v8_lvt", ".id"),
}
BETA = 0.27


def known_densities(run):
    frequency = grid()
    low, high = frequency[0], frequency[-1]
    densities = {}
    for group, microvolts in WHITE_UV[run].items():
        white = (microvolts * 1e-6) ** 2 / (high - low)
        tail = 3 * (microvolts * 1e-6) ** 2 / (1 / low - 1 / high)
        densities[group] = np.sqrt(white + tail / frequency ** 2)
    return frequency, densities


def weighted_power(microvolts):
    """Power of a group's density under the auto-zero weight, in closed form."""
    frequency = grid()
    low, high = frequency[0], frequency[-1]
    white = (microvolts * 1e-6) ** 2 / (high - low)
    tail = 3 * (microvolts * 1e-6) ** 2 / (1 / low - 1 / high)
    rate = 2 * np.pi * noise.HOLD_TIME
    white_part = white * ((high - low) - (np.sin(rate * high) - np.sin(rate * low)) / rate)
    tail_part = tail * ((1 - np.cos(rate * low)) / low - (1 - np.cos(rate * high)) / high
                        + rate * (special.sici(rate * high)[0] - special.sici(rate * low)[0]))
    return white_part + tail_part


def expected_parts():
    """Input-referred parts of the known case, in uV, with Cs 2 pF, Cf 1 pF and C_X = Cf / BETA."""
    frozen, held = 1 / BETA / 2, 1 / 2

    def plain(run, group):
        return 2 * WHITE_UV[run][group]

    stage = {
        "op-amp and bias frozen on X": frozen * 1e6 * np.sqrt(weighted_power(WHITE_UV["reset"][noise.AMPLIFIER])),
        "switches, R_az and VREF09 frozen on X": frozen * plain("reset", noise.SWITCHES),
        "op-amp and bias in the held sample": held * 1e6 * np.sqrt(weighted_power(WHITE_UV["amplify"][noise.AMPLIFIER])),
        "switches in the held sample": held * plain("amplify", noise.SWITCHES),
    }
    bench = {
        "source resistor": np.hypot(frozen * plain("reset", noise.SOURCE), held * plain("amplify", noise.SOURCE)),
        "next stage's switch": np.hypot(frozen * plain("reset", noise.NEXT_STAGE), held * plain("amplify", noise.NEXT_STAGE)),
    }
    return stage, bench


def write_raw(path, frequency, densities):
    """ASCII rawfile of a .noise run with one device a group, as ngspice writes it."""
    names = ["frequency", "inoise_spectrum"]
    columns = [frequency, np.zeros_like(frequency)]
    for group, density in densities.items():
        device, component = DEVICES[group]
        names += [device, device + component]
        columns += [density, density]
    names.append("onoise_spectrum")
    columns.append(np.sqrt(sum(density ** 2 for density in densities.values())))
    lines = ["Title: * known noise case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(frequency.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def test_known_case_matches_its_closed_form():
    frequency, densities = known_densities("amplify")
    plain = noise.integrate_density(frequency, densities[noise.SWITCHES])
    weighted = noise.integrate_density(frequency, densities[noise.SWITCHES], noise.HOLD_TIME)
    assert plain * 1e6 == pytest.approx(2 * WHITE_UV["amplify"][noise.SWITCHES], rel=1e-3)
    assert weighted ** 2 == pytest.approx(weighted_power(WHITE_UV["amplify"][noise.SWITCHES]), rel=2e-3)
    assert plain / weighted == pytest.approx(2, rel=5e-3)


def test_parts_follow_their_group_run_and_scale():
    circuit = {"Cs": 2e-12, "Cf": 1e-12, "C_X": 1e-12 / BETA}
    stage, bench = noise.referred_parts(known_densities("reset"), known_densities("amplify"), circuit)
    expected_stage, expected_bench = expected_parts()
    assert off_parts({**stage, **bench}, {**expected_stage, **expected_bench}, scale=1e6) == []


def off_parts(found, expected, scale=1.0, rel=3e-3):
    """Names of the parts that miss their known answer, and of any part missing or added."""
    names = set(found) | set(expected)
    return sorted(name for name in names
                  if name not in found or name not in expected or abs(found[name] * scale / expected[name] - 1) > rel)


@pytest.mark.parametrize("name", list(expected_parts()[0]) + list(expected_parts()[1]))
def test_a_factor_of_two_in_one_part_is_caught_alone(name):
    expected = {**expected_parts()[0], **expected_parts()[1]}
    for factor in (2, 0.5):
        found = dict(expected, **{name: factor * expected[name]})
        assert off_parts(found, expected) == [name]


# Script runs with a stand-in ngspice

def run_script(tmp_path, output, script=None):
    """Run model/noise.py, or a copy of it, against a stand-in ngspice that writes the given noise output."""
    folder, tools = tmp_path / "run", tmp_path / "bin"
    folder.mkdir()
    tools.mkdir()
    for run in ("reset", "amplify"):
        frequency, densities = known_densities(run)
        write_raw(tools / f"{run}_known.raw", frequency, densities)
    write = {
        "copy": f"cp {CASES / 'noise_small.raw'} $raw",
        "known": f"cp {tools}/${{deck}}_known.raw $raw",
        "missing": "true",
        "garbled": f"head -c 600 {CASES / 'noise_small.raw'} > $raw",
    }[output]
    simulator = tools / "ngspice"
    simulator.write_text(f"""#!/bin/sh
echo 'Using SPARSE 1.3 as Direct Linear Solver'
case "$2" in
  reset.sp) printf 'level: 0.6\\n'; deck=reset; raw=reset_noise.raw ;;
  amplify.sp) printf 'level: 0.9\\nbeta: {BETA}\\nmim_area: 2\\nmim_width: 0.15\\n'; deck=amplify; raw=amplify_noise.raw ;;
esac
{write}
""")
    simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in noise.CELLS))
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt",
                       PYTHONPATH=str(ROOT / "model"))
    script = script or ROOT / "model" / "noise.py"
    print(f"running {script} against the {output} noise output", flush=True)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed_parts(stdout):
    """Parts of the printout in uV, by name, with the figure and the list that each part stood in."""
    parts, lists, current = {}, {}, None
    for line in stdout.splitlines():
        if line.startswith("stage parts"):
            current = "stage"
        elif line.startswith("testbench parts"):
            current = "bench"
        elif line.startswith("  ") and current:
            name, value = line.strip().rsplit(None, 1)
            parts[name] = float(value)
            lists[name] = current
        else:
            current = None
    figure = float(re.search(r"^noise_uvrms = (\S+)$", stdout, re.M)[1])
    return parts, lists, figure


def test_script_prints_each_part_once_and_sums_the_stage(tmp_path):
    done = run_script(tmp_path, "known")
    assert done.returncode == 0, done.stderr
    parts, lists, figure = printed_parts(done.stdout)
    expected_stage, expected_bench = expected_parts()
    assert off_parts(parts, {**expected_stage, **expected_bench}, rel=0.01) == []
    assert [name for name in lists if lists[name] == "stage"] == list(expected_stage)
    assert [name for name in lists if lists[name] == "bench"] == list(expected_bench)
    assert figure == pytest.approx(np.sqrt(sum(value ** 2 for value in expected_stage.values())), rel=1e-3)
    assert len(re.findall(r"(?m)^\w+ = ", done.stdout)) == 1

    # Check that the reset deck reads the charge on X with the shares of Cs and Cf
    found = noise.capnet_capacitors((ROOT / "spice" / "fresma_capnet.spice").read_text(), TT_AREA, TT_OFFSET)
    cs, node = found["Cs"], found["Cf"] / BETA
    deck = (tmp_path / "run" / "reset.sp").read_text()
    shares = re.search(r"^Echarge charge 0 POLY\(3\) x 0 \S+\.l 0 \S+\.f 0 0 1 (\S+) (\S+)$", deck, re.M)
    assert [float(shares[1]), float(shares[2])] == pytest.approx([-cs / node, -found["Cf"] / node], rel=1e-4)
    assert "noise v(charge) Vref06" in deck

    # Check that the amplify deck reads the held sample
    assert "noise v(xstage.next) Vcut" in (tmp_path / "run" / "amplify.sp").read_text()


@pytest.mark.parametrize("name", list(expected_parts()[0]) + list(expected_parts()[1]))
def test_script_with_one_part_doubled_is_caught(tmp_path, name):
    source = (ROOT / "model" / "noise.py").read_text()
    entry = f'"{name}": '
    assert source.count(entry) == 1, f"the script no longer builds part {name} in one place"
    copy = tmp_path / "model" / "noise.py"
    copy.parent.mkdir()
    print(f"planting a doubled {name} in a copy of model/noise.py", flush=True)
    copy.write_text(f"# Deliberate test bug: part {name} is doubled.\n" + source.replace(entry, entry + "2 * "))
    done = run_script(tmp_path, "known", copy)
    assert done.returncode == 0, done.stderr
    parts, _, figure = printed_parts(done.stdout)
    expected_stage, expected_bench = expected_parts()
    assert off_parts(parts, {**expected_stage, **expected_bench}, rel=0.01) == [name]
    total = np.sqrt(sum(value ** 2 for value in expected_stage.values()))
    assert (figure == pytest.approx(total, rel=1e-3)) == (name in expected_bench)


def test_script_runs_on_the_small_case(tmp_path):
    done = run_script(tmp_path, "copy")
    assert done.returncode == 0, done.stderr
    parts, _, figure = printed_parts(done.stdout)
    assert parts["source resistor"] > 0 and parts["switches in the held sample"] == 0


@pytest.mark.parametrize("output", ["missing", "garbled"])
def test_script_fails_on_bad_noise_output(tmp_path, output):
    done = run_script(tmp_path, output)
    assert done.returncode != 0
    assert "noise_uvrms" not in done.stdout
