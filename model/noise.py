# Fresma input-referred noise

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import levels

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Fast mode: S_az opens half a period before the next stage samples the output.
HOLD_TIME = levels.FAST_PERIOD / 2

OUTPUT_LEVEL = levels.VREF09
START_HZ = 1e3
STOP_HZ = 10e9
POINTS_PER_DECADE = 50
BETA_HZ = 1e6

# Device groups by instance name, the first match winning
# The auto-zero cancels the op-amp group at low frequency, with the bias bank, VREF06's 100 Ohm and the supply.
# The source and the next stage belong to the testbench, not to the stage.
AMPLIFIER = "op-amp and bias"
SWITCHES = "switches"
SOURCE = "source resistor"
NEXT_STAGE = "next stage"
GROUPS = (
    (AMPLIFIER, re.compile(r"\.(xopamp|xbias)\.|\.(rref06|rsupply|rbias|rfast)$")),
    (SOURCE, re.compile(r"\.rinput$")),
    (NEXT_STAGE, re.compile(r"\.xsnext\.|\.rhold$")),
)

MIM = "sky130_fd_pr__cap_mim_m3_1"
CELLS = ("fresma_opamp", "fresma_bias", "fresma_capnet", "fresma_tg")
SOLVER = re.compile(r"Using (\S+).* as Direct Linear Solver")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open input file|^undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find|without convergence", re.I | re.M)


class NoiseError(RuntimeError):
    pass


# Thermal noise

def ktc_noise(capacitance, temp_c):
    """RMS voltage of kT/C, in V."""
    return np.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / capacitance)


def frozen_charge_noise(node_capacitance, sampling_capacitance, temp_c):
    """kT/C frozen on a node, referred to the input through the sampling capacitor."""
    return np.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) * node_capacitance) / sampling_capacitance


# Spectra

def integrate_density(frequency, density, hold_time=None):
    """RMS of a density in V/sqrt(Hz) over a log-spaced grid, under the auto-zero weight when a hold time is given."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size < 2 or power.shape != frequency.shape:
        raise NoiseError("a density needs a frequency grid of the same length, two points or more")
    if not (np.all(np.isfinite(power)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError("a density holds a non-finite value or an unordered frequency grid")
    if np.any(power < 0):
        raise NoiseError("a noise density is negative")
    pieces = 0.5 * (power[1:] * frequency[1:] + power[:-1] * frequency[:-1]) * np.diff(np.log(frequency))
    if hold_time is not None:
        pieces = pieces * autozero_weight(frequency, hold_time)
    return float(np.sqrt(np.sum(pieces)))


def autozero_weight(frequency, hold_time=HOLD_TIME):
    """Power weight 1 - cos(2 pi f hold_time) of noise stored on X and subtracted again, averaged over each grid interval."""
    # Average over each interval, because above 1/hold_time the weight swings faster than the grid steps.
    phase = 2 * np.pi * np.asarray(frequency, dtype=float) * hold_time
    return 1 - np.diff(np.sin(phase)) / np.diff(phase)


# Netlist capacitors

def logical_lines(text):
    joined = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuit_body(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise NoiseError(f"the netlist holds no complete .subckt {name}")


def mim_capacitance(width, length, area_density, width_offset):
    """Capacitance of one cap_mim_m3_1 in F, from w and l in um as the kit model reads them."""
    return area_density * (width + width_offset) * (length + width_offset)


def capnet_capacitors(text, area_density, width_offset):
    """Cs and Cf of fresma_capnet in F, from the MIM instances that join X to L and X to F."""
    found = {"Cs": 0.0, "Cf": 0.0}
    for words in subcircuit_body(text, "fresma_capnet"):
        positional = [word for word in words if "=" not in word]
        if words[0][0].lower() != "x" or len(positional) < 4 or positional[-1].lower() != MIM:
            continue
        nodes = {positional[1].upper(), positional[2].upper()}
        given = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        try:
            width, length = float(given["w"]), float(given["l"])
            copies = float(given.get("m", 1))
        except (KeyError, ValueError):
            raise NoiseError(f"cannot read w and l of {words[0]} in fresma_capnet") from None
        value = copies * mim_capacitance(width, length, area_density, width_offset)
        if nodes == {"X", "L"}:
            found["Cs"] += value
        elif nodes == {"X", "F"}:
            found["Cf"] += value
    if not (found["Cs"] > 0 and found["Cf"] > 0):
        raise NoiseError(f"fresma_capnet gives no MIM between X and L or X and F: {found}")
    return found


# ngspice output

def read_raw(path):
    """Vectors of an ASCII ngspice rawfile with one real plot, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path.name} is not an ngspice rawfile") from None
    if "complex" in header.get("Flags", "") or count < 1 or points < 1:
        raise NoiseError(f"{path.name} holds no real vectors")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count] if len(line.split()) >= 2]
    if len(names) != count or index + 1 + count >= len(lines) or not lines[index + 1 + count].startswith("Values:"):
        raise NoiseError(f"{path.name} has a broken variable list")
    numbers = " ".join(lines[index + 2 + count:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path.name} holds {len(numbers)} numbers, not {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path.name} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path.name} has its points out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def device_group(name):
    for group, pattern in GROUPS:
        if pattern.search(name):
            return group
    return SWITCHES


def split_density(vectors):
    """Output density of each device group, in V/sqrt(Hz), with every device in exactly one group."""
    try:
        frequency, total = vectors["frequency"], vectors["onoise_spectrum"]
    except KeyError:
        raise NoiseError("the noise output has no frequency or onoise_spectrum") from None
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in names
               if any(other.startswith(name) and other[len(name):len(name) + 1] in ("_", ".") for other in names)]
    if not devices:
        raise NoiseError("the noise output lists no device contributions")
    power = {group: np.zeros_like(total) for group in (AMPLIFIER, SWITCHES, SOURCE, NEXT_STAGE)}
    for name in devices:
        power[device_group(name)] += vectors[name] ** 2
    if not np.any(power[AMPLIFIER] > 0):
        raise NoiseError("no op-amp device contributes to the output noise")
    if not np.allclose(sum(power.values()), total ** 2, rtol=0.01, atol=0):
        raise NoiseError("the device contributions do not add up to the total output noise")
    return frequency, {group: np.sqrt(value) for group, value in power.items()}


def log_errors(text):
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    solvers = set(SOLVER.findall(text))
    if solvers != {"SPARSE"}:
        found.append(f"solver {', '.join(sorted(solvers)) or 'not reported'}, not SPARSE")
    return found


def printed(text, name):
    match = re.search(rf"^{name}: (\S+)", text, re.M)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise NoiseError(f"ngspice printed no {name}") from None


# Decks

def deck(title, header, netlist, body, analyses, reference_ac=""):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'stage_levels.inc'}",
        f".include {ROOT / 'benches' / 'stage_loop.inc'}",
        ".options sparse",
        "",
        "* Sources shared with the loop benches",
        "Vsupply supply 0 {vdd}",
        "Vfast fastsource 0 {vdd}",
        f"Vref06 ref06source 0 {{vref06}} {reference_ac}".rstrip(),
        "Vref09 ref09source 0 {vref09}",
        f"Vinput inputsource 0 {levels.VREF09 - (OUTPUT_LEVEL - levels.VREF09) / 2:g}",
        "",
        body,
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        analyses,
        ".endc",
        ".end",
        "",
    ])


def reset_deck(header, netlist, cs_share, cf_share):
    """Reset phase, read as the charge on X over C_X: v(x) less the shares of L and F that Cs and Cf carry."""
    body = "\n".join([
        "* Stage in reset, S_az closed",
        "XSTAGE supply fastsource ref06source ref09source inputsource out out x stage_loop reset=1",
        "",
        "* Read the charge on X, because at high frequency S_ref and S_fr no longer hold L and F, which follow X through Cs and Cf and move no charge",
        f"Echarge charge 0 POLY(3) x 0 xstage.xnetwork.l 0 xstage.xnetwork.f 0 0 1 {-cs_share:.6g} {-cf_share:.6g}",
    ])
    analyses = "\n".join([
        "op",
        "let level = v(x)",
        'echo "level: $&level"',
        f"noise v(charge) Vref06 dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1",
        "setplot noise1",
        "write reset_noise.raw",
    ])
    return deck("Fresma noise, reset phase", header, netlist, body, analyses, reference_ac="ac 1")


def amplify_deck(header, netlist):
    """Amplify phase, read as the held sample on the next stage's capacitor."""
    body = "\n".join([
        "* Stage in amplify, cut at the op-amp output for the feedback factor",
        "XSTAGE supply fastsource ref06source ref09source inputsource opout out x stage_loop reset=0",
        "Vcut out opout dc 0 ac 1",
        "",
        "* Hold the output level through X",
        "* Feed X through 1e15 H, so that the servo sets the DC level and is inert and silent above 1 Hz.",
        f"Bservo servo 0 V = {{vref06}} + 0.2*tanh(500*(v(out) - {OUTPUT_LEVEL:g}))",
        "Lservo servo x 1e15",
        "",
        "* Read the corner's MIM area density and width offset",
        "Vmimarea mimarea 0 {sw_cap_mim_ca*1e15}",
        "Vmimwidth mimwidth 0 {sw_cap_mim_dw*1e6}",
    ])
    analyses = "\n".join([
        "op",
        "let level = v(out)",
        "let area = v(mimarea)",
        "let width = v(mimwidth)",
        'echo "level: $&level"',
        'echo "mim_area: $&area"',
        'echo "mim_width: $&width"',
        f"ac lin 1 {BETA_HZ:g} {BETA_HZ:g}",
        "let beta = real(v(x)/v(out))",
        'echo "beta: $&beta"',
        f"noise v(xstage.next) Vcut dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1",
        "setplot noise1",
        "write amplify_noise.raw",
    ])
    return deck("Fresma noise, amplify phase", header, netlist, body, analyses)


def simulate(name, text, folder):
    """Run one deck in folder and return its log, or raise on any sign of failure."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise NoiseError("ngspice is not on the PATH")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        raise NoiseError(f"ngspice failed on {path.name} (exit code {done.returncode}): {'; '.join(errors[:3])}")
    return log


# Input-referred sum

def input_referred(parts):
    return float(np.sqrt(sum(value ** 2 for value in parts.values())))


def referred_parts(reset, amplify, circuit):
    """Stage and testbench parts at the input, in V, from the group densities of the two runs."""
    # Refer the charge on X over C_X, and the held sample over the gain
    frozen = circuit["C_X"] / circuit["Cs"]
    held = circuit["Cf"] / circuit["Cs"]

    def phase(run, group, scale, weighted):
        frequency, densities = run
        return scale * integrate_density(frequency, densities[group], HOLD_TIME if weighted else None)

    stage = {
        "op-amp and bias frozen on X": phase(reset, AMPLIFIER, frozen, True),
        "switches, R_az and VREF09 frozen on X": phase(reset, SWITCHES, frozen, False),
        "op-amp and bias in the held sample": phase(amplify, AMPLIFIER, held, True),
        "switches in the held sample": phase(amplify, SWITCHES, held, False),
    }
    bench = {
        "source resistor": float(np.hypot(phase(reset, SOURCE, frozen, False), phase(amplify, SOURCE, held, False))),
        "next stage's switch": float(np.hypot(phase(reset, NEXT_STAGE, frozen, False),
                                              phase(amplify, NEXT_STAGE, held, False))),
    }
    return stage, bench


def estimate_parts(header, netlist, folder):
    """Stage parts, testbench parts and the capacitors that refer them to the input."""
    lines = [line.split() for line in logical_lines(Path(netlist).read_text())]
    defined = {words[1].lower() for words in lines if words[0].lower() == ".subckt" and len(words) > 1}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise NoiseError(f"the sign-off netlist lacks {', '.join(missing)}, which the bench's cell list must name")

    # Take Cs and Cf from the netlist, and the rest of X from the feedback factor
    amplify_log = simulate("amplify", amplify_deck(header, netlist), folder)
    capacitors = capnet_capacitors(Path(netlist).read_text(), printed(amplify_log, "mim_area") * 1e-15, printed(amplify_log, "mim_width"))
    cs, cf = capacitors["Cs"], capacitors["Cf"]
    beta = printed(amplify_log, "beta")
    node = cf / beta if beta > 0 else float("nan")
    if not (cs + cf < node < 2 * (cs + cf)):
        raise NoiseError(f"feedback factor {beta:.4f} gives C_X of {node * 1e12:.3f} pF against Cs + Cf of {(cs + cf) * 1e12:.3f} pF")
    reset_log = simulate("reset", reset_deck(header, netlist, cs / node, cf / node), folder)

    # Check the operating points
    reset_level = printed(reset_log, "level")
    amplify_level = printed(amplify_log, "level")
    if abs(reset_level - levels.VREF06) > 0.05 or abs(amplify_level - OUTPUT_LEVEL) > 0.01:
        raise NoiseError(f"operating point off: X at {reset_level:.4f} V in reset, output at {amplify_level:.4f} V in amplify")

    # Split and integrate the two runs
    circuit = {"Cs": cs, "Cf": cf, "C_X": node, "Cx": node - cs - cf, "beta": beta}
    reset = split_density(read_raw(Path(folder) / "reset_noise.raw"))
    amplify = split_density(read_raw(Path(folder) / "amplify_noise.raw"))
    stage, bench = referred_parts(reset, amplify, circuit)
    return stage, bench, circuit


def estimate(header, netlist, folder):
    """Stage parts referred to the input, in V, with the capacitors that set them."""
    stage, _, circuit = estimate_parts(header, netlist, folder)
    return stage, circuit


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"noise estimate needs the sign-off environment: {error}", file=sys.stderr)
        return 2
    print(f"noise estimate at {corner}, {temp_c:g} C: .noise of the stage held in reset and in amplify, integrated to "
          "the charge frozen on X and to the held sample, because ngspice has no periodic noise analysis", flush=True)
    try:
        stage, bench, circuit = estimate_parts(header, netlist, folder)
    except NoiseError as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1

    # Report the capacitors and the parts
    print("capacitors (pF): " + ", ".join(f"{name} {circuit[name] * 1e12:.4f}" for name in ("Cs", "Cf", "Cx", "C_X"))
          + f"; feedback factor {circuit['beta']:.4f}")
    print(f"kT C_X over Cs, a passive reset for comparison and not counted: "
          f"{frozen_charge_noise(circuit['C_X'], circuit['Cs'], temp_c) * 1e6:.1f} uVrms")
    print("stage parts, counted in noise_uvrms (uVrms at the input):")
    for name, value in stage.items():
        print(f"  {name:<40} {value * 1e6:7.1f}")
    print("testbench parts, printed apart and not counted, because the row is the stage's own input-referred noise:")
    for name, value in bench.items():
        print(f"  {name:<40} {value * 1e6:7.1f}")
    print(f"stage with the testbench parts: {input_referred({**stage, **bench}) * 1e6:.2f} uVrms")
    print(f"noise_uvrms = {input_referred(stage) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
