import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from phorvel import measure, rawfile, spice

FREQUENCIES_GHZ = (0.9, 2.0, 4.0, 5.0, 6.5)
MODULI = (8, 9, 15, 16)
PERIODS = 3  # fb periods a point, the restart's first included
# A mismatch sample counts the restart and one period after it. The chain is in the same state at every fb
# edge, so a third period repeats the second, and dropping it keeps 20 samples inside the bench's time-out.
SAMPLE_PERIODS = 2
HOLD_CYCLES = 3  # input cycles with en low before each restart
RUN_EXTRA = 0.25  # each run goes on for this share of N past the last expected fb edge
EN_PHASE = 0.25  # en rises and falls this share of an input period after an input rising edge
STEPS = 50  # time steps an input cycle, at most the first of MAX_STEPS_PS
# At -40 C ngspice can stop with 'timestep too small' as cell 0's end-of-cycle flop switches, at steps that
# run clean at 125 C. Such a transient is rerun at the next finer step, and only a clean run is measured.
MAX_STEPS_PS = (5.0, 3.0, 1.5)
CLOCK_EDGE_PS = 15.0
PIN_EDGE_PS = 20.0
RAMP_PS = 100.0
SOURCE_OHMS = 1e3
FB_FARADS = 3e-15
KEY_POINT = (4.0, 16)  # restart, delay and power
DIVIDER_LINE = "Xdiv in n0 n1 n2 n3 n4 en fb vdd_div 0 phorvel_divider"
# Mismatch samples run only when asked (make mismatch), because each sample repeats the whole sweep
SEEDS_VARIABLE = "PHORVEL_DIVIDER_SEEDS"
PROCESSES = 3  # ngspice runs at once over the samples


def restart_count(modulus):
    """Input rising edges from en's rise to the one that launches the first fb rising edge, as designed."""
    return modulus


# SCHEDULE

class Point:
    def __init__(self, modulus, start, stop):
        self.modulus = modulus
        self.start, self.stop = start, stop  # en's scheduled rise and fall, s


def schedule(ghz, periods=PERIODS):
    """The points of one transient, the n word changes as (time, word), the first input rising edge and the
    stop time. n changes with en low, a quarter of an input cycle away from any input edge."""
    period = 1e-9 / ghz
    first = RAMP_PS * 1e-12 + period
    points, words = [], []
    cycle = 0
    for modulus in MODULI:
        words.append((first + (cycle + 1.25) * period if cycle else 0.0, modulus))
        cycle += HOLD_CYCLES
        length = int(np.ceil((periods + RUN_EXTRA) * modulus))
        points.append(Point(modulus, first + (cycle + EN_PHASE) * period, first + (cycle + length + EN_PHASE) * period))
        cycle += length
    return points, words, first, first + (cycle + HOLD_CYCLES) * period


# DECK

def _pwl(points):
    return " ".join(f"{time * 1e12:.3f}p {level}" for time, level in points)


def pin_levels(changes, high, edge):
    """PWL points of a logic pin that rises with the supply to its first level and then takes each later
    (time, level) change with an edge of EDGE seconds; levels are 0 or 1."""
    state = changes[0][1]
    points = [(0.0, 0), (RAMP_PS * 1e-12, high if state else 0)]
    for time, level in changes[1:]:
        if level != state:
            points += [(time - edge / 2, high if state else 0), (time + edge / 2, high if level else 0)]
            state = level
    return points


def seeds_from_env(environ=os.environ):
    """Mismatch seeds 1 to K from PHORVEL_DIVIDER_SEEDS=K, or none when it is unset."""
    text = environ.get(SEEDS_VARIABLE, "").strip()
    if not text:
        return []
    count = int(text)
    if count < 1:
        raise ValueError(f"{SEEDS_VARIABLE} must be a positive count, not {text}")
    return list(range(1, count + 1))


def divider_lines(corner, seed):
    """The divider's instance, with a mismatch copy of its devices for SEED, as the loop run draws them."""
    if seed is None:
        return "", [DIVIDER_LINE]
    definitions, top = spice.Netlist(corner.netlist.read_text()).with_mismatch([DIVIDER_LINE], seed, prefix="xpll")
    return definitions, top


def deck(corner, ghz, stem, max_step_ps=MAX_STEPS_PS[0], seed=None, periods=PERIODS):
    definitions, divider = divider_lines(corner, seed)
    points, words, first, stop = schedule(ghz, periods)
    period = 1e-9 / ghz
    vdd = f"{corner.vdd:g}"
    edge = PIN_EDGE_PS * 1e-12
    step = min(period / STEPS, max_step_ps * 1e-12)
    en_changes = [(0.0, 0)] + sorted([(point.start, 1) for point in points] + [(point.stop, 0) for point in points])
    lines = [
        f"* divider bench {corner.name} {ghz:g} GHz",
        f".include {corner.header}",
        f".include {corner.netlist}",
        spice.SWITCHING_OPTIONS,
        "",
        "* SUPPLIES",
        f"Vdiv vdd_div 0 PWL(0 0 {RAMP_PS:g}p {vdd})",
        f"Vdrv vdd_drv 0 PWL(0 0 {RAMP_PS:g}p {vdd})",
        "",
        "* INPUT, AS THE RING'S LEVEL-RESTORE STAGE",
        # The source falls at each scheduled edge, so the divider's input rises there plus the stage delay.
        f"Vclk clk_src 0 PULSE({vdd} 0 {first:.6e} {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p "
        f"{period / 2 - CLOCK_EDGE_PS * 1e-12:.6e} {period:.6e})",
        f"Rclk clk_src clk_gate {SOURCE_OHMS:g}",
        "Cw_clk_gate clk_gate 0 {0.5f*wire_scale}",
        "Ndrv_p in clk_gate vdd_drv vdd_drv pmos_lvt l=20n nfin=8",
        "Ndrv_n in clk_gate 0 0 nmos_lvt l=20n nfin=4",
        "Cw_in in 0 {1f*wire_scale}",
        "* output buffer's input gate",
        "Nbuf_p buf_x in vdd_drv vdd_drv pmos_rvt l=20n nfin=2",
        "Nbuf_n buf_x in 0 0 nmos_rvt l=20n nfin=3",
        "Cbuf_x buf_x 0 {0.15f*wire_scale}",
        "",
        "* LOGIC PINS THROUGH 1 KOHM",
        f"Ven en_src 0 PWL({_pwl(pin_levels(en_changes, vdd, edge))})",
        f"Ren en_src en {SOURCE_OHMS:g}",
        "Cw_en en 0 {0.5f*wire_scale}",
    ]
    for bit in range(5):
        changes = [(time, (word >> bit) & 1) for time, word in words]
        lines += [f"Vn{bit} n{bit}_src 0 PWL({_pwl(pin_levels(changes, vdd, edge))})",
                  f"Rn{bit} n{bit}_src n{bit} {SOURCE_OHMS:g}",
                  f"Cw_n{bit} n{bit} 0 {{0.5f*wire_scale}}"]
    lines += [
        "",
        "* DIVIDER AND LOAD",
        definitions,
        *divider,
        f"Cfb fb 0 {FB_FARADS:g}",
        "",
        ".control",
        "set filetype=binary",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"write {stem}.raw v(in) v(fb) v(en) i(vdiv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), points, first


# MEASUREMENT

def cycle_counts(in_edges, fb_edges, start, stop):
    """Input rising edges from START to the first fb rising edge after it, then from each fb rising edge to the
    next, for the fb edges in (START, STOP). An fb edge must follow its input edge by less than one input
    period, so the input edges between two markers are the ones that ran the divider between them."""
    inputs = np.sort(_edges("in_edges", in_edges))
    outputs = _edges("fb_edges", fb_edges)
    if not stop > start:
        raise ValueError("stop must be after start")
    outputs = np.sort(outputs[(outputs > start) & (outputs < stop)])
    markers = np.concatenate(([start], outputs))
    return np.array([np.count_nonzero((inputs > low) & (inputs < high)) for low, high in zip(markers, markers[1:])],
                    dtype=int)


def wrong_periods(counts, first, modulus, periods):
    """Periods whose input-cycle count differs from the design (FIRST for the restart, then MODULUS), with each
    fb edge missing from, or added to, the PERIODS expected counted as one more."""
    counts = list(counts)
    expected = [first] + [modulus] * (periods - 1)
    wrong = sum(count != want for count, want in zip(counts, expected))
    return wrong + abs(len(counts) - periods)


def launch_delays(in_edges, fb_edges):
    """Time from the last input rising edge before each fb rising edge to that edge."""
    inputs = np.sort(_edges("in_edges", in_edges))
    outputs = _edges("fb_edges", fb_edges)
    index = np.searchsorted(inputs, outputs) - 1
    if outputs.size == 0 or np.any(index < 0):
        raise ValueError("an fb edge has no input edge before it")
    return outputs - inputs[index]


def held_edges(fb_edges, runs, settle):
    """fb rising edges after SETTLE that fall outside every (start, stop) run, that is while en is low."""
    outputs = _edges("fb_edges", fb_edges)
    outputs = outputs[outputs > settle]
    inside = np.zeros(outputs.size, dtype=bool)
    for start, stop in runs:
        inside |= (outputs > start) & (outputs < stop)
    return int(np.count_nonzero(~inside))


def _edges(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a one-dimensional list of finite times")
    return array


# BENCH

WAVES = ("time", "v(in)", "v(fb)", "v(en)", "i(vdiv)")


def analyse(wave, vdd, moduli, first, period, periods=PERIODS):
    """Counts, wrong periods and fb delay of every run in one transient, one run for each en pulse, with the
    moduli in the order run. FIRST is the first input rising edge and PERIOD the input period."""
    missing = [name for name in WAVES if name not in wave]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the waveforms")
    time = wave["time"]
    half = vdd / 2
    in_edges = measure.crossings(time, wave["v(in)"], half)
    fb_edges = measure.crossings(time, wave["v(fb)"], half)
    en_rise = measure.crossings(time, wave["v(en)"], half)
    en_fall = measure.crossings(time, wave["v(en)"], half, "fall")

    planned = int((time[-1] - first) / period)
    if in_edges.size < planned or en_rise.size != len(moduli) or en_fall.size != len(moduli):
        raise ValueError(f"{in_edges.size} input edges ({planned} planned), {en_rise.size} en rises and "
                         f"{en_fall.size} en falls ({len(moduli)} planned): the run is short or the stimulus broken")

    results = []
    for modulus, start, stop in zip(moduli, en_rise, en_fall):
        inside = fb_edges[(fb_edges > start) & (fb_edges < stop)]
        if inside.size == 0:
            raise ValueError(f"no fb edge at N = {modulus}")
        counts = cycle_counts(in_edges, fb_edges, start, stop)
        results.append(dict(modulus=modulus, counts=counts, edges=inside,
                            wrong=wrong_periods(counts, restart_count(modulus), modulus, periods),
                            delay=float(np.mean(launch_delays(in_edges, inside)))))
    held = held_edges(fb_edges, list(zip(en_rise, en_fall)), first + HOLD_CYCLES * period)
    return dict(results=results, held=held)


def run_frequency(corner, ghz, seed=None, periods=PERIODS):
    stem = f"divider_{ghz:g}ghz".replace(".", "p") + (f"_seed{seed:02d}" if seed is not None else "")
    for attempt, max_step_ps in enumerate(MAX_STEPS_PS):
        text, points, first = deck(corner, ghz, stem, max_step_ps, seed, periods)
        try:
            spice.run(text, corner.folder, stem)
            break
        except spice.SimulationError as error:
            log = (corner.folder / f"{stem}.log").read_text(errors="replace")
            if attempt == len(MAX_STEPS_PS) - 1 or "timestep too small" not in log.lower():
                raise SystemExit(f"{stem}: {error}")
            print(f"{stem}: time step too small at {max_step_ps:g} ps, rerun at {MAX_STEPS_PS[attempt + 1]:g} ps")
    try:
        wave = rawfile.read(corner.folder / f"{stem}.raw")
        run = analyse(wave, corner.vdd, [point.modulus for point in points], first, 1e-9 / ghz, periods)
    except (ValueError, OSError) as error:
        raise SystemExit(f"{stem}: {error}")
    return dict(run, time=wave["time"], current=wave["i(vdiv)"])


def sample_errors(corner, seed, ghz):
    run = run_frequency(corner, ghz, seed, SAMPLE_PERIODS)
    return sum(result["wrong"] for result in run["results"]) + run["held"]


def seed_sweep(corner, seeds):
    """Count errors of every mismatch sample over the whole sweep, printed a sample a line. Each transient is
    a job of its own, the lowest frequency (the longest) first, so that the pool ends together."""
    jobs = [(seed, ghz) for ghz in sorted(FREQUENCIES_GHZ) for seed in seeds]
    with ThreadPoolExecutor(PROCESSES) as pool:
        counts = list(pool.map(lambda job: sample_errors(corner, *job), jobs))
    errors = {seed: 0 for seed in seeds}
    for (seed, _), count in zip(jobs, counts):
        errors[seed] += count
    for seed in seeds:
        print(f"seed {seed:2d}: {errors[seed]} periods of the wrong length", flush=True)
    worst = max(errors, key=lambda seed: (errors[seed], -seed))
    print(f"mismatch_count_errors = {errors[worst]}")
    print(f"mismatch_worst_seed = {worst}")
    return errors


def main():
    corner = spice.corner_from_env()
    spice.below_loop()
    corner.folder.mkdir(parents=True, exist_ok=True)
    seeds = seeds_from_env()
    print(f"corner {corner.name}, {corner.vdd:.3f} V, {corner.temp:g} C: input cycles per fb period, the first "
          f"from en's rise, designed {restart_count(16)} for the first at N = 16 and N for every other")
    print(" GHz    N   counts        wrong   fb delay ps")
    total = 0
    key = power = None
    for ghz in FREQUENCIES_GHZ:
        run = run_frequency(corner, ghz)
        for result in run["results"]:
            counts = " ".join(f"{count:2d}" for count in result["counts"])
            print(f"{ghz:4.1f}  {result['modulus']:3d}   {counts:12s}  {result['wrong']:5d}   "
                  f"{result['delay'] * 1e12:8.1f}")
            total += result["wrong"]
            if (ghz, result["modulus"]) == KEY_POINT:
                key = result
                if result["edges"].size < 2:
                    raise SystemExit("fewer than two fb edges at the power point")
                power = measure.mean_power(run["time"], run["current"], corner.vdd, result["edges"][0],
                                           result["edges"][-1])
        if run["held"]:
            print(f"{ghz:4.1f}  fb rose {run['held']} times while en was low")
            total += run["held"]

    print(f"count_errors = {total}")
    print(f"restart_cycles = {key['counts'][0]}")
    print(f"fb_delay_ps = {key['delay'] * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    if seeds:
        print(f"{len(seeds)} mismatch samples of the divider (sigma 15 mV/sqrt(fins) a device), each at every "
              f"frequency and N above, over the restart and {SAMPLE_PERIODS - 1} period after it")
        seed_sweep(corner, seeds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
