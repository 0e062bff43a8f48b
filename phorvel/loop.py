"""The closed loop on transistors at 4.0 GHz, with the logic co-simulated (bench command 'loop')."""

import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks as block_bench
from . import cosim, dac, harness, measure, model, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent
PLL_TOP = ROOT / "cells" / "phorvel_pll.sp"

F_REF = 250e6
T_REF = 1.0 / F_REF
N_DIV = 16
F_TARGET = N_DIV * F_REF
STEPS_PER_CYCLE = 50
MAX_STEP = 1.0 / (F_TARGET * STEPS_PER_CYCLE)
EDGE_PS = 20.0
SOURCE_OHMS = 1000
MISMATCH_SEED = int(os.environ.get("PHORVEL_MISMATCH_SEED", "11"))  # one fixed sample a run, 11 unless set

# RUN PLAN, in reference cycles
RELEASE_EDGE = 12  # reference edge on which pfd_en rises and the divider restarts
ACQUIRE_SHIFT = 2  # the override's first gear is 2^-(ACQUIRE_SHIFT + 2)
STEP_AFTER = 100  # cycles from the release to the first late reference edge
STEP_PS = 60.0
TABLE_CYCLES = 40
RUN_CYCLES = 165  # from the release to the end of the run; the hold window starts 15 cycles after the step
WINDOW_CYCLES = 50
SLOWEST_STEP_GEAR = 6  # the step must come in gear 2^-6 or slower
PRESET_OFFSET = 2  # LSB the preset is put above the model's predicted code, for the integral path to remove
MODEL_SETTLE_CYCLES = 400  # model run from its preset to the step
MEASURE_JOBS = int(os.environ.get("PHORVEL_MEASURE_JOBS", "2"))  # block measurements beside the bias start and core sweep
TWO_RUN_CORNERS = ("ff",)  # ff's full run: 25 min of block measurements and sweeps, then 48.8 min projected

# COST
PROJECT_CYCLES = 30  # cycles after the release on which the projection is made

# PRESET SWEEP
BIAS_NS = 250.0  # the pump's dump node, the last to settle, is within 1 mV of its end 151 ns after en at tt
BIAS_STEP_PS = 50.0
SEARCH_N = 8  # the band search counts fb at N = 8 with the PFD held
SEARCH_CYCLES = 48
SEARCH_STOP = 96  # 4.0 GHz at N = 8 over the count
SEARCH_CODE = 256
SEARCH_MEASURE_NS = 6.0  # band 0 at code 256 runs near 1.2 GHz, and a frequency needs 4 edges
PRESET_CODES = (0, 128, 256, 384, 511)
PRESET_SETTLE_NS = 0.5  # after a code step
PRESET_MEASURE_NS = 2.4
PRESET_START_NS = 1.0
FINE_MARGIN = 4  # codes beyond the first interpolations at F_TARGET and at the shifted target
FINE_SETTLE_NS = 3.0  # after a few codes' step the ring's current has a tail of a few ns
FINE_MEASURE_NS = 4.5  # N_DIV periods are timed, a whole fb cycle, so the divider's load averages out
FINE_SLIDES = 3  # further single-code sweeps beside the first when it misses a target

# At the default tolerances the loop run stopped with 'timestep too small' where ref and fb rise together in
# lock; 0.01 fF from every node to ground, a fifteenth of a local wire load, lets it through.
OPTIONS = spice.TRANSIENT_OPTIONS + " cshunt=1e-17"

# At reltol 1e-3 the KCL error alone drifts a line behind 1 MOhm by about 90 uV a us, so the loop run over 0.66 us
# is also run at 1e-4 (make lock-fine). That run's operating point failed every stepping at tt, even with every
# node clamped to the 1e-3 solution, because nodes between cut-off devices leave the DC matrix nearly singular;
# 1 TOhm from every node to ground lets it converge and leaks at most 0.7 pA a node. It does not fit the bench's
# 60 minutes on a shared machine, so sign-off keeps 1e-3.
FINE_OPTIONS = OPTIONS + " reltol=1e-4 rshunt=1e12"
LOOP_OPTIONS = FINE_OPTIONS if os.environ.get("PHORVEL_LOOP_FINE") == "1" else OPTIONS

BLOCK_SUPPLIES = ["bias", "pfd", "pump", "rc", "sampler", "ring", "band", "dac", "div", "buf"]
BAND_PINS = [f"b{bit}" for bit in range(4)]
CODE_PINS = list(dac.PINS)
LOGIC_PINS = BAND_PINS + CODE_PINS + [f"n{bit}" for bit in range(5)] + ["pfd_en", "div_en", "buf_en", "bias_en", "byp"]

# The reduced tops keep the PLL's instance names, so the same mismatch draw applies in each. The core keeps
# the divider, running, so that the ring sees the loop's load; it moved the preset by 0.1 LSB at tt.
CORE_DROPS = ("xpfd", "xsampler")
BIAS_DROPS = CORE_DROPS + ("xdiv", "xdac", "xring", "xbuf")
LOGIC_DROPS = ("xbias", "xpump", "xrc", "xband", "xdac", "xring", "xbuf")
BIAS_PARTS = ("xbias.", "xpump.", "xrc.")
LOGIC_PARTS = ("xpfd.", "xsampler.", "xdiv.")
LOGIC_NETS = ("fb", "bb", "psign", "xpll.up", "xpll.upb", "xpll.dn", "xpll.dnb")
HELD_RING = ["Rheld_ring ring_out vss 1k"]
LOGIC_START_NS = 3.0
BIAS_NETS = ("icp_up", "icp_dn", "iaux_up", "iaux_dn", "iunit", "vbn_casc", "vbp_casc", "vprop")
# The dropped PFD's outputs are held off, and nets left with only a wire load get a path for the operating point
HELD_PFD = ["Rheld_up up vss 1k", "Rheld_dn dn vss 1k", "Rheld_upb upb vdd_pfd 1k", "Rheld_dnb dnb vdd_pfd 1k",
            "Rheld_bb bb vss 1k", "Rheld_psign psign vss 1k"]
HELD_FB = ["Rheld_fb fb vss 1k"]


@dataclass
class Preset:
    band: int
    code: float          # interpolated at F_TARGET with vprop at rest
    points: list         # (band, code, frequency) of both sweeps
    fine: list           # (band, code, frequency) of the single-code sweep about the first estimate
    search: list = None  # (band, code, frequency) of the band search's sweep at code 256
    coarse: list = None  # (band, code, frequency) of the sweep over the whole code range


# NETLISTS

def pll_ports():
    return ["ref", "clk_out", "fb", "bb", "psign", *LOGIC_PINS, *(f"vdd_{name}" for name in BLOCK_SUPPLIES), "0"]


def reduced_top(name, drops, ties=()):
    """The PLL top as subcircuit NAME, without the instances DROPS; TIES stand in the first dropped one's place."""
    lines, placed, dropping = [], False, False
    for line in PLL_TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = False
        if words and words[0].lower() == ".subckt":
            line = line.replace(" phorvel_pll ", f" {name} ", 1)
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0].lower() in drops:
            dropping = True
            if not placed:
                lines += list(ties)
                placed = True
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells_with_mismatch(corner, folder, top_text, master, file_name):
    """The corner's cells and TOP_TEXT, with the fixed mismatch sample drawn under one instance Xpll."""
    text = corner.netlist.read_text() + "\n" + top_text
    line = f"Xpll {' '.join(pll_ports())} {master}"
    definitions, top = spice.Netlist(text).with_mismatch([line], MISMATCH_SEED)
    path = folder / file_name
    path.write_text(text + "\n" + definitions)
    return path, top[0]


def supplies(vdd):
    return [f"Vs_{name} vdd_{name} 0 {vdd:.4f}" for name in BLOCK_SUPPLIES]


def supply_saves():
    return " ".join(f"i(vs_{name})" for name in BLOCK_SUPPLIES)


def held_pins(levels, vdd):
    """Static logic pins through the logic's 1 kOhm output impedance."""
    lines = []
    for pin, value in levels.items():
        lines += [f"Vl_{pin} {pin}_drive 0 {vdd * value:.4f}", f"Rl_{pin} {pin}_drive {pin} {SOURCE_OHMS}"]
    return lines


def pwl_pin(pin, points, vdd):
    body = " ".join(f"{moment * 1e9:.4f}n {level * vdd:.4f}" for moment, level in points)
    return [f"Vl_{pin} {pin}_drive 0 PWL({body})", f"Rl_{pin} {pin}_drive {pin} {SOURCE_OHMS}"]


def initial_conditions(values):
    """.ic lines, a few nodes a line."""
    items = [f"v({node})={value:.5f}" for node, value in sorted(values.items())]
    return [".ic " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


def ring_start(vdd, bias):
    """One ring node high and the next low, so the ring does not start in its metastable state, and the
    ring's rest reference at the RC node's rest voltage, which is its design value."""
    return {"xpll.xring.ring1": vdd, "xpll.xring.ring2": 0.0, "xpll.xring.vref": bias["xpll.vprop"]}


def dac_sources(pins, vdd, prefix="xpll."):
    """.ic values of the DAC cells' source nodes for the pin voltages PINS. An off cell's source sits between
    two cut-off devices, and the whole core's operating point search fails with those nodes free, so each is
    held for the operating point: at vdd for an on cell, and at vdd/2, below the filtered line at every corner,
    for an off cell, which then starts cut off and drifts up on its switch's leakage once released."""
    values = {}
    for bank, count, node in (("fn", dac.FINE_CELLS, "fs"), ("cn", dac.COARSE_CELLS, "cs")):
        for cell in range(count):
            on = pins[f"{bank}{cell}"] < vdd / 2
            values[f"{prefix}xdac.{node}{cell}"] = vdd if on else vdd / 2
    return values


# BIAS START (once a corner)

def settled_bias(corner, folder):
    """Node voltages of the bias, pump and RC node after one start-up, for .ic in the later runs."""
    top_text = reduced_top("phorvel_pll_bias", BIAS_DROPS, HELD_PFD + HELD_FB)
    cells, top = cells_with_mismatch(corner, folder, top_text, "phorvel_pll_bias", "cells_bias.sp")
    levels = {pin: 0 for pin in LOGIC_PINS}
    levels.update({"n4": 1, "bias_en": 1, "byp": 1})
    step = BIAS_STEP_PS * 1e-12
    lines = ["Phorvel bias start for the loop bench", f".include {corner.header}", f".include {cells}",
             *supplies(corner.vdd), top, *held_pins(levels, corner.vdd), "Vref_in ref 0 0",
             OPTIONS, ".control", f"tran {step:.3e} {BIAS_NS}n 0 {step:.3e} uic", "write bias.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "bias")
    data = rawfile.read(folder / "bias.raw")

    values = {}
    late = data["time"] >= data["time"][-1] - 20e-9
    for name, wave in data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if not node.startswith("xpll.") or not (node[5:].startswith(BIAS_PARTS) or node[5:] in BIAS_NETS):
            continue
        if np.ptp(wave[late]) > 2e-3:
            raise spice.SimulationError(f"the bias has not settled: {node} moves {np.ptp(wave[late]) * 1e3:.1f} mV "
                                        f"in the last 20 ns of {BIAS_NS:g} ns")
        values[node] = float(wave[-1])
    if "xpll.iunit" not in values:
        raise spice.SimulationError("no bias node voltages in bias.raw")
    return values


# HELD STATE OF THE PFD, SAMPLER AND DIVIDER (once a corner)

def held_logic_state(corner, folder):
    """Node voltages of the PFD, sampler and divider held by pfd_en low. The whole PLL's operating point
    converges only with every latch given a side, and a short run of these blocks alone gives a consistent
    held state for .ic."""
    cells, top = cells_with_mismatch(corner, folder, reduced_top("phorvel_pll_logic", LOGIC_DROPS, HELD_RING),
                                     "phorvel_pll_logic", "cells_logic.sp")
    levels = {pin: 0 for pin in LOGIC_PINS}
    levels.update({"n4": 1, "bias_en": 1, "byp": 1})
    step = 1e-12
    lines = ["Phorvel held PFD, sampler and divider for the loop bench", f".include {corner.header}",
             f".include {cells}", *supplies(corner.vdd), top, *held_pins(levels, corner.vdd), "Vref_in ref 0 0",
             OPTIONS, ".control", f"tran {step:.3e} {LOGIC_START_NS}n 0 {step * 5:.3e} uic", "write held.raw",
             ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "held")
    data = rawfile.read(folder / "held.raw")

    values = {}
    for name, wave in data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node in LOGIC_NETS or (node.startswith("xpll.") and node[5:].startswith(LOGIC_PARTS)):
            values[node] = float(wave[-1])
    if "fb" not in values:
        raise spice.SimulationError("no node voltages in held.raw")
    return values


# PRESET (R8): ONE TRANSIENT OF THE CORE WITH THE SAME MISMATCH SAMPLE

def preset_schedule(pairs, measure_ns=PRESET_MEASURE_NS, settle_ns=PRESET_SETTLE_NS):
    """(band, code, start, stop) of each measured point of PAIRS, in their order."""
    points, moment = [], PRESET_START_NS * 1e-9
    for band, code in pairs:
        start = moment + settle_ns * 1e-9
        points.append((band, code, start, start + measure_ns * 1e-9))
        moment = start + measure_ns * 1e-9
    return points


def level_steps(schedule, pick):
    """PWL points of one logic pin whose level PICK gives at each point, switching just before each point's
    settle time."""
    ramp = EDGE_PS * 1e-12
    level = pick(schedule[0])
    points = [(0.0, level)]
    for previous, point in zip(schedule, schedule[1:]):
        new = pick(point)
        if new != level:
            points += [(previous[3], level), (previous[3] + ramp, new)]
            level = new
    return points


def core_sweep(corner, folder, bias, held, bands, codes, name, settle_ns=PRESET_SETTLE_NS,
               measure_ns=PRESET_MEASURE_NS, periods=None):
    """Ring frequency at each code of CODES in each band of BANDS, from one transient of the core a band. Each
    starts from an operating point with the bias held at its settled state and the divider's latches given
    their sides: with uic, the devices' internal nodes would start at zero and knock the bias off for about
    100 ns. A band step inside a run would wait for the ring's filtered gate lines, which take tens of ns to
    follow even with their bypass closed, so every band has its own operating point instead."""
    cells, top = cells_with_mismatch(corner, folder, reduced_top("phorvel_pll_core", CORE_DROPS, HELD_PFD),
                                     "phorvel_pll_core", "cells_core.sp")
    levels = {pin: 0 for pin in LOGIC_PINS if pin not in CODE_PINS}
    levels.update({"n4": 1, "bias_en": 1, "buf_en": 1, "pfd_en": 1, "div_en": 1, "byp": 1})
    schedule = preset_schedule([(bands[0], code) for code in codes], measure_ns, settle_ns)
    lines = ["Phorvel core frequency sweep for the loop preset", f".include {corner.header}", f".include {cells}",
             *supplies(corner.vdd), top, *held_pins(levels, corner.vdd), "Vref_in ref 0 0",
             f"Cstub clk_out 0 {{25f*wire_scale}}"]
    for pin in CODE_PINS:
        lines += pwl_pin(pin, level_steps(schedule, lambda point: dac.levels(point[1])[pin]), corner.vdd)
    divider = {node: value for node, value in held.items() if node == "fb" or node.startswith("xpll.xdiv.")}
    first = {pin: corner.vdd * level for pin, level in dac.levels(schedule[0][1]).items()}
    lines += initial_conditions({**bias, **divider, **ring_start(corner.vdd, bias), **dac_sources(first, corner.vdd)})
    stop = schedule[-1][3]
    lines += [OPTIONS, ".control", "save v(clk_out)"]
    for band in bands:
        lines += [f"alter vl_b{bit} dc = {corner.vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
        lines += [f"tran {MAX_STEP:.3e} {stop * 1e9:.4f}n 0 {MAX_STEP:.3e}", f"write {name}_{band}.raw"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)

    points = []
    for band in bands:
        data = rawfile.read(folder / f"{name}_{band}.raw")
        edges = measure.crossings(data["time"], data["v(clk_out)"], corner.vdd / 2, "rise")
        for _, code, start, stop in schedule:
            inside = edges[(edges >= start) & (edges < stop)]
            if periods is not None:
                inside = inside[:periods + 1]
            if len(inside) < max(4, (periods or 0) + 1):
                raise spice.SimulationError(f"{name}: {len(inside)} edges at band {band} code {code}")
            points.append((band, code, (len(inside) - 1) / (inside[-1] - inside[0])))
    return points


def slide_window(codes, frequencies, targets):
    """Codes of the next single-code sweep, as many as CODES and just beside them, on the side where a
    frequency of TARGETS lies beyond the swept FREQUENCIES, or None when the sweep brackets every target."""
    codes = sorted(int(code) for code in codes)
    if len(codes) != len(frequencies) or len(codes) < 2 or not targets:
        raise ValueError("a window needs at least two codes, one frequency a code and a target")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(targets)):
        raise ValueError("frequencies and targets must be finite")
    width = len(codes)
    if min(frequencies) > min(targets):
        window = range(codes[0] - width, codes[0])
    elif max(frequencies) < max(targets):
        window = range(codes[-1] + 1, codes[-1] + 1 + width)
    else:
        return None
    window = [code for code in window if 0 <= code <= model.CODE_MAX]
    if not window:
        raise ValueError(f"no code left beside {codes[0]} to {codes[-1]} for a target")
    return window


def search_counts(frequencies):
    """fb counts of the band search at code 256, one a band from band 0, up to the first band that counts past
    SEARCH_STOP, where the search stops. A window of SEARCH_CYCLES reference cycles holds the whole periods that
    fit in it, so the count is rounded down."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("the band search needs a finite frequency for each band from band 0")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    counts = []
    for frequency in frequencies:
        counts.append(int(np.floor(frequency * SEARCH_CYCLES * T_REF / SEARCH_N)))
        if counts[-1] > SEARCH_STOP:
            break
    return counts


def search_band(frequencies, ndiv=N_DIV):
    """Band that the logic's band search writes for NDIV: of the bands it counts, the one whose count at code 256
    lies nearest 6 NDIV, the lower band on a tie."""
    counts = search_counts(frequencies)
    target = SEARCH_CYCLES // SEARCH_N * ndiv
    return min(range(len(counts)), key=lambda band: (abs(counts[band] - target), band))


def find_preset(corner, folder, bias, held, shift_of):
    """Band and (fractional) code at which the core runs at F_TARGET. The band is the one the band search takes,
    from a sweep of every band at code 256; a sweep over the whole code range in that band gives a first code,
    and a second sweep of single codes about it gives the code. The second sweep is centred on the code for
    F_TARGET less the shift that SHIFT_OF() gives, the RC node's mean offset in lock, so that it holds both that
    code and F_TARGET's."""
    searched = core_sweep(corner, folder, bias, held, list(range(16)), [SEARCH_CODE], "core_search",
                          measure_ns=SEARCH_MEASURE_NS)
    band = search_band([frequency for _, _, frequency in searched])
    points = core_sweep(corner, folder, bias, held, [band], list(PRESET_CODES), "core")
    codes = [code for _, code, _ in points]
    frequencies = [frequency for _, _, frequency in points]
    if not min(frequencies) <= F_TARGET <= max(frequencies):
        raise spice.SimulationError(f"band {band}, which the band search takes, spans {min(frequencies) / 1e9:.3f} "
                                    f"to {max(frequencies) / 1e9:.3f} GHz between codes {PRESET_CODES[0]} and "
                                    f"{PRESET_CODES[-1]}, not {F_TARGET / 1e9:.1f} GHz")
    first = measure.crossing_code(codes, frequencies, F_TARGET, SEARCH_CODE)

    shift = shift_of()
    shifted = measure.crossing_code(codes, frequencies, F_TARGET - shift, first)
    low, high = min(first, shifted), max(first, shifted)
    fine_codes = range(int(np.floor(low)) - FINE_MARGIN, int(np.ceil(high)) + FINE_MARGIN + 1)
    fine_codes = sorted({min(max(code, 0), model.CODE_MAX) for code in fine_codes})
    fine = core_sweep(corner, folder, bias, held, [band], fine_codes, "core_fine", FINE_SETTLE_NS, FINE_MEASURE_NS,
                      periods=N_DIV)

    # The coarse sweep's 128-code steps kick the DAC's filtered line, which recovers over about 13 ns through the
    # bypass, so its first code can be several codes off. A sweep that misses a target is joined by one beside it.
    for slide in range(FINE_SLIDES):
        window = slide_window([point[1] for point in fine], [point[2] for point in fine], [F_TARGET, F_TARGET - shift])
        if window is None:
            break
        fine += core_sweep(corner, folder, bias, held, [band], window, f"core_fine{slide + 1}", FINE_SETTLE_NS,
                           FINE_MEASURE_NS, periods=N_DIV)
    fine.sort(key=lambda point: point[1])
    code = measure.crossing_code([point[1] for point in fine], [point[2] for point in fine], F_TARGET, first)
    return Preset(band, code, searched + points + fine, fine, searched, points)


def predicted_from_sweep(preset, shift_hz):
    """The model's predicted code on the core's own single-code sweep: where the swept frequency, with vprop at
    rest, rises through F_TARGET less SHIFT_HZ, the shift that the RC node's mean offset in lock adds. Read off
    the measured codes, so that a DAC step far from one LSB beside the lock code is taken as it is."""
    codes = [point[1] for point in preset.fine]
    frequencies = [point[2] for point in preset.fine]
    return measure.crossing_code(codes, frequencies, F_TARGET - shift_hz, preset.code)


# REFERENCE

def reference_pwl(stop, step_edge=None, shift=0.0):
    """Rising edges at (k + 1/2) T_REF, 50 % duty, 20 ps ramps; edges from STEP_EDGE on move by SHIFT."""
    ramp = EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    edge = 0
    while True:
        late = shift if step_edge is not None and edge >= step_edge else 0.0
        rise = (edge + 0.5) * T_REF + late
        if rise > stop:
            break
        points += [(rise, 0.0), (rise + ramp, 1.0), (rise + T_REF / 2, 1.0), (rise + T_REF / 2 + ramp, 0.0)]
        edge += 1
    return points


# LOOP RUN

def start_state(corner, bias, held, band, code):
    """Initial conditions of the loop run: the settled bias, the held PFD, sampler and divider, the logic
    pins at their values after reset with the band and DAC pins at BAND and CODE (the bench top holds them
    there until the logic's writes land), and the ring started off its metastable point."""
    pins = {pin: 0.0 for pin in LOGIC_PINS}
    pins.update({f"b{bit}": corner.vdd * ((band >> bit) & 1) for bit in range(4)})
    pins.update({pin: corner.vdd * level for pin, level in dac.levels(code).items()})
    pins.update({f"n{bit}": corner.vdd * ((N_DIV >> bit) & 1) for bit in range(5)})
    pins.update({"bias_en": corner.vdd, "byp": corner.vdd, "ref": 0.0})
    return {**bias, **held, **pins, **ring_start(corner.vdd, bias), **dac_sources(pins, corner.vdd)}


LOOP_SAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vprop)", "v(pfd_en)", "v(bb)", "v(psign)"]


def loop_deck(corner, cells, top, start, stop, name,
              title=f"Phorvel loop at {F_TARGET / 1e9:.1f} GHz on transistors, logic co-simulated",
              loads=("Cstub clk_out 0 {25f*wire_scale}",), saves=LOOP_SAVES, with_supplies=True):
    lines = [title, f".include {corner.header}", f".include {cells}",
             f".include {ROOT / 'benches' / 'phorvel_logic_cosim.sp'}", *supplies(corner.vdd), top, *loads]
    body = " ".join(f"{moment * 1e9:.6f}n {level * corner.vdd:.4f}"
                    for moment, level in reference_pwl(stop, RELEASE_EDGE + STEP_AFTER, STEP_PS * 1e-12))
    lines += [f"Vref refsrc 0 PWL({body})", f"Rref refsrc ref {SOURCE_OHMS}"]
    # d_cosim is irreversible, so ngspice must end a time step at every event on its inputs, and in lock the
    # events of ref and fb, and of bb and psign, come within femtoseconds of each other. The logic reads neither
    # fb nor psign in an override run (psign only in acquisition), so both inputs are held low here. The logic
    # senses the reference at its source, ahead of the 1 kOhm: at the loaded node the PFD's and sampler's input
    # inverters kick ref back as they switch, and in lock ngspice stopped at a ref edge with fb 6 ps ahead.
    lines.append("Xlogic refsrc 0 bb 0 " + " ".join(LOGIC_PINS) + " released vdd_logic 0 phorvel_logic_cosim")
    lines.append(f"Vs_logic vdd_logic 0 {corner.vdd:.4f}")
    lines += initial_conditions(start)
    saved = " ".join(saves) + (" " + supply_saves() if with_supplies else "")
    lines += [LOOP_OPTIONS, ".control", "save " + saved,
              f"tran {MAX_STEP:.3e} {stop * 1e9:.3f}n 0 {MAX_STEP:.3e}", "rusage everything",
              f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_RUSAGE = {"points": re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)", re.M | re.I),
           "accepted": re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M | re.I),
           "iterations": re.compile(r"^\s*Transient iterations\s*=\s*(\d+)", re.M | re.I)}


def run_cost(log, wall):
    """Points, accepted points and Newton iterations from ngspice's rusage, with the wall time."""
    cost = {"wall_s": wall}
    for key, pattern in _RUSAGE.items():
        found = pattern.findall(log)
        if not found:
            raise spice.SimulationError(f"rusage line for {key} missing from the log")
        cost[key] = int(found[-1])
    if cost["accepted"] < 1:
        raise spice.SimulationError("no accepted time points")
    cost["ms_per_point"] = wall / cost["accepted"] * 1e3
    return cost


_STEPPING = re.compile(r"^\s*Note:\s*(.+?) stepping completed", re.M | re.I)


def operating_point_method(log):
    """'Newton' when the operating point came straight, otherwise the last stepping that completed."""
    done = _STEPPING.findall(log)
    return done[-1].lower() + " stepping" if done else "Newton"


class Projection:
    """Projects the wall time of the whole run from the logic trace, once the loop has run PROJECT_CYCLES
    past the release. It only prints: a run is never stopped by its wall time."""

    def __init__(self, trace):
        self.trace = Path(trace)
        self.started = clock.monotonic()
        self.released = None
        self.minutes = None

    def edges(self):
        if not self.trace.exists():
            return 0
        return sum(1 for line in self.trace.read_text().splitlines() if line and not line.startswith("#"))

    def __call__(self):
        edges = self.edges()
        now = clock.monotonic()
        if self.released is None and edges > RELEASE_EDGE:
            self.released = (now, edges)
        if self.released is None or self.minutes is not None or edges < self.released[1] + PROJECT_CYCLES:
            return None
        moment, first = self.released
        rate = (edges - first) / (now - moment)
        self.minutes = (now - self.started + (RELEASE_EDGE + RUN_CYCLES + 1 - edges) / rate) / 60
        print(f"projected run: {self.minutes:.1f} min, from {edges - first} cycles after the release", flush=True)
        return None


def run_loop(corner, folder, cells, top, start, stop, name):
    started = clock.monotonic()
    projection = Projection(folder / "logic_trace.txt")
    log = spice.run(loop_deck(corner, cells, top, start, stop, name), folder, name, watch=projection)
    cost = run_cost(log, clock.monotonic() - started)
    print(f"{name}: operating point by {operating_point_method(log)}")
    print(f"{name}: {cost['wall_s'] / 60:.1f} min wall, {cost['accepted']} accepted points of {cost['points']}, "
          f"{cost['iterations'] / cost['points']:.2f} iterations a point, {cost['ms_per_point']:.2f} ms a point")
    return cost


# LOGIC TRACE

ACC_FRACTION = 10  # fraction bits of the accumulator in the trace
TRACE_COLUMNS = ("edge", "phase", "shift", "dac", "acc", "residue", "dwell", "apart", "extreme", "bb_last", "bb_q",
                 "swapping")
SHORT_TRACE = 5  # runs before the state columns wrote only the first five


def read_trace(path):
    """Rows of TRACE_COLUMNS that the bench top writes on every rising edge of ref, or of their first five in
    an earlier run's trace."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if len(words) not in (SHORT_TRACE, len(TRACE_COLUMNS)) or (rows and len(words) != len(rows[0])):
            raise spice.SimulationError(f"garbled logic trace line: {line!r}")
        rows.append(tuple(int(word) for word in words))
    if not rows:
        raise spice.SimulationError("empty logic trace")
    return np.array(rows)


def code_drift(trace, first, last):
    """Drift of the accumulator, fraction included, over reference edges FIRST to LAST - 1, in LSB a us."""
    rows = trace[(trace[:, 0] >= first) & (trace[:, 0] < last)]
    return measure.drift_per_us(rows[:, 0], rows[:, 4] / 2 ** ACC_FRACTION, T_REF)


def gear_at(trace, edge):
    """Gear shift in force on reference edge EDGE (tracking reads as its own shift)."""
    row = trace[trace[:, 0] == edge]
    if not len(row):
        raise spice.SimulationError(f"no trace row for reference edge {edge}")
    return int(row[0, 2])


def tracking_cycles(trace, first, last):
    """Cycles of edges FIRST to LAST - 1 that run in the tracking gear 2^-TRACK_SHIFT."""
    rows = trace[(trace[:, 0] >= first) & (trace[:, 0] < last)]
    return int(np.count_nonzero(rows[:, 2] == model.TRACK_SHIFT))


def gear_changes(trace):
    changed = np.flatnonzero(np.diff(trace[:, 2]) != 0) + 1
    return [(int(trace[index, 0]), int(trace[index, 2])) for index in changed]


# FIGURES

def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def release_check(ref, data, vdd):
    """pfd_en must rise just after reference edge RELEASE_EDGE."""
    enable = rising(data, "v(pfd_en)", vdd)
    if not len(enable):
        raise spice.SimulationError("pfd_en never rose")
    if len(ref) <= RELEASE_EDGE or not ref[RELEASE_EDGE] < enable[0] < ref[RELEASE_EDGE] + T_REF / 2:
        raise spice.SimulationError(f"pfd_en rose at {enable[0] * 1e9:.3f} ns, not just after reference edge "
                                    f"{RELEASE_EDGE}")


def phase_figures(ref, fb, out, trace, preset, predicted):
    """Figures from the phase error of FB against REF over the last WINDOW_CYCLES and the step table, with the
    output's edges OUT for the spur. Returns the figures, the held errors, the window's reference edges and the
    table."""
    last = RELEASE_EDGE + RUN_CYCLES
    if len(ref) <= last:
        raise spice.SimulationError(f"only {len(ref)} reference edges, {last + 1} needed")

    seen = ref[RELEASE_EDGE + 1:last + 1]
    ref_times, errors = measure.phase_errors(seen, fb, T_REF)
    per_edge = dict(zip(np.searchsorted(ref, ref_times), errors))

    window_ref = ref[last - WINDOW_CYCLES:last + 1]
    start, stop = window_ref[0], window_ref[-1]
    held = measure.window(ref_times, errors, start - T_REF / 2, stop - T_REF / 2)
    if len(held) < WINDOW_CYCLES:
        raise spice.SimulationError(f"only {len(held)} phase errors in the last {WINDOW_CYCLES} cycles")

    step_edge = RELEASE_EDGE + STEP_AFTER
    missing = [edge for edge in range(step_edge - 10, step_edge + TABLE_CYCLES) if edge not in per_edge]
    if missing:
        raise spice.SimulationError(f"no phase error at reference edges {missing[:5]}")
    before = np.mean([per_edge[edge] for edge in range(step_edge - 10, step_edge)])
    table = [(edge - step_edge, per_edge[edge], per_edge[edge] - before)
             for edge in range(step_edge, step_edge + TABLE_CYCLES)]

    window_rows = trace[(trace[:, 0] >= last - WINDOW_CYCLES) & (trace[:, 0] < last)]
    settled = float(np.mean(window_rows[:, 3]))
    result = {
        "hold_phase_ps": measure.hold_phase(held) * 1e12,
        "static_phase_ps": measure.static_phase(held) * 1e12,
        "spur_dbc": measure.spur_dbc(out, T_REF, start, stop),
        "release_phase_ps": per_edge[RELEASE_EDGE + 1] * 1e12 if RELEASE_EDGE + 1 in per_edge else float("nan"),
        "gear_at_step": gear_at(trace, step_edge),
        "window_gear_first": gear_at(trace, last - WINDOW_CYCLES),
        "window_gear_last": gear_at(trace, last - 1),
        "window_tracking_cycles": tracking_cycles(trace, last - WINDOW_CYCLES, last),
        "preset_code": preset_code(predicted),
        "interpolated_code": preset.code,
        "predicted_code": predicted,
        "settled_code": settled,
        "code_residue_lsb": abs(settled - predicted),
        "code_drift_lsb_per_us": code_drift(trace, last - WINDOW_CYCLES, last),
    }
    return result, held, window_ref, table


def figures(data, corner, preset, predicted, trace, fins, capacitance, resistance):
    vdd = corner.vdd
    ref = rising(data, "v(ref)", vdd)
    release_check(ref, data, vdd)
    fb = rising(data, "v(fb)", vdd)
    out = rising(data, "v(clk_out)", vdd)
    phase, _, window_ref, table = phase_figures(ref, fb, out, trace, preset, predicted)
    start, stop = window_ref[0], window_ref[-1]
    power = {name: measure.mean_power(data["time"], data[f"i(vs_{name})"], vdd, start, stop)
             for name in BLOCK_SUPPLIES}

    result = {
        "hold_phase_ps": phase.pop("hold_phase_ps"),
        "count_error": measure.count_error(out, window_ref, N_DIV),
        "static_phase_ps": phase.pop("static_phase_ps"),
        "spur_dbc": phase.pop("spur_dbc"),
        "power_mw": sum(power.values()) * 1e3,
        "analog_area_um2": measure.area_um2(fins, capacitance, resistance),
        **phase,
    }
    return result, power, table


def preset_code(predicted):
    return int(round(predicted)) + PRESET_OFFSET


# MODEL COMPARISON

def model_preset(blocks, band):
    """The model's predicted code at 4.0 GHz in BAND, found as the transistor run's is but from the model's
    own band table."""
    low, high = blocks.band_hz[band]
    if not low <= F_TARGET <= high:
        raise spice.SimulationError(f"band {band} of the model spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
                                    f"not {F_TARGET / 1e9:.1f} GHz")
    interpolated = (F_TARGET - low) / (high - low) * model.CODE_MAX
    return int(round(model.predicted_code(blocks, interpolated, N_DIV)))


def step_state(trace, ref, fb, time, vprop):
    """The circuit's state on the step's reference edge, for the model comparison to start from. The integral
    path's registers are taken as that edge's update reads them. The accumulator and its last extreme are
    given as offsets from the mean accumulator over the hold window, where the loop stands locked again, and
    vprop at the middle of the cycle before the step as its offset from the mean at the middle of the window's
    cycles. The fb edge on the step's edge is given without the step, as its offset from the mean phase error
    over the ten cycles before, which the step table's changes are taken from."""
    if trace.shape[1] != len(TRACE_COLUMNS):
        raise spice.SimulationError("the logic trace has no state columns, so the model cannot start from the "
                                    "circuit's state")
    step_edge = RELEASE_EDGE + STEP_AFTER
    last = RELEASE_EDGE + RUN_CYCLES
    if len(ref) <= last:
        raise spice.SimulationError(f"only {len(ref)} reference edges, {last + 1} needed")
    rows = {int(row[0]): dict(zip(TRACE_COLUMNS, (int(value) for value in row))) for row in trace}
    window = range(last - WINDOW_CYCLES, last)
    missing = [edge for edge in (step_edge, *window) if edge not in rows]
    if missing:
        raise spice.SimulationError(f"no trace row for reference edges {missing[:5]}")
    row = rows[step_edge]
    if row["swapping"]:
        raise spice.SimulationError("a coarse swap was under way at the step, which the model cannot start in")

    scale = 2.0 ** -ACC_FRACTION
    lock = np.mean([rows[edge]["acc"] for edge in window]) * scale
    ref_times, errors = measure.phase_errors(ref[RELEASE_EDGE + 1:last + 1], fb, T_REF)
    per_edge = dict(zip(np.searchsorted(ref, ref_times), errors))
    wanted = range(step_edge - 10, step_edge + 1)
    if any(edge not in per_edge for edge in wanted):
        raise spice.SimulationError(f"no phase error at some of reference edges {step_edge - 10} to {step_edge}")
    before = np.mean([per_edge[edge] for edge in range(step_edge - 10, step_edge)])
    middles = ref[np.array(window)] + T_REF / 2
    return {
        "acc_lsb": float(row["acc"] * scale - lock),
        "extreme_lsb": float(row["extreme"] * scale - lock),
        "residue": row["residue"], "phase": row["phase"], "gear": row["shift"], "dwell": row["dwell"],
        "apart": row["apart"], "bb_last": row["bb_last"], "bb_q": row["bb_q"],
        "vprop_v": float(np.interp(ref[step_edge - 1] + T_REF / 2, time, vprop) - np.mean(np.interp(middles, time,
                                                                                                     vprop))),
        "fb_error_s": float(per_edge[step_edge] + STEP_PS * 1e-12 - before),
    }


def run_step_state(data, trace, vdd):
    return step_state(trace, rising(data, "v(ref)", vdd), rising(data, "v(fb)", vdd), data["time"],
                      data["v(xpll.vprop)"])


def model_step(blocks, band, state, folder):
    """The model's change of phase error over the TABLE_CYCLES after the same step, with the logic in cocotb.
    The model is preset to its own predicted code with the loop run's gains, runs MODEL_SETTLE_CYCLES, and is
    then given the circuit's state at the step (step_state) about its own lock."""
    code = model_preset(blocks, band)
    print(f"model run: band {band}, code {code} written, started from the circuit's state at the step: "
          f"accumulator {state['acc_lsb']:+.3f} LSB and last extreme {state['extreme_lsb']:+.3f} LSB from the lock, "
          f"phase {state['phase']}, gear 2^-{state['gear']}, dwell {state['dwell']}, apart {state['apart']}, "
          f"residue {state['residue']}, bb {state['bb_q']} (last {state['bb_last']}), vprop "
          f"{state['vprop_v'] * 1e3:+.3f} mV, fb {state['fb_error_s'] * 1e12:+.2f} ps from the phase before")
    errors = harness.phase_step(blocks, N_DIV, band, code, STEP_PS * 1e-12, TABLE_CYCLES, folder,
                                acquire_shift=ACQUIRE_SHIFT, track_shift=model.TRACK_SHIFT,
                                settle_cycles=MODEL_SETTLE_CYCLES, state=state)
    if len(errors) != TABLE_CYCLES:
        raise spice.SimulationError(f"the model's step response has {len(errors)} cycles, {TABLE_CYCLES} expected")
    return np.asarray(errors, dtype=float)


def step_table(folder, table, modelled):
    """Prints the step response beside the model's and writes it to step_response.csv."""
    print("cycle  phase_ps  change_ps  model_ps")
    for (cycle, error, change), other in zip(table, modelled):
        print(f"{cycle:5d}  {error * 1e12:8.2f}  {change * 1e12:9.2f}  {other * 1e12:8.2f}")
    (folder / "step_response.csv").write_text("cycle,phase_ps,change_ps,model_ps\n" + "".join(
        f"{cycle},{error * 1e12:.4f},{change * 1e12:.4f},{other * 1e12:.4f}\n"
        for (cycle, error, change), other in zip(table, modelled)))


def pll_text(corner):
    return corner.netlist.read_text() + "\n" + PLL_TOP.read_text()


def passives(corner):
    """Fins, capacitance and resistance under the PLL, at nominal scale, for the area estimate."""
    text = pll_text(corner)
    fins = spice.device_fins_total(text, [f"Xpll {' '.join(pll_ports())} phorvel_pll"])
    return (fins, *spice.passive_totals(text, "phorvel_pll"))


def transistors(corner):
    return spice.device_count(pll_text(corner), [f"Xpll {' '.join(pll_ports())} phorvel_pll"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    corner = spice.corner_from_env()
    folder = corner.folder
    started = clock.monotonic()

    # The blocks are measured for the model with the loop's mismatch sample while the core runs.
    with ThreadPoolExecutor(1) as pool:
        measuring = pool.submit(block_bench.measure, corner, folder / "blocks", seed=MISMATCH_SEED,
                                jobs=MEASURE_JOBS)
        bias = settled_bias(corner, folder)
        held = held_logic_state(corner, folder)
        preset = find_preset(corner, folder, bias, held,
                             lambda: model.frequency_shift(measuring.result(), N_DIV))
        blocks = measuring.result()
    blocks.to_json(folder / "blocks.json")
    print(f"block measurements: {(clock.monotonic() - started) / 60:.1f} min from the start")
    for band, code, frequency in preset.points:
        print(f"core point: band {band} code {code} {frequency / 1e9:.4f} GHz")
    shift = model.frequency_shift(blocks, N_DIV)
    predicted = predicted_from_sweep(preset, shift)
    print(f"preset: band {preset.band}, interpolated code {preset.code:.2f} for {F_TARGET / 1e9:.1f} GHz "
          f"(mismatch seed {MISMATCH_SEED}), predicted {predicted:.2f} for {(F_TARGET - shift) / 1e9:.5f} GHz at "
          f"rest: the pump's net charge of {blocks.net_charge(blocks.sampler_offset_s) * 1e15:.3f} fC a cycle "
          f"(overlap {blocks.overlap_charge * 1e15:+.3f} fC) at the sampler's offset of "
          f"{blocks.sampler_offset_s * 1e12:.2f} ps shifts the ring by {shift / 1e6:+.3f} MHz; "
          f"written {preset_code(predicted)}")

    if corner.name in TWO_RUN_CORNERS:
        from . import loop_split
        return loop_split.two_runs(corner, folder, blocks, bias, held, preset, predicted, started)

    start = start_state(corner, bias, held, preset.band, preset_code(predicted))
    defines = {"NDIV": N_DIV, "PRESET_BAND": preset.band, "PRESET_CODE": preset_code(predicted),
               "RELEASE_EDGE": RELEASE_EDGE, "ACQUIRE_SHIFT": ACQUIRE_SHIFT}
    cosim.build_logic(folder, defines)
    cells, top = cells_with_mismatch(corner, folder, PLL_TOP.read_text(), "phorvel_pll", "cells_pll.sp")
    full_stop = (RELEASE_EDGE + RUN_CYCLES + 1) * T_REF

    cost = run_loop(corner, folder, cells, top, start, full_stop, "loop")
    data = rawfile.read(folder / "loop.raw")
    trace = read_trace(folder / "logic_trace.txt")
    fins, capacitance, resistance = passives(corner)
    result, power, table = figures(data, corner, preset, predicted, trace, fins, capacitance, resistance)

    print("gear changes (reference edge, shift): " + ", ".join(f"{edge} {gear}" for edge, gear in gear_changes(trace)))
    print(f"hold window: reference edges {RELEASE_EDGE + RUN_CYCLES - WINDOW_CYCLES} to {RELEASE_EDGE + RUN_CYCLES}, "
          f"gear 2^-{result['window_gear_first']} at its start and 2^-{result['window_gear_last']} at its end, "
          f"{result['window_tracking_cycles']} of its {WINDOW_CYCLES} cycles in the tracking gear")
    print(f"step of {STEP_PS:g} ps at reference edge {RELEASE_EDGE + STEP_AFTER}, "
          f"{STEP_AFTER} cycles after the release, gear 2^-{result['gear_at_step']}")
    comparable = result["gear_at_step"] >= SLOWEST_STEP_GEAR
    if comparable:
        modelled = model_step(blocks, preset.band, run_step_state(data, trace, corner.vdd),
                              folder / "model_step")
        result["model_error_pct"] = measure.step_disagreement_pct([change for _, _, change in table], modelled,
                                                                  STEP_PS * 1e-12)
    else:
        modelled = np.full(TABLE_CYCLES, np.nan)
    step_table(folder, table, modelled)
    print("power by block (uW): " + ", ".join(f"{name} {value * 1e6:.1f}" for name, value in power.items()))
    print(f"wall time: {(clock.monotonic() - started) / 60:.1f} min for the bench, {cost['wall_s'] / 60:.1f} min and "
          f"{cost['accepted']} accepted points for the loop run, {transistors(corner)} transistors in the PLL")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if not comparable:
        raise spice.SimulationError(f"the step came in gear 2^-{result['gear_at_step']}, faster than "
                                    f"2^-{SLOWEST_STEP_GEAR}: the step response cannot be compared")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, cosim.BuildError, ValueError, block_bench.MeasurementError,
            harness.HarnessError) as error:
        sys.exit(f"loop bench: {error}")
