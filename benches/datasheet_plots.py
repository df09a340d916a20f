"""Datasheet plots from the run folders of a signoff sim run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 100


def columns(path, count):
    """Columns of a wrdata file, whose every vector comes with its own scale."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing, so the bench did not run there")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count or table.shape[0] < 10:
        raise SystemExit(f"{path}: {table.shape[1]} columns and {table.shape[0]} points, not {2 * count} columns")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def settling(folder, corners, out):
    """Output in the fourth amplify phase, from the 50% point of its CLK edge."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        time, (clock, output, held) = columns(folder / "spec" / "settle_fast" / corner / "settle_wave.txt", 3)
        high = clock > clock.max() / 2
        rises = np.flatnonzero(~high[:-1] & high[1:])
        if len(rises) < 5:
            raise SystemExit(f"settle_fast at {corner}: {len(rises)} clock edges, not 5")
        edge = time[rises[4]]
        window = (time > edge - 20e-9) & (time < edge + 200e-9)
        axis.plot((time[window] - edge) * 1e9, output[window], label=f"VOUT, {corner}")
    axis.set_xlabel("time from the CLK edge that starts the amplify phase (ns)")
    axis.set_ylabel("V")
    axis.set_title("Fast-mode step from 0.5 to 1.3 V (settle_fast)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, out / "settling.png")

    # Zoom into the 0.1% band
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        time, (clock, output, held) = columns(folder / "spec" / "settle_fast" / corner / "settle_wave.txt", 3)
        high = clock > clock.max() / 2
        edge = time[np.flatnonzero(~high[:-1] & high[1:])[4]]
        window = (time > edge) & (time < edge + 1000e-9)
        final = output[window][-1]
        axis.plot((time[window] - edge) * 1e9, (output[window] - final) * 1e3, label=corner)
    axis.axhline(0.8, color="gray", linestyle="--")
    axis.axhline(-0.8, color="gray", linestyle="--")
    axis.set_ylim(-5, 5)
    axis.set_xlim(0, 150)
    axis.set_xlabel("time from the CLK edge (ns)")
    axis.set_ylabel("VOUT minus final value (mV)")
    axis.set_title("Settling into the 0.8 mV band")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, out / "settling_band.png")


def loops(folder, corner, out):
    """Loop gain and phase of the amplify loop (output at 0.9 V) and of the reset loop."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    curves = [
        ("loop_pm", "loop_0.9.txt", "amplify"),
        ("reset_pm", "reset_loop.txt", "reset"),
    ]
    for bench, name, label in curves:
        for speed, mode in (("1", "fast"), ("0", "slow")):
            frequency, (gain, phase) = columns(folder / "spec" / bench / f"{corner}_speed_{speed}" / name, 2)
            gain_axis.semilogx(frequency, gain, label=f"{label}, {mode}")
            phase_axis.semilogx(frequency, phase, label=f"{label}, {mode}")
    gain_axis.axhline(0, color="gray", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 80)
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, alpha=0.3)
    gain_axis.set_title(f"Loop gain at {corner} (loop_pm, reset_pm)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-360, 10)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, alpha=0.3)
    save(figure, out / "loops.png")


def densities(folder, corner, out):
    """Output noise density of the op-amp and of the rest, in reset and in amplify."""
    figure, axis = plt.subplots(figsize=SIZE)
    for phase in ("reset", "amplify"):
        frequency, amplifier, rest = noise.split_density(noise.read_raw(folder / "spec" / "noise" / corner / f"{phase}_noise.raw"))
        axis.loglog(frequency, amplifier * 1e9, label=f"op-amp and bias, {phase}")
        axis.loglog(frequency, rest * 1e9, linestyle="--", label=f"switches and sources, {phase}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output density (nV/sqrt(Hz))")
    axis.set_title(f"Noise density at {corner} (noise, .noise)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "noise_density.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="--out folder of the signoff sim run")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--worst", default="ff_hot", help="the corner shown beside tt in the settling plots")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    settling(args.folder, ["tt", args.worst], args.out)
    loops(args.folder, "tt", args.out)
    densities(args.folder, "tt", args.out)


if __name__ == "__main__":
    main()
