"""The whole PLL on transistors in its tracking gear, with the logic under its own sequencer (make tracking)."""

import argparse
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cosim, dac, loop, loop_slice, measure, model, rawfile, spice

ROOT = Path(__file__).resolve().parent.parent

# RUN PLAN
ACQUIRE_SHIFT = 4        # acquisition at 2^-4 on psign, then gears 2^-6 and 2^-8, then tracking at 2^-10
RUN_CYCLES = 450         # reference cycles after pfd_en rises, fixed by count
BLOCK_CYCLES = 50
SLOPE_CYCLES = 200       # the code's slope and the static phase are taken over the last 200 cycles
TRACK_SHIFT = model.TRACK_SHIFT

TOLERANCES = {"1e-3": loop.OPTIONS, "1e-4": loop.FINE_OPTIONS,
              "1e-5": loop.OPTIONS + " reltol=1e-5 rshunt=1e12"}

# The logic senses fb on its falling edge and psign 35 ps late, through the bench's own networks. In lock
# fb's rising edge meets ref's, and psign changes on the same fb edge as bb, and d_cosim needs a time step to
# end at each of its input events, so coincident events would force femtosecond steps. The count of fb
# edges is the same on either edge, and psign is read only on ref's falling edge. The delay is taken after a
# copy of psign, because 5 fF behind 10 kOhm on psign itself kept the sampler's sign latch from flipping.
SENSE = ["Efb_sense fb_sense 0 vdd_div fb 1",
         "Epsign_copy psign_copy 0 psign 0 1",
         "Rpsign_sense psign_copy psign_sense 10k",
         "Cpsign_sense psign_sense 0 5f"]

LINES = (("gn", "xpll.xring.gn", "xpll.xring.nband"), ("gp", "xpll.xring.gp", "xpll.xring.pgate"),
         ("dac_line", "xpll.xdac.line", "xpll.icopy"))
SAVES = ["v(ref)", "v(fb)", "v(clk_out)", "v(xpll.ring_out)", "v(xpll.vprop)", "v(bb)", "v(psign)",
         *(f"v({node})" for _, line, diode in LINES for node in (line, diode))]

TRACE_COLUMNS = ("edge", "state", "phase", "shift", "dac", "acc", "bb", "psign", "locked", "lock_lost",
                 "lost_lock", "byp", "buf_en", "pfd_en")
ACC_FRACTION = 10
TRACK_PHASE = 2          # phorvel_integ's TRACK


# START FROM THE LOOP RUN

@dataclass
class Start:
    band: int
    settled: float       # mean code with its fraction over the loop run's last 50 cycles
    entry: int           # the band table's code, which the integral path presets to entry + 1/2


def loop_start(run, code=None):
    """Band and settled code of a finished loop run in folder RUN (or CODE), and the entry code below it."""
    parts = loop_slice.deck_parts((Path(run) / "loop.sp").read_text())
    vdd = float(parts["supplies"][0].split()[3])
    band = sum(1 << bit for bit in range(4) if parts["start"][f"b{bit}"] > vdd / 2)
    if code is not None:
        return parts, vdd, Start(band, code, min(max(int(np.floor(code)), 0), model.CODE_MAX))
    trace = loop.read_trace(Path(run) / "logic_trace.txt")
    last = loop.RELEASE_EDGE + loop.RUN_CYCLES
    rows = trace[(trace[:, 0] >= last - loop.WINDOW_CYCLES) & (trace[:, 0] < last)]
    if len(rows) < loop.WINDOW_CYCLES:
        raise spice.SimulationError(f"only {len(rows)} trace rows in the loop run's last {loop.WINDOW_CYCLES} "
                                    "cycles")
    settled = float(np.mean(rows[:, 4])) / 2 ** loop.ACC_FRACTION
    entry = min(max(int(np.floor(settled)), 0), model.CODE_MAX)
    return parts, vdd, Start(band, settled, entry)


def start_state(parts, vdd, start):
    """The loop run's initial conditions, with the DAC's pins and cell sources at the entry code."""
    state = dict(parts["start"])
    pins = {pin: vdd * level for pin, level in dac.levels(start.entry).items()}
    state.update(pins)
    state.update(loop.dac_sources(pins, vdd))
    state.update({pin: 0.0 for pin in ("pfd_en", "div_en", "buf_en")})
    state["byp"] = vdd
    return state


def deck(parts, vdd, state, stop, options):
    body = " ".join(f"{moment * 1e9:.6f}n {level * vdd:.4f}" for moment, level in loop.reference_pwl(stop))
    supplies = " ".join(f"i(vs_{name})" for name in loop.BLOCK_SUPPLIES)
    lines = ["Phorvel tracking run on transistors, logic under its sequencer", *parts["includes"],
             f".include {ROOT / 'benches' / 'phorvel_logic_cosim.sp'}", *parts["supplies"], parts["top"],
             parts["stub"], f"Vref refsrc 0 PWL({body})", f"Rref refsrc ref {loop.SOURCE_OHMS}", *SENSE,
             "Xlogic refsrc fb_sense bb psign_sense " + " ".join(loop.LOGIC_PINS)
             + " released vdd_logic 0 phorvel_logic_cosim",
             f"Vs_logic vdd_logic 0 {vdd:.4f}", *loop.initial_conditions(state), options, ".options acct",
             f".save {' '.join(SAVES)} {supplies}",
             f".tran {loop.MAX_STEP:.3e} {stop * 1e9:.3f}n 0 {loop.MAX_STEP:.3e}", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, env):
    """ngspice in batch mode with the raw file written as the run goes, so a run can be read before its end."""
    (folder / "tracking.sp").write_text(text)
    started = clock.monotonic()
    with open(folder / "tracking.log", "w") as out:
        code = subprocess.call(["ngspice", "-b", "-r", "tracking.raw", "tracking.sp"], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, env=env)
    log = (folder / "tracking.log").read_text(errors="replace")
    if code != 0:
        raise spice.SimulationError(f"ngspice exit {code} in {folder / 'tracking.log'}")
    spice.check_log(log)
    return loop.run_cost(log, clock.monotonic() - started)


# FIGURES

def read_trace(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if len(words) != len(TRACE_COLUMNS):
            raise spice.SimulationError(f"garbled tracking trace line: {line!r}")
        rows.append([int(word) for word in words])
    if not rows:
        raise spice.SimulationError("empty tracking trace")
    return np.array(rows)


def column(trace, name):
    return trace[:, TRACE_COLUMNS.index(name)]


def release_edge(trace):
    raised = np.flatnonzero(column(trace, "pfd_en") == 1)
    if not len(raised):
        raise spice.SimulationError("pfd_en never rose in the trace")
    return int(column(trace, "edge")[raised[0]])


def tracking_edge(trace):
    """First reference edge whose update runs in the tracking gear with the bypass open, or None."""
    inside = np.flatnonzero((column(trace, "phase") == TRACK_PHASE) & (column(trace, "shift") == TRACK_SHIFT)
                            & (column(trace, "byp") == 0) & (column(trace, "pfd_en") == 1))
    return int(column(trace, "edge")[inside[0]]) if len(inside) else None


def opening_edge(trace):
    """First reference edge after the release whose update runs with the bypass open, or None."""
    inside = np.flatnonzero((column(trace, "byp") == 0) & (column(trace, "pfd_en") == 1))
    return int(column(trace, "edge")[inside[0]]) if len(inside) else None


def codes(trace):
    return column(trace, "acc") / 2.0 ** ACC_FRACTION


def blocks(trace, per_edge, release, size=BLOCK_CYCLES):
    """Rows of the 50-cycle block table from the release: first edge, gear, mean code, mean and largest phase
    error in ps, and the shares of bb late and early."""
    edges = column(trace, "edge")
    table = []
    first = release
    while first + size <= edges[-1] + 1:
        inside = (edges >= first) & (edges < first + size)
        rows = trace[inside]
        errors = np.array([per_edge[edge] for edge in range(first, first + size) if edge in per_edge])
        if len(rows) < size or len(errors) < size:
            break
        shifts = sorted(set(int(value) for value in column(rows, "shift")))
        late = float(np.mean(column(rows, "bb")))
        table.append({"first": first, "gears": shifts, "code": float(np.mean(codes(rows))),
                      "mean_ps": float(np.mean(errors)) * 1e12, "largest_ps": float(np.max(np.abs(errors))) * 1e12,
                      "late_pct": 100 * late, "early_pct": 100 * (1 - late)})
        first += size
    return table


def slope_and_static(trace, per_edge, last, cycles=SLOPE_CYCLES):
    """The code's least-squares slope in LSB/us and |mean phase error| in ps over the CYCLES edges before LAST."""
    edges = column(trace, "edge")
    inside = (edges >= last - cycles) & (edges < last)
    if np.count_nonzero(inside) < cycles:
        raise spice.SimulationError(f"only {np.count_nonzero(inside)} trace rows in the last {cycles} cycles")
    errors = [per_edge[edge] for edge in range(last - cycles, last) if edge in per_edge]
    if len(errors) < cycles:
        raise spice.SimulationError(f"only {len(errors)} phase errors in the last {cycles} cycles")
    slope = measure.drift_per_us(edges[inside], codes(trace[inside]), loop.T_REF)
    return slope, measure.static_phase(errors) * 1e12


def lock_flags(trace, release):
    rows = trace[column(trace, "edge") >= release]
    locked = np.flatnonzero(column(rows, "locked") == 1)
    buffered = np.flatnonzero(column(rows, "buf_en") == 1)
    return {"first_locked": int(column(rows, "edge")[locked[0]]) if len(locked) else None,
            "locked_at_end": bool(column(rows, "locked")[-1]),
            "lock_lost_pulses": int(np.sum(column(rows, "lock_lost"))),
            "lost_lock_at_end": bool(column(rows, "lost_lock")[-1]),
            "buf_en_from": int(column(rows, "edge")[buffered[0]]) if len(buffered) else None,
            "unlocked_after_lock": int(np.sum(column(rows, "locked")[locked[0]:] == 0)) if len(locked) else None}


def block_means(data, ref, node, first, size=BLOCK_CYCLES):
    """Mean of NODE over the reference cycles FIRST to FIRST + SIZE."""
    start, stop = ref[first], ref[first + size]
    inside = (data["time"] >= start) & (data["time"] < stop)
    return float(np.mean(data[node][inside]))


def block_frequency(data, ref, first, vdd, size=BLOCK_CYCLES):
    edges = loop.rising(data, "v(xpll.ring_out)", vdd)
    inside = edges[(edges >= ref[first]) & (edges < ref[first + size])]
    if len(inside) < 2:
        raise spice.SimulationError(f"no ring edges in the block from reference edge {first}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def report(folder, vdd, partial=False):
    """Prints the tables and figures of a tracking run in FOLDER; a partial run is read up to its last whole
    block."""
    folder = Path(folder)
    trace = read_trace(folder / "tracking_trace.txt")
    data = rawfile.read(folder / "tracking.raw", partial=partial)
    ref = loop.rising(data, "v(ref)", vdd)
    fb = loop.rising(data, "v(fb)", vdd)
    out = loop.rising(data, "v(clk_out)", vdd)
    release = release_edge(trace)
    track = tracking_edge(trace)
    opened = opening_edge(trace)
    ref_times, errors = measure.phase_errors(ref[release + 1:], fb, loop.T_REF)
    per_edge = dict(zip(np.searchsorted(ref, ref_times), errors))
    last = min(int(column(trace, "edge")[-1]) + 1, len(ref) - 2)

    changes = np.flatnonzero(np.diff(column(trace, "shift")) != 0) + 1
    print("gear changes (reference edge, shift): " + ", ".join(
        f"{int(column(trace, 'edge')[index])} {int(column(trace, 'shift')[index])}" for index in changes))
    print(f"release at reference edge {release}, bypass open from edge {opened}, tracking gear 2^-{TRACK_SHIFT} "
          f"with the bypass open from edge {track}, run read to edge {last}")
    print("first_edge  gears  mean_code  mean_phase_ps  largest_phase_ps  bb_late_pct  bb_early_pct  "
          "gn_mV  gp_mV  dac_line_mV  gn_less_diode_mV  gp_less_diode_mV  dac_less_diode_mV  vprop_mV  ring_GHz")
    for row in blocks(trace, per_edge, release + 1):
        first = row["first"]
        if first + BLOCK_CYCLES > last:
            break
        volts = {name: block_means(data, ref, f"v({line})", first) for name, line, _ in LINES}
        less = {name: volts[name] - block_means(data, ref, f"v({diode})", first) for name, _, diode in LINES}
        vprop = block_means(data, ref, "v(xpll.vprop)", first)
        ring = block_frequency(data, ref, first, vdd)
        gears = "/".join(str(shift) for shift in row["gears"])
        print(f"{first:10d}  {gears:>5}  {row['code']:9.3f}  {row['mean_ps']:13.2f}  {row['largest_ps']:16.2f}  "
              f"{row['late_pct']:11.1f}  {row['early_pct']:12.1f}  {volts['gn'] * 1e3:5.2f}  "
              f"{volts['gp'] * 1e3:5.2f}  {volts['dac_line'] * 1e3:11.2f}  {less['gn'] * 1e3:16.3f}  "
              f"{less['gp'] * 1e3:16.3f}  {less['dac_line'] * 1e3:17.3f}  {vprop * 1e3:8.3f}  {ring / 1e9:8.5f}")

    flags = lock_flags(trace, release)
    print("lock: first locked at edge {first_locked}, locked at the end {locked_at_end}, lock_lost pulses "
          "{lock_lost_pulses}, lost_lock at the end {lost_lock_at_end}, buf_en from edge {buf_en_from}, "
          "unlocked cycles after the first lock {unlocked_after_lock}".format(**flags))
    figures = {"tracking_cycles": 0 if track is None else last - track}
    if last - release - 1 < SLOPE_CYCLES:
        print(f"only {last - release - 1} cycles after the release, {SLOPE_CYCLES} needed for the slope")
        return figures
    slope, static = slope_and_static(trace, per_edge, last)
    rows = trace[(column(trace, "edge") >= last - SLOPE_CYCLES) & (column(trace, "edge") < last)]
    gears = sorted(set(int(value) for value in column(rows, "shift")))
    print(f"last {SLOPE_CYCLES} cycles (edges {last - SLOPE_CYCLES} to {last - 1}) in gears "
          + ", ".join(f"2^-{gear}" for gear in gears))
    window_ref = ref[last - loop.WINDOW_CYCLES:last + 1]
    held = [per_edge[edge] for edge in range(last - loop.WINDOW_CYCLES, last) if edge in per_edge]
    figures.update({"last_slope_lsb_per_us": slope, "last_static_phase_ps": static,
                    "last_bb_late_pct": 100 * float(np.mean(column(rows, "bb"))),
                    "last_slope_share_of_slew": abs(slope) / (2.0 ** -min(gears) * loop.F_REF / 1e6),
                    "window_hold_phase_ps": measure.hold_phase(held) * 1e12,
                    "window_static_phase_ps": measure.static_phase(held) * 1e12})
    if len(out) and out[0] < window_ref[0]:
        figures.update({"window_count_error": measure.count_error(out, window_ref, loop.N_DIV),
                        "window_spur_dbc": measure.spur_dbc(out, loop.T_REF, window_ref[0], window_ref[-1])})
    else:
        print("buf_en was low over the last 50 cycles, so clk_out gives no count or spur")
    if gears == [TRACK_SHIFT] and track is not None and last - track >= SLOPE_CYCLES:
        figures.update({"tracking_slope_lsb_per_us": slope, "tracking_static_phase_ps": static})
    else:
        print(f"the last {SLOPE_CYCLES} cycles are not all in the tracking gear, so no tracking figures")
    figures["locked_at_end"] = int(flags["locked_at_end"])
    figures["lock_lost_pulses"] = flags["lock_lost_pulses"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of a finished loop bench (loop.sp and logic_trace.txt)")
    parser.add_argument("folder", type=Path, help="folder for the tracking run")
    parser.add_argument("--reltol", choices=sorted(TOLERANCES), default="1e-3")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles after the release")
    parser.add_argument("--report", action="store_true", help="only read a run in FOLDER, finished or not")
    parser.add_argument("--code", type=float, help="settled code to start from, instead of the loop run's")
    parser.add_argument("--acquire", type=int, default=ACQUIRE_SHIFT, help="acquisition gear shift")
    args = parser.parse_args(argv)

    parts, vdd, start = loop_start(args.run, args.code)
    if args.report:
        report(args.folder, vdd, partial=True)
        return 0
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(args.run.resolve().parents[2] / "spice"))
    print(f"tracking run: band {start.band}, loop run's settled code {start.settled:.3f}, entry code {start.entry} "
          f"(preset {start.entry + 0.5:.1f}), acquisition 2^-{args.acquire}, reltol {args.reltol}, "
          f"{args.cycles} cycles after the release", flush=True)
    cosim.build_logic(folder, {"NDIV": loop.N_DIV, "PRESET_BAND": start.band, "PRESET_CODE": start.entry,
                               "ACQUIRE_SHIFT": args.acquire, "SEQUENCER": None})
    release = 8                 # the bench top's writes and the cut bias wait put pfd_en up on edge 8
    stop = (release + args.cycles + 1.25) * loop.T_REF
    cost = run_deck(deck(parts, vdd, start_state(parts, vdd, start), stop, TOLERANCES[args.reltol]), folder, env)
    print(f"run: {cost['wall_s'] / 60:.1f} min wall, {cost['accepted']} accepted points of {cost['points']}, "
          f"{cost['iterations'] / cost['points']:.2f} iterations a point, {cost['ms_per_point']:.2f} ms a point")
    report(folder, vdd)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, cosim.BuildError, ValueError, OSError) as error:
        sys.exit(f"tracking run: {error}")
