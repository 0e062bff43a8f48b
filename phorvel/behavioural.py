"""Behavioural loop at N = 16 around the co-simulated logic: python3 -m phorvel.behavioural."""

import argparse
import re
import tempfile
import time
from pathlib import Path

import numpy as np

from phorvel.cosim import ROOT, build_logic
from phorvel import spice

DECK = ROOT / "benches" / "loop_behavioural.sp"
COSIM = ROOT / "benches" / "phorvel_logic_cosim.sp"
DATA = "loop_behavioural.txt"

FREF = 250e6
TREF = 1 / FREF
T_FIRST = 1.01e-9           # first 50% point of ref in the deck
F_BAND0 = 1.4e9
F_BAND_STEP = 0.23e9
DAC_SPAN = 0.25
RUN = 800e-9
WINDOW = 50                 # reference cycles for the figures
SETTLED_PS = 5.0


def exact_code(band, nfb):
    return (nfb * FREF / (F_BAND0 + F_BAND_STEP * band) - 1) * 511 / DAC_SPAN


def nearest_band(nfb):
    """The band whose exact code for N is nearest mid-scale."""
    return min(range(16), key=lambda band: abs(exact_code(band, nfb) - 256))


def set_param(text, name, value):
    pattern = re.compile(rf"^(\.param\b.*?\b{name}=)\S+", re.M)
    written = str(value) if isinstance(value, int) else repr(float(value))
    text, count = pattern.subn(lambda match: match.group(1) + written, text)
    if count != 1:
        raise ValueError(f"param {name} found {count} times")
    return text


def run_deck(folder, nfb, lag0_ns, stop):
    text = DECK.read_text()
    text = set_param(text, "nfb", nfb)
    text = set_param(text, "lag0", lag0_ns)
    text = re.sub(r"^tran 5p \S+", f"tran 5p {stop * 1e9:.3f}n", text, flags=re.M)
    text = re.sub(r"^\.include phorvel_logic_cosim\.sp", f".include {COSIM}", text, flags=re.M)
    start = time.monotonic()
    spice.run(text, folder, "loop_behavioural")
    wall = time.monotonic() - start

    data = np.loadtxt(folder / DATA, skiprows=1)
    names = ["time", "lag", "code", "band", "vprop", "pfd_en", "released", "bb", "up", "dn"]
    return {name: data[:, i] for i, name in enumerate(names)}, wall


def wrapped_ps(lag_ns):
    return 1e3 * (lag_ns - TREF * 1e9 * np.floor(lag_ns / (TREF * 1e9) + 0.5))


def cycles_after_release(waves):
    """Phase error at each ref edge and code in the middle of each cycle, from the first edge the PFD sees."""
    t = waves["time"]
    release = t[np.argmax(waves["pfd_en"] > 0.35)]
    first = int(np.ceil((release - T_FIRST) / TREF))
    last = int(np.floor((t[-1] - TREF / 2 - T_FIRST) / TREF))
    edges = T_FIRST + TREF * np.arange(first, last + 1)
    error = wrapped_ps(np.interp(edges, t, waves["lag"]))
    code = np.interp(edges + TREF / 2, t, waves["code"])
    vprop = np.interp(edges + TREF / 4, t, waves["vprop"])
    return release, edges, error, code, vprop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: a new temporary one)")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--code-offset", type=int, default=-2, help="preset code minus the exact code, LSB")
    parser.add_argument("--phase-ps", type=float, default=60.0, help="fb delay at release, ps")
    parser.add_argument("--release-edge", type=int, default=26, help="reference edge on which pfd_en rises")
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()

    folder = args.folder or Path(tempfile.mkdtemp(prefix="phorvel_behavioural_"))
    folder.mkdir(parents=True, exist_ok=True)
    band = nearest_band(args.n)
    target = exact_code(band, args.n)
    preset = int(round(target)) + args.code_offset
    build_logic(folder, {"NDIV": args.n, "PRESET_BAND": band, "PRESET_CODE": preset,
                         "RELEASE_EDGE": args.release_edge})

    # Until release the PFD is off and the integral path frozen, so the lag there is the starting lag plus
    # a drift that does not depend on it. A short run measures the drift up to pfd_en's rise, and the held
    # ring's slope carries it on to the first ref edge that the PFD sees.
    short_stop = T_FIRST + (args.release_edge + 8) * TREF
    waves, short_wall = run_deck(folder, args.n, 0.0, short_stop)
    release, edges, _, _, _ = cycles_after_release(waves)
    t, lag = waves["time"], waves["lag"]
    slope = (np.interp(release, t, lag) - np.interp(release - TREF, t, lag)) / TREF
    drift_ns = np.interp(release, t, lag) + slope * (edges[0] - release)
    lag0 = args.phase_ps * 1e-3 - drift_ns

    waves, wall = run_deck(folder, args.n, lag0, RUN)
    release, edges, error, code, vprop = cycles_after_release(waves)
    tail = slice(-WINDOW, None)
    outside = np.nonzero(np.abs(error) > SETTLED_PS)[0]
    settled = outside[-1] + 1 if outside.size else 0

    print(f"folder {folder}")
    print(f"N {args.n}, band {band}, exact code {target:.2f}, preset {preset}, release on edge {args.release_edge}")
    print(f"release (pfd_en rise) {release * 1e9:.3f} ns, phase error at the first edge {error[0]:.1f} ps")
    print("cycle  time_ns  phase_ps   code    vprop")
    for k in list(range(0, 40, 4)) + list(range(40, len(edges), 20)) + [len(edges) - 1]:
        print(f"{k:5d} {edges[k] * 1e9:8.2f} {error[k]:9.2f} {code[k]:7.2f} {vprop[k]:8.4f}")
    print(f"cycles after release {len(edges)}; |phase| under {SETTLED_PS:g} ps from cycle {settled}")
    print(f"last {WINDOW} cycles: hold phase mean {error[tail].mean():.2f} ps, rms {np.sqrt(np.mean(error[tail] ** 2)):.2f} ps, "
          f"peak {np.abs(error[tail]).max():.2f} ps, p-p {np.ptp(error[tail]):.2f} ps")
    print(f"last {WINDOW} cycles: mean code {code[tail].mean():.3f} (exact {target:.3f}), "
          f"code range {code[tail].min():.0f} to {code[tail].max():.0f}")
    print(f"wall time {wall:.1f} s for {RUN * 1e9:.0f} ns, plus {short_wall:.1f} s for the drift run")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 8))
        axes[0].plot(edges * 1e9, error)
        axes[0].set_ylabel("fb delay at ref edge (ps)")
        axes[1].plot(edges * 1e9, code, ".", markersize=2)
        axes[1].axhline(target, color="k", linewidth=0.5)
        axes[1].set_ylabel("DAC code")
        axes[2].plot(waves["time"] * 1e9, waves["vprop"])
        axes[2].set_ylabel("vprop (V)")
        axes[2].set_xlabel("time (ns)")
        figure.savefig(folder / "loop_behavioural.png", dpi=120)
        print(f"plot {folder / 'loop_behavioural.png'}")


if __name__ == "__main__":
    main()
