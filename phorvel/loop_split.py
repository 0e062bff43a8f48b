import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import cosim, dac, measure, rawfile, spice
from . import loop as full

F_REF = full.F_REF
T_REF = full.T_REF
N_DIV = full.N_DIV
F_TARGET = full.F_TARGET

SETTLING_NAME = "settling run, behavioural ring and divider fitted at {corner}"
TEN_NAME = "ten reference cycles on transistors at {corner}, started in lock"

# SETTLING RUN
# The settling deck keeps the full run's step. At 10 to 20 ps the run stopped with 'timestep too small' at ff at
# the release or the first pump pulse, and next to a reference edge once 1 pF on copies of fb, up and dn let the
# truncation error shorten the step on their edges.
SETTLING_DROPS = ("xdac", "xring", "xdiv", "xbuf")
FB_SLOPE = 32  # fb rises over T_REF / (2 pi FB_SLOPE), 20 ps
FB_GATE = 0.75  # fb stays low until the divider is three quarters through its first period after the restart
RESET_SIEMENS = 1e3  # pulls the divider's phase to zero while div_en is low
PHASE_FARADS = 1e-9

# TEN CYCLES ON TRANSISTORS
TEN_CYCLES = 10
LOCK_CYCLES = 4  # the first cycles keep the lock alignment and give the baseline
CORRECTION_PS = 10.0
# Reference offset of edges 0 to TEN_CYCLES + 1, late positive: lock, then late, then early, and the window's
# last edge back at the lock alignment so that the count's window keeps its phase.
REF_OFFSETS_PS = (0.0,) * (LOCK_CYCLES + 1) + (CORRECTION_PS,) * 3 + (-CORRECTION_PS,) * 3 + (0.0,)
RESTART_NS = 2.0  # div_en rises this long after the start, once the ring runs
ALIGN_CYCLES = 1.3  # length of the alignment run after the restart, in reference periods
LOGIC_DELAY_PS = 30.0  # the logic's outputs move this long after the reference crosses vdd/2
BB_READ = 0.25  # bb is read a quarter period after each reference edge
CHARGE_LEAD = 0.25  # each cycle's charge is summed from a quarter period before its reference edge


# BEHAVIOURAL RING

@dataclass
class RingFit:
    band: int
    codes: list        # codes of the band's own curve, rising
    frequencies: list  # Hz at those codes, vprop at rest
    bands: list        # bands of the band search's sweep
    band_steps: list   # Hz each of those bands adds at every code against BAND
    kp_hz_per_v: float
    v_rest: float      # vprop during the core sweeps

    def frequency(self, band, code, vprop):
        return (_line(code, self.codes, self.frequencies) + _line(band, self.bands, self.band_steps)
                + self.kp_hz_per_v * (vprop - self.v_rest))

    def expression(self):
        """The same frequency in GHz as an ngspice expression of the nodes band, code and vprop."""
        code = ", ".join(f"{code:g}, {value * 1e-9:.9f}" for code, value in zip(self.codes, self.frequencies))
        band = ", ".join(f"{band:g}, {value * 1e-9:.9f}" for band, value in zip(self.bands, self.band_steps))
        if len(self.bands) == 1:
            band = f"{self.bands[0] - 1:g}, 0, {self.bands[0] + 1:g}, 0"
        return (f"pwl(v(code), {code}) + pwl(v(band), {band}) "
                f"+ {self.kp_hz_per_v * 1e-9:.9f}*(v(vprop) - {self.v_rest:.6f})")


def _line(x, xs, ys):
    """Straight lines through (XS, YS), carried on past both ends, as ngspice's pwl does."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.size == 1:
        return float(ys[0])
    if x < xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x > xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


def _points(name, points):
    try:
        table = np.asarray([(band, code, frequency) for band, code, frequency in points], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: each point must be (band, code, frequency)") from None
    if table.size == 0:
        raise ValueError(f"{name}: no points")
    if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
        raise ValueError(f"{name}: frequencies must be finite and positive")
    return table


def fit_ring(search, coarse, fine, band, kp_hz_per_v, v_rest):
    """The ring's frequency against band, code and vprop from the loop bench's own core sweeps. In BAND the
    curve runs through the single-code sweep FINE, and through the coarse sweep's codes outside it; another
    band adds its step at code 256 in the band search's sweep SEARCH; vprop adds K_p times its move from
    V_REST, the level it held in the sweeps."""
    search, coarse, fine = _points("search", search), _points("coarse", coarse), _points("fine", fine)
    if np.any(fine[:, 0] != band):
        raise ValueError(f"the single-code sweep must lie in band {band}")
    if len(set(search[:, 0])) != len(search) or np.any(search[:, 1] != search[0, 1]):
        raise ValueError("the band search's sweep must hold one point a band at one code")
    if band not in search[:, 0]:
        raise ValueError(f"band {band} is not in the band search's sweep")
    kp_hz_per_v, v_rest = float(kp_hz_per_v), float(v_rest)
    if not (np.isfinite(kp_hz_per_v) and kp_hz_per_v > 0 and np.isfinite(v_rest)):
        raise ValueError("K_p must be positive and the rest voltage finite")

    low, high = fine[:, 1].min(), fine[:, 1].max()
    outside = coarse[(coarse[:, 0] == band) & ((coarse[:, 1] < low) | (coarse[:, 1] > high))]
    curve = np.concatenate([fine, outside])
    curve = curve[np.argsort(curve[:, 1])]
    if np.any(np.diff(curve[:, 1]) == 0):
        raise ValueError("a code is swept twice in the single-code sweep")
    if len(curve) < 2:
        raise ValueError("the band's curve needs two codes")

    search = search[np.argsort(search[:, 0])]
    own = search[search[:, 0] == band, 2][0]
    return RingFit(int(band), [int(code) for code in curve[:, 1]], [float(value) for value in curve[:, 2]],
                   [int(value) for value in search[:, 0]], [float(value - own) for value in search[:, 2]],
                   kp_hz_per_v, v_rest)


def settling_ties(fit, vdd, divider_delay_s):
    """Lines that stand in the PLL top for the dropped DAC, ring, divider and buffer."""
    fine = " + ".join(f"v({pin})" for pin in dac.FINE_PINS)
    coarse = " + ".join(f"v({pin})" for pin in dac.COARSE_PINS)
    modulus = " + ".join(f"{1 << bit}*v(n{bit})" for bit in range(5))
    band = " + ".join(f"{1 << bit}*v(b{bit})" for bit in range(4))
    delay = divider_delay_s / T_REF
    level = f"{vdd:.4f}"
    return [
        "* BEHAVIOURAL RING AND DIVIDER",
        f"Bband band vss V={{({band})/{level}}}",
        f"Bcoarse coarse vss V={{{dac.COARSE_CELLS} - ({coarse})/{level}}}",
        f"Bcode code vss V={{{dac.FINE_CELLS} - ({fine})/{level} + {dac.COARSE_STEP}*v(coarse)}}",
        f"Bmodulus modulus vss V={{({modulus})/{level}}}",
        f"Bfreq freq vss V={{{fit.expression()}}}",
        # The divider's phase in fb periods, counted from div_en's rise as the divider restarts on it
        f"Bdivphase vss divphase I={{v(div_en) > {vdd / 2:.4f} ? {PHASE_FARADS:g}*1e9*v(freq)/max(v(modulus), 1)"
        f" : -{RESET_SIEMENS:g}*v(divphase)}}",
        f"Cdivphase divphase vss {PHASE_FARADS:g}",
        f"Bfb fb_drive vss V={{v(divphase) > {FB_GATE} ? {level}*min(1, max(0, 0.5 + {FB_SLOPE}*sin(2*pi*"
        f"(v(divphase) - {delay:.6f})))) : 0}}",
        f"Rfb fb_drive fb {full.SOURCE_OHMS}",
        "* LOADS OF THE DROPPED BLOCKS",
        "* The ring's proportional input device on vprop, as in the RC node's bench",
        "Nload_fast load_d vprop load_s vss nmos_slvt l=40n nfin=8 nf=8",
        "Vload_d load_d vss {vdd-0.3}",
        "Vload_s load_s vss 0.1",
        "Rheld_ring ring_out vss 1k",
        "Rheld_idac idac vss 1k",
        "Rheld_clk clk_out vss 1k",
    ]


def present(values, drops=SETTLING_DROPS):
    """VALUES without the nodes inside the dropped instances."""
    inside = tuple(f"xpll.{name}." for name in drops)
    return {node: value for node, value in values.items() if not node.startswith(inside)}


# MEASUREMENTS

def divider_edges(time, phase, n):
    """Times at which the ring, N cycles a divider period, completes each whole cycle since the divider's
    restart, from the divider's phase PHASE (in fb periods, zero until the restart)."""
    time = measure._times("time", time, minimum=2)
    phase = measure._array("phase", phase)
    measure._same_length("time", time, "phase", phase)
    if n < 1 or n != int(n):
        raise ValueError(f"n must be a positive integer, not {n!r}")
    cycles = phase * n
    held = np.flatnonzero(cycles <= 0)
    begin = held[-1] if held.size else 0
    cycles, time = cycles[begin:], time[begin:]
    if cycles.size < 2 or np.any(np.diff(cycles) <= 0):
        raise ValueError("the divider's phase must rise after the restart")
    whole = np.arange(np.floor(cycles[0]) + 1, np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def ten_cycle_count(out_edges, ref_edges, n, first=1, cycles=TEN_CYCLES):
    """Output edges over reference edges FIRST to FIRST + CYCLES, less N a cycle, and the least distance of an
    output edge from either end of that window."""
    ref = measure._times("ref_edges", ref_edges, minimum=2)
    out = measure._times("out_edges", out_edges)
    if ref.size < first + cycles + 1:
        raise ValueError(f"{ref.size} reference edges, {first + cycles + 1} needed")
    window = ref[first:first + cycles + 1]
    if out[0] > window[0] or out[-1] < window[-1]:
        raise ValueError("the output edges do not cover the window")
    margin = float(min(np.min(np.abs(out - window[0])), np.min(np.abs(out - window[-1]))))
    return measure.count_error(out, window, n), margin


def cycle_charges(time, node, starts, r_p, c_p, v_rest):
    """Net charge into the RC node over each span between STARTS: what its capacitor gained plus what its
    resistor took away from rest."""
    time = measure._times("time", time, minimum=2)
    node = measure._array("node", node)
    measure._same_length("time", time, "node", node)
    starts = measure._times("starts", starts, minimum=2)
    r_p, c_p = measure._positive("r_p", r_p), measure._positive("c_p", c_p)
    v_rest = measure._scalar("v_rest", v_rest)
    if starts[0] < time[0] or starts[-1] > time[-1]:
        raise ValueError("the spans run outside the waveform")
    charges = []
    for begin, end in zip(starts, starts[1:]):
        inside = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[inside], [end]))
        level = np.interp(grid, time, node) - v_rest
        held = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
        charges.append(c_p * (level[-1] - level[0]) + held / r_p)
    return np.array(charges)


def decisions(time, bb, moments, vdd):
    """bb at each of MOMENTS as 1 (fb late) or 0; a level between a quarter and three quarters of vdd is no
    decision and fails."""
    time = measure._times("time", time, minimum=2)
    bb = measure._array("bb", bb)
    measure._same_length("time", time, "bb", bb)
    moments = measure._array("moments", moments)
    vdd = measure._positive("vdd", vdd)
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError("bb is read outside the waveform")
    levels = np.interp(moments, time, bb)
    undecided = np.flatnonzero((levels > 0.25 * vdd) & (levels < 0.75 * vdd))
    if undecided.size:
        raise ValueError(f"bb undecided at {moments[undecided[0]] * 1e9:.3f} ns ({levels[undecided[0]]:.3f} V)")
    return (levels >= 0.5 * vdd).astype(int)


def correction_signs(offsets, errors, charges, bb, lock_cycles=LOCK_CYCLES):
    """Wrong signs over the cycles whose reference edge was moved by OFFSETS (late positive), against the
    first LOCK_CYCLES, which keep the lock alignment. A late reference must bring fb early (ERRORS below
    their lock mean), the pump's net charge below its lock mean and bb to 0; an early one the opposite."""
    arrays = [measure._array(name, values) for name, values in
              (("offsets", offsets), ("errors", errors), ("charges", charges), ("bb", bb))]
    offsets, errors, charges, bb = arrays
    if len({array.size for array in arrays}) != 1:
        raise ValueError("offsets, errors, charges and bb must have one value a cycle")
    if not 1 <= lock_cycles < offsets.size or np.any(offsets[:lock_cycles] != 0):
        raise ValueError("the first cycles must keep the lock alignment and some must not")
    if not np.all((bb == 0) | (bb == 1)):
        raise ValueError("bb decisions must be 0 or 1")
    moved = np.flatnonzero(offsets != 0)
    if not moved.size:
        raise ValueError("no cycle has its reference moved")
    expected = -np.sign(offsets[moved])
    phase = np.sign(errors[moved] - np.mean(errors[:lock_cycles]))
    charge = np.sign(charges[moved] - np.mean(charges[:lock_cycles]))
    late = np.where(expected > 0, 1, 0)
    return {"cycles": int(moved.size), "phase": int(np.sum(phase != expected)),
            "charge": int(np.sum(charge != expected)), "bb": int(np.sum(bb[moved] != late))}


def replay_codes(trace, last, cycles):
    """DAC codes in force before reference edge LAST - CYCLES and after each of the CYCLES edges from there,
    from the logic trace, whose row for an edge holds the code before that edge's update."""
    codes = {int(row[0]): int(row[3]) for row in trace}
    wanted = range(last - cycles, last + 1)
    missing = [edge for edge in wanted if edge not in codes]
    if missing:
        raise spice.SimulationError(f"no trace row for reference edges {missing[:5]}")
    return codes[last - cycles], [codes[edge] for edge in range(last - cycles + 1, last + 1)]


def reference_points(edges):
    """PWL points of a reference whose rising edges cross half way at EDGES, 50 % duty, 20 ps ramps."""
    ramp = full.EDGE_PS * 1e-12
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - ramp / 2
        if rise <= points[-1][0]:
            raise ValueError("reference edges must rise and leave room for their ramps")
        points += [(rise, 0.0), (rise + ramp, 1.0), (rise + T_REF / 2, 1.0), (rise + T_REF / 2 + ramp, 0.0)]
    return points


def step_points(moments, levels, first):
    """PWL points of a pin at FIRST that moves to each of LEVELS at the matching MOMENTS."""
    ramp = full.EDGE_PS * 1e-12
    points, level = [(0.0, first)], first
    for moment, new in zip(moments, levels):
        if new != level:
            points += [(moment, level), (moment + ramp, new)]
            level = new
    return points


# SETTLING RUN

SETTLING_SAVES = ["v(ref)", "v(fb)", "v(xpll.vprop)", "v(pfd_en)", "v(bb)", "v(psign)", "v(xpll.divphase)",
                  "v(xpll.code)", "v(xpll.coarse)", "v(xpll.freq)"]


def settling_deck(corner, cells, top, start, stop, name):
    return full.loop_deck(corner, cells, top, start, stop, name,
                          title=f"Phorvel loop at {F_TARGET / 1e9:.1f} GHz, behavioural ring and divider fitted at "
                                f"{corner.name}, logic co-simulated",
                          loads=(), saves=SETTLING_SAVES, with_supplies=False)


def settling_figures(data, corner, preset, predicted, trace):
    vdd = corner.vdd
    ref = full.rising(data, "v(ref)", vdd)
    full.release_check(ref, data, vdd)
    fb = full.rising(data, "v(fb)", vdd)
    out = divider_edges(data["time"], data["v(xpll.divphase)"], N_DIV)
    result, held, _, table = full.phase_figures(ref, fb, out, trace, preset, predicted)
    return result, float(np.mean(held)), table


def settled_coarse(data):
    """The coarse count the logic held at the end of the settling run."""
    level = float(data["v(xpll.coarse)"][-1])
    if abs(level - round(level)) > 0.01:
        raise spice.SimulationError(f"the coarse count ends between cells ({level:.3f})")
    return int(round(level))


# TEN CYCLES ON TRANSISTORS

def ten_cycle_deck(corner, cells, top, start, pins, ref_edges, stop, name):
    """The whole PLL with every logic pin from a source: PINS maps a pin to a level (0 or 1) or to PWL points."""
    lines = [f"Phorvel loop at {F_TARGET / 1e9:.1f} GHz on transistors, started in lock", f".include {corner.header}",
             f".include {cells}", *full.supplies(corner.vdd), top, "Cstub clk_out 0 {25f*wire_scale}"]
    if ref_edges:
        body = " ".join(f"{moment * 1e9:.6f}n {level * corner.vdd:.4f}" for moment, level in
                        reference_points(ref_edges))
        lines.append(f"Vref refsrc 0 PWL({body})")
    else:
        lines.append("Vref refsrc 0 0")
    lines.append(f"Rref refsrc ref {full.SOURCE_OHMS}")
    for pin, value in pins.items():
        if isinstance(value, list):
            lines += full.pwl_pin(pin, value, corner.vdd)
        else:
            lines += full.held_pins({pin: value}, corner.vdd)
    lines += full.initial_conditions(start)
    saves = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.vprop)", "v(bb)", "v(pfd_en)", "v(div_en)"]
    lines += [full.LOOP_OPTIONS, ".control", "save " + " ".join(saves) + " " + full.supply_saves(),
              f"tran {full.MAX_STEP:.3e} {stop * 1e9:.3f}n 0 {full.MAX_STEP:.3e}", "rusage everything",
              f"write {name}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ten_cycle_pins(band, coarse, initial, codes, code_moments, restart, enable):
    """Logic pins of the ten-cycle runs: the band and N held, the DAC replaying CODES on the settled coarse
    count, div_en, buf_en and the bypass switching at RESTART as the logic's release does, and pfd_en rising
    at ENABLE (None holds it low)."""
    def lines(code):
        fine = code - dac.COARSE_STEP * coarse
        return dac.lines(coarse, fine)

    first = lines(initial)
    steps = [lines(code) for code in codes]
    pins = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    pins.update({f"n{bit}": (N_DIV >> bit) & 1 for bit in range(5)})
    pins["bias_en"] = 1
    for pin in dac.PINS:
        points = step_points(code_moments, [levels[pin] for levels in steps], first[pin])
        pins[pin] = points if len(points) > 1 else first[pin]
    ramp = full.EDGE_PS * 1e-12
    pins["div_en"] = [(0.0, 0), (restart, 0), (restart + ramp, 1)]
    pins["buf_en"] = [(0.0, 0), (restart, 0), (restart + ramp, 1)]
    pins["byp"] = [(0.0, 1), (restart, 1), (restart + ramp, 0)]
    pins["pfd_en"] = 0 if enable is None else [(0.0, 0), (enable, 0), (enable + ramp, 1)]
    return pins


def ten_cycles(corner, folder, bias, held, band, trace, coarse, lock_phase, blocks):
    """Ten reference cycles of the whole PLL on transistors from lock: a short run finds when the restarted
    divider's first fb edge comes, and the second places the reference on it."""
    run = TEN_NAME.format(corner=corner.name)
    last = full.RELEASE_EDGE + full.RUN_CYCLES
    initial, codes = replay_codes(trace, last, TEN_CYCLES + 1)
    folder.mkdir(parents=True, exist_ok=True)
    cells, top = full.cells_with_mismatch(corner, folder, full.PLL_TOP.read_text(), "phorvel_pll", "cells_pll.sp")
    start = full.start_state(corner, bias, held, band, initial)
    lines = {pin: corner.vdd * level for pin, level in dac.lines(coarse, initial - dac.COARSE_STEP * coarse).items()}
    start.update({**lines, **full.dac_sources(lines, corner.vdd)})
    restart = RESTART_NS * 1e-9
    costs = {}

    # Alignment
    pins = ten_cycle_pins(band, coarse, initial, [], [], restart, None)
    stop = restart + ALIGN_CYCLES * T_REF
    began = clock.monotonic()
    log = spice.run(ten_cycle_deck(corner, cells, top, start, pins, None, stop, "ten_align"), folder, "ten_align")
    costs["align"] = full.run_cost(log, clock.monotonic() - began)
    data = rawfile.read(folder / "ten_align.raw")
    fb = full.rising(data, "v(fb)", corner.vdd)
    fb = fb[fb > restart]
    if not len(fb):
        raise spice.SimulationError(f"{run}: no fb edge within {ALIGN_CYCLES} periods of the restart")
    first_fb = float(fb[0])

    # Ten cycles
    offsets = np.array(REF_OFFSETS_PS) * 1e-12
    ref_edges = first_fb - lock_phase + (np.arange(len(offsets)) - 1) * T_REF + offsets
    delay = LOGIC_DELAY_PS * 1e-12
    pins = ten_cycle_pins(band, coarse, initial, codes, list(ref_edges[:len(codes)] + delay), restart,
                          ref_edges[0] + delay)
    stop = ref_edges[-1] + 0.3 * T_REF
    began = clock.monotonic()
    log = spice.run(ten_cycle_deck(corner, cells, top, start, pins, list(ref_edges), stop, "ten"), folder, "ten")
    costs["ten"] = full.run_cost(log, clock.monotonic() - began)
    data = rawfile.read(folder / "ten.raw")

    vdd = corner.vdd
    ref = full.rising(data, "v(ref)", vdd)
    fb = full.rising(data, "v(fb)", vdd)
    out = full.rising(data, "v(clk_out)", vdd)
    if len(ref) != len(offsets):
        raise spice.SimulationError(f"{run}: {len(ref)} reference edges, {len(offsets)} placed")
    count, margin = ten_cycle_count(out, ref, N_DIV)
    seen = ref[1:TEN_CYCLES + 1]
    ref_times, errors = measure.phase_errors(seen, fb, T_REF)
    if len(ref_times) != TEN_CYCLES:
        raise spice.SimulationError(f"{run}: {len(ref_times)} phase errors over {TEN_CYCLES} cycles")
    charges = cycle_charges(data["time"], data["v(xpll.vprop)"], ref[1:TEN_CYCLES + 2] - CHARGE_LEAD * T_REF,
                            blocks.r_p, blocks.c_p, blocks.v_rest)
    bb = decisions(data["time"], data["v(bb)"], seen + BB_READ * T_REF, vdd)
    moved = offsets[1:TEN_CYCLES + 1]
    signs = correction_signs(moved, errors, charges, bb)
    lock = slice(0, LOCK_CYCLES)
    power = sum(measure.mean_power(data["time"], data[f"i(vs_{name})"], vdd, ref[1], ref[TEN_CYCLES + 1])
                for name in full.BLOCK_SUPPLIES)
    rows = [(cycle + 1, moved[cycle], errors[cycle], charges[cycle] - np.mean(charges[lock]), bb[cycle])
            for cycle in range(TEN_CYCLES)]
    result = {"count_error": count, "count_margin_ps": margin * 1e12, "lock_phase_ps": np.mean(errors[lock]) * 1e12,
              "correction_cycles": signs["cycles"],
              "correction_sign_errors": signs["phase"] + signs["charge"] + signs["bb"], "power_mw": power * 1e3}
    return result, signs, rows, costs, first_fb - restart


# BENCH

def two_runs(corner, folder, blocks, bias, held, preset, predicted, started):
    settling = SETTLING_NAME.format(corner=corner.name)
    ten = TEN_NAME.format(corner=corner.name)
    fit = fit_ring(preset.search, preset.coarse, preset.fine, preset.band, blocks.kp(F_TARGET), bias["xpll.vprop"])
    print(f"{settling}: ring fitted in band {fit.band} over codes {fit.codes[0]} to {fit.codes[-1]} "
          f"({len(fit.codes)} points), bands {fit.bands[0]} to {fit.bands[-1]} from the band search's sweep, "
          f"K_p {fit.kp_hz_per_v / 1e9:.3f} GHz/V about vprop {fit.v_rest:.4f} V; divider delay "
          f"{blocks.divider_delay_s * 1e12:.1f} ps")

    code = full.preset_code(predicted)
    start = present(full.start_state(corner, bias, held, preset.band, code))
    start["xpll.divphase"] = 0.0
    defines = {"NDIV": N_DIV, "PRESET_BAND": preset.band, "PRESET_CODE": code,
               "RELEASE_EDGE": full.RELEASE_EDGE, "ACQUIRE_SHIFT": full.ACQUIRE_SHIFT}
    cosim.build_logic(folder, defines)
    top_text = full.reduced_top("phorvel_pll_settling", SETTLING_DROPS,
                                settling_ties(fit, corner.vdd, blocks.divider_delay_s))
    cells, top = full.cells_with_mismatch(corner, folder, top_text, "phorvel_pll_settling", "cells_settling.sp")
    stop = (full.RELEASE_EDGE + full.RUN_CYCLES + 1) * T_REF

    began = clock.monotonic()
    projection = full.Projection(folder / "logic_trace.txt")
    log = spice.run(settling_deck(corner, cells, top, start, stop, "settling"), folder, "settling", watch=projection)
    cost = full.run_cost(log, clock.monotonic() - began)
    print(f"{settling}: operating point by {full.operating_point_method(log)}")
    data = rawfile.read(folder / "settling.raw")
    trace = full.read_trace(folder / "logic_trace.txt")
    result, lock_phase, table = settling_figures(data, corner, preset, predicted, trace)
    last_code = float(data["v(xpll.code)"][-1])
    if not fit.codes[0] <= last_code <= fit.codes[-1]:
        raise spice.SimulationError(f"{settling}: the code ends at {last_code:.2f}, outside the fitted "
                                    f"{fit.codes[0]} to {fit.codes[-1]}")
    print("gear changes (reference edge, shift): " + ", ".join(f"{edge} {gear}"
                                                              for edge, gear in full.gear_changes(trace)))
    print(f"step of {full.STEP_PS:g} ps at reference edge {full.RELEASE_EDGE + full.STEP_AFTER}, "
          f"{full.STEP_AFTER} cycles after the release, gear 2^-{result['gear_at_step']}")

    comparable = result["gear_at_step"] >= full.SLOWEST_STEP_GEAR
    with ThreadPoolExecutor(1) as pool:
        modelling = (pool.submit(full.model_step, blocks, preset.band, full.run_step_state(data, trace, corner.vdd),
                                 folder / "model_step") if comparable else None)
        transistors, signs, rows, costs, first_fb = ten_cycles(corner, folder / "ten", bias, held, preset.band,
                                                               trace, settled_coarse(data), lock_phase, blocks)
        modelled = modelling.result() if comparable else np.full(full.TABLE_CYCLES, np.nan)
    if comparable:
        result["model_error_pct"] = measure.step_disagreement_pct([change for _, _, change in table], modelled,
                                                                  full.STEP_PS * 1e-12)

    print(f"{settling}: step response, transistors' PFD, pump and sampler against the model")
    full.step_table(folder, table, modelled)

    print(f"{ten}: the restarted divider's first fb edge came {first_fb * 1e9:.4f} ns after div_en, and the "
          f"reference was placed {lock_phase * 1e12:.2f} ps before it, the settling run's mean phase error")
    print("cycle  ref_offset_ps  phase_ps  charge_fC  bb")
    for cycle, offset, error, charge, decision in rows:
        print(f"{cycle:5d}  {offset * 1e12:13.1f}  {error * 1e12:8.2f}  {charge * 1e15:9.3f}  {decision:2d}")
    print(f"{ten}: over {signs['cycles']} cycles with the reference moved, wrong signs of the phase error "
          f"{signs['phase']}, of the pump's net charge {signs['charge']}, of bb {signs['bb']} (charge and phase "
          f"against the mean of the first {LOCK_CYCLES} cycles)")

    wall = (clock.monotonic() - started) / 60
    print(f"wall time: {wall:.1f} min for the bench; {cost['wall_s'] / 60:.1f} min and {cost['accepted']} accepted "
          f"points for the settling run ({cost['ms_per_point']:.2f} ms a point); "
          f"{costs['align']['wall_s'] / 60:.1f} and {costs['ten']['wall_s'] / 60:.1f} min and "
          f"{costs['align']['accepted']} and {costs['ten']['accepted']} accepted points for the alignment and "
          f"ten-cycle runs, {full.transistors(corner)} transistors in the PLL")
    fins, capacitance, resistance = full.passives(corner)
    for name, value in result.items():
        print(f"{name} = {value:.6g} ({settling})")
    for name, value in transistors.items():
        print(f"{name} = {value:.6g} ({ten})")
    print(f"analog_area_um2 = {measure.area_um2(fins, capacitance, resistance):.6g} (estimate from fins and passives)")
    if not comparable:
        raise spice.SimulationError(f"the step came in gear 2^-{result['gear_at_step']}, faster than "
                                    f"2^-{full.SLOWEST_STEP_GEAR}: the step response cannot be compared")
    return 0
