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
    data = rawfile.read(Path(run_folder) / "loop.raw")
    time = data["time"]
    index, ref = loop.release_edge(data, vdd)
    fb = loop.rising(data, "v(fb)", vdd)
    ref_times, errors = measure.phase_errors(ref[index + 1:], fb, loop.T_REF)
    moments = ref[ref > ref[index]] + loop.T_REF / 4
    codes = [sum(int(data[f"v(dac_l{bit})"][np.searchsorted(time, moment)] > vdd / 2) << bit for bit in range(9))
             for moment in moments if moment < time[-1]]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(ref_times * 1e9, errors * 1e12, ".-", markersize=3)
    axes[0].set_ylabel("fb - ref (ps)")
    axes[0].axvspan(time[-1] * 1e9 - loop.WINDOW_CYCLES * loop.T_REF * 1e9, time[-1] * 1e9, color="0.9")
    axes[1].plot(time * 1e9, data["v(xpll.vprop)"] * 1e3, linewidth=0.5)
    axes[1].set_ylabel("vprop (mV)")
    axes[2].step(moments[:len(codes)] * 1e9, codes, where="post")
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("Lock at 4.0 GHz, tt, schematic (loop bench, transistors)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock"])
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=0.7)
    arguments = parser.parse_args(argv)
    lock_transient(arguments.run_folder, arguments.output, arguments.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
