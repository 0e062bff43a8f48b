import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phorvel import dac, rawfile, spice

REST_SHARE = 0.335 / 0.7  # vprop rest as a share of vdd
SOURCE_OHMS = 5e3
LOAD_FARADS = 2e-15
SETTLE_NS = 3.0
MIN_EDGES = 8
SLOWEST = 0.6  # lowest corner frequency as a share of the plan's, sets each run's length
FASTEST = 1.5  # highest corner frequency as a share of the plan's, sets each run's step
TARGET_GHZ = 4.0
KP_STEP_V = 0.02
LSB_CODES = (256, 264)
RES_ENDS = (0.8, 1.2)  # the resistors' own spread, taken at every device corner
FINE_STEP_S = 1e-12  # reference step for the step-error figure

# Precharge from power-up at ss: the sequencer's 64-cycle settle, then the band search's own 8-cycle settle
# before it counts, all from bias_en
REF_NS = 4.0
PRECHARGE_DEADLINE_NS = (64 + 8) * REF_NS
BIAS_START_NS = 100.0  # the bias generator is up within 95 ns of bias_en at ss
PRECHARGE_SHARE = 0.01
PRECHARGE_BAND = 0  # the sequencer's band from reset
PRECHARGE_CODE = 256
PRECHARGE_TEMP = 125.0
LINES = ("gn", "gp")
OP_STRATEGY = "noopiter gminsteps=0"  # as written in the decks' .options line

# Drift after the bypass opens (a hand run)
DRIFT_OPEN_NS = 20.0
DRIFT_SPAN_NS = 1000.0
DRIFT_WINDOW_NS = 8.0  # two reference cycles, so a pulse pair falls in each window
DRIFT_PULSE_V = 0.03


# DECK

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ring.sp"


def iunit_amps(corner):
    return 20e-6 * (corner.vdd / 0.7) / corner.res_scale


def rest_volts(corner):
    return REST_SHARE * corner.vdd


def plan_hz(band, code):
    return (1.4e9 + band * 0.23e9) * (1 + 0.25 * code / 511)


def _section(lines, title):
    """Index range of the lines under comment TITLE, up to the next blank line."""
    try:
        start = lines.index(title) + 1
    except ValueError:
        raise spice.SimulationError(f"{TEMPLATE.name}: no '{title}' section") from None
    stop = start
    while stop < len(lines) and lines[stop].strip():
        stop += 1
    return start, stop


def fill(template, corner, params, seed=None, prefix="", control=()):
    """A deck from a template in benches/: the corner's header and cells in place of header.spice and
    cells.spice, .param values set, the DAC's sources and instance from dac.PINS, CONTROL in place of the
    '* POINTS' line, and with a seed the instances under '* BLOCKS' given their mismatch draw."""
    text = Path(template).read_text()
    for name, path in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        text, count = re.subn(rf"^\.include {re.escape(name)}$", f".include {path}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{template}: '.include {name}' found {count} times")
    for name, value in params.items():
        text, count = re.subn(rf"^(\.param\b.*?\b{re.escape(name)}=)\S+",
                              lambda match: match.group(1) + f"{value:.6g}", text, flags=re.M)
        if count != 1:
            raise spice.SimulationError(f"{template}: .param {name} found {count} times")

    lines = text.splitlines()
    start, stop = _section(lines, "* DAC CODE")
    lines[start:stop] = [f"V{pin} {pin} 0 0" for pin in dac.PINS]
    start, stop = _section(lines, "* BLOCKS")
    dac_lines = [index for index in range(start, stop) if lines[index].lower().startswith("xdac ")]
    if len(dac_lines) != 1:
        raise spice.SimulationError(f"{template}: {len(dac_lines)} Xdac lines")
    words = lines[dac_lines[0]].split()
    lines[dac_lines[0]] = " ".join([words[0], *dac.PINS, *words[-6:]])
    if seed is not None:
        definitions, top = spice.Netlist(corner.netlist.read_text()).with_mismatch(lines[start:stop], seed, prefix)
        lines[start:stop] = top
        include = lines.index(f".include {corner.netlist}")
        lines.insert(include + 1, definitions)
    if control:
        if lines.count("* POINTS") != 1:
            raise spice.SimulationError(f"{template}: no single '* POINTS' line")
        at = lines.index("* POINTS")
        lines[at:at + 1] = list(control)
    return "\n".join(lines) + "\n"


def bench_step(band, code, steps=50):
    return 1 / (steps * FASTEST * plan_hz(band, code))


def bit_levels(value, width, corner):
    return [corner.vdd if (value >> bit) & 1 else 0.0 for bit in range(width)]


def deck(corner, points, seed=None, prefix="", cycles=14, steps=50, lines=None, first=0, step=None):
    """POINTS is a list of (band, code, vprop); one transient each, every waveform to its own file, numbered
    from FIRST. Each run lasts CYCLES at the slowest expected frequency, with STEPS a cycle at the fastest, or
    a fixed STEP. LINES gives the ring's and the DAC's slow nodes their start, from line_voltages at the points'
    one band."""
    control = []
    for index, (band, code, vprop) in enumerate(points, first):
        for bit, level in enumerate(bit_levels(band, 4, corner)):
            control.append(f"alter vb{bit} dc = {level}")
        for pin, level in dac.levels(code).items():
            control.append(f"alter v{pin} dc = {level * corner.vdd}")
        control.append(f"alter vrest dc = {vprop:.6f}")
        stop = SETTLE_NS * 1e-9 + cycles / (SLOWEST * plan_hz(band, code))
        point_step = step or bench_step(band, code, steps)
        control.append(f"tran {point_step:.3e} {stop:.4e} 0 {point_step:.3e} uic")
        control.append(f"wrdata point{index}.txt v(out) i(vring)")
    text = fill(TEMPLATE, corner, {"rest": rest_volts(corner)}, seed, prefix, control)
    if lines:
        # vref starts at its divider's value too, because its 200 fF settles over 10 ns. The supplies are
        # given their value as well: with uic they would start at zero, and the DAC's line capacitor, which
        # is tied to vdd, would then carry the line's whole start voltage and put the line near 1.2 V.
        supplies = {node: corner.vdd for node in ("vdd_ring", "vdd_band", "vdd_dac")}
        lines = {**lines, **supplies, "xring.vref": rest_volts(corner)}
        start = " ".join(f"v({node})={value:.6f}" for node, value in sorted(lines.items()))
        text = text.replace("\n.ic v(xring.ring1)=0\n", f"\n.ic v(xring.ring1)=0\n.ic {start}\n", 1)
    return text


def resistor_end(corner, scale):
    """CORNER with every resistor at SCALE in place of the corner's own res_scale, in a run folder of its own.
    The bench's iunit source and the ring's resistors both read res_scale from the header."""
    folder = case_folder(corner, f"res_{scale:g}")
    text, count = re.subn(r"^(\.param\s+res_scale\s*=\s*)\S+", lambda match: f"{match.group(1)}{scale:g}",
                          Path(corner.header).read_text(), flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{Path(corner.header).name}: .param res_scale found {count} times")
    header = folder / "header.spice"
    header.write_text(text)
    return dataclasses.replace(corner, res_scale=scale, header=header, folder=folder)


def range_over_spread(ends):
    """Worst lowest and highest frequency of ENDS, a map from res_scale to (band 0 at code 0, band 15 at
    code 511): the highest band 0 and the lowest band 15."""
    if not ends:
        raise ValueError("no resistor end measured")
    figures = np.array([ends[scale] for scale in sorted(ends)], dtype=float)
    if figures.ndim != 2 or figures.shape[1] != 2 or not np.all(np.isfinite(figures)) or np.any(figures <= 0):
        raise ValueError("each resistor end needs a positive, finite lowest and highest frequency")
    return float(figures[:, 0].max()), float(figures[:, 1].min())


def spread_ends(corner, seed, prefix, own):
    """(band 0 at code 0, band 15 at code 511) at each of RES_ENDS, with OWN, the corner's own table's pair,
    standing for the end that the corner already carries."""
    ends = {corner.res_scale: own}
    rest = rest_volts(corner)
    for scale in RES_ENDS:
        if abs(scale - corner.res_scale) < 1e-9:
            continue
        end = resistor_end(corner, scale)
        (low, _), (high, _) = measure(end, [(0, 0, rest), (15, 511, rest)], "ends", seed, prefix)
        ends[scale] = (low, high)
    return ends


# FILTERED LINES AT START

BAND_PATH = ("npband", "rpband", "npncopy", "rpncopy", "nnband", "rnband", "npnref", "rpnref", "nnref", "rnref",
             "nnpcopy", "rnpcopy", "npgate", "rpgate", "rfn", "cfn", "nbyn", "rfp", "cfp", "nbyp")
SLOW_NODES = ("gn", "nband", "gp", "pgate", "nref")
# With the DAC in the band path, ngspice's default search found no operating point at 3 of the 16 bands at tt
# and -40 C, and source stepping alone failed at 2 at ff and -40 C. Each band therefore has its own deck, with
# the DAC bench's 1 GOhm shunts, tried first by source stepping and then by gmin stepping.
LINE_OPTIONS = (".options rshunt=1e9 itl1=500 gmin=1e-14 noopiter gminsteps=0", ".options rshunt=1e9 itl1=500 gmin=1e-14")
DAC_NODES = ("icopy", "xdac.line")  # the DAC's 14 pF line takes about 200 ns from vdd


def band_path_only(text):
    """TEXT with the ring instance's subcircuit cut down to its band path and line filters, whose operating
    point has no ring in it. Gate leakage of the coarse devices is left out, a shift of microvolts."""
    lines = text.splitlines()
    instance = next(index for index, line in enumerate(lines) if line.lower().startswith("xring "))
    master = lines[instance].split()[-1]
    inside, body = False, []
    for line in [*lines, *Path(_included_cells(text)).read_text().splitlines()]:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == master.lower():
            inside, body = True, [" ".join([words[0], words[1] + "_lines", *words[2:]])]
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                body.append(f".ends {master}_lines")
                break
            if words and words[0].lower() in BAND_PATH:
                body.append(line)
    if not body or not body[-1].startswith(".ends"):
        raise spice.SimulationError(f"no subcircuit {master} for the ring's band path")
    # the fine diode loads the DAC, and out would float without the stages
    body[-1:-1] = [line for line in Path(_included_cells(text)).read_text().splitlines()
                   if line.split()[:1] and line.split()[0].lower() == "nnfine"][:1] + ["Rhold out vss 1meg"]
    lines[instance] = lines[instance].rsplit(" ", 1)[0] + f" {master}_lines"
    at = lines.index(next(line for line in lines if line.lower().startswith(".include ")
                          and line.split(None, 1)[1] == _included_cells(text))) + 1
    return "\n".join(lines[:at] + body + lines[at:]) + "\n"


def _included_cells(text):
    found = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include ")]
    if len(found) < 2:
        raise spice.SimulationError("the deck includes no cells")
    return found[1]


def line_voltages(corner, bands, seed=None, prefix="", extra=(), memo=False):
    """Operating point of the ring's and the DAC's slow nodes, and of the EXTRA nodes, at each of BANDS, with
    the bypass closed as in the bench, keyed by node path."""
    nodes = [f"xring.{node}" for node in SLOW_NODES] + list(DAC_NODES) + list(extra)
    for band in bands:
        control = [f"alter vb{bit} dc = {level}" for bit, level in enumerate(bit_levels(band, 4, corner))]
        control += ["op", f"write ring_lines_{band}.raw " + " ".join(f"v({node})" for node in nodes)]
        text = band_path_only(fill(TEMPLATE, corner, {"rest": rest_volts(corner)}, seed, prefix, control))
        errors = []
        for options in LINE_OPTIONS:
            deck, count = re.subn(r"^\.control$", options + "\n.control", text, count=1, flags=re.M)
            if count != 1:
                raise spice.SimulationError(f"{TEMPLATE.name}: no .control line")
            try:
                spice.run(deck, corner.folder, f"ring_lines_{band}", memo=memo)
                break
            except spice.SimulationError as error:
                errors.append(f"{options}: {error}")
        else:
            raise spice.SimulationError(f"ring_lines at band {band}: " + "; ".join(errors))
    result = {}
    for band in bands:
        data = rawfile.read(corner.folder / f"ring_lines_{band}.raw")
        missing = [node for node in nodes if f"v({node})" not in data]
        if missing:
            raise spice.SimulationError(f"ring_lines at band {band}: no " + ", ".join(missing))
        result[band] = {node: float(np.real(data[f"v({node})"][-1])) for node in nodes}
    return result


# MEASUREMENT

def frequency_and_power(path, corner):
    data = np.loadtxt(path)
    time, out, current = data[:, 0], data[:, 1], data[:, 2]
    half = corner.vdd / 2
    rising = np.nonzero((out[:-1] < half) & (out[1:] >= half))[0]
    edges = time[rising] + (half - out[rising]) * (time[rising + 1] - time[rising]) / (out[rising + 1] - out[rising])
    edges = edges[edges > SETTLE_NS * 1e-9]
    if len(edges) < MIN_EDGES:
        raise SystemExit(f"{path.name}: {len(edges)} rising edges after {SETTLE_NS} ns, {MIN_EDGES} needed")
    span = edges[-1] - edges[0]
    inside = (time >= edges[0]) & (time <= edges[-1])
    charge = np.trapezoid(current[inside], time[inside])
    return (len(edges) - 1) / span, -charge / span * corner.vdd


def settle_time(time, wave, share=PRECHARGE_SHARE, tail=100e-9):
    """Time after which WAVE stays within SHARE of its final value. The final value is the last sample, and
    WAVE must have moved less than a tenth of that band over the last TAIL seconds, else the run was too short."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3 or not np.all(np.isfinite(wave)):
        raise ValueError("a settling record needs matching, finite time and value arrays")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if time[-1] - time[0] <= tail:
        raise ValueError(f"record of {(time[-1] - time[0]) * 1e9:.1f} ns is not longer than its {tail * 1e9:g} ns tail")
    final = wave[-1]
    band = share * abs(final)
    late = time >= time[-1] - tail
    if np.ptp(wave[late]) > band / 10:
        raise ValueError(f"not settled: moves {np.ptp(wave[late]):.3g} over the last {tail * 1e9:g} ns")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    # the crossing back into the band, between the last sample outside and the next
    before, after = abs(wave[last] - final), abs(wave[last + 1] - final)
    share_of_step = (before - band) / (before - after) if before != after else 0.0
    return float(time[last] + share_of_step * (time[last + 1] - time[last]))


def rising_edges(time, wave, level):
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    rising = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[rising] + (level - wave[rising]) * (time[rising + 1] - time[rising]) / (wave[rising + 1] - wave[rising])


def drift_lsb_per_us(edges, start, span, window, lsb_hz):
    """Slope of the ring's frequency over (START, START + SPAN), in LSB a microsecond, from the mean frequency
    in each WINDOW of the rising EDGES."""
    edges = np.asarray(edges, dtype=float)
    if lsb_hz <= 0:
        raise ValueError("the LSB must be positive")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise")
    if edges[0] > start or edges[-1] < start + span:
        raise ValueError("the edges do not cover the drift span")
    count = int(round(span / window))
    if count < 3:
        raise ValueError("at least three windows are needed for a slope")
    centres, frequencies = [], []
    for index in range(count):
        low, high = start + index * window, start + (index + 1) * window
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} edges in the window at {low * 1e9:.1f} ns")
        centres.append((inside[0] + inside[-1]) / 2)
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    slope = np.polyfit(np.array(centres), np.array(frequencies), 1)[0]
    return float(slope * 1e-6 / lsb_hz)


def run_operating_points(text, folder, name):
    """Run a deck whose transients start from operating points. The deck's own strategy goes straight to
    source stepping; where that meets a singular matrix the deck runs again with gmin stepping, and then with
    ngspice's default, and only a run that leaves no warning counts."""
    strategies = [OP_STRATEGY, "noopiter", ""]
    errors = []
    for strategy in strategies:
        try:
            return spice.run(text.replace(OP_STRATEGY, strategy), folder, name)
        except spice.SimulationError as error:
            if "singular matrix" not in str(error):
                raise
            errors.append(f"{strategy or 'default'}: {error}")
    raise spice.SimulationError("no operating point strategy ran clean: " + "; ".join(errors))


def measure(corner, points, name, seed, prefix, memo=False, **run):
    """Frequency and power of each point. The points run in one deck a band, because each band's deck starts
    its filtered lines at their own operating point. MEMO lets the simulation memo supply a deck that this
    sign-off run has already simulated (spice.run)."""
    bands = sorted({band for band, _, _ in points})
    lines = line_voltages(corner, bands, seed, prefix, memo=memo)
    for band in bands:
        chosen = [index for index, point in enumerate(points) if point[0] == band]
        text = deck(corner, [points[index] for index in chosen], seed, prefix, lines=lines[band], **run)
        spice.run(text, corner.folder, f"{name}_band{band}", memo=memo)
        for order, index in enumerate(chosen):
            (corner.folder / f"point{order}.txt").replace(corner.folder / f"{name}_point{index}.txt")
    return [frequency_and_power(corner.folder / f"{name}_point{index}.txt", corner) for index in range(len(points))]


def case_folder(corner, name):
    """A run folder of its own under the corner's, with the corner's .spiceinit where there is one."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(corner.folder) / ".spiceinit"
    if init.exists():
        (folder / ".spiceinit").write_text(init.read_text())
    return folder


def static_controls(corner, band, code):
    """alter lines that set the band and DAC pins of a static-code deck."""
    control = [f"alter vb{bit} dc = {level}" for bit, level in enumerate(bit_levels(band, 4, corner))]
    return control + [f"alter v{pin} dc = {level * corner.vdd}" for pin, level in dac.levels(code).items()]


def precharge(corner):
    """Time from bias_en at which each filtered line comes within 1 % of its final value, in seconds."""
    folder = case_folder(corner, "precharge")
    control = static_controls(corner, PRECHARGE_BAND, PRECHARGE_CODE)
    text = fill(TEMPLATE.parent / "ring_precharge.sp", corner,
                {"rest": rest_volts(corner), "bias_start": BIAS_START_NS * 1e-9}, control=control)
    spice.run(text, folder, "precharge")
    return precharge_times(folder / "precharge.txt")


def precharge_times(path):
    """Settling time of each line in a wrdata file of (time, gn, gp) rows."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(LINES):
        raise ValueError(f"{Path(path).name}: {data.shape[1]} columns, {1 + len(LINES)} expected")
    return {line: settle_time(data[:, 0], data[:, 1 + index]) for index, line in enumerate(LINES)}


def drift(corner, band, code, pulse, lsb_hz):
    """Drift of the ring in LSB a microsecond over the span after the bypass opens."""
    folder = case_folder(corner, f"drift_{band}_{code}_{'pulsed' if pulse else 'rest'}")
    control = static_controls(corner, band, code)
    text = fill(TEMPLATE.parent / "ring_drift.sp", corner,
                {"rest": rest_volts(corner), "pulse": pulse, "open": DRIFT_OPEN_NS * 1e-9}, control=control)
    run_operating_points(text, folder, "drift")
    data = np.loadtxt(folder / "drift.txt")
    edges = rising_edges(data[:, 0], data[:, 1], corner.vdd / 2)
    start = (DRIFT_OPEN_NS + 40.0) * 1e-9  # past the pulses' start at 50 ns
    return drift_lsb_per_us(edges, start, (DRIFT_SPAN_NS - 40.0) * 1e-9, DRIFT_WINDOW_NS * 1e-9, lsb_hz)


def bypass_offset(corner, band, code):
    """Frequency with the bypass open less that with it closed, each from its own operating point, in Hz."""
    points = [(band, code, rest_volts(corner))] * 2
    text = deck(corner, points, cycles=40, steps=50).replace(" uic\n", "\n")
    # the second point opens the bypass before its operating point
    text = text.replace("tran", "alter vbyp dc = 0\ntran", 2).replace("alter vbyp dc = 0\ntran", "tran", 1)
    run_operating_points(text, corner.folder, "bypass_offset")
    closed, opened = (frequency_and_power(corner.folder / f"point{index}.txt", corner)[0] for index in range(2))
    return opened - closed


def main():
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.ring_bench")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed (nominal devices without it)")
    parser.add_argument("--prefix", default="", help="hierarchical path above Xband, Xdac and Xring for the draw")
    parser.add_argument("--drift", nargs=2, type=int, metavar=("BAND", "CODE"),
                        help="only the drift after the bypass opens and the bypass offset, at BAND and CODE")
    args = parser.parse_args()
    corner = spice.corner_from_env()
    spice.below_loop()
    rest = rest_volts(corner)
    if args.drift:
        report_drift(corner, *args.drift)
        return
    # The precharge run, at the ss corner's own temperature, is the bench's longest deck and needs nothing
    # of the others, so it runs beside them in its own folder.
    with ThreadPoolExecutor(1) as beside:
        charging = beside.submit(precharge, corner) if precharge_corner(corner) else None
        measure_all(args, corner, rest, charging)


def precharge_corner(corner):
    return corner.name == "ss" and corner.temp >= PRECHARGE_TEMP


def measure_all(args, corner, rest, charging):
    # Every band at both code ends
    points = [(band, code, rest) for band in range(16) for code in (0, 511)]
    try:
        results = measure(corner, points, "ring_bands", args.seed, args.prefix)
    except spice.SimulationError as error:
        raise SystemExit(f"ring_bands: {error}")
    low = np.array([results[2 * band][0] for band in range(16)])
    high = np.array([results[2 * band + 1][0] for band in range(16)])
    overlap = min((high[band] - low[band + 1]) / (high[band] - low[band]) * 100 for band in range(15))

    # Range over the resistors' spread
    try:
        ends = spread_ends(corner, args.seed, args.prefix, (low[0], high[15]))
    except spice.SimulationError as error:
        raise SystemExit(f"ring_ends: {error}")
    lowest, highest = range_over_spread(ends)

    # Step error at band 0, code 0, at the typical corner alone to save the 1 ps run elsewhere
    fine = None
    if corner.name == "tt":
        try:
            (fine, _), = measure(corner, [(0, 0, rest)], "step_fine", args.seed, args.prefix, step=FINE_STEP_S)
        except spice.SimulationError as error:
            raise SystemExit(f"ring_step: {error}")

    # Gain and LSB near the target
    middle = (low + high) / 2
    chosen = int(np.argmin(abs(middle - TARGET_GHZ * 1e9)))
    points = [(chosen, LSB_CODES[0], rest), (chosen, LSB_CODES[1], rest),
              (chosen, LSB_CODES[0], rest + KP_STEP_V), (chosen, LSB_CODES[0], rest - KP_STEP_V)]
    try:
        (f_mid, power), (f_lsb, _), (f_up, _), (f_down, _) = measure(corner, points, "ring_gain", args.seed,
                                                                      args.prefix, cycles=20, steps=100)
    except spice.SimulationError as error:
        raise SystemExit(f"ring_gain: {error}")
    kp = (f_up - f_down) / (2 * KP_STEP_V) / f_mid
    lsb = (f_lsb - f_mid) / f_mid / (LSB_CODES[1] - LSB_CODES[0]) * 100

    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, iunit {iunit_amps(corner) * 1e6:.2f} uA"
          + (f", mismatch seed {args.seed}" if args.seed is not None else ", nominal devices"))
    print("band   code 0 GHz   code 511 GHz   step to next band, % of f")
    for band in range(16):
        step = f"{(low[band + 1] - low[band]) / low[band] * 100:6.2f}" if band < 15 else "     -"
        print(f"{band:4d}   {low[band] / 1e9:10.3f}   {high[band] / 1e9:12.3f}   {step}")
    (corner.folder / "tuning.csv").write_text("band,code_0_hz,code_511_hz\n" + "".join(
        f"{band},{low[band]:.6e},{high[band]:.6e}\n" for band in range(16)))
    print(f"gain point: band {chosen}, code {LSB_CODES[0]}, {f_mid / 1e9:.3f} GHz")
    print("band 0 at code 0 and band 15 at code 511 over the resistors' spread")
    print("res_scale   band 0 GHz   band 15 GHz")
    for scale in sorted(ends):
        note = "   corner's own" if abs(scale - corner.res_scale) < 1e-9 else ""
        print(f"{scale:9.2f}   {ends[scale][0] / 1e9:10.4f}   {ends[scale][1] / 1e9:11.4f}{note}")
    print(f"low_ghz is the highest band 0 and high_ghz the lowest band 15 over res_scale "
          + ", ".join(f"{scale:g}" for scale in sorted(ends)))
    print(f"low_ghz = {lowest / 1e9:.4f}")
    print(f"high_ghz = {highest / 1e9:.4f}")
    if fine is not None:
        print(f"step error at band 0, code 0: {bench_step(0, 0) * 1e12:.2f} ps step {low[0] / 1e9:.5f} GHz, "
              f"{FINE_STEP_S * 1e12:g} ps step {fine / 1e9:.5f} GHz")
        print(f"step_error_pct = {(low[0] - fine) / fine * 100:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"kp_per_v = {kp:.4f}")
    print(f"lsb_pct = {lsb:.5f}")
    print(f"ring_power_mw = {power * 1e3:.4f}")
    if not (np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0)):
        print("bands are not monotonic", file=sys.stderr)

    # Precharge from power-up, at the ss corner's own temperature
    if charging is not None:
        try:
            times = charging.result()
        except (spice.SimulationError, ValueError) as error:
            raise SystemExit(f"precharge: {error}")
        print(f"precharge from bias_en, iunit on at {BIAS_START_NS:g} ns, band {PRECHARGE_BAND}, "
              f"band search counts at {PRECHARGE_DEADLINE_NS:g} ns")
        for line, moment in times.items():
            print(f"precharge_{line}_ns = {moment * 1e9:.1f}")
        late = [line for line, moment in times.items() if moment * 1e9 > PRECHARGE_DEADLINE_NS]
        if late:
            print("lines not within 1 % when the band search counts: " + ", ".join(late), file=sys.stderr)


def report_drift(corner, band, code):
    try:
        (f_mid, _), (f_lsb, _) = measure(corner, [(band, LSB_CODES[0], rest_volts(corner)),
                                                   (band, LSB_CODES[1], rest_volts(corner))],
                                         "drift_lsb", None, "", cycles=20, steps=100)
        lsb_hz = (f_lsb - f_mid) / (LSB_CODES[1] - LSB_CODES[0])
        offset = bypass_offset(corner, band, code)
        rest = drift(corner, band, code, 0.0, lsb_hz)
        pulsed = drift(corner, band, code, DRIFT_PULSE_V, lsb_hz)
    except (spice.SimulationError, ValueError) as error:
        raise SystemExit(f"drift: {error}")
    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C, band {band}, code {code}, "
          f"LSB {lsb_hz / 1e6:.4f} MHz")
    print(f"bypass_offset_lsb = {offset / lsb_hz:.3f}")
    print(f"drift_rest_lsb_per_us = {rest:.4f}")
    print(f"drift_pulsed_lsb_per_us = {pulsed:.4f}")


if __name__ == "__main__":
    main()
