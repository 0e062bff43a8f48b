"""Cost of a time point of the loop run at reltol 1e-3 and 1e-4, on one slice in lock (make loop-slice)."""

import argparse
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import dac, loop, measure, rawfile, spice

RELEASE_EDGE = 2  # the bias and the held blocks start settled, so the enables rise early
WARM_CYCLES = 40
SLICE_CYCLES = 20
SAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vprop)"]

# Nodes tied straight to a source, or inside a device model, take no .ic
_FIXED = re.compile(r"(_drive|^refsrc|^vdd_\w+|#\w*)$")


# LOOP RUN FOLDER

def deck_parts(deck_text):
    """Includes, supplies, the PLL instance, the stub and the .ic values of a loop deck, without the logic."""
    parts = {"includes": [], "supplies": [], "top": None, "stub": None, "start": {}}
    for line in deck_text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".include" and "cosim" not in words[1]:
            parts["includes"].append(line)
        elif key.startswith("vs_") and key != "vs_logic":
            parts["supplies"].append(line)
        elif key == "xpll":
            parts["top"] = line
        elif key == "cstub":
            parts["stub"] = line
        elif key == ".ic":
            for item in words[1:]:
                node, _, value = item.partition("=")
                if not (node.lower().startswith("v(") and node.endswith(")")):
                    raise spice.SimulationError(f"garbled .ic item {item!r}")
                parts["start"][node[2:-1].lower()] = float(value)
    missing = [key for key in ("top", "stub") if parts[key] is None]
    if missing or len(parts["includes"]) < 2 or not parts["supplies"] or not parts["start"]:
        raise spice.SimulationError("the loop deck lacks " + (", ".join(missing) or "includes, supplies or .ic"))
    return parts


def settled_code(trace):
    last = loop.RELEASE_EDGE + loop.RUN_CYCLES
    rows = trace[(trace[:, 0] >= last - loop.WINDOW_CYCLES) & (trace[:, 0] < last)]
    if len(rows) < loop.WINDOW_CYCLES:
        raise spice.SimulationError(f"only {len(rows)} trace rows in the last {loop.WINDOW_CYCLES} cycles")
    return int(round(float(np.mean(rows[:, 3]))))


def settled_pins(code, start, vdd):
    """Logic pins in lock: the band of the loop deck's start, CODE, the enables high and the filter bypass low."""
    band = sum(1 << bit for bit in range(4) if start[f"b{bit}"] > vdd / 2)
    levels = {pin: 0 for pin in loop.LOGIC_PINS}
    levels.update({f"b{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update(dac.levels(code))
    levels.update({f"n{bit}": (loop.N_DIV >> bit) & 1 for bit in range(5)})
    levels.update({"pfd_en": 1, "div_en": 1, "buf_en": 1, "bias_en": 1, "byp": 0})
    return band, code, levels


def final_state(data):
    """Node voltages at the last point of a raw file, for .ic."""
    values = {}
    for name, wave in data.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if not _FIXED.search(node):
            values[node] = float(wave[-1])
    if len(values) < 2:
        raise spice.SimulationError("no node voltages in the warm-up's raw file")
    return values


# DECKS

def reference_from(moment, stop):
    """The loop run's reference shifted to begin at MOMENT, which must fall where ref is low."""
    points = loop.reference_pwl(moment + stop)
    later = [(time - moment, level) for time, level in points if time > moment]
    return [(0.0, 0.0)] + later


def deck(title, parts, vdd, pins, start, reference, stop, options, tstart=0.0, saves=SAVES):
    body = " ".join(f"{moment * 1e9:.6f}n {level * vdd:.4f}" for moment, level in reference)
    lines = [title, *parts["includes"], *parts["supplies"], parts["top"], parts["stub"],
             f"Vref refsrc 0 PWL({body})", f"Rref refsrc ref {loop.SOURCE_OHMS}", *pins,
             *loop.initial_conditions(start), options, ".control"]
    if saves:
        lines.append("save " + " ".join(saves))
    lines += [f"tran {loop.MAX_STEP:.3e} {stop * 1e9:.3f}n {tstart * 1e9:.3f}n {loop.MAX_STEP:.3e}",
              "rusage everything", "write slice.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_pins(levels, vdd, moment):
    """The enables switch from their held levels at MOMENT; the other pins are static."""
    lines = []
    held = {"pfd_en": 0, "div_en": 0, "buf_en": 0, "byp": 1}
    for pin, level in levels.items():
        if pin in held:
            ramp = loop.EDGE_PS * 1e-12
            lines += loop.pwl_pin(pin, [(0.0, held[pin]), (moment, held[pin]), (moment + ramp, level)], vdd)
        else:
            lines += loop.held_pins({pin: level}, vdd)
    return lines


# RUNS

def run(deck_text, folder, name):
    started = clock.monotonic()
    log = spice.run(deck_text, folder, name)
    cost = loop.run_cost(log, clock.monotonic() - started)
    (folder / "slice.raw").rename(folder / f"{name}.raw")
    return cost


def lock_figures(data, vdd):
    ref = loop.rising(data, "v(ref)", vdd)
    fb = loop.rising(data, "v(fb)", vdd)
    _, errors = measure.phase_errors(ref, fb, loop.T_REF)
    return measure.static_phase(errors) * 1e12, measure.hold_phase(errors) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the loop bench (loop.sp and logic_trace.txt)")
    parser.add_argument("folder", type=Path, help="folder for the slice's decks and raw files")
    parser.add_argument("--code", type=int, help="code to hold, instead of the settled code of the run's trace")
    args = parser.parse_args(argv)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(args.run.resolve().parents[2] / "spice"))
    args.folder.mkdir(parents=True, exist_ok=True)

    parts = deck_parts((args.run / "loop.sp").read_text())
    vdd = float(parts["supplies"][0].split()[3])
    code = args.code if args.code is not None else settled_code(loop.read_trace(args.run / "logic_trace.txt"))
    band, code, levels = settled_pins(code, parts["start"], vdd)
    start = dict(parts["start"])
    start.update({pin: vdd * level for pin, level in levels.items() if pin in dac.PINS})
    start.update(loop.dac_sources({pin: vdd * level for pin, level in levels.items()}, vdd))
    print(f"slice: band {band}, code {code} held, enables high from reference edge {RELEASE_EDGE}")

    # WARM-UP
    release = (RELEASE_EDGE + 0.5) * loop.T_REF + 2 * loop.EDGE_PS * 1e-12
    warm_stop = (WARM_CYCLES + 0.25) * loop.T_REF
    warm = deck("Phorvel loop slice, warm-up in lock", parts, vdd, release_pins(levels, vdd, release), start,
                loop.reference_pwl(warm_stop), warm_stop, loop.OPTIONS, tstart=warm_stop - loop.T_REF / 4,
                saves=None)
    cost = run(warm, args.folder, "warm")
    print(f"warm-up: {cost['wall_s'] / 60:.1f} min, {cost['accepted']} accepted points")
    state = final_state(rawfile.read(args.folder / "warm.raw"))

    # SLICES
    slice_stop = SLICE_CYCLES * loop.T_REF
    reference = reference_from(warm_stop, slice_stop)
    print("reltol  accepted  iterations_a_point  ms_a_point  wall_min  static_ps  hold_ps")
    for tolerance, options in (("1e-3", loop.OPTIONS), ("1e-4", loop.FINE_OPTIONS)):
        name = f"slice_{tolerance}"
        text = deck(f"Phorvel loop slice at reltol {tolerance}", parts, vdd, loop.held_pins(levels, vdd), state,
                    reference, slice_stop, options)
        cost = run(text, args.folder, name)
        static, hold = lock_figures(rawfile.read(args.folder / f"{name}.raw"), vdd)
        print(f"{tolerance:>6}  {cost['accepted']:8d}  {cost['iterations'] / cost['points']:18.2f}  "
              f"{cost['ms_per_point']:10.2f}  {cost['wall_s'] / 60:8.2f}  {static:9.2f}  {hold:7.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"loop slice: {error}")
