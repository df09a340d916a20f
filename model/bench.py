# Fresma model against the transistors

import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

import fresma_model as model
import levels
import noise

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Settling sequence of each mode: deck and clock period
SEQUENCES = {1: ("settle_fast.spice", levels.FAST_PERIOD), 0: ("settle_slow.spice", levels.SLOW_PERIOD)}
MODES = {1: "fast", 0: "slow"}
SAMPLES = 4
PEDESTAL_SAMPLES = 3

# Clock of the fast-mode check on samples read before they settle
CHECK_CLOCK = 8e6

# Input swing of the slew run about VREF09, twice the input range, so that the op-amp slews
SLEW_SWING = 0.4

TIMING = re.compile(r"^timing (\d): input (\S+) V, clock rise (\S+) s, amplify (\S+) s, clock fall (\S+) s, "
                    r"sample (\S+) s, start (\S+) V$", re.M)
SAMPLE = re.compile(r"^sample (\d): (\S+) V at the sampling instant", re.M)


class BenchError(RuntimeError):
    pass


# Decks

def opening(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def gain_deck(header, netlist, speed):
    return "\n".join(opening("Fresma model, op-amp DC curve", header, netlist) + [
        f".include {BENCHES / 'opamp_gain.spice'}",
        f".param speed={speed}",
        "",
        ".control",
        "wrdata gain_curve.txt v(out) v(inn)",
        ".endc",
        ".end",
        "",
    ])


def loop_deck(header, netlist, speed):
    return "\n".join(opening("Fresma model, amplify loop", header, netlist) + [
        f".include {BENCHES / 'loop_pm.spice'}",
        f".param speed={speed}",
        ".end",
        "",
    ])


def slew_deck(header, netlist, speed, period):
    half = period / 2
    high, low = levels.VREF09 + SLEW_SWING, levels.VREF09 - SLEW_SWING
    return "\n".join(opening("Fresma model, amplify-phase slew", header, netlist) + [
        f".include {BENCHES / 'stage_levels.inc'}",
        f".include {BENCHES / 'stage_loop.inc'}",
        f".param speed={speed}",
        "",
        "* Sources shared with the loop benches",
        "Vsupply supply 0 {vdd}",
        "Vfast fastsource 0 {speed*vdd}",
        "Vref06 ref06source 0 {vref06}",
        "Vref09 ref09source 0 {vref09}",
        "",
        "* Step the input past both ends of its range and back, 1 ns edges",
        "* With 5 ns edges the loop follows the input, and the steepest output is its linear response rather than the slew.",
        f"Vinput inputsource 0 PWL(0 {high:g} 20n {high:g} 21n {low:g} {20e-9 + half:.4g} {low:g} {21e-9 + half:.4g} {high:g})",
        "",
        "* Stage held in amplify, the op-amp output closed on its network",
        "XSTAGE supply fastsource ref06source ref09source inputsource opout out x stage_loop reset=0",
        "Vclose out opout 0",
        "",
        "* Start the output at 0.5 V through X",
        "* The 1e9 H choke sets X at the operating point and keeps its charge through the run. "
        "The 1e15 H of the AC benches stops a transient at its first step.",
        "Bservo servo 0 V = {vref06} + 0.2*tanh(500*(v(out) - 0.5))",
        "Lservo servo x 1e9",
        "",
        ".control",
        "set num_threads=1",
        "save v(out)",
        f"tran {period / 10000:.4g} {20e-9 + 2 * half:.4g} 0 {period / 2000:.4g}",
        "wrdata slew_wave.txt v(out)",
        ".endc",
        ".end",
        "",
    ])


def sequence_deck(header, netlist, speed, inputs=None, period=None, wave=None, reset_wave=None):
    """The settling testbench of a mode, with its inputs or clock period changed where asked."""
    deck, _ = SEQUENCES[speed]
    changes = []
    if inputs is not None:
        changes.append(".param " + " ".join(f"vin{index}={value:g}" for index, value in enumerate(inputs, 1)))
    if period is not None:
        changes.append(f".param period={period:.6g}")
    after = [
        ".control",
        "* Time each sample's amplify phase",
        "foreach k 1 2 3 4",
        "  let rise_time = -1",
        "  let amplify_time = -1",
        "  let start_level = -1",
        "  let from_time = $k*period + half - 2n",
        "  meas tran rise_time when v(clk)=$&clk_mid rise=1 from=$&from_time > /dev/null",
        "  meas tran amplify_time when v(xcore.p2)=$&clk_mid rise=1 from=$&from_time > /dev/null",
        "  if amplify_time > 0",
        "    meas tran start_level find v(vout) at=$&amplify_time > /dev/null",
        "  end",
        "  let shown_input = vin$k",
        "  let shown_fall = fall$k",
        "  let shown_sample = sample$k",
        '  echo "timing $k: input $&shown_input V, clock rise $&rise_time s, amplify $&amplify_time s, '
        'clock fall $&shown_fall s, sample $&shown_sample s, start $&start_level V"',
        "end",
    ]
    if wave:
        after.append(f"wrdata {wave} v(clk) v(vout) v(xcore.p2)")
    if reset_wave:
        after.append(f"wrdata {reset_wave} v(xcore.xstage.x) v(xcore.p1e)")
    after.append(".endc")
    return "\n".join(opening("Fresma model, settling sequence", header, netlist) + [
        ".control",
        "save xcore.p2" + (" xcore.xstage.x xcore.p1e" if reset_wave else ""),
        ".endc",
        f".include {BENCHES / deck}",
        *changes,
        *after,
        ".end",
        "",
    ])


# Results

def columns(path, count):
    """Columns of a wrdata file, whose every vector comes with its own scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BenchError(f"{path.name} holds a line that is not numbers") from None
    if table.shape[1] != 2 * count or table.shape[0] < 10:
        raise BenchError(f"{path.name} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_curve(path):
    _, (output, inverting_input) = columns(path, 2)
    return model.GainCurve(output, inverting_input)


def read_loop(path):
    frequency, (decibels, degrees) = columns(path, 2)
    return frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(degrees))


def read_sequence(log, samples=SAMPLES):
    """Inputs, edge times and outputs of the samples of one settling run."""
    timings = {int(match[1]): [float(value) for value in match.groups()[1:]] for match in TIMING.finditer(log)}
    outputs = {int(match[1]): float(match[2]) for match in SAMPLE.finditer(log)}
    wanted = set(range(1, samples + 1))
    if set(timings) != wanted or set(outputs) != wanted:
        raise BenchError(f"the settling run timed samples {sorted(timings)} and sampled {sorted(outputs)}, not 1 to {samples}")
    table = np.array([timings[index] + [outputs[index]] for index in sorted(wanted)])
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("the settling run left an edge or a level unmeasured")
    names = ("input", "rise", "amplify", "fall", "sample", "start", "output")
    return dict(zip(names, table.T))


def printed_figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError(f"the settling run printed no {name}") from None


# Block simulations

def fresh(folder, name):
    """Path of a result that a run is about to write, with any older copy removed."""
    path = Path(folder) / name
    path.unlink(missing_ok=True)
    return path


def characterise(header, netlist, folder, speed, capacitors):
    """The model of one mode, with every parameter from the blocks at this corner."""
    _, period = SEQUENCES[speed]
    mode = MODES[speed]

    # Read the op-amp curve
    curve_file = fresh(folder, "gain_curve.txt")
    noise.simulate(f"gain_{mode}", gain_deck(header, netlist, speed), folder)
    curve = read_curve(curve_file)

    # Fit the amplify loop at each output level of the loop bench
    for old in Path(folder).glob("loop_*.txt"):
        old.unlink()
    log = noise.simulate(f"loop_{mode}", loop_deck(header, netlist, speed), folder)
    if not re.search(r"^pm_deg = ", log, re.M):
        raise BenchError("the loop bench printed no phase margin")
    fitted = {}
    for path in sorted(Path(folder).glob("loop_*.txt")):
        try:
            level = float(path.stem[len("loop_"):])
        except ValueError:
            raise BenchError(f"the loop bench wrote {path.name}, whose name gives no output level") from None
        frequency, loop_gain = read_loop(path)
        loop, misfit = model.fit_loop(frequency, loop_gain, capacitors.branch_ratio)
        fitted[level] = loop, misfit, model.measured_crossover(frequency, loop_gain)
    if len(fitted) < 2:
        raise BenchError(f"the loop bench wrote {len(fitted)} loop curves, fewer than two output levels")
    loops = model.Loops({level: loop for level, (loop, _, _) in fitted.items()})

    # Time the slew in both directions
    wave_file = fresh(folder, "slew_wave.txt")
    noise.simulate(f"slew_{mode}", slew_deck(header, netlist, speed, period), folder)
    time, (output,) = columns(wave_file, 1)
    slew = model.slew_rates(time, output, period / 200)

    # Run the stage with VIN at VREF09 for the pedestal, the clock edges and the reset's relaxation
    # Keep the fourth input off VREF09, because the testbench takes the static gain from samples 3 and 4.
    reset_file = fresh(folder, "reset_wave.txt")
    log = noise.simulate(f"pedestal_{mode}", sequence_deck(header, netlist, speed, inputs=[model.VREF09] * PEDESTAL_SAMPLES,
                                                           reset_wave=reset_file.name), folder)
    rest = read_sequence(log)
    held = slice(0, PEDESTAL_SAMPLES)
    if np.any(np.abs(rest["input"][held] - model.VREF09) > 1e-9):
        raise BenchError("the pedestal run did not hold VIN at VREF09")
    timing = model.Timing(clock_to_amplify=float(np.mean(rest["amplify"] - rest["rise"])),
                          sample_delay=float(np.mean(rest["sample"] - rest["fall"])))
    windows = rest["sample"] - rest["amplify"]
    if np.any(np.abs(windows - sequence_windows(timing, period)) > 0.1e-9):
        raise BenchError("the settling testbench's amplify phases no longer last half a period, and 2 us for the fourth")
    stage = model.Stage(capacitors, curve, loops, slew, timing, start=float(np.mean(rest["start"])))
    stage = replace(stage, pedestal=model.pedestal(rest["output"][held], stage, windows[held]))

    # Read what each reset leaves on X after a sample at VREF09, from the resets ahead of samples 2 to 4
    time, (node, switch) = columns(reset_file, 2)
    reset = model.reset_relaxation(time, node, switch, rest["amplify"][1:], rest["output"][:SAMPLES - 1],
                                   curve.reset_level(), period)
    stage = replace(stage, reset=reset)

    # Report the parameters
    print(f"{mode} mode: op-amp gain {20 * np.log10(curve.least_gain()):.1f} dB least over 0.5 to 1.3 V, "
          f"unity-gain level {curve.reset_level():.5f} V, finite-gain error "
          f"{100 * model.gain_error(curve.gain_at(model.VREF09), capacitors.beta):.3f} % at {model.VREF09:g} V")
    for level, (loop, misfit, crossover) in sorted(fitted.items()):
        print(f"{mode} mode: loop at {level:g} V, crossover {crossover / 1e6:.2f} MHz measured, {loop.crossover / 1e6:.2f} MHz "
              f"fitted; K {loop.bandwidth / 2e6 / np.pi:.2f} MHz, input branch zero {loop.zero / 2e6 / np.pi:.2f} MHz "
              f"and pole {loop.pole / 2e6 / np.pi:.2f} MHz, op-amp pair {loop.pair / 2e6 / np.pi:.1f} MHz at "
              f"Q {loop.quality:.3f}, fit rms {misfit:.4f}")
    print(f"{mode} mode: slew {slew.rise / 1e6:.1f} V/us rising and {slew.fall / 1e6:.1f} V/us falling; "
          f"CLK to P2 {timing.clock_to_amplify * 1e9:.3f} ns, sampling delay {timing.sample_delay * 1e9:.3f} ns, "
          f"output {stage.start:.4f} V as amplify starts")
    print(f"{mode} mode: pedestal {stage.pedestal * 1e3:.3f} mV, from samples "
          + ", ".join(f"{value:.5f}" for value in rest["output"][held]) + " V at VIN = VREF09")
    print(f"{mode} mode: reset read over {reset.closed * 1e9:.2f} ns of S_az closed, X left at "
          + ", ".join(f"{1e6 * reset.left_at(1 / clock):+.1f} uV at {clock / 1e6:g} MHz"
                      for clock in (1 / period, CHECK_CLOCK)) + " for each volt of the output before the reset")
    return stage, windows


def sequence_windows(timing, period):
    """Amplify windows of the four samples of the settling testbench at a clock period."""
    return timing.window(np.array([period] * (SAMPLES - 1) + [2 * levels.HOLD]))


def capacitors_and_noise(header, netlist, folder):
    parts, circuit = noise.estimate(header, netlist, folder)
    capacitors = model.Capacitors(sampling=circuit["Cs"], feedback=circuit["Cf"], node=circuit["C_X"])
    print(f"capacitors (pF): Cs {capacitors.sampling * 1e12:.4f}, Cf {capacitors.feedback * 1e12:.4f}, "
          f"C_X {capacitors.node * 1e12:.4f}; feedback factor {capacitors.beta:.4f}")
    referred, output = model.sampling_noise(parts, capacitors)
    print(f"sampling noise (estimate from .noise): {referred * 1e6:.1f} uVrms at the input, "
          f"{output * 1e6:.1f} uVrms at the output")
    return capacitors, (referred, output)


def compare(header, netlist, folder, speed, stage, windows, period=None, wave=None):
    """Model and transistors over the settling sequence of one mode, at its own clock or another."""
    mode = MODES[speed]
    name = f"sequence_{mode}" if period is None else f"sequence_{mode}_{1e-6 / period:g}mhz"
    log = noise.simulate(name, sequence_deck(header, netlist, speed, period=period, wave=wave), folder)
    circuit = read_sequence(log)
    modelled = model.end_of_sequence(circuit["input"], stage, windows, SEQUENCES[speed][1] if period is None else period)
    for index, (vin, ours, theirs) in enumerate(zip(circuit["input"], modelled, circuit["output"]), 1):
        print(f"{mode} sample {index}{'' if period is None else f' at {1e-6 / period:g} MHz'}: VIN {vin:.3f} V, "
              f"model {ours:.5f} V, transistors {theirs:.5f} V, difference {(ours - theirs) * 1e3:+.3f} mV")
    settled = model.static_output(circuit["input"][-1], stage.capacitors, stage.curve)[0]
    branch = model.branch_start(circuit["input"][-1], stage.start, stage.capacitors)
    modelled_settle = stage.timing.clock_to_amplify + model.settling_time(stage.start, settled, stage.loop, stage.slew,
                                                                          branch=branch)
    return {
        "inputs": circuit["input"],
        "modelled": modelled,
        "measured": circuit["output"],
        "end_error": model.largest_distance(modelled, circuit["output"]),
        "model_settle": modelled_settle,
        "circuit_settle": printed_figure(log, "settle_ns") * 1e-9 if period is None else None,
    }


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", ""))
    except (KeyError, ValueError) as error:
        raise BenchError(f"the model bench needs the sign-off environment: {error}") from None


def main():
    try:
        folder, header, netlist, temp_c, corner = environment()
        print(f"model at {corner}, {temp_c:g} C, fast mode: parameters from block simulations, "
              "compared with the transistors' settling sequence", flush=True)
        capacitors, _ = capacitors_and_noise(header, netlist, folder)
        stage, windows = characterise(header, netlist, folder, 1, capacitors)
        result = compare(header, netlist, folder, 1, stage, windows)

        # Predict samples read before they settle, with every parameter kept from the mode's own clock
        check_period = 1 / CHECK_CLOCK
        check = compare(header, netlist, folder, 1, stage, sequence_windows(stage.timing, check_period), period=check_period)
    except (BenchError, model.ModelError, noise.NoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Print the figures
    settle_error = abs(result["model_settle"] - result["circuit_settle"]) / result["circuit_settle"]
    print(f"pedestal_mv = {stage.pedestal * 1e3:.4f}")
    print(f"model_settle_ns = {result['model_settle'] * 1e9:.3f}")
    print(f"circuit_settle_ns = {result['circuit_settle'] * 1e9:.3f}")
    print(f"settle_error_pct = {100 * settle_error:.2f}")
    print(f"end_error_mv = {result['end_error'] * 1e3:.4f}")
    print(f"end_error_{CHECK_CLOCK / 1e6:g}mhz_mv = {check['end_error'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
