"""The closed loop on transistors at 4.0 GHz, with the logic co-simulated (bench command 'loop')."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cosim, measure, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent

F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
F_TARGET = N_DIV * F_REF
STEP_PS = 60.0
STOP_NS = 800.0
WINDOW_CYCLES = 50
STEPS_PER_CYCLE = 50
MISMATCH_SEED = 11  # one fixed mismatch sample for the loop run
PRESET_OFFSET = 2  # LSB the preset is put off the interpolated code, for the integral path to remove
HOLD_CYCLES = 32  # reference cycles held open after the preset, for the bias and ring to settle
EDGE_PS = 20.0
RAMP_NS = 0.5
BIAS_START_NS = 100.0  # the bias starts within 95 ns of en from all-off at ss
SOURCE_OHMS = 1000

# KLU: Sparse 1.3 takes over 80 times longer on the 12,000 equations of the whole PLL
OPTIONS = ".options method=trap klu"

SUPPLIES = ["if", "bias", "pfd", "pump", "rc", "sampler", "ring", "band", "dac", "div", "buf"]
LOGIC_PINS = (["band_l%d" % bit for bit in range(4)] + ["dac_l%d" % bit for bit in range(9)]
              + ["n_l%d" % bit for bit in range(5)] + ["pfd_en_l", "buf_en_l", "bias_en_l"])


@dataclass
class Preset:
    band: int
    code: float
    points: list


# NETLIST

def pll_instance(name="Xpll"):
    supplies = " ".join("vdd_" + supply for supply in SUPPLIES)
    return f"{name} refclk clk_out ref fb bb psign {' '.join(LOGIC_PINS)} {supplies} 0 phorvel_pll"


def cells_with_mismatch(corner, folder):
    """The corner's cells and the PLL top, with one fixed mismatch sample drawn under Xpll."""
    text = corner.netlist.read_text() + "\n" + (ROOT / "cells" / "phorvel_pll.sp").read_text()
    definitions, top = spice.Netlist(text).with_mismatch([pll_instance()], MISMATCH_SEED)
    path = folder / "cells_mismatch.sp"
    path.write_text(text + "\n" + definitions)
    return path, top[0]


def deck_head(title, corner, cells, top):
    lines = [title, f".include {corner.header}", f".include {cells}"]
    # Supplies ramp up from zero: the operating point of the whole PLL with its rings and flops
    # does not converge, and the all-zero one does at once.
    lines += [f"Vs_{supply} vdd_{supply} 0 PWL(0 0 {RAMP_NS}n {{vdd}})" for supply in SUPPLIES]
    lines += [top, "Cstub clk_out 0 {25f*wire_scale}"]
    return lines


def supply_saves():
    return " ".join(f"i(vs_{supply})" for supply in SUPPLIES)


# PRESET (R8): RING AND DAC AT THE CORNER, SAME MISMATCH SAMPLE

def level_sources(band, code, vdd):
    """Sources for the logic pins while the loop is held (PFD off, buffer on, N = 16), with the logic's
    1 kOhm output impedance."""
    levels = {f"band_l{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"dac_l{bit}": (code >> bit) & 1 for bit in range(9)})
    levels.update({f"n_l{bit}": (N_DIV >> bit) & 1 for bit in range(5)})
    levels.update({"pfd_en_l": 0, "buf_en_l": 1})
    lines = [f"Vl_{pin} {pin}_drive 0 {vdd * value:.4f}" for pin, value in levels.items()]
    lines.append(f"Vl_bias_en_l bias_en_l_drive 0 PWL(0 0 1n 0 1.02n {vdd:.4f})")
    lines += [f"Rl_{pin} {pin}_drive {pin} {SOURCE_OHMS}" for pin in [*levels, "bias_en_l"]]
    lines += ["Vl_refclk refclk_drive 0 0", f"Rl_refclk refclk_drive refclk {SOURCE_OHMS}"]
    return lines


def ring_frequency(corner, folder, cells, top, band, code, name):
    settle_ns, stop_ns = BIAS_START_NS + 10.0, BIAS_START_NS + 25.0
    step = 1.0 / (6e9 * STEPS_PER_CYCLE)
    lines = deck_head(f"Phorvel ring frequency at band {band} code {code}", corner, cells, top)
    lines += level_sources(band, code, corner.vdd)
    lines += [OPTIONS, ".control", f"save v(xpll.ring_out) v(fb)",
              f"tran {step:.3e} {stop_ns}n 0 {step:.3e}", f"write {name}.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)
    data = rawfile.read(folder / f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(xpll.ring_out)"], corner.vdd / 2, "rise")
    edges = edges[edges >= settle_ns * 1e-9]
    if len(edges) < 20:
        raise spice.SimulationError(f"{name}: only {len(edges)} ring edges after {settle_ns} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_preset(corner, folder, cells, top):
    """Band and code (fractional) at which the held ring runs at F_TARGET."""
    points = []

    def measure_at(band, code):
        frequency = ring_frequency(corner, folder, cells, top, band, code, f"preset_b{band}_c{code}")
        points.append((band, code, frequency))
        print(f"preset point: band {band} code {code} {frequency / 1e9:.4f} GHz")
        return frequency

    middle = {band: measure_at(band, 256) for band in (8, 9, 10, 11)}
    band = min(middle, key=lambda one: abs(middle[one] - F_TARGET))
    codes = [128, 256, 384]
    frequencies = [measure_at(band, 128), middle[band], measure_at(band, 384)]
    guess = measure.interpolate_code(codes, frequencies, F_TARGET)

    near = [int(np.clip(round(guess) + offset, 0, 511)) for offset in (-6, 6)]
    code = measure.interpolate_code(near, [measure_at(band, one) for one in near], F_TARGET)
    return Preset(band, code, points)


# REFERENCE

def reference_pwl(stop, jump_edge=None, shift=0.0):
    """Rising edges at k*T_REF + T_REF/2, 20 ps ramps, 50 % duty; edges from JUMP_EDGE on move by SHIFT."""
    ramp = EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    edge = 0
    while True:
        rise = (edge + 0.5) * T_REF + (shift if jump_edge is not None and edge >= jump_edge else 0.0)
        fall = rise + T_REF / 2
        if rise > stop:
            break
        points += [(rise, 0.0), (rise + ramp, 1.0), (fall, 1.0), (fall + ramp, 0.0)]
        edge += 1
    return points


def reference_source(points, vdd):
    body = " ".join(f"{time * 1e9:.6f}n {level * vdd:.4f}" for time, level in points)
    return [f"Vref refsrc 0 PWL({body})", f"Rref refsrc refclk {SOURCE_OHMS}"]


# LOOP RUNS

def loop_deck(corner, cells, top, ref_points, stop, name):
    lines = deck_head(f"Phorvel loop at {F_TARGET / 1e9:.1f} GHz on transistors, logic co-simulated", corner, cells, top)
    lines += [f".include {ROOT / 'benches' / 'phorvel_logic_cosim.sp'}"]
    lines += reference_source(ref_points, corner.vdd)
    lines.append("Xlogic ref fb bb psign " + " ".join(LOGIC_PINS) + " released vdd_if 0 phorvel_logic_cosim")
    step = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
    saves = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vprop)", "v(released)", "v(pfd_en_l)"]
    saves += [f"v(dac_l{bit})" for bit in range(9)] + [f"v(band_l{bit})" for bit in range(4)]
    lines += [OPTIONS, ".control", "set xtrtol=7", "save " + " ".join(saves) + " " + supply_saves(),
              f"tran {step:.3e} {stop * 1e9:.3f}n 0 {step:.3e}", f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def release_edge(data, vdd):
    """Index (from 0) of the reference edge at which the release write registered."""
    released = rising(data, "v(released)", vdd)
    if len(released) == 0:
        raise spice.SimulationError("the logic never released the loop")
    ref = rising(data, "v(ref)", vdd)
    before = np.nonzero(ref <= released[0])[0]
    if len(before) == 0:
        raise spice.SimulationError("release before the first reference edge")
    return int(before[-1]), ref


def step_shift(data, vdd):
    """From the held first pass: the shift of the reference edges that puts fb STEP_PS late at the
    first edge the PFD sees, and the edge from which it applies."""
    index, ref = release_edge(data, vdd)
    enable = rising(data, "v(pfd_en_l)", vdd)
    fb = rising(data, "v(fb)", vdd)
    fb = fb[fb < enable[0]] if len(enable) else fb
    if len(fb) < 6:
        raise spice.SimulationError(f"only {len(fb)} feedback edges before the release")
    # the held code dithers by one LSB every cycle, so extrapolate with the period of two cycles before
    predicted = list(fb)
    for _ in range(3):
        predicted.append(predicted[-2] + (predicted[-2] - predicted[-4]))
    first_seen = ref[index] + T_REF  # unshifted time of the first edge after the PFD is enabled
    for edge in predicted:
        shift = edge - STEP_PS * 1e-12 - first_seen
        if -1e-9 <= shift < 3e-9:
            return index - 2, shift
    raise spice.SimulationError("no feedback edge in reach of the release")


def run_loop(corner, folder, cells, top, preset):
    """The held first pass places the step; the second pass is the run that is measured."""
    defines = {"NDIV": N_DIV, "PRESET_BAND": preset.band, "PRESET_CODE": int(round(preset.code)) + PRESET_OFFSET,
               "HOLD_CYCLES": HOLD_CYCLES}
    cosim.build_logic(folder, defines)

    first_stop = (HOLD_CYCLES + 24) * T_REF
    spice.run(loop_deck(corner, cells, top, reference_pwl(first_stop), first_stop, "loop_first"), folder, "loop_first")
    first = rawfile.read(folder / "loop_first.raw")
    jump_edge, shift = step_shift(first, corner.vdd)
    print(f"reference step: edges from {jump_edge} on moved by {shift * 1e12:.1f} ps while held")

    stop = STOP_NS * 1e-9
    spice.run(loop_deck(corner, cells, top, reference_pwl(stop, jump_edge, shift), stop, "loop"), folder, "loop")
    return rawfile.read(folder / "loop.raw"), defines


# FIGURES

def figures(data, corner, preset, defines, fins, capacitance, resistance):
    vdd = corner.vdd
    time = data["time"]
    index, ref = release_edge(data, vdd)
    fb = rising(data, "v(fb)", vdd)
    out = rising(data, "v(clk_out)", vdd)
    if len(ref) < index + WINDOW_CYCLES + 2:
        raise spice.SimulationError(f"only {len(ref)} reference edges")
    window_ref = ref[-(WINDOW_CYCLES + 1):]
    start, stop = window_ref[0], window_ref[-1]

    ref_times, errors = measure.phase_errors(ref[index + 1:], fb, T_REF)
    first_error = errors[0]
    held = measure.window(ref_times, errors, start + T_REF / 2, stop + T_REF / 2)
    if len(held) < WINDOW_CYCLES - 1:
        raise spice.SimulationError(f"only {len(held)} phase errors in the last {WINDOW_CYCLES} cycles")

    power = {supply: measure.mean_power(time, data[f"i(vs_{supply})"], vdd, start, stop) for supply in SUPPLIES}
    samples = np.array([[data[f"v(dac_l{bit})"][np.searchsorted(time, moment)] > vdd / 2 for bit in range(9)]
                        for moment in window_ref[:-1] + T_REF / 4], dtype=int)
    settled = measure.code_average(samples)

    result = {
        "hold_phase_ps": measure.hold_phase(held) * 1e12,
        "count_error": measure.count_error(out, window_ref, N_DIV),
        "static_phase_ps": measure.static_phase(held) * 1e12,
        "spur_dbc": measure.spur_dbc(out, T_REF, start, stop),
        "power_mw": sum(power.values()) * 1e3,
        "analog_area_um2": measure.area_um2(fins, capacitance, resistance),
        "step_ps": first_error * 1e12,
        "preset_code": defines["PRESET_CODE"],
        "interpolated_code": preset.code,
        "settled_code": settled,
        "code_residue_lsb": abs(settled - preset.code),
    }
    return result, power


def passives(text, top):
    """Fins, capacitance and resistance under the PLL, at nominal scale, for the area estimate."""
    netlist = spice.Netlist(text)
    fins = spice.device_fins_total(text, [top])
    total = {"c": 0.0, "r": 0.0}

    def walk(name, seen):
        for line in netlist.subckts[name]["body"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind in "cr" and not words[0].lower().startswith("cw_"):
                total[kind] += spice.element_value(words[3])
            elif kind == "x":
                master = spice.Netlist._instance_master(words)
                if master.startswith("phorvel_") and master in netlist.subckts and master not in seen:
                    walk(master, seen + (master,))

    walk("phorvel_pll", ())
    return fins, total["c"], total["r"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    corner = spice.corner_from_env()
    folder = corner.folder
    cells, top = cells_with_mismatch(corner, folder)
    text = corner.netlist.read_text() + "\n" + (ROOT / "cells" / "phorvel_pll.sp").read_text()
    fins, capacitance, resistance = passives(text, pll_instance())

    preset = find_preset(corner, folder, cells, top)
    print(f"preset: band {preset.band}, code {preset.code:.2f} for {F_TARGET / 1e9:.1f} GHz (seed {MISMATCH_SEED})")
    data, defines = run_loop(corner, folder, cells, top, preset)
    result, power = figures(data, corner, preset, defines, fins, capacitance, resistance)

    print("power by block (uW): " + ", ".join(f"{supply} {value * 1e6:.1f}" for supply, value in power.items()))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
