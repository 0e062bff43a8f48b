import argparse
import os
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import dac, measure, rawfile, spice
from .loop import dac_sources, held_pins, pwl_pin, supplies

ROOT = Path(__file__).resolve().parent.parent
PLL_TOP = ROOT / "cells" / "phorvel_pll.sp"

F_REF = 250e6
T_REF = 1.0 / F_REF
F_TARGET = 4.0e9
BAND_LOW = 100e3  # integration band of the jitter row
BAND_HIGH = 125e6

# RUNS
SOURCE_OHMS = 1000
EDGE_PS = 20.0
BIAS_NS = 250.0  # as the loop bench's bias start
BIAS_STEP_PS = 50.0
TUNE_BANDS = range(4, 16)
TUNE_CODE = 256
TUNE_CODES = (128, 384)
TUNE_SETTLE_NS = 1.5
TUNE_MEASURE_NS = 2.0
TUNE_STEPS = 50  # a cycle, for frequency
SUM_STEP_A = 2e-6  # bench current added to the ring's sum node for df/dI
ISF_STEPS = 200  # a cycle, for jitter
ISF_SETTLE_CYCLES = 12
KICKS_PER_NODE = 20
KICK_SPACING_CYCLES = 4  # each kick settles for this many cycles before the next
KICK_SKIP_CYCLES = 2.0  # edges this soon after a kick are left out of the fit
MAX_RESIDUAL_SHARE = 0.05  # of the kick steps' rms; settled runs leave about 1 %
KICK_CHARGE_C = 0.5e-15
KICK_WIDTH_PS = 4.0
GOLDEN = (np.sqrt(5) - 1) / 2
PHASE_POINTS = 10  # bias points a cycle for the ring's .noise
NOISE_SWEEP = "dec 5 1e3 1e9"
RING_NODES = ("r1", "r2", "r3")
STAGE_SOURCES = ("s1", "s2", "s3")
STAGE_SINKS = ("k1", "k2", "k3")
PROBE_PORTS = (*RING_NODES, *STAGE_SOURCES, *STAGE_SINKS)
PROBE_INTERNAL = ("ring1", "ring2", "ring3", "src1", "src2", "src3", "snk1", "snk2", "snk3")

# Core decks: the PLL without the PFD, sampler and divider, whose outputs are held off
CORE_DROPS = ("xpfd", "xsampler", "xdiv")
BIAS_DROPS = CORE_DROPS + ("xdac", "xring", "xbuf")
HELD_PFD = ["Rheld_up up vss 1k", "Rheld_dn dn vss 1k", "Rheld_upb upb vdd_pfd 1k", "Rheld_dnb dnb vdd_pfd 1k",
            "Rheld_fb fb vss 1k", "Rheld_bb bb vss 1k", "Rheld_psign psign vss 1k"]
PUMP_ON = ["Rheld_up up vdd_pfd 1k", "Rheld_dn dn vdd_pfd 1k", "Rheld_upb upb vss 1k", "Rheld_dnb dnb vss 1k",
           "Rheld_fb fb vss 1k", "Rheld_bb bb vss 1k", "Rheld_psign psign vss 1k"]
BIAS_PARTS = ("xbias.", "xpump.", "xrc.")
BIAS_NETS = ("icp_up", "icp_dn", "iaux_up", "iaux_dn", "iunit", "vbn_casc", "vbp_casc", "vprop")

# Source groups of the ring's supply of current, by device path
RING_BAND_PATH = ("npband", "rpband", "npncopy", "rpncopy", "nnband", "rnband", "npnref", "rpnref", "nnref", "rnref",
                  "nnpcopy", "rnpcopy", "npgate", "rpgate")
RING_FILTER = ("rfn", "rfp", "nbyn", "nbyp")
RING_STAGE_SUPPLY = ("nps1", "nps2", "nps3", "rps1", "rps2", "rps3", "nns1", "nns2", "nns3", "rns1", "rns2", "rns3")
RING_FINE = ("nnfine", "nnfcopy", "npfine", "npf1", "npf2", "npf3", "nnf1", "nnf2", "nnf3")
RING_PROPORTIONAL = ("nptref", "rptref", "nntref", "nntail", "rref_up", "rref_dn", "nnfast", "nnrest", "npprop",
                     "nppcopy", "npdump", "nprcopy", "nnrsum", "nnrcopy")
RING_GROUPS = {"ring band path": RING_BAND_PATH, "ring filter": RING_FILTER,
               "ring coarse sources and sinks": RING_STAGE_SUPPLY, "ring fine path": RING_FINE,
               "ring proportional stage": RING_PROPORTIONAL}
LINE_HOLDS = {"r1": 1.0, "r2": 0.0, "r3": 0.5, "s1": 0.85, "s2": 0.85, "s3": 0.85, "k1": 0.15, "k2": 0.15,
              "k3": 0.15}  # share of vdd at the probe ports while the lines' operating point is found

SOURCES = ["ring stages", "ring coarse sources and sinks", "ring filter", "ring band path", "ring fine path",
           "ring proportional stage", "bias generator", "band bank", "DAC", "RC node", "pump", "bang-bang dither",
           "sigma-delta dither", "divider", "PFD", "sampler"]
REFERENCE_SIDE = ("divider", "PFD", "sampler")
PASSES = 2


class NoiseTableError(ValueError):
    pass


# KICK RECORD TO ISF

def kick_steps(edges, kicks, skip_cycles=KICK_SKIP_CYCLES):
    """Period, the edge shift each kick leaves (s, later positive) and the phase of each kick as a share of
    the cycle after the last rising edge before it. One least-squares fit of all edges: start, period, a slow
    drift and one step a kick. Edges within SKIP_CYCLES after a kick are left out while its amplitude settles."""
    edges = measure._times("edges", edges, minimum=4)
    kicks = measure._times("kicks", kicks, minimum=1)
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise ValueError("every kick must fall between the first and last edge")
    period = float(np.median(np.diff(edges)))
    index = np.arange(edges.size, dtype=float)
    after = kicks[None, :] < edges[:, None]
    since = edges[:, None] - kicks[None, :]
    keep = ~np.any(after & (since < skip_cycles * period), axis=1)
    segments = np.searchsorted(kicks, edges[keep])
    if np.any(np.bincount(segments, minlength=kicks.size + 1) == 0):
        raise ValueError("a kick has no settled edge after it; space the kicks further apart")

    scaled = index / index[-1]
    columns = [np.ones_like(index), index, scaled ** 2, scaled ** 3]
    design = np.column_stack(columns + [after[:, j].astype(float) for j in range(kicks.size)])[keep]
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    period = solution[1]
    steps = solution[len(columns):]
    residual = np.sqrt(np.mean((edges[keep] - design @ solution) ** 2))
    if residual > MAX_RESIDUAL_SHARE * np.sqrt(np.mean(steps ** 2)):
        raise ValueError(f"the edges leave {residual * 1e15:.1f} fs rms after the fit, against kick steps of "
                         f"{np.sqrt(np.mean(steps ** 2)) * 1e15:.1f} fs rms: the ring was not settled")

    before = np.searchsorted(edges, kicks) - 1
    phases = ((kicks - edges[before]) / period) % 1.0
    return period, steps, phases


def isf_from_steps(steps, period, charge):
    """Phase sensitivity to injected charge (rad/C) from edge shifts: a later edge is a phase lag."""
    return -2 * np.pi * np.asarray(steps, dtype=float) / period / charge


def periodic_grid(phases, values, points=400):
    """VALUES at PHASES (shares of a cycle) linearly interpolated on a uniform periodic grid."""
    phases = measure._array("phases", phases) % 1.0
    values = measure._array("values", values)
    measure._same_length("phases", phases, "values", values)
    if phases.size < 2:
        raise ValueError("at least two phases are needed")
    order = np.argsort(phases)
    grid = (np.arange(points) + 0.5) / points
    return grid, np.interp(grid, phases[order], values[order], period=1.0)


def isf_stats(phases, values):
    """(rms, mean) of a periodic function sampled at PHASES."""
    _, grid_values = periodic_grid(phases, values)
    return float(np.sqrt(np.mean(grid_values ** 2))), float(np.mean(grid_values))


# NOISE SPECTRA

def white_and_flicker(freqs, psd, fit_below=None):
    """Coefficients (W, F) of psd = W + F/f, least squares in relative error over the points below FIT_BELOW."""
    freqs = measure._times("freqs", freqs, minimum=3)
    psd = measure._array("psd", psd)
    measure._same_length("freqs", freqs, "psd", psd)
    if np.any(psd < 0):
        raise ValueError("a power spectral density cannot be negative")
    use = freqs <= fit_below if fit_below else np.ones(freqs.size, bool)
    if use.sum() < 3:
        raise ValueError("fewer than three points to fit")
    weight = 1.0 / psd[use]
    design = np.column_stack([np.ones(use.sum()), 1.0 / freqs[use]]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, psd[use] * weight, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def loglog(freqs, psd, at):
    """PSD interpolated in log-log; AT must lie inside the table."""
    freqs = np.asarray(freqs, float)
    at = np.asarray(at, float)
    if at.min() < freqs[0] * 0.999 or at.max() > freqs[-1] * 1.001:
        raise ValueError("frequency outside the noise table")
    return np.exp(np.interp(np.log(at), np.log(freqs), np.log(np.maximum(psd, 1e-300))))


def ring_phase_psd(freqs, white, flicker, isf_rms, isf_mean):
    """One-sided free-running phase PSD (rad^2/Hz) of a current noise W + F/f (A^2/Hz) through a sensitivity
    in rad/C: white noise folds through the ISF's rms, flicker through its mean."""
    freqs = np.asarray(freqs, float)
    return (white * isf_rms ** 2 + flicker / freqs * isf_mean ** 2) / (2 * np.pi * freqs) ** 2


def frequency_to_phase(freqs, frequency_psd):
    """One-sided phase PSD (rad^2/Hz) of a frequency noise PSD (Hz^2/Hz)."""
    freqs = np.asarray(freqs, float)
    return np.asarray(frequency_psd, float) / freqs ** 2


def timing_to_phase(timing_psd, f_out):
    return np.asarray(timing_psd, float) * (2 * np.pi * f_out) ** 2


def jitter_rms(freqs, phase_psd, f_out, low=BAND_LOW, high=BAND_HIGH):
    """Rms timing jitter (s) from a one-sided phase PSD (rad^2/Hz), integrated from LOW to HIGH."""
    freqs = measure._times("freqs", freqs, minimum=2)
    phase_psd = measure._array("phase_psd", phase_psd)
    measure._same_length("freqs", freqs, "phase_psd", phase_psd)
    if freqs[0] > low * 1.0001 or freqs[-1] < high * 0.9999:
        raise ValueError("the spectrum does not cover the integration band")
    grid = np.geomspace(low, high, 2000)
    values = loglog(freqs, phase_psd, grid) if np.all(phase_psd > 0) else np.interp(grid, freqs, phase_psd)
    return float(np.sqrt(np.trapezoid(values, grid))) / (2 * np.pi * f_out)


def ssb_dbc(phase_psd):
    """L(f) in dBc/Hz of a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(phase_psd, float) / 2)


def ring_fom(l_dbc, offset, f_out, power_w):
    return l_dbc - 20 * np.log10(f_out / offset) + 10 * np.log10(power_w / 1e-3)


# LOOP SHAPING

def shaped(h, psd):
    return np.abs(np.asarray(h)) ** 2 * np.asarray(psd, float)


def dither_psds(freqs, lsb_hz, track_gain, f_ref=F_REF):
    """Frequency PSDs (Hz^2/Hz) at the ring of the integral path's dither in lock. The sigma-delta's
    first-order shaped quantisation has a variance of 1/12 LSB^2 a cycle; the bang-bang's quantisation
    (1 - 2/pi of a unit sign at the linearised gain) is integrated by the accumulator at TRACK_GAIN LSB a
    cycle. Both are held for a reference cycle."""
    freqs = np.asarray(freqs, float)
    z = np.exp(-2j * np.pi * freqs / f_ref)
    hold = np.sinc(freqs / f_ref) ** 2
    white = 2.0 / f_ref
    sigma_delta = lsb_hz ** 2 / 12 * white * np.abs(1 - z) ** 2 * hold
    bang_bang = (lsb_hz * track_gain) ** 2 * (1 - 2 / np.pi) * white / np.abs(1 - z) ** 2 * hold
    return bang_bang, sigma_delta


def frozen_edge_timing(white, flicker, tau, current, f_ref=F_REF):
    """(white s^2/Hz, flicker s^2) of the timing PSD of an edge driven by a net current CURRENT through a
    transition of TAU, with a noise current W + F/f into its node: the white part over the transition has a
    variance W tau / (2 I^2) an edge, the slow part moves each edge by i tau / I."""
    return white * tau / (current ** 2 * f_ref), flicker * (tau / current) ** 2


# NOISE TABLES

def read_noise(path, devices=()):
    """(frequency, output density squared, input density squared, {device: output density squared}) from
    an ngspice noise raw file. Every device named in DEVICES must be in the table."""
    path = Path(path)
    if not path.exists():
        raise NoiseTableError(f"{path}: noise table missing")
    try:
        data = rawfile.read(path)
    except ValueError as error:
        raise NoiseTableError(str(error)) from None
    for key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if key not in data:
            raise NoiseTableError(f"{path}: no {key}")
    freqs = data["frequency"]
    if freqs.size < 3 or np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(data["onoise_spectrum"])):
        raise NoiseTableError(f"{path}: garbled frequency or spectrum")
    contributions = {}
    for device in devices:
        names = [f"onoise_{device}", f"onoise_{device.split('.')[-1][0]}.{device}"]
        found = [name for name in names if name in data]
        if not found:
            raise NoiseTableError(f"{path}: no contribution of {device}")
        contributions[device] = data[found[-1]] ** 2
    return freqs, data["onoise_spectrum"] ** 2, data["inoise_spectrum"] ** 2, contributions


# NETLISTS

def probe_ring(netlist_text):
    """The ring as subcircuit phorvel_ring_probe, its stage nodes brought out as ports for the kicks and the
    .noise holds. The devices are unchanged."""
    lines = netlist_text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\s+phorvel_ring\s", line, re.I)), None)
    if start is None:
        raise spice.SimulationError("no phorvel_ring in the netlist")
    stop = next(i for i in range(start, len(lines)) if re.match(r"\s*\.ends", lines[i], re.I))
    body = "\n".join(lines[start + 1:stop])
    for name in PROBE_INTERNAL:
        if not re.search(rf"\b{name}\b", body):
            raise spice.SimulationError(f"the ring has no node {name}")
    head = lines[start].split("$")[0].split()
    head[1] = "phorvel_ring_probe"
    return "\n".join([" ".join(head + list(PROBE_INTERNAL)), body, ".ends phorvel_ring_probe"]) + "\n"


def ring_devices(netlist_text, names):
    """Paths of the ring's devices of NAMES that the netlist has."""
    lines = netlist_text.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\s+phorvel_ring\s", line, re.I))
    present = set()
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() in names:
            present.add(words[0].lower())
    return [f"xring.{name}" for name in names if name in present]


def block_devices(netlist_text, master, instance):
    """Paths of every device and resistor of one block instance (wire loads are silent)."""
    lines = netlist_text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{master}\s", line, re.I)), None)
    if start is None:
        raise spice.SimulationError(f"no {master} in the netlist")
    paths = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "NnRr":
            paths.append(f"{instance}.{words[0].lower()}")
    return paths


def core_lines(drops, held=HELD_PFD):
    """The PLL's body at top level without DROPS, the ring replaced by its probe."""
    lines, placed, inside = [], False, False
    for raw in _logical(PLL_TOP.read_text()):
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = True
            continue
        if key == ".ends":
            break
        if not inside:
            continue
        if key in drops:
            if not placed:
                lines += held
                placed = True
            continue
        if key == "xring":
            words = words[:-1] + list(PROBE_PORTS) + ["phorvel_ring_probe"]
        lines.append(" ".join(words))
    return lines + ["Vground vss 0 0"]


def _logical(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def code_levels(band, code):
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update(dac.levels(code))
    return levels


def static_levels():
    levels = {f"n{bit}": (16 >> bit) & 1 for bit in range(5)}
    levels.update({"pfd_en": 0, "div_en": 0, "buf_en": 1, "bias_en": 1, "ref": 0, "byp": 0})
    return levels


def initial_conditions(values, keyword=".ic"):
    items = [f"v({node})={value:.5f}" for node, value in sorted(values.items())]
    return [f"{keyword} " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


@dataclass
class Setup:
    corner: object
    folder: Path
    cells: Path
    bias: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)  # (band, code) -> ring node voltages


def run_folder(corner, folder):
    """A run folder with the corner's .spiceinit, which loads the device models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # signoff points ngspice at its start-up file through SPICE_USERINIT_DIR; a hand run keeps one in its folder.
    init = Path(corner.folder) / ".spiceinit"
    if init.exists():
        if folder.resolve() != Path(corner.folder).resolve():
            (folder / ".spiceinit").write_text(init.read_text())
    elif not os.environ.get("SPICE_USERINIT_DIR"):
        raise spice.SimulationError(f"no .spiceinit in {corner.folder} and no SPICE_USERINIT_DIR")
    return folder


def prepare(corner, folder):
    folder = run_folder(corner, folder)
    text = corner.netlist.read_text()
    cells = folder / "cells_jitter.sp"
    cells.write_text(text + "\n" + probe_ring(text))
    return Setup(corner, folder, cells)


def deck_head(setup, title, drops=CORE_DROPS, held=HELD_PFD):
    corner = setup.corner
    return [title, f".include {corner.header}", f".include {setup.cells}", *supplies(corner.vdd),
            *core_lines(drops, held)]


# BIAS START

def settle_bias(setup):
    """Node voltages of the bias, pump and RC node after one start-up, for .ic and .nodeset later."""
    corner = setup.corner
    lines = deck_head(setup, "Phorvel bias start for the jitter estimate", BIAS_DROPS)
    lines += ["Rheld_ring ring_out vss 1k", *held_pins({**static_levels(), **code_levels(0, 0)}, corner.vdd)]
    step = BIAS_STEP_PS * 1e-12
    lines += [spice.TRANSIENT_OPTIONS, ".control", f"tran {step:.3e} {BIAS_NS}n 0 {step:.3e} uic",
              "write bias.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", setup.folder, "bias")
    data = rawfile.read(setup.folder / "bias.raw")
    late = data["time"] >= data["time"][-1] - 20e-9
    values = {}
    for name, wave in data.items():
        node = name[2:-1] if name.startswith("v(") else name
        if not (node.startswith(BIAS_PARTS) or node in BIAS_NETS):
            continue
        if np.ptp(wave[late]) > 2e-3:
            raise spice.SimulationError(f"the bias has not settled: {node} moves {np.ptp(wave[late]) * 1e3:.1f} mV")
        values[node] = float(wave[-1])
    if "iunit" not in values:
        raise spice.SimulationError("no bias node voltages in bias.raw")
    setup.bias = values
    return values


def ring_start(vdd, bias):
    return {"r1": vdd, "r2": 0.0, "xring.vref": bias["vprop"]}


def dac_start(code, vdd):
    return dac_sources({pin: level * vdd for pin, level in dac.levels(code).items()}, vdd, prefix="")


def ring_lines(setup, band, code):
    """Voltages of the ring's own nodes at its operating point for BAND and CODE, with the probe ports held.
    The transients start from them because the filtered lines take microseconds to settle from zero."""
    key = (band, code)
    if key in setup.lines:
        return setup.lines[key]
    corner = setup.corner
    folder = run_folder(corner, setup.folder / f"lines_{band}_{code}")
    lines = deck_head(setup, f"Phorvel ring lines at band {band}, code {code}")
    lines += held_pins({**static_levels(), **code_levels(band, code)}, corner.vdd)
    lines.append("Cstub clk_out 0 {25f*wire_scale}")
    lines += [f"Vh_{node} {node} 0 {share * corner.vdd:.5f}" for node, share in LINE_HOLDS.items()]
    lines += initial_conditions(setup.bias, ".nodeset")

    # The DAC's off cells leave their source nodes between two cut-off devices, so the operating point is
    # found by a transient's, with those nodes held by .ic as in the loop bench's core.
    lines += initial_conditions(dac_start(code, corner.vdd))
    lines += [".options method=trap", ".control", "tran 1p 1p", "write lines.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "lines")
    data = rawfile.read(folder / "lines.raw")
    values = {name[2:-1]: float(wave[0]) for name, wave in data.items()
              if name.startswith(("v(xring.", "v(xdac.line)", "v(icopy)")) and name.endswith(")")}
    if not any(node in values for node in ("xring.gn", "xring.gp")):
        raise spice.SimulationError(f"{folder}: no filtered line in the operating point")
    setup.lines[key] = values
    return values


# TUNING TO 4.0 GHZ

def _schedule(points):
    """(band, code, extra current, start, stop) of each point, one after the other."""
    schedule, moment = [], 0.5e-9
    previous_band = None
    for band, code, extra in points:
        settle = TUNE_SETTLE_NS if band != previous_band else TUNE_SETTLE_NS / 2
        start = moment + settle * 1e-9
        schedule.append((band, code, extra, start, start + TUNE_MEASURE_NS * 1e-9))
        moment = start + TUNE_MEASURE_NS * 1e-9
        previous_band = band
    return schedule


def _steps(schedule, pick):
    ramp = EDGE_PS * 1e-12
    level = pick(schedule[0])
    points = [(0.0, level)]
    for previous, point in zip(schedule, schedule[1:]):
        if pick(point) != level:
            points += [(previous[4], level), (previous[4] + ramp, pick(point))]
            level = pick(point)
    return points


def frequency_run(setup, points, name):
    """Ring frequency at each (band, code, extra current into the sum node) in one transient."""
    corner = setup.corner
    if len({band for band, _, _ in points}) != 1:
        raise ValueError("one band a run: the filtered lines settle over microseconds after a band change")
    schedule = _schedule(points)
    lines = deck_head(setup, "Phorvel ring tuning for the jitter estimate")
    lines += held_pins(static_levels(), corner.vdd)
    lines.append("Cstub clk_out 0 {25f*wire_scale}")
    for bit in range(4):
        lines += pwl_pin(f"b{bit}", _steps(schedule, lambda point: (point[0] >> bit) & 1), corner.vdd)
    for pin in dac.PINS:
        lines += pwl_pin(pin, _steps(schedule, lambda point: dac.levels(point[1])[pin]), corner.vdd)
    extra = " ".join(f"{moment * 1e9:.4f}n {level:.4e}" for moment, level in _steps(schedule, lambda point: point[2]))
    lines.append(f"Isum 0 idac PWL({extra})")
    settled = ring_lines(setup, points[0][0], points[0][1])
    lines += initial_conditions({**setup.bias, **settled, **ring_start(corner.vdd, setup.bias),
                                 **dac_start(points[0][1], corner.vdd)})
    step = 1.0 / (TUNE_STEPS * 1.5 * F_TARGET)
    stop = schedule[-1][4]
    lines += [spice.TRANSIENT_OPTIONS, ".control", "save v(ring_out)",
              f"tran {step:.3e} {stop * 1e9:.4f}n 0 {step:.3e}", f"write {name}.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", setup.folder, name)
    data = rawfile.read(setup.folder / f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(ring_out)"], corner.vdd / 2, "rise")
    result = []
    for band, code, extra_amps, start, stop in schedule:
        inside = edges[(edges >= start) & (edges < stop)]
        if len(inside) < 4:
            raise spice.SimulationError(f"{name}: {len(inside)} edges at band {band} code {code}")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return result


@dataclass
class Tuning:
    band: int
    code: int
    lsb_hz: float
    df_di: float  # Hz/A into the ring's sum node
    band_hz: list
    frequency: float  # expected at the chosen code


def tune(setup, band_hz=None):
    """Band and code for 4.0 GHz at the corner, the LSB step and df/dI of the sum node. The band is the one
    whose middle code lies nearest 4.0 GHz, from the corner's band table where there is one, else from a
    sweep; the code comes from a short run at that band."""
    if band_hz is not None:
        bands = list(range(len(band_hz)))
        swept = [low + (high - low) * TUNE_CODE / 511 for low, high in band_hz]
    else:
        bands = list(TUNE_BANDS)
        swept = [frequency_run(setup, [(band, TUNE_CODE, 0.0)], f"tune_band{band}")[0] for band in bands]
    band = bands[int(np.argmin(np.abs(np.array(swept) - F_TARGET)))]
    points = [(band, TUNE_CODES[0], 0.0), (band, TUNE_CODES[1], 0.0), (band, TUNE_CODE, 0.0),
              (band, TUNE_CODE, SUM_STEP_A)]
    low, high, middle, pushed = frequency_run(setup, points, "tune_code")
    slope = (high - low) / (TUNE_CODES[1] - TUNE_CODES[0])
    code = int(round(TUNE_CODE + (F_TARGET - middle) / slope))
    if not 0 <= code <= 511:
        raise spice.SimulationError(f"band {band} needs code {code} for {F_TARGET / 1e9:.1f} GHz")
    return Tuning(band, code, slope, (pushed - middle) / SUM_STEP_A, list(zip(bands, swept)),
                  middle + slope * (code - TUNE_CODE))


# ISF RUN

def kick_schedule(period, start):
    """(node, time) of each kick: nodes in turn, each node's kicks stepping across the cycle by the golden
    ratio. The ring in this run differs from the tuning run by a few hundred ppm, which walks the kicks'
    phases over the run, and golden-ratio steps still cover the cycle evenly under such a walk."""
    kicks = []
    for index in range(KICKS_PER_NODE * len(RING_NODES)):
        node = RING_NODES[index % len(RING_NODES)]
        share = ((index // len(RING_NODES)) + 0.5) * GOLDEN % 1.0
        kicks.append((node, start + (index * KICK_SPACING_CYCLES + share) * period))
    return kicks


def kick_pwl(times):
    width = KICK_WIDTH_PS * 1e-12
    peak = 2 * KICK_CHARGE_C / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment * 1e9:.6f}n 0", f"{(moment + width / 2) * 1e9:.6f}n {peak:.5e}",
                   f"{(moment + width) * 1e9:.6f}n 0"]
    return " ".join(points)


@dataclass
class RingRecord:
    frequency: float
    power_w: float
    isf: dict  # node -> (phases, rad/C)
    bias_points: list  # per phase point: {node: voltage} of the probe ports


def isf_run(setup, tuning):
    corner = setup.corner
    period = 1.0 / tuning.frequency
    start = ISF_SETTLE_CYCLES * period
    kicks = kick_schedule(period, start)
    stop = kicks[-1][1] + (KICK_SPACING_CYCLES + 2) * period
    lines = deck_head(setup, "Phorvel ring ISF from charge kicks at 4.0 GHz")
    lines += held_pins({**static_levels(), **code_levels(tuning.band, tuning.code)}, corner.vdd)
    lines.append("Cstub clk_out 0 {25f*wire_scale}")
    for node in RING_NODES:
        lines.append(f"Ik_{node} 0 {node} PWL({kick_pwl([moment for one, moment in kicks if one == node])})")
    settled = ring_lines(setup, tuning.band, tuning.code)
    lines += initial_conditions({**setup.bias, **settled, **ring_start(corner.vdd, setup.bias),
                                 **dac_start(tuning.code, corner.vdd)})
    step = period / ISF_STEPS
    saves = " ".join(f"v({node})" for node in PROBE_PORTS)
    lines += [spice.TRANSIENT_OPTIONS, ".control", f"save v(ring_out) i(vs_ring) {saves}",
              f"tran {step:.3e} {stop * 1e9:.4f}n 0 {step:.3e}", "rusage all", "write isf.raw", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", setup.folder, "isf")
    data = rawfile.read(setup.folder / "isf.raw")
    time = data["time"]
    edges = measure.crossings(time, data["v(ring_out)"], corner.vdd / 2, "rise")
    edges = edges[edges > start - 6 * period]
    kick_times = np.array([moment for _, moment in kicks])
    measured_period, steps, phases = kick_steps(edges, kick_times)
    sensitivity = isf_from_steps(steps, measured_period, KICK_CHARGE_C)
    isf = {}
    for node in RING_NODES:
        chosen = np.array([one == node for one, _ in kicks])
        isf[node] = (phases[chosen], sensitivity[chosen])

    # bias points and power in the quiet cycle before the first kick
    quiet = edges[edges < start]
    if quiet.size < 3:
        raise spice.SimulationError("no settled cycle before the first kick")
    first, last = quiet[-2], quiet[-1]
    inside = (time >= first) & (time <= last)
    power = -np.trapezoid(data["i(vs_ring)"][inside], time[inside]) / (last - first) * corner.vdd
    bias_points = []
    for point in range(PHASE_POINTS):
        moment = first + (point + 0.5) / PHASE_POINTS * (last - first)
        bias_points.append({node: float(np.interp(moment, time, data[f"v({node})"])) for node in PROBE_PORTS})
    return RingRecord(1.0 / measured_period, power, isf, bias_points)


# NOISE AT THE BIAS POINTS

def noise_deck(setup, tuning, holds, outputs, title, held=HELD_PFD, per_device=True):
    """One .noise a output, every probe port held at HOLDS; each output is a list of (hold, sign) summed
    through current-controlled sources into one voltage."""
    corner = setup.corner
    lines = deck_head(setup, title, held=held)
    lines += held_pins({**static_levels(), **code_levels(tuning.band, tuning.code)}, corner.vdd)
    lines.append("Cstub clk_out 0 {25f*wire_scale}")
    lines.append("Iinj 0 idac dc 0 ac 1")
    for node, volts in holds.items():
        lines.append(f"Vh_{node} {node} 0 dc {volts:.5f} ac 0")
    for index, terms in enumerate(outputs):
        previous = "0"
        for part, (node, sign) in enumerate(terms):
            here = f"o{index}_{part}"
            lines.append(f"Ho{index}_{part} {here} {previous} Vh_{node} {sign:g}")
            previous = here
    lines += initial_conditions(setup.bias, ".nodeset")
    lines += initial_conditions(dac_start(tuning.code, corner.vdd), ".nodeset")

    # The DAC's off cells leave their source nodes between two cut-off devices, and at ff every stepping
    # failed there, with shunts of 100 GOhm too at one phase. A 1 GOhm shunt on every node gives them a DC
    # path. It moves gn by about 0.4 mV and the DAC's line by 0.2 mV in this small-signal deck alone.
    lines += [".options method=trap rshunt=1e9", ".control"]
    for index, terms in enumerate(outputs):
        lines += [f"noise v(o{index}_{len(terms) - 1}) iinj {NOISE_SWEEP}{' 1' if per_device else ''}",
                  f"setplot noise{2 * index + 1}", f"write noise{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_node_noise(setup, tuning, record):
    """Short-circuit noise current (W, F) into each ring node at each bias point of the cycle."""
    table = {node: [] for node in RING_NODES}
    for point, holds in enumerate(record.bias_points):
        folder = run_folder(setup.corner, setup.folder / f"noise_phase{point}")
        outputs = [[(node, 1)] for node in RING_NODES]
        spice.run(noise_deck(setup, tuning, holds, outputs, f"Phorvel ring node noise at phase {point}",
                             per_device=False), folder, "ring_noise")
        for index, node in enumerate(RING_NODES):
            freqs, output, _, _ = read_noise(folder / f"noise{index}.raw")
            table[node].append(white_and_flicker(freqs, output))
    return table


def supply_noise(setup, tuning, record, pump_on):
    """Noise of the sum of the six stage currents, input-referred to the ring's sum node (A^2/Hz), by device."""
    netlist = setup.corner.netlist.read_text()
    # The ring nodes are held at one bias point, because with all three at their mean (mid-rail) the
    # level restore sits at its trip point and the operating point fails at ff and -40 C.
    holds = {node: record.bias_points[0][node] for node in RING_NODES}
    holds.update({node: float(np.mean([point[node] for point in record.bias_points]))
                  for node in STAGE_SOURCES + STAGE_SINKS})
    terms = [(node, 1) for node in STAGE_SOURCES] + [(node, -1) for node in STAGE_SINKS]
    devices = (ring_devices(netlist, sum(RING_GROUPS.values(), ()))
               + block_devices(netlist, "phorvel_bias", "xbias") + block_devices(netlist, "phorvel_band", "xband")
               + block_devices(netlist, "phorvel_dac", "xdac") + block_devices(netlist, "phorvel_rcnode", "xrc")
               + block_devices(netlist, "phorvel_pump", "xpump"))
    name = "pump_on" if pump_on else "pump_off"
    folder = run_folder(setup.corner, setup.folder / f"noise_{name}")
    spice.run(noise_deck(setup, tuning, holds, [terms], f"Phorvel ring supply noise, pump {name[5:]}",
                         held=PUMP_ON if pump_on else HELD_PFD), folder, "supply_noise")
    freqs, output, referred, contributions = read_noise(folder / "noise0.raw", devices)
    gain = output / referred
    low_gain = float(np.sqrt(gain[0]))
    return freqs, {device: psd / low_gain ** 2 for device, psd in contributions.items()}, low_gain


def group_of(device):
    block, name = device.split(".", 1)
    if block == "xring":
        for group, names in RING_GROUPS.items():
            if name in names:
                return group
        raise NoiseTableError(f"{device} is in no source group")
    return {"xbias": "bias generator", "xband": "band bank", "xdac": "DAC", "xrc": "RC node", "xpump": "pump"}[block]


# THE ESTIMATE

def _model():
    try:
        from . import model
    except ImportError as error:
        raise RuntimeError(f"the loop model is needed for the shaping: {error}") from None
    return model


def offsets():
    return np.geomspace(BAND_LOW, BAND_HIGH, 121)


_MEASURED = {}


def measure_ring(corner, folder, timing=None, band_hz=None):
    """Every simulation of the estimate at one corner. A second call in the same process with the same
    folder reuses them, because the model bench estimates twice with a new sampler jitter."""
    key = (corner.name, str(Path(folder).resolve()))
    if key not in _MEASURED:
        setup = prepare(corner, folder)
        settle_bias(setup)
        tuning = tune(setup, band_hz)
        record = isf_run(setup, tuning)
        node_noise = ring_node_noise(setup, tuning, record)
        off = supply_noise(setup, tuning, record, pump_on=False)
        on = supply_noise(setup, tuning, record, pump_on=True)
        edges = edge_timing(setup) if timing is None else timing
        _MEASURED[key] = (tuning, record, node_noise, off, on, edges)
    tuning, record, node_noise, off, on, edges = _MEASURED[key]
    return tuning, record, node_noise, off, on, (edges if timing is None else timing)


def estimate(corner, folder, blocks, n=16, timing=None):
    """Jitter by source (ps rms, 100 kHz to 125 MHz) at 4.0 GHz, with each source's output phase PSD, from
    the ring's ISF, .noise at the cycle's bias points, and the loop's transfer at the corner. It is an
    estimate from simulated sensitivities and device noise, never a simulated random jitter."""
    started = clock.monotonic()
    model = _model()
    if abs(n * blocks.f_ref - F_TARGET) > 1.0:
        raise ValueError(f"the estimate is made at {F_TARGET / 1e9:.1f} GHz, not at N = {n}")
    tuning, record, node_noise, (freqs_off, off, _), (freqs_on, on, _), timing = measure_ring(corner, folder, timing,
                                                                                              blocks.band_hz)
    f_out = n * blocks.f_ref
    lsb_hz = blocks.lsb(f_out)

    f = offsets()
    h_ref, h_vco = (np.asarray(part) for part in model.transfer(blocks, n, f))
    free = {}

    # ring stages through the ISF at each node
    # The noise changes over the cycle, so the ISF weights it phase by phase before the rms and mean.
    grid = (np.arange(400) + 0.5) / 400
    total_white, total_flicker = 0.0, 0.0
    isf_summary = {}
    for node in RING_NODES:
        phases, sensitivity = record.isf[node]
        _, h = periodic_grid(phases, sensitivity, 400)
        point_phases = (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
        white = np.interp(grid, point_phases, [w for w, _ in node_noise[node]], period=1.0)
        flicker = np.interp(grid, point_phases, [fl for _, fl in node_noise[node]], period=1.0)
        total_white += np.mean(h ** 2 * white)
        total_flicker += np.mean(h * np.sqrt(flicker)) ** 2
        isf_summary[node] = isf_stats(phases, sensitivity)
    free["ring stages"] = ring_phase_psd(f, total_white, total_flicker, 1.0, 1.0)
    ring_split = {"white": ring_phase_psd(f, total_white, 0.0, 1.0, 1.0),
                  "flicker": ring_phase_psd(f, 0.0, total_flicker, 1.0, 1.0)}

    # supply of current through df/dI
    duty = blocks.pfd_reset_s * blocks.f_ref
    frequency_gain = tuning.df_di ** 2
    for device, psd in off.items():
        if device.startswith("xpump."):
            continue
        source = group_of(device)
        free[source] = free.get(source, 0.0) + frequency_to_phase(f, frequency_gain * loglog(freqs_off, psd, f))
    # The pump's own noise reaches vprop only while both pulses are on in lock.
    pump = np.zeros_like(f)
    for device, psd in on.items():
        if device.startswith("xpump."):
            white, flicker = white_and_flicker(freqs_on, psd, fit_below=20e6)
            pump += frequency_gain * (duty * white + duty ** 2 * flicker / f)
    free["pump"] = frequency_to_phase(f, pump)

    # integral path dither
    bang_bang, sigma_delta = dither_psds(f, lsb_hz, 2.0 ** -model.TRACK_SHIFT, blocks.f_ref)
    free["bang-bang dither"] = frequency_to_phase(f, bang_bang)
    free["sigma-delta dither"] = frequency_to_phase(f, sigma_delta)

    output = {source: shaped(h_vco, psd) for source, psd in free.items()}
    for source in REFERENCE_SIDE:
        white, flicker = timing[source]
        output[source] = timing_to_phase(shaped(h_ref, white + flicker / f), f_out)

    missing = [source for source in SOURCES if source not in output]
    if missing:
        raise RuntimeError("sources missing from the estimate: " + ", ".join(missing))
    result = {source: jitter_rms(f, output[source], f_out) * 1e12 for source in SOURCES}
    result["total"] = float(np.sqrt(sum(value ** 2 for value in result.values())))

    ring_own = free["ring stages"] + free["ring coarse sources and sinks"]
    at_1mhz = float(ssb_dbc(np.interp(1e6, f, ring_own)))
    split = {part: jitter_rms(f, shaped(h_vco, psd), f_out) * 1e12 for part, psd in ring_split.items()}
    details = {"corner": corner.name, "band": tuning.band, "code": tuning.code, "lsb_hz": lsb_hz,
               "lsb_measured_hz": tuning.lsb_hz, "sampler_jitter_s": blocks.sampler_jitter_s,
               "df_di_hz_per_a": tuning.df_di, "frequency_hz": record.frequency, "ring_power_w": record.power_w,
               "ring_l_1mhz_dbc": at_1mhz,
               "ring_fom_dbc": float(ring_fom(at_1mhz, 1e6, record.frequency, record.power_w)),
               "isf": isf_summary, "ring_stage_split_ps": split, "duty": duty, "timing_s": timing,
               "offsets": f, "output_psd": output, "free_psd": free, "wall_s": clock.monotonic() - started}
    return {**result, "details": details}


# EDGE TIMING OF THE DIVIDER, PFD AND SAMPLER

def expose(netlist_text, master):
    """MASTER as subcircuit MASTER_exposed with every internal node brought out as a port, and those nodes."""
    lines = _logical(netlist_text)
    start = next((i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{master}\s", line, re.I)), None)
    if start is None:
        raise spice.SimulationError(f"no {master} in the netlist")
    head = lines[start].split("$")[0].split()
    ports = [word.lower() for word in head[2:]]
    body, internal = [], []
    for line in lines[start + 1:]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        body.append(" ".join(words))
        count = 4 if words[0][0] in "Nn" else 2
        for node in words[1:1 + count]:
            node = node.lower()
            if node not in ports and node not in internal and node != "0":
                internal.append(node)
    text = "\n".join([" ".join([".subckt", f"{master}_exposed", *ports, *internal]), *body, f".ends {master}_exposed"])
    return text + "\n", ports, internal


@dataclass
class EdgePath:
    block: str  # source name in the estimate
    instance: str
    master: str
    start: str  # input net whose edge starts the path
    end: str  # net or instance node at the path's end


EDGE_PATHS = [EdgePath("divider", "xdiv", "phorvel_divider", "ring_out", "fb"),
              EdgePath("PFD", "xpfd", "phorvel_pfd", "ref", "up"),
              EdgePath("PFD", "xpfd", "phorvel_pfd", "fb", "dn"),
              EdgePath("sampler", "xsampler", "phorvel_sampler", "ref", "xsampler.gr"),
              EdgePath("sampler", "xsampler", "phorvel_sampler", "fb", "xsampler.fbb")]
EDGE_LATE_PS = 10.0  # fb after ref in the PFD and sampler run, so the sampler decides
EDGE_WINDOW_PS = 300.0  # longest delay of a path


def square_wave(period, first, count, vdd):
    ramp = EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = first + index * period
        points += [(rise, 0.0), (rise + ramp, vdd), (rise + period / 2, vdd), (rise + period / 2 + ramp, 0.0)]
    return " ".join(f"{moment * 1e9:.5f}n {level:.4f}" for moment, level in points)


def edge_runs(setup):
    """Two transients with real edges: the divider at N = 16 from a 4.0 GHz input (PFD and sampler as its
    load), and the PFD and sampler with the pump as their load, fb EDGE_LATE_PS after ref. Both start from
    .ic with uic, because the latches leave the operating point without a solution; the edges used come
    after the first reference cycle."""
    corner = setup.corner
    vdd = corner.vdd
    period = 1.0 / F_TARGET
    folder = run_folder(corner, setup.folder / "edges")

    # divider
    lines = deck_head(setup, "Phorvel divider edge at N = 16", ("xring", "xbuf", "xdac"), [])
    lines += held_pins({**static_levels(), **code_levels(0, 0)}, vdd)
    lines = [line for line in lines if not line.startswith(("Vl_pfd_en", "Rl_pfd_en", "Vl_div_en", "Rl_div_en",
                                                            "Vl_ref", "Rl_ref"))]
    lines += [f"Vl_pfd_en pfd_en_drive 0 PWL(0 0 0.3n 0 0.32n {vdd:.4f})",
              f"Rl_pfd_en pfd_en_drive pfd_en {SOURCE_OHMS}",
              f"Vl_div_en div_en_drive 0 PWL(0 0 0.3n 0 0.32n {vdd:.4f})",
              f"Rl_div_en div_en_drive div_en {SOURCE_OHMS}",
              "Vl_ref ref_drive 0 0", f"Rl_ref ref_drive ref {SOURCE_OHMS}",
              f"Vring ring_drive 0 PWL({square_wave(period, 0.5e-9, 40, vdd)})",
              f"Rring ring_drive ring_out {SOURCE_OHMS}"]
    lines += initial_conditions(setup.bias)
    stop = 0.5e-9 + 20 * period
    lines += [spice.TRANSIENT_OPTIONS, ".control", f"tran 1e-12 {stop * 1e9:.4f}n 0 1e-12 uic", "write divider.raw",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "divider")

    # PFD and sampler
    lines = deck_head(setup, "Phorvel PFD and sampler edges", ("xring", "xbuf", "xdac", "xdiv"), [])
    lines += held_pins({**static_levels(), **code_levels(0, 0), "pfd_en": 1}, vdd)
    lines = [line for line in lines if not line.startswith(("Vl_ref", "Rl_ref"))]
    late = EDGE_LATE_PS * 1e-12
    lines += [f"Vref ref_drive 0 PWL({square_wave(T_REF, 1e-9, 2, vdd)})", f"Rref ref_drive ref {SOURCE_OHMS}",
              f"Vfb fb_drive 0 PWL({square_wave(T_REF, 1e-9 + late, 2, vdd)})", f"Rfb fb_drive fb {SOURCE_OHMS}",
              "Rheld_ring ring_out vss 1k"]
    lines += initial_conditions(setup.bias)
    stop = 1e-9 + T_REF + 0.4e-9
    lines += [spice.TRANSIENT_OPTIONS, ".control", f"tran 1e-12 {stop * 1e9:.4f}n 0 1e-12 uic", "write timing.raw",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "timing")
    return folder, {"divider": rawfile.read(folder / "divider.raw"), "timing": rawfile.read(folder / "timing.raw")}


def _wave(data, node):
    key = f"v({node})"
    if key not in data:
        raise spice.SimulationError(f"no {key} in the edge run")
    return data[key]


def path_crossings(data, path, vdd):
    """(node, crossing time, slew in V/s) of each node of PATH's block that crosses mid-rail between the
    input edge that starts the path and the path's end, the end included."""
    time = data["time"]
    half = vdd / 2
    starts = measure.crossings(time, _wave(data, path.start), half, "rise")
    if path.start == "ring_out":
        starts = np.sort(np.concatenate([starts, measure.crossings(time, _wave(data, path.start), half, "fall")]))
        ends = measure.crossings(time, _wave(data, path.end), half, "rise")
        end = ends[-1] if ends.size else None
        before = starts[starts < end] if end is not None else starts[:0]
        start = before[-1] if before.size else None
    else:
        start = starts[-1] if starts.size else None
        ends = np.sort(np.concatenate([measure.crossings(time, _wave(data, path.end), half, edge)
                                       for edge in ("rise", "fall")]))
        after = ends[ends > start] if start is not None else ends[:0]
        end = after[0] if after.size else None
    if start is None or end is None or end - start > EDGE_WINDOW_PS * 1e-12:
        raise spice.SimulationError(f"{path.block}: no edge at {path.end} within {EDGE_WINDOW_PS:g} ps of one at "
                                    f"{path.start}")
    found = []
    prefix = path.instance + "."
    for name in data:
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if not (node.startswith(prefix) or node == path.end):
            continue
        wave = data[name]
        for edge in ("rise", "fall"):
            for moment in measure.crossings(time, wave, half, edge):
                if start <= moment <= end + 1e-15:
                    slope = np.gradient(wave, time)
                    found.append((node, float(moment), abs(float(np.interp(moment, time, slope)))))
    return found


def edge_timing(setup, blocks=None):
    """Timing PSD of each of the divider, PFD and sampler as (white s^2/Hz, flicker s^2) at the reference
    rate. Every node that switches on a path is frozen at its crossing with all its block's nodes held, and
    .noise gives the short-circuit noise current into it (W + F/f) and the hold gives its net current I.
    Over the node's transition time tau = vdd/slew, the edge moves by the noise charge over I."""
    corner = setup.corner
    folder, runs = edge_runs(setup)
    netlist = corner.netlist.read_text()
    result = {}
    for path in EDGE_PATHS:
        data = runs["divider"] if path.block == "divider" else runs["timing"]
        exposed, ports, internal = expose(netlist, path.master)
        instance_line = next(line for line in core_lines(()) if line.split()[0].lower() == path.instance)
        port_nets = instance_line.split()[1:1 + len(ports)]
        nets = {port: net for port, net in zip(ports, port_nets)}
        nets.update({node: f"{path.instance}.{node}" for node in internal})
        white, flicker = result.get(path.block, (0.0, 0.0))
        for index, (node, moment, slew) in enumerate(path_crossings(data, path, corner.vdd)):
            holds = {}
            for port, net in nets.items():
                if net in ("vss", "0"):
                    continue
                holds[port] = float(np.interp(moment, data["time"], _wave(data, net)))
            target = next(port for port, net in nets.items() if net == node)
            name = f"{path.instance}_{path.end.split('.')[-1]}_{index}"
            lines = [f"Phorvel {path.block} node {node} frozen at its crossing", f".include {corner.header}",
                     f".include {setup.cells}", exposed,
                     f"X{path.instance} " + " ".join(f"h_{port}" if port in holds else "0" for port in ports + internal)
                     + f" {path.master}_exposed"]
            lines += [f"Vh_{port} h_{port} 0 dc {volts:.5f} ac 0" for port, volts in holds.items()]
            lines += [f"Hout out 0 Vh_{target} 1", ".options method=trap", ".control", "op",
                      f"print i(vh_{target})", f"noise v(out) vh_{target} {NOISE_SWEEP}", "setplot noise1",
                      f"write {name}.raw", ".endc", ".end"]
            log = spice.run("\n".join(lines) + "\n", folder, name)
            found = re.search(rf"i\(vh_{re.escape(target)}\)\s*=\s*([-+0-9.eE]+)", log)
            if not found:
                raise spice.SimulationError(f"{name}: no hold current in the log")
            current = abs(float(found.group(1)))
            freqs, output, _, _ = read_noise(folder / f"{name}.raw")
            node_white, node_flicker = frozen_edge_timing(*white_and_flicker(freqs, output), corner.vdd / slew,
                                                          current)
            white += node_white
            flicker += node_flicker
        result[path.block] = (white, flicker)
    return result


# PLOT

def plot(estimate_data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    details = estimate_data["details"]
    f = details["offsets"]
    figure, axes = plt.subplots(figsize=(7.0, 4.6), dpi=80)
    total = np.zeros_like(f)
    for index, source in enumerate(SOURCES):
        psd = details["output_psd"][source]
        total = total + psd
        axes.semilogx(f, ssb_dbc(psd), lw=1.2, ls="-" if index < 10 else "--",
                      label=f"{source} ({estimate_data[source]:.2f} ps)")
    axes.semilogx(f, ssb_dbc(total), "k", lw=2, label=f"total ({estimate_data['total']:.2f} ps)")
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {details['corner']}, 4.0 GHz, closed loop, schematic "
                   "(python3 -m phorvel.jitter)\n"
                   "estimate from simulated ISF and .noise, not a simulated random jitter", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND

def report(data):
    details = data["details"]
    jitter_in = details["sampler_jitter_s"]
    lines = [f"corner {details['corner']}: band {details['band']}, code {details['code']}, "
             f"{details['frequency_hz'] / 1e9:.4f} GHz, ring {details['ring_power_w'] * 1e3:.3f} mW, "
             f"LSB {details['lsb_hz'] / 1e6:.3f} MHz (this run {details['lsb_measured_hz'] / 1e6:.3f} MHz), "
             f"df/dI {details['df_di_hz_per_a'] / 1e12:.2f} MHz/uA",
             "sampler input jitter for the bang-bang gain: "
             + ("none (no integral path)" if jitter_in is None else f"{jitter_in * 1e12:.3f} ps"),
             "schematic, nominal devices: an estimate from the simulated ISF and .noise at the cycle's bias points, "
             "shaped by the model's loop, not a simulated random jitter"]
    for node, (rms, mean) in details["isf"].items():
        lines.append(f"ISF at {node}: rms {rms:.4e} rad/C, mean {mean:.4e} rad/C")
    lines.append(f"ring L(1 MHz) = {details['ring_l_1mhz_dbc']:.2f} dBc/Hz, FOM = {details['ring_fom_dbc']:.2f} dBc/Hz")
    split = details["ring_stage_split_ps"]
    lines.append(f"ring stages: white {split['white']:.3f} ps, flicker {split['flicker']:.3f} ps")
    lines.append(f"jitter_ps = {data['total']:.3f}")
    for source in SOURCES:
        lines.append(f"{source}: {data[source]:.3f} ps")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.jitter")
    parser.add_argument("--blocks", type=Path, help="block parameters of this corner as JSON (measured if absent)")
    parser.add_argument("--plot", type=Path, help="write the phase noise by source here")
    args = parser.parse_args()
    corner = spice.corner_from_env()
    model = _model()
    started = clock.monotonic()
    try:
        if args.blocks:
            blocks = model.Blocks.from_json(args.blocks)
        else:
            from . import blocks as block_benches
            blocks = block_benches.measure(corner, corner.folder / "blocks", jobs=1)
            blocks.to_json(corner.folder / "blocks.json")
        print(f"block parameters: {(clock.monotonic() - started) / 60:.1f} min")

        # The bang-bang gain needs the sampler's input jitter, so a first pass without the integral path
        # gives it, as in the model bench.
        data = None
        for _ in range(PASSES):
            if data is not None:
                blocks.sampler_jitter_s = data["total"] * 1e-12
            data = estimate(corner, corner.folder / "jitter", blocks)
    except (spice.SimulationError, NoiseTableError, ValueError, RuntimeError) as error:
        print(f"jitter: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(report(data))
    print(f"wall time {(clock.monotonic() - started) / 60:.1f} min")
    if args.plot:
        plot(data, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
