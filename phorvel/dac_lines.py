import argparse
import re
import subprocess
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phorvel import dac, ring_bench, settle_bench, spice

JOBS_ENV = "PHORVEL_DAC_LINES_JOBS"

BAND = 8
CODE = 236
DITHER_CODE = 237
REF_NS = 4.0              # the code changes on each reference edge
OPEN_NS = 60.0
SPAN_NS = 500.0
SKIP_NS = 50.0            # the switch's edge and the diodes' recovery
DRIVE_OHMS = 1e3
EDGE_S = 20e-12
PIN_WIRE_F = 0.5e-15      # as the PLL top's wire load on each code pin

# At reltol 1e-5 no strategy found an operating point, singular at the off cells' floating source nodes, and a
# uic start from the 1e-4 point left the models' internal nodes at zero, which threw those nodes 0.2 V off. Such
# a run takes its operating point and first nanosecond at START_RELTOL and then goes on at its own reltol, long
# before the bypass opens. It writes its record at every checkpoint, since that run does not stream.
OP_FAILED = re.compile(r"^Error: The operating point could not be simulated", re.M)
START_RELTOL = 1e-4
START_NS = 1.0
CHECKPOINT_NS = 50.0

# Each case is (code dithered, ring held, off cells' source nodes started at vdd/2, vprop falling). The third is
# the start of the loop decks, whose .ic puts every off cell's source node at vdd/2, away from its leakage
# balance. The fourth moves vprop from the opening on as its mean moved in the tt tracking run at reltol 1e-3
# (8 ns means from 100 ns fitted to 1.76 mV and 280 ns).
CASES = {"static": (False, False, False, False), "dither": (True, False, False, False),
         "held": (True, True, False, False), "unsettled": (False, False, True, False),
         "vprop": (False, False, False, True)}
VPROP_DROP_V = 1.76e-3
VPROP_TAU_NS = 280.0
LINES = settle_bench.LINES
FS_NODES = tuple(f"xdac.fs{cell}" for cell in range(dac.FINE_CELLS))
SAVED = tuple(dict.fromkeys([*(node for line in LINES.values() for node in (line.node, line.diode)), *FS_NODES,
                             "out"]))


# CASES

def parse_cases(text):
    """[(case, reltol)] from 'static:1e-3,dither:1e-4'."""
    found = []
    for item in filter(None, (word.strip() for word in text.split(","))):
        name, _, tolerance = item.partition(":")
        if name not in CASES:
            raise ValueError(f"unknown case '{name}', not one of {', '.join(CASES)}")
        try:
            reltol = float(tolerance)
        except ValueError:
            raise ValueError(f"case '{item}' has no reltol") from None
        if not 0 < reltol < 1:
            raise ValueError(f"reltol {reltol:g} of case '{name}' outside (0, 1)")
        found.append((name, reltol))
    if not found:
        raise ValueError("no case given")
    return found


def dithered_pin():
    """The one fine pin that differs between CODE and DITHER_CODE."""
    low, high = dac.levels(CODE), dac.levels(DITHER_CODE)
    pins = [pin for pin in dac.PINS if low[pin] != high[pin]]
    if len(pins) != 1:
        raise ValueError(f"codes {CODE} and {DITHER_CODE} differ on {len(pins)} pins")
    return pins[0]


def cell_groups():
    """Fine cells on at CODE, the dithered one, and those off at both codes."""
    coarse, fine = dac.split(CODE)
    if dac.split(DITHER_CODE) != (coarse, fine + 1):
        raise ValueError(f"code {DITHER_CODE} is not one fine cell above {CODE}")
    return {"on": FS_NODES[:fine], "dithered": FS_NODES[fine:fine + 1], "off": FS_NODES[fine + 1:]}


def off_sources():
    """Source nodes of the fine and coarse cells that are off at CODE."""
    levels = dac.levels(CODE)
    return [f"xdac.{pin[0]}s{pin[2:]}" for pin in dac.PINS if levels[pin]]


# DECK

def code_drivers(corner, dither):
    """Each code pin from its source through the logic's 1 kOhm, with the PLL top's wire load. The dithered pin
    sits at CODE for the first reference cycle and at DITHER_CODE for the next."""
    moving = dithered_pin() if dither else None
    period = 2 * REF_NS * 1e-9
    lines = []
    for pin, level in dac.levels(CODE).items():
        if pin == moving:
            width = period / 2 - EDGE_S
            source = (f"PULSE({corner.vdd * level:.6g} {corner.vdd * (1 - level):.6g} {REF_NS * 1e-9:.6g} "
                      f"{EDGE_S:.6g} {EDGE_S:.6g} {width:.6g} {period:.6g})")
        else:
            source = f"{corner.vdd * level:.6g}"
        lines += [f"V{pin} {pin}_drive 0 {source}", f"R{pin} {pin}_drive {pin} {DRIVE_OHMS:g}",
                  f"Cw_{pin} {pin} 0 {{{PIN_WIRE_F:g}*wire_scale}}"]
    return lines


def replace_lines(text, pattern, new_lines):
    """TEXT with the one line matching PATTERN replaced by NEW_LINES."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line)]
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} lines match '{pattern}' in the study deck")
    lines[found[0]:found[0] + 1] = list(new_lines)
    return "\n".join(lines) + "\n"


def study_deck(corner, case, reltol):
    """The settle check deck at BAND and CODE with the code pins driven as the logic drives them, without a
    control block, so that a batch run streams its raw file."""
    dither, held, unsettled, falling = CASES[case]
    open_s, stop_s = OPEN_NS * 1e-9, (OPEN_NS + SPAN_NS) * 1e-9
    text = ring_bench.fill(settle_bench.CHECK_TEMPLATE, corner,
                           {"rest": ring_bench.rest_volts(corner), "open": open_s, "stop": stop_s})
    text, count = re.subn(r"^\.control$.*?^\.endc$\n", "", text, flags=re.M | re.S)
    if count != 1:
        raise spice.SimulationError("no single control block in the settle check deck")
    text, count = re.subn(r"^(\.options\b.*\breltol=)\S+", lambda match: f"{match.group(1)}{reltol:g}", text,
                          flags=re.M)
    if count != 1:
        raise spice.SimulationError("no single reltol on the settle check deck's .options line")
    text = text.replace("\n.end\n", "\n.options acct\n.save " + " ".join(f"v({node})" for node in SAVED)
                        + "\n.end\n")
    for bit, level in enumerate(ring_bench.bit_levels(BAND, 4, corner)):
        text = replace_lines(text, rf"Vb{bit} b{bit} 0 0", [f"Vb{bit} b{bit} 0 {level:.6g}"])
    for pin in dac.PINS:
        text = replace_lines(text, rf"V{pin} {pin} 0 0", [])
    text = replace_lines(text, r"\* DAC CODE", ["* DAC CODE", *code_drivers(corner, dither)])
    if falling:
        rest = ring_bench.rest_volts(corner)
        text = replace_lines(text, r"Vrest vrest 0 \{rest\}", [
            f"Vrest vrest 0 EXP({rest:.6g} {rest - VPROP_DROP_V:.6g} {open_s:.6g} {VPROP_TAU_NS * 1e-9:.6g} 1 1)"])
    if unsettled:
        start = " ".join(f"v({node})={corner.vdd / 2:.6g}" for node in off_sources())
        text = replace_lines(text, r"\.ic v\(xring\.ring1\)=0", [f".ic v(xring.ring1)=0 {start}"])
    if held:
        # The held ring's sources fix ring1, so the deck's start on it would fight them.
        text = replace_lines(text, r"\.ic v\(xring\.ring1\)=0", [])
        text, count = re.subn(r"^(\.param rest=.*)$", lambda match: f"{match.group(1)} hold={corner.vdd / 2:.6g}",
                              text, flags=re.M)
        if count != 1:
            raise spice.SimulationError("no single .param line in the settle check deck")
        text = settle_bench.held_ring(text, corner.netlist.read_text())
    return text


# RUNS

def later_tolerance(deck, reltol):
    """DECK with its operating point and first START_NS at START_RELTOL, and RELTOL from there to the end."""
    text, count = re.subn(r"^(\.options\b.*\breltol=)\S+", lambda match: f"{match.group(1)}{START_RELTOL:g}", deck,
                          flags=re.M)
    if count != 1:
        raise spice.SimulationError("no single reltol on the study deck's .options line")
    control = [".control", f"stop when time > {START_NS:g}n", "run", "delete all", f"option reltol={reltol:g}"]
    for at in np.arange(CHECKPOINT_NS, OPEN_NS + SPAN_NS, CHECKPOINT_NS):
        control += [f"stop when time > {at:g}n", "resume", "delete all", "write study.raw"]
    control += ["resume", "write study.raw", "rusage all", ".endc"]
    return text.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")


def without_pauses(text):
    """A log with the line that ngspice prints after each breakpoint taken out. The line names a stale error,
    such as 'Too many iterations without convergence', though the run goes on."""
    lines = text.splitlines()
    kept = [line for index, line in enumerate(lines) if not (
        line.startswith("doAnalyses:") and index and re.search(r"condition met: stop", lines[index - 1]))]
    return "\n".join(kept) + "\n"


def run_deck(folder, deck):
    """Run DECK with each operating point strategy of ring_bench.run_operating_points in turn. A deck without a
    control block streams its raw file, so that a run stopped from outside can still be read."""
    errors = []
    for strategy in (ring_bench.OP_STRATEGY, "noopiter", ""):
        (folder / "study.sp").write_text(deck.replace(ring_bench.OP_STRATEGY, strategy))
        argv = ["ngspice", "-b", "study.sp"] if "\n.control\n" in deck else ["ngspice", "-b", "-r", "study.raw",
                                                                          "study.sp"]
        with open(folder / "study.log", "w") as log:
            returncode = subprocess.run(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / "study.log").read_text(errors="replace")
        try:
            if returncode != 0:
                raise spice.SimulationError(f"ngspice exit {returncode}")
            spice.check_log(without_pauses(text))
            return
        except spice.SimulationError as error:
            if "singular matrix" not in str(error) and not OP_FAILED.search(text):
                raise
            errors.append(f"{strategy or 'default'}: {error}")
    raise OperatingPointFailed("; ".join(errors))


class OperatingPointFailed(spice.SimulationError):
    pass


def run_case(corner, case, reltol):
    """Run one case to its end and return its folder and wall time in seconds."""
    folder = ring_bench.case_folder(corner, f"dac_lines/{case}_{reltol:g}")
    deck = study_deck(corner, case, reltol)
    started = clock.monotonic()
    try:
        try:
            run_deck(folder, deck)
        except OperatingPointFailed:
            if reltol >= START_RELTOL:
                raise
            print(f"{case} at reltol {reltol:g}: no operating point, started at reltol {START_RELTOL:g}")
            run_deck(folder, later_tolerance(deck, reltol))
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{case} at reltol {reltol:g}: {error}") from None
    return folder, clock.monotonic() - started


# MEASUREMENT

def read_streamed(path):
    """{vector: array} of a binary raw file of real data, whole or cut short by a stopped run. A header that
    still counts no points is one whose run did not finish, and the rows then come from the file's length."""
    data = Path(path).read_bytes()
    end = data.find(b"Binary:\n")
    if end < 0:
        raise ValueError(f"{Path(path).name}: no binary data")
    header = data[:end].decode("latin-1").splitlines()
    fields = {line.partition(":")[0].strip().lower(): line.partition(":")[2].strip() for line in header}
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{Path(path).name}: complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        at = header.index("Variables:")
    except (KeyError, ValueError):
        raise ValueError(f"{Path(path).name}: raw header without variables or points") from None
    names = [row.split()[1].lower() for row in header[at + 1:at + 1 + count]]
    if len(names) != count:
        raise ValueError(f"{Path(path).name}: {len(names)} of {count} variable names")
    body = data[end + len(b"Binary:\n"):]
    rows = len(body) // (8 * count)
    if points:
        if rows < points:
            raise ValueError(f"{Path(path).name}: {rows} of {points} points")
        rows = points
    if rows < 3:
        raise ValueError(f"{Path(path).name}: {rows} points")
    table = np.frombuffer(body[:rows * count * 8], dtype="<f8").reshape(rows, count)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{Path(path).name}: time does not rise or data not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def span_mean(time, wave, start, stop):
    """Time average of WAVE over (START, STOP), trapezoidal on the record's own points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the averaging span is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(values, points) / (stop - start))


def period_slope(time, wave, start, stop, period):
    """Slope of WAVE a microsecond, from a straight line through its means over the whole periods between
    START and STOP. Each mean takes a whole dither cycle, so the ripple does not enter the fit."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3:
        raise ValueError("a slope needs matching time and value arrays")
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 3:
        raise ValueError(f"{count} whole periods in the slope span, 3 needed")
    edges = start + period * np.arange(count + 1)
    means = [span_mean(time, wave, low, high) for low, high in zip(edges[:-1], edges[1:])]
    return float(np.polyfit((edges[:-1] + edges[1:]) / 2, means, 1)[0] * 1e-6)


def measure(record, open_s, period=2 * REF_NS * 1e-9, skip_s=SKIP_NS * 1e-9):
    """Slopes in V/us of each line less its diode side, over the whole periods from SKIP_S after the opening to
    the record's end, and the mean of the fine cells' source nodes by group over the same span."""
    missing = [node for node in SAVED if f"v({node})" not in record]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the record")
    time = record["time"]
    start = open_s + skip_s
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 3:
        raise ValueError(f"the record ends {(time[-1] - open_s) * 1e9:.1f} ns after the opening")
    stop = start + count * period
    slopes = {name: period_slope(time, record[f"v({line.node})"] - record[f"v({line.diode})"], start, stop, period)
              for name, line in LINES.items()}
    sources = {group: float(np.mean([span_mean(time, record[f"v({node})"], start, stop) for node in nodes]))
               for group, nodes in cell_groups().items()}
    return {"start": start, "stop": stop, "slopes": slopes, "sources": sources}


def accepted_points(log_text):
    found = re.findall(r"^Accepted timepoints\s*=\s*(\d+)", log_text, flags=re.M)
    return int(found[-1]) if found else None


# REPORT

def report_rows(results):
    """The study's table and source-node means from a list of (case, reltol, measured, points, minutes, note)."""
    rows = ["case     reltol    gn uV/us    gp uV/us   line uV/us   span ns     points   minutes   note"]
    for case, reltol, measured, points, minutes, note in results:
        slopes = measured["slopes"]
        span = f"{(measured['start'] - OPEN_NS * 1e-9) * 1e9:.0f}-{(measured['stop'] - OPEN_NS * 1e-9) * 1e9:.0f}"
        rows.append(f"{case:7s}  {reltol:6.0e}  {slopes['gn'] * 1e6:10.2f}  {slopes['gp'] * 1e6:10.2f}"
                    f"  {slopes['dac_line'] * 1e6:11.2f}  {span:>8s}  {points if points is not None else '-':>9}"
                    f"  {minutes:8.1f}   {note}")
    rows.append("fine cells' source nodes, mean over the span (V)")
    rows.append("case     reltol        on    dithered       off")
    for case, reltol, measured, *_ in results:
        sources = measured["sources"]
        rows.append(f"{case:7s}  {reltol:6.0e}  {sources['on']:8.5f}  {sources['dithered']:10.5f}  "
                    f"{sources['off']:8.5f}")
    for case, reltol, measured, *_ in results:
        for name, slope in measured["slopes"].items():
            rows.append(f"dac_lines_{case}_{_tolerance_word(reltol)}_{name}_uv_per_us = {slope * 1e6:.3f}")
    return rows


def _tolerance_word(reltol):
    return f"{reltol:.0e}".replace("e-0", "em").replace("e-", "em")


def read_case(folder, minutes=None):
    """Measure one case folder: its record, whole or cut short, and its log's accepted points."""
    folder = Path(folder)
    record = read_streamed(folder / "study.raw")
    log = folder / "study.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    points = accepted_points(text)
    end = record["time"][-1]
    note = "" if points is not None else f"stopped at {end * 1e9:.1f} ns of {OPEN_NS + SPAN_NS:g}"
    if points is None:
        points = record["time"].size
    return measure(record, OPEN_NS * 1e-9), points, minutes if minutes is not None else float("nan"), note


def study(corner, cases, jobs):
    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, band {BAND}, code {CODE}"
          f" (dither {CODE} and {DITHER_CODE} on {dithered_pin()}), bypass opens at {OPEN_NS:g} ns,"
          f" {SPAN_NS:g} ns after it")
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [(case, reltol, pool.submit(run_case, corner, case, reltol)) for case, reltol in cases]
        runs = [(case, reltol, future.result()) for case, reltol, future in futures]
    results = []
    for case, reltol, (folder, seconds) in runs:
        results.append((case, reltol, *read_case(folder, seconds / 60)))
    for row in report_rows(results):
        print(row)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.dac_lines",
                                     description="measure study case folders, whole or cut short")
    parser.add_argument("folders", nargs="+", type=Path, help="case folders named CASE_RELTOL")
    args = parser.parse_args()
    results = []
    for folder in args.folders:
        case, _, tolerance = folder.name.partition("_")
        try:
            results.append((case, float(tolerance), *read_case(folder)))
        except (OSError, ValueError) as error:
            raise SystemExit(f"{folder}: {error}")
    for row in report_rows(results):
        print(row)


if __name__ == "__main__":
    main()
