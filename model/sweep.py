# Fresma model sweeps

import csv
import sys
from pathlib import Path

import numpy as np

import bench
import fresma_model as model
import noise

INPUTS = np.round(np.linspace(0.7, 1.1, 41), 4)
CLOCKS_MHZ = (1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)

# Clocks of the further transistor runs in each mode, up to the fastest of the sweep
CHECK_MHZ = (2.5, 8.0)


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {Path(path).name}")


def sweep(stage, speed, folder):
    """End-of-phase output over the input range at every clock of the sweep."""
    mode = bench.MODES[speed]
    rows = []
    ideal = model.ideal_output(INPUTS)
    for clock in CLOCKS_MHZ:
        period = 1e-6 / clock
        output = model.end_of_phase(INPUTS, stage, stage.timing.window(period))

        # Hold each input, so that every reset follows a sample of the same input
        output = model.end_of_phase(INPUTS, stage, stage.timing.window(period), stage.left_on_node(output, period))
        rows += [[mode, clock, vin, f"{vout:.7f}", f"{1e3 * (vout - target):.4f}"]
                 for vin, vout, target in zip(INPUTS, output, ideal)]
    write_table(Path(folder) / f"sweep_{mode}.csv", ["mode", "clock_mhz", "vin_v", "vout_v", "error_mv"], rows)


def settling_curve(stage, speed, folder, vin):
    """Model output through the fourth amplify phase of the settling testbench, from the CLK edge."""
    mode = bench.MODES[speed]
    _, period = bench.SEQUENCES[speed]
    time = np.linspace(0, period, 801)
    settled = model.static_output(vin, stage.capacitors, stage.curve)[0]
    branch = model.branch_start(vin, stage.start, stage.capacitors)
    output = model.response(time, stage.start, settled, stage.loop, stage.slew, branch)[0] + stage.pedestal
    write_table(Path(folder) / f"model_wave_{mode}.csv", ["time_from_clk_s", "vout_v"],
                [[f"{moment + stage.timing.clock_to_amplify:.6e}", f"{level:.7f}"] for moment, level in zip(time, output)])


def main():
    try:
        folder, header, netlist, temp_c, corner = bench.environment()
        print(f"model sweeps at {corner}, {temp_c:g} C: parameters from block simulations in both modes, "
              "the transistors' settling sequence at the mode's own clock and at "
              + " and ".join(f"{clock:g}" for clock in CHECK_MHZ) + " MHz", flush=True)
        capacitors, (referred, output) = bench.capacitors_and_noise(header, netlist, folder)
        comparisons, figures = [], {}
        for speed in (1, 0):
            mode = bench.MODES[speed]
            _, period = bench.SEQUENCES[speed]
            stage, windows = bench.characterise(header, netlist, folder, speed, capacitors)

            # Compare at the mode's own clock and at the further clocks
            own = bench.compare(header, netlist, folder, speed, stage, windows, wave=f"settle_wave_{mode}.txt")
            results = {1e-6 / period: own}
            for clock in CHECK_MHZ:
                results[clock] = bench.compare(header, netlist, folder, speed, stage,
                                               bench.sequence_windows(stage.timing, 1e-6 / clock), period=1e-6 / clock)
            for clock, result in sorted(results.items()):
                comparisons += [[mode, f"{clock:g}", index, vin, f"{measured:.6f}", f"{modelled:.6f}"]
                                for index, (vin, measured, modelled)
                                in enumerate(zip(result["inputs"], result["measured"], result["modelled"]), 1)]

            # Sweep the model and keep its settling curve
            sweep(stage, speed, folder)
            settling_curve(stage, speed, folder, own["inputs"][-1])
            own_clock = model.end_of_phase(INPUTS, stage, stage.timing.window(period)) - model.ideal_output(INPUTS)
            figures[f"{mode}_end_error_mv"] = own["end_error"] * 1e3
            for clock in CHECK_MHZ:
                figures[f"{mode}_end_error_{clock:g}mhz_mv".replace(".", "p")] = results[clock]["end_error"] * 1e3
            figures[f"{mode}_model_settle_ns"] = own["model_settle"] * 1e9
            figures[f"{mode}_circuit_settle_ns"] = own["circuit_settle"] * 1e9
            figures[f"{mode}_model_function_mv"] = float(np.max(np.abs(own_clock))) * 1e3
        write_table(Path(folder) / "transistors.csv",
                    ["mode", "clock_mhz", "sample", "vin_v", "transistor_v", "model_v"], comparisons)
        write_table(Path(folder) / "noise.csv", ["input_uvrms", "output_uvrms"],
                    [[f"{referred * 1e6:.2f}", f"{output * 1e6:.2f}"]])
    except (bench.BenchError, model.ModelError, noise.NoiseError) as error:
        print(f"model sweeps failed: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
