import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phorvel import blocks, dac, ring_bench, spice

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches" / "dac_dc.sp"
STEP_DECK = ROOT / "benches" / "dac_step.sp"

SEEDS = range(1, 21)
JOBS = 1                                # each temperature end runs in its own process
BAND = 8                                # a middle band
FINE_COARSE = 7                         # coarse count held while the fine bank is swept
FINE_VOLTS = 0.3                        # idac at the ring's fine diode, at 0.7 V
STEP_FROM = (FINE_COARSE, 21)           # the fine step of the settling and tail figures
SETTLED_LSB = 0.5
DC_OPTIONS = ".options rshunt=1e9 itl1=500 gmin=1e-14"  # as written in dac_dc.sp
# With the 267 LSB reference, gmin stepping failed on one sample at tt and 125 C and source stepping alone on
# others, so a run whose operating point fails is made again with the search going straight to source stepping.
DC_STRATEGIES = ("", " noopiter gminsteps=0")


# DECK

def params(corner, bypass=0):
    return {"band": BAND, "iunit": ring_bench.iunit_amps(corner), "vfine": FINE_VOLTS * corner.vdd / 0.7,
            "bypass": bypass, "fine_coarse": FINE_COARSE}


def read_sweep(path, count):
    """Currents into the fine diode's stand-in at the COUNT whole counts of a wrdata file, in sweep order.
    Rows between whole counts are the sweep's half steps and are left out."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{Path(path).name}: {error}") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{Path(path).name}: {data.shape[1]} columns or a value that is not a number")
    whole = np.abs(data[:, 0] - np.round(data[:, 0])) < 1e-6
    if np.count_nonzero(whole) != count:
        raise ValueError(f"{Path(path).name}: {np.count_nonzero(whole)} whole counts, {count} wanted")
    return data[whole, 1]


def run_dc(text, folder, name):
    """Run a deck made from dac_dc.sp with each operating point strategy in turn; only a clean log counts."""
    if text.count(DC_OPTIONS + "\n") != 1:
        raise spice.SimulationError(f"{DC_DECK.name}: no single '{DC_OPTIONS}' line")
    errors = []
    for extra in DC_STRATEGIES:
        try:
            return spice.run(text.replace(DC_OPTIONS + "\n", DC_OPTIONS + extra + "\n"), folder, name)
        except spice.SimulationError as error:
            errors.append(f"{extra.strip() or 'default'}: {error}")
    raise spice.SimulationError("no operating point strategy ran clean: " + "; ".join(errors))


def sweeps(corner, seed=None, bypass=0):
    """(fine sweep from no cell to every cell, currents before and after each coarse step) of one run."""
    run_dc(blocks.fill(DC_DECK, corner, params(corner, bypass), seed, prefix=""), corner.folder, "dac_dc")
    fine = read_sweep(corner.folder / "fine.txt", dac.FINE_CELLS + 1)[::-1]
    before = read_sweep(corner.folder / "coarse_from.txt", dac.COARSE_CELLS)
    after = read_sweep(corner.folder / "coarse_to.txt", dac.COARSE_CELLS)
    return fine, before, after


def reference_volts(corner, band, seed=None, prefix=""):
    """(icopy, filtered line) voltages at BAND from an operating point, for the .ic of a deck that starts with
    uic: the line holds 14 pF and needs about 200 ns to reach its point from vdd."""
    text = blocks.fill(DC_DECK, corner, {**params(corner), "band": band}, seed, prefix=prefix)
    control = re.compile(r"^\.control$.*?^\.endc$", re.M | re.S)
    text, count = control.subn(".control\nop\nlet icopy_volts = v(icopy)\nlet line_volts = v(xdac.line)\n"
                               "print icopy_volts line_volts\n.endc", text)
    if count != 1:
        raise blocks.MeasurementError(f"{DC_DECK}: no control section")
    log = run_dc(text, corner.folder, f"dac_reference_band{band}")
    found = spice.values(log)
    if "icopy_volts" not in found or "line_volts" not in found:
        raise spice.SimulationError("no reference voltages in the log")
    return found["icopy_volts"], found["line_volts"]


# MEASUREMENT

def fine_steps(amps):
    """Steps over the fine bank in LSB, the LSB being the bank's mean step."""
    amps = np.asarray(amps, dtype=float)
    if amps.ndim != 1 or len(amps) < 3 or not np.all(np.isfinite(amps)):
        raise ValueError("fine sweep must be at least three finite currents")
    lsb = (amps[-1] - amps[0]) / (len(amps) - 1)
    if lsb <= 0:
        raise ValueError("the fine bank does not rise from its first to its last cell")
    return np.diff(amps) / lsb, lsb


def coarse_errors(before, after, lsb):
    """Change at each coarse step (coarse up by one, fine down by 32, same nominal code), in LSB."""
    before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
    if before.shape != after.shape or not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
        raise ValueError("coarse steps need as many finite currents after as before")
    return (after - before) / lsb


def summary(samples):
    """Worst figures over samples, each a (fine steps in LSB, coarse errors in LSB) pair."""
    if not samples:
        raise ValueError("no samples")
    steps = np.concatenate([np.asarray(steps, dtype=float) for steps, _ in samples])
    errors = np.concatenate([np.asarray(errors, dtype=float) for _, errors in samples])
    return {"smallest_step_lsb": float(steps.min()), "largest_step_lsb": float(steps.max()),
            "dnl_min_lsb": float(steps.min() - 1), "dnl_max_lsb": float(steps.max() - 1),
            "negative_steps": int(np.sum(steps < 0)),
            "coarse_step_worst_lsb": float(errors[np.argmax(np.abs(errors))])}


def settle_seconds(time, amps, edge_s, final, lsb, settled_lsb=SETTLED_LSB):
    """Seconds from edge_s until the current stays within settled_lsb of FINAL, its operating-point value."""
    time, amps = np.asarray(time, dtype=float), np.asarray(amps, dtype=float)
    after = time >= edge_s
    if np.count_nonzero(after) < 10:
        raise ValueError("the record ends at the edge")
    outside = np.flatnonzero(after & (np.abs(amps - final) > settled_lsb * lsb))
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(time) - 2:
        raise ValueError("not settled by the end of the record")
    return float(time[outside[-1] + 1] - edge_s)


# RUNS

def run_sample(corner, seed):
    sample = blocks.subfolder(corner, corner.folder, f"seed{seed}")
    fine, before, after = sweeps(sample, seed)
    steps, lsb = fine_steps(fine)
    return steps, coarse_errors(before, after, lsb)


def run_nominal(corner):
    """Nominal devices: the LSB, the slow tail of a fine and a coarse step, and the settling of a fine step."""
    opened = sweeps(blocks.subfolder(corner, corner.folder, "nominal_open"))
    closed = sweeps(blocks.subfolder(corner, corner.folder, "nominal_closed"), bypass=1)
    lsb = (opened[0][-1] - opened[0][0]) / dac.FINE_CELLS

    # The filter's drop moves with the code only through gate current. With the bypass closed the drop is
    # gone, so a step's open-less-closed difference is the part that arrives with the filter's time constant.
    coarse, fine = STEP_FROM
    shift = [open_amps - closed_amps for open_amps, closed_amps in zip(opened, closed)]
    tail_fine = (shift[0][fine + 1] - shift[0][fine]) / lsb
    tail_coarse = (shift[2][FINE_COARSE] - shift[1][FINE_COARSE]) / lsb

    step = blocks.subfolder(corner, corner.folder, "step")
    step_params = {name: params(step)[name] for name in ("band", "iunit", "vfine")}
    spice.run(blocks.fill(STEP_DECK, step, step_params), step.folder, "dac_step")
    data = np.loadtxt(step.folder / "dac_step.txt", ndmin=2)
    time, current = data[:, 0], data[:, 1]
    on_at, off_at, edge = 0.2e-9, 1.2e-9, 20e-12
    before_off = time < off_at
    settle_on = settle_seconds(time[before_off], current[before_off], on_at + edge / 2, opened[0][fine + 1], lsb)
    settle_off = settle_seconds(time, current, off_at + edge / 2, opened[0][fine], lsb)
    return {"lsb_na": lsb * 1e9, "tail_fine_lsb": tail_fine, "tail_coarse_lsb": tail_coarse,
            "settle_on_ps": settle_on * 1e12, "settle_off_ps": settle_off * 1e12}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.dac_bench")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at once")
    args = parser.parse_args()
    corner = spice.corner_from_env()
    spice.below_loop()

    try:
        nominal = run_nominal(corner)
        with ThreadPoolExecutor(args.jobs) as pool:
            samples = list(pool.map(lambda seed: run_sample(corner, seed), SEEDS))
    except (spice.SimulationError, blocks.MeasurementError, ValueError, OSError) as error:
        raise SystemExit(f"dac bench: {error}")
    figures = summary(samples)

    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, band {BAND}, idac held at "
          f"{FINE_VOLTS * corner.vdd / 0.7:.3f} V; mismatch sigma {spice.SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(fins), "
          f"seeds {SEEDS.start} to {SEEDS.stop - 1}")
    print("seed   smallest step LSB   largest step LSB   worst coarse step LSB")
    for seed, (steps, errors) in zip(SEEDS, samples):
        print(f"{seed:4d}   {steps.min():17.3f}   {steps.max():16.3f}   {errors[np.argmax(abs(errors))]:21.3f}")
    for name, value in nominal.items():
        print(f"{name} = {value:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
