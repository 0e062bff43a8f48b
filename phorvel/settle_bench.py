import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from phorvel import ring_bench, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "settle.sp"
CHECK_TEMPLATE = ROOT / "benches" / "settle_check.sp"

BAND = 9                 # the plan's 4.0 GHz point
CODE = 230
LSB_CODES = (CODE, CODE + 8)
OPEN_NS = 2000.0         # a uic start settles on the diodes first
TIME_CONSTANTS = 4.0     # run length after the bypass opens, in gn's nominal RC at the corner
PROBE_V = 2e-3           # line offset for the ring's sensitivity
DRIFT_WINDOW_US = 1.0
DRIFT_SKIP_US = 0.05     # the switch's edge and the diodes' recovery
GRID_NS = 10.0

# Stand-in check: one oscillating run of 0.4 us after the bypass opens at 60 ns
CHECK_OPEN_NS = 60.0
CHECK_STOP_NS = 460.0
CHECK_WINDOW_NS = 8.0   # frequency windows for the oscillating ring's own drift
CHECK_ENV = "PHORVEL_SETTLE_CHECK"
CHECK_OPTIONS_ENV = "PHORVEL_SETTLE_CHECK_OPTIONS"  # the words of the check deck's .options line
OPTION_WORD = re.compile(r"[a-z]\w*(=[-+\w.]+)?", re.I)
LINES_STUDY_ENV = "PHORVEL_DAC_LINES"   # the DAC's line under a dithered code, phorvel/dac_lines.py, in place of the bench


@dataclass(frozen=True)
class Line:
    node: str            # the filtered side
    diode: str           # the side the resistor and bypass tie to
    ohms: float          # at res_scale 1
    farads: float        # at cap_scale 1
    gates: str


LINES = {
    "gn": Line("xring.gn", "xring.nband", 1.08e6, 10e-12, "the coarse sinks' NMOS gates"),
    "gp": Line("xring.gp", "xring.pgate", 270e3, 20e-12, "the coarse sources' PMOS gates"),
    "dac_line": Line("xdac.line", "icopy", 500e3, 14e-12, "the DAC cells' pmos_sram gates"),
}
SLOW_NODES = ("xring.gn", "xring.nband", "xring.gp", "xring.pgate", "xring.nref", "icopy", "xdac.line")
HELD_NODES = ("ring1", "ring2", "ring3")


# DECKS

def held_ring(text, netlist_text):
    """TEXT with Xring's master swapped for a copy of phorvel_ring whose stage nodes are held at the deck's
    hold parameter."""
    lines = text.splitlines()
    instance = [index for index, line in enumerate(lines) if line.lower().startswith("xring ")]
    if len(instance) != 1:
        raise spice.SimulationError(f"{len(instance)} Xring lines in the settling deck")
    master = lines[instance[0]].split()[-1]
    body, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == master.lower():
            inside = True
            body.append(" ".join([words[0], words[1] + "_held", *words[2:]]))
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                body += [f"Vhold_{node} {node} vss {{hold}}" for node in HELD_NODES]
                body.append(f".ends {master}_held")
                break
            body.append(line)
    if not body or not body[-1].lower().startswith(".ends"):
        raise spice.SimulationError(f"no subcircuit {master} in the netlist")
    lines[instance[0]] = lines[instance[0]].rsplit(" ", 1)[0] + f" {master}_held"
    at = next(index for index, line in enumerate(lines) if line.lower().startswith(".include ")
              and line.split(None, 1)[1] == str(ring_bench._included_cells(text))) + 1
    return "\n".join(lines[:at] + body + lines[at:]) + "\n"


def probes():
    return " ".join(f"v({node})" for node in SLOW_NODES)


def start_conditions(text, nodes):
    """TEXT with its '.ic v(vdd_ring)=0' line set to NODES, a dict of node path to volts."""
    line = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(nodes.items()))
    text, count = re.subn(r"^\.ic v\(vdd_ring\)=0$", line, text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{TEMPLATE.name}: no single '.ic v(vdd_ring)=0' line")
    return text


def settle_deck(corner, open_s, stop_s, lines):
    control = ring_bench.static_controls(corner, BAND, CODE) + ["run", f"wrdata settle.txt {probes()}"]
    params = {"rest": ring_bench.rest_volts(corner), "open": open_s, "stop": stop_s, "hold": corner.vdd / 2}
    text = ring_bench.fill(TEMPLATE, corner, params, control=control)
    supplies = {node: corner.vdd for node in ("vdd_ring", "vdd_band", "vdd_dac")}
    start = {**lines, **supplies, "xring.vref": ring_bench.rest_volts(corner)}
    return held_ring(start_conditions(text, start), corner.netlist.read_text())


def check_options(value):
    """The words for the check deck's .options line from VALUE, or None, which keeps the deck's own line."""
    if value is None or value == "":
        return None
    words = value.split()
    if not words or not all(OPTION_WORD.fullmatch(word) for word in words):
        raise ValueError(f"{CHECK_OPTIONS_ENV}: {value!r} is not a list of options")
    return " ".join(words)


def with_options(text, words):
    """TEXT with the words of its single .options line replaced by WORDS."""
    text, count = re.subn(r"^\.options .*$", lambda _: ".options " + words, text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{CHECK_TEMPLATE.name}: {count} .options lines")
    return text


def check_deck(corner, options=None):
    control = ring_bench.static_controls(corner, BAND, CODE) + ["run", f"wrdata settle_check.txt {probes()} v(out)"]
    params = {"rest": ring_bench.rest_volts(corner), "open": CHECK_OPEN_NS * 1e-9, "stop": CHECK_STOP_NS * 1e-9}
    text = ring_bench.fill(CHECK_TEMPLATE, corner, params, control=control)
    return text if options is None else with_options(text, options)


def probe_deck(corner, start, offsets, codes):
    """An oscillating deck with the bypass open and the slow nodes started from START, each line moved by its
    entry in OFFSETS, with one transient for each of CODES."""
    nodes = dict(start)
    for name, offset in offsets.items():
        nodes[LINES[name].node] += offset
    points = [(BAND, code, ring_bench.rest_volts(corner)) for code in codes]
    text = ring_bench.deck(corner, points, cycles=20, steps=100, lines=nodes)
    # the lines must keep their offsets, so the bypass stays open from the start
    return text.replace("\ntran ", "\nalter vbyp dc = 0\ntran ")


# MEASUREMENT

def read_record(path, columns):
    """Time and one array per name in COLUMNS from a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(columns):
        raise ValueError(f"{Path(path).name}: {data.shape[1]} columns, {1 + len(columns)} expected")
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{Path(path).name}: too short or not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{Path(path).name}: time does not rise")
    return time, {name: data[:, 1 + index] for index, name in enumerate(columns)}


def sensitivity(f_up, f_down, step):
    """Frequency change a volt from runs at +STEP and -STEP."""
    if step <= 0:
        raise ValueError("the probe step must be positive")
    return (f_up - f_down) / (2 * step)


def lsb_hz(f_low, f_high, codes=LSB_CODES):
    step = (f_high - f_low) / (codes[1] - codes[0])
    if step <= 0:
        raise ValueError(f"the ring falls by {-step:.4g} Hz a code")
    return step


def line_moves(time, volts, open_s):
    """Each record less its value at OPEN_S, on a uniform grid from OPEN_S to the record's end."""
    if not time[0] < open_s < time[-1]:
        raise ValueError("the bypass opens outside the record")
    grid = np.arange(open_s, time[-1], GRID_NS * 1e-9)
    return grid, {name: np.interp(grid, time, wave) - np.interp(open_s, time, wave) for name, wave in volts.items()}


def frequency_move(moves, sensitivities, lsb):
    """The ring's frequency move in LSB from the lines' moves in volts."""
    missing = set(moves) - set(sensitivities)
    if missing:
        raise ValueError("no sensitivity for " + ", ".join(sorted(missing)))
    return sum(sensitivities[name] * move for name, move in moves.items()) / lsb


def worst_drift(grid, move, window_s=DRIFT_WINDOW_US * 1e-6, skip_s=DRIFT_SKIP_US * 1e-6):
    """(slope, start) of the steepest straight-line fit of MOVE over any WINDOW_S, in units a microsecond."""
    grid, move = np.asarray(grid, dtype=float), np.asarray(move, dtype=float)
    if grid.shape != move.shape or grid.size < 3:
        raise ValueError("a drift record needs matching arrays")
    starts = np.arange(grid[0] + skip_s, grid[-1] - window_s + 1e-12, window_s / 10)
    if starts.size == 0:
        raise ValueError(f"record of {(grid[-1] - grid[0]) * 1e6:.2f} us is shorter than one window")
    worst = (0.0, float(starts[0]))
    for start in starts:
        inside = (grid >= start) & (grid <= start + window_s)
        if inside.sum() < 3:
            raise ValueError(f"{inside.sum()} points in the window at {start * 1e6:.2f} us")
        slope = np.polyfit(grid[inside], move[inside], 1)[0] * 1e-6
        if abs(slope) > abs(worst[0]):
            worst = (float(slope), float(start))
    return worst


def window_shares(grid, moves, sensitivities, lsb, start, window_s=DRIFT_WINDOW_US * 1e-6):
    """Each line's part of the ring's slope over (START, START + WINDOW_S), in LSB a microsecond."""
    inside = (grid >= start) & (grid <= start + window_s)
    if inside.sum() < 3:
        raise ValueError(f"{inside.sum()} points in the window at {start * 1e6:.2f} us")
    return {name: float(np.polyfit(grid[inside], move[inside], 1)[0] * 1e-6 * sensitivities[name] / lsb)
            for name, move in moves.items()}


def time_constant(grid, move, skip_s=DRIFT_SKIP_US * 1e-6, least=1e-7):
    """Time constant of a fit of MOVE to a + b exp(-t/tau) from SKIP_S on. NaN when the line moves by less
    than LEAST volts or the fit does not converge."""
    grid, move = np.asarray(grid, dtype=float), np.asarray(move, dtype=float)
    inside = grid >= grid[0] + skip_s
    time, wave = grid[inside] - grid[0], move[inside]
    if time.size < 5 or np.ptp(wave) < least:
        return float("nan")
    guess = (wave[-1], wave[0] - wave[-1], (time[-1] - time[0]) / 4)
    try:
        (_, _, tau), _ = optimize.curve_fit(lambda t, a, b, tau: a + b * np.exp(-t / tau), time, wave, p0=guess,
                                            maxfev=2000)
    except RuntimeError:
        return float("nan")
    return float(tau) if tau > 0 else float("nan")


def line_slope(time, wave, start, stop):
    """Straight-line slope of WAVE over (START, STOP), a microsecond. The grid is 1 ps, so the ring's ripple on
    a line does not alias into the fit."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the slope span is outside the record")
    grid = np.arange(start, stop, 1e-12)
    return float(np.polyfit(grid, np.interp(grid, time, wave), 1)[0] * 1e-6)


def leakage(volts, corner_res_scale):
    """Current each line's gates draw through its resistor at the record's end, from the diode side, in A."""
    return {name: (volts[line.diode][-1] - volts[line.node][-1]) / (line.ohms * corner_res_scale)
            for name, line in LINES.items()}


# RUNS

def run_settle(corner, open_s, stop_s, name):
    """The settling record, started from the operating point with the bypass closed. Where no operating point
    converges, the run starts from the band path's lines by uic instead."""
    folder = ring_bench.case_folder(corner, name)
    lines = ring_bench.line_voltages(corner, [BAND])[BAND]
    text = settle_deck(corner, open_s, stop_s, lines)
    from_point = re.sub(r"^\.ic .*\n", "", text, count=1, flags=re.M).replace(" 20n uic\n", " 20n\n")
    try:
        spice.run(from_point, folder, "settle")
        print("start: operating point")
    except spice.SimulationError as error:
        print(f"start: initial conditions, the operating point failed ({error})")
        spice.run(text, folder, "settle")
    return read_record(folder / "settle.txt", SLOW_NODES)


def start_voltages(time, volts, open_s):
    return {node: float(np.interp(open_s, time, wave)) for node, wave in volts.items()}


def measure_ring(corner, start):
    """Sensitivity of the ring to each line in Hz a volt, and the LSB in Hz, around START."""
    frequencies = {}
    cases = {"base": {}}
    for name in LINES:
        cases[f"{name}_up"] = {name: PROBE_V}
        cases[f"{name}_down"] = {name: -PROBE_V}
    for case, offsets in cases.items():
        folder = ring_bench.case_folder(corner, f"probe_{case}")
        codes = LSB_CODES if case == "base" else LSB_CODES[:1]
        spice.run(probe_deck(corner, start, offsets, codes), folder, "probe")
        frequencies[case] = [ring_bench.frequency_and_power(folder / f"point{index}.txt", corner)[0]
                             for index in range(len(codes))]
    sensitivities = {name: sensitivity(frequencies[f"{name}_up"][0], frequencies[f"{name}_down"][0], PROBE_V)
                     for name in LINES}
    return sensitivities, lsb_hz(*frequencies["base"]), frequencies["base"][0]


def stand_in_check(corner, sensitivities, lsb, options=None):
    """Line slopes over the microsecond after the bypass opens, oscillating ring against the held one. OPTIONS
    replaces the words of the oscillating deck's .options line."""
    folder = ring_bench.case_folder(corner, "check")
    ring_bench.run_operating_points(check_deck(corner, options), folder, "settle_check")
    running = read_record(folder / "settle_check.txt", (*SLOW_NODES, "out"))
    open_s = OPEN_NS * 1e-9
    held = run_settle(corner, open_s, open_s + (CHECK_STOP_NS - CHECK_OPEN_NS) * 1e-9, "check_held")
    report_check(corner, running, held, sensitivities, lsb)


def report_check(corner, running, held, sensitivities, lsb):
    skip = DRIFT_SKIP_US * 1e-6
    span = (CHECK_STOP_NS - CHECK_OPEN_NS) * 1e-9 - skip - 1e-9
    time, volts = running
    start = CHECK_OPEN_NS * 1e-9 + skip
    edges = ring_bench.rising_edges(time, volts["out"], corner.vdd / 2)
    ring = ring_bench.drift_lsb_per_us(edges, start, span, CHECK_WINDOW_NS * 1e-9, lsb)
    print("stand-in check, line slopes over the microsecond after the bypass opens (uV/us)")
    print("line       oscillating    held")
    totals = []
    for (time, volts), opened in ((running, start), (held, OPEN_NS * 1e-9 + skip)):
        slopes = {name: line_slope(time, volts[line.node], opened, opened + span) for name, line in LINES.items()}
        totals.append((slopes, frequency_move(slopes, sensitivities, lsb)))
    for name in LINES:
        print(f"{name:9s}  {totals[0][0][name] * 1e6:11.2f}  {totals[1][0][name] * 1e6:8.2f}")
    print(f"check_oscillating_lsb_per_us = {totals[0][1]:.4f}")
    print(f"check_held_lsb_per_us = {totals[1][1]:.4f}")
    print(f"check_ring_lsb_per_us = {ring:.4f}")


def main():
    argparse.ArgumentParser(prog="python3 -m phorvel.settle_bench").parse_args()
    corner = spice.corner_from_env()
    try:
        options = check_options(os.environ.get(CHECK_OPTIONS_ENV))
    except ValueError as error:
        raise SystemExit(f"settle check: {error}")
    spice.below_loop()
    if os.environ.get(LINES_STUDY_ENV):
        from phorvel import dac_lines

        try:
            cases = dac_lines.parse_cases(os.environ[LINES_STUDY_ENV])
            dac_lines.study(corner, cases, int(os.environ.get(dac_lines.JOBS_ENV, "1")))
        except (spice.SimulationError, ValueError) as error:
            raise SystemExit(f"dac lines: {error}")
        return
    open_s = OPEN_NS * 1e-9
    span = TIME_CONSTANTS * LINES["gn"].ohms * LINES["gn"].farads * corner.res_scale * corner.cap_scale
    try:
        time, volts = run_settle(corner, open_s, open_s + span, "settle")
        start = start_voltages(time, volts, open_s)
        sensitivities, lsb, f_base = measure_ring(corner, start)
        grid, moves = line_moves(time, {name: volts[line.node] for name, line in LINES.items()}, open_s)
        total = frequency_move(moves, sensitivities, lsb)
        slope, at = worst_drift(grid, total)
        currents = leakage(volts, corner.res_scale)
    except (spice.SimulationError, ValueError) as error:
        raise SystemExit(f"settle: {error}")

    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, band {BAND}, code {CODE}, "
          f"{f_base / 1e9:.4f} GHz, LSB {lsb / 1e6:.4f} MHz, ring held at {corner.vdd / 2:.4f} V")
    print(f"bypass opens at {OPEN_NS:g} ns, record {span * 1e6:.1f} us after it")
    print("line       start V   move mV   tau us   leakage nA   MHz/mV   kick LSB   move LSB")
    contributions = {}
    kick = np.searchsorted(grid, grid[0] + DRIFT_SKIP_US * 1e-6)
    for name, line in LINES.items():
        contributions[name] = moves[name][-1] * sensitivities[name] / lsb
        tau = time_constant(grid, moves[name])
        print(f"{name:9s}  {start[line.node]:.5f}  {moves[name][-1] * 1e3:7.4f}  {tau * 1e6:7.2f}"
              f"  {currents[name] * 1e9:10.4f}  {sensitivities[name] * 1e-9:7.3f}"
              f"  {moves[name][kick] * sensitivities[name] / lsb:8.3f}  {contributions[name]:9.3f}")
    shares = window_shares(grid, moves, sensitivities, lsb, at)
    cause = max(shares, key=lambda name: abs(shares[name]))
    direction = "drawn from" if currents[cause] > 0 else "into"
    print(f"cause: {cause} gives {shares[cause]:+.4f} of the worst window's {slope:+.4f} LSB/us, settling to "
          f"{abs(currents[cause]) * 1e9:.3f} nA of gate leakage from {LINES[cause].gates} {direction} the line")
    kicked = sum(moves[name][kick] * sensitivities[name] / lsb for name in LINES)
    print(f"move: {kicked:+.3f} LSB at once from the bypass switches' charge, {total[-1] - kicked:+.3f} LSB as the "
          "lines settle to their leakage")
    print(f"worst drift {slope:.4f} LSB/us over the microsecond from {(at - open_s) * 1e6:.2f} us after opening")
    print(f"settle_drift_lsb_per_us = {abs(slope):.4f}")
    print(f"settle_move_lsb = {total[-1]:.4f}")

    if os.environ.get(CHECK_ENV):
        try:
            stand_in_check(corner, sensitivities, lsb, options)
        except (spice.SimulationError, ValueError) as error:
            raise SystemExit(f"settle check: {error}")


if __name__ == "__main__":
    main()
