#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = {1: "wide-band", 0: "low-power"}
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLOUR = {1: "tab:blue", 0: "tab:orange"}
SIZE = (6.0, 3.6)
DPI = 110


def run_folder(spec, bench, name):
    folder = spec / bench / name
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots: no run folder {folder}")
    return folder


def finish(figure, axes, path, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# GAIN AGAINST FREQUENCY
def gain_plot(spec, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, label in MODES.items():
        for corner in CORNERS:
            freq, (gain,) = measure.read_wrdata(run_folder(spec, "ac", f"{corner}_mode_{mode}") / "ac.txt", ("c", "r"))
            axes.semilogx(freq, 20 * np.log10(np.abs(gain)), STYLE[corner], color=COLOUR[mode],
                          linewidth=1, label=f"{label}, {corner}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(0, 45)
    finish(figure, axes, path, f"Electrode to output gain ({source})")


# INPUT NOISE DENSITY
def noise_plot(spec, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, label in MODES.items():
        for corner in CORNERS:
            freq, (density,) = measure.read_wrdata(run_folder(spec, "noise", f"{corner}_mode_{mode}") / "noise.txt", "r")
            axes.loglog(freq, 1e9 * density, STYLE[corner], color=COLOUR[mode], linewidth=1,
                        label=f"{label}, {corner}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    finish(figure, axes, path, f"Input-referred noise density ({source})")


# FUNCTION BENCH TRANSIENT
def function_plot(spec, path, source):
    table = measure.read_table(run_folder(spec, "function", "tt") / "function.txt")
    if table.shape[1] != 3:
        raise SystemExit(f"datasheet_plots: function.txt has {table.shape[1]} columns, not 3")
    time, differential, out = table[:, 0], table[:, 1], table[:, 2]
    # each segment less its own mean, since the output's DC level moves with the mode
    relative = np.full_like(out, np.nan)
    # the segments of benches/function.sp: wide-band, low-power after the mode change, inputs
    # shorted; each mean is taken where the bench fits, after the restore phase
    for start, stop, fit_start in ((0, 127.5e-3, 75e-3), (127.5e-3, 262.5e-3, 210e-3), (262.5e-3, 1.0, 285e-3)):
        segment = (time >= start) & (time < stop)
        relative[segment] = out[segment] - np.mean(out[segment & (time >= fit_start)])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e3 * time, 1e3 * relative, color="tab:blue", linewidth=0.8,
              label="out less its mean in each segment (mV)")
    axes.plot(1e3 * time, 1e3 * 100 * differential, color="tab:gray", linewidth=0.8,
              label="100 x electrode difference (mV)")
    for edge, text in ((127.5, "low-power"), (262.5, "inputs shorted")):
        axes.axvline(edge, color="k", linewidth=0.5)
        axes.text(edge + 1, 4.2, text, fontsize=7)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("mV")
    axes.set_ylim(-5, 5)
    finish(figure, axes, path, f"Function bench at tt, 50 uV at 40 Hz ({source})")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run of the channel")
    parser.add_argument("run", type=Path, help="build/signoff/biopreamp of a whole run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--source", required=True, help="the run's name, printed in each title")
    args = parser.parse_args()
    spec = args.run / "spec"
    args.out.mkdir(parents=True, exist_ok=True)
    gain_plot(spec, args.out / "datasheet_gain.png", args.source)
    noise_plot(spec, args.out / "datasheet_noise.png", args.source)
    function_plot(spec, args.out / "datasheet_function.png", args.source)


if __name__ == "__main__":
    main()
