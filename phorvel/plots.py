"""Plots for the datasheet, made from the runs' raw files."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import loop, measure, rawfile  # noqa: E402


def lock_transient(run_folder, output, vdd=0.7):
    folder = Path(run_folder)
    data = rawfile.read(folder / "loop.raw")
    trace = loop.read_trace(folder / "logic_trace.txt")
    time = data["time"]
    ref = loop.rising(data, "v(ref)", vdd)
    fb = loop.rising(data, "v(fb)", vdd)
    ref_times, errors = measure.phase_errors(ref[loop.RELEASE_EDGE + 1:], fb, loop.T_REF)
    step_edge = loop.RELEASE_EDGE + loop.STEP_AFTER
    last = loop.RELEASE_EDGE + loop.RUN_CYCLES
    edges = trace[(trace[:, 0] > loop.RELEASE_EDGE) & (trace[:, 0] < len(ref))]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(ref_times * 1e9, errors * 1e12, ".-", markersize=3)
    axes[0].set_ylabel("fb - ref (ps)")
    for axis in axes:
        axis.axvspan(ref[last - loop.WINDOW_CYCLES] * 1e9, ref[last] * 1e9, color="0.9")
        axis.axvline(ref[step_edge] * 1e9, color="0.5", linewidth=0.8, linestyle="--")
    axes[1].plot(time * 1e9, data["v(xpll.vprop)"] * 1e3, linewidth=0.5)
    axes[1].set_ylabel("vprop (mV)")
    axes[2].step(ref[edges[:, 0]] * 1e9, edges[:, 3], where="post")
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"Lock at 4.0 GHz, tt, schematic (loop bench); {loop.STEP_PS:g} ps step dashed, "
                      "hold window shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def tuning_curves(run_folder, output):
    rows = np.loadtxt(Path(run_folder) / "tuning.csv", delimiter=",", skiprows=1, ndmin=2)
    if rows.shape != (16, 3):
        raise ValueError(f"tuning.csv must hold 16 bands, not {rows.shape[0]}")
    codes = np.array([0, 511])
    figure, axis = plt.subplots(figsize=(6, 4))
    for band, low, high in rows:
        axis.plot(codes, np.array([low, high]) / 1e9, color=plt.cm.viridis(band / 15), linewidth=1.2)
        axis.annotate(f"{int(band)}", (511, high / 1e9), fontsize=6, xytext=(3, 0), textcoords="offset points",
                      va="center")
    axis.axhspan(2.0, 4.0, color="0.92")
    axis.set_xlabel("integral DAC code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Bands at codes 0 and 511, tt, schematic (ring bench); 2 to 4 GHz shaded", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args(argv)
    if arguments.kind == "tuning":
        tuning_curves(arguments.run_folder, arguments.output)
    else:
        lock_transient(arguments.run_folder, arguments.output, arguments.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
