import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "phorvel_ctrl"
CASE_MODULE = "phorvel.logic_cases"

PERIOD_S = 4e-9
SETTLED_S = 20e-12                      # |error| under this counts as settled
HOLD_CYCLES = 200                       # cycles run on after lock, over which the settle must hold
COLD_START_LIMIT = 2500                 # 10 us
RELOCK_LIMIT = 500                      # 2 us
STEP_SETTLE_CYCLES = 400
SETTLING_SPANS = 3                      # with the lines settling, the hold lasts this many of the slowest line's tau
STEP_BEFORE_CYCLES = 10                 # the phase before a step is their mean
MEMORY_BYTES = 4 << 30                  # a runaway model stops here rather than starving the machine
LONG_LOCK_CYCLES = 100_000
BUDGET_JITTER_S = 3.2e-12               # the jitter budget's total at 4 GHz, as the sampler's input

CASE_NAMES = [f"cold_start_n{n}" for n in range(8, 17)] + [
    "unreachable_n", "bands_near_target", "window_phase", "drift_step_0p6", "drift_step_1p8", "coarse_step",
    "fb_dither", "ndiv_back_to_back", "buffer_enable", "late_release", "heated_change", "long_lock",
    "bypass_settle", "relock_steps", "gear_handover", "settling_n_change", "bringup"]


class HarnessError(RuntimeError):
    pass


class NotSettled(HarnessError):
    """The loop did not settle within the run; reach_s is the longest settle time the run could have shown."""

    def __init__(self, reach_s):
        super().__init__(f"not settled within {reach_s * 1e6:.3f} us")
        self.reach_s = reach_s


# MEASUREMENT

def settle_time(errors, period_s=PERIOD_S, limit_s=SETTLED_S, held=HOLD_CYCLES // 2):
    """Seconds from the first entry until |error| stays under limit_s to the end, or None.

    An entry of None is a cycle with no phase comparison and counts as unsettled. The settled stretch must
    last at least `held` cycles, so a run that ends just as the error dips under the limit is not settled.
    """
    if len(errors) == 0:
        raise ValueError("no errors to judge")
    for error in errors:
        if error is not None and not (isinstance(error, (int, float)) and math.isfinite(error)):
            raise ValueError(f"error entry {error!r} is not a number")
    start = len(errors)
    for index in range(len(errors) - 1, -1, -1):
        if errors[index] is None or abs(errors[index]) >= limit_s:
            break
        start = index
    if len(errors) - start < held:
        return None
    return start * period_s


def worst(values):
    """Largest magnitude with its sign, of a list that must hold numbers only."""
    if len(values) == 0:
        raise ValueError("no values")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{value!r} is not a number")
    return max(values, key=abs)


# LINE SETTLING

def settling_cycles(lines, period_s=PERIOD_S):
    """Cycles that SETTLING_SPANS of the slowest line's time constants take."""
    if not lines:
        raise ValueError("no lines in the settling table")
    return math.ceil(SETTLING_SPANS * max(line.tau_s for line in lines.values()) / period_s - 1e-6)


def last_opening(records, from_edge=0):
    """Edge of the last bypass opening at or after from_edge (byp falling, or low on from_edge), or None."""
    opened = None
    before = None
    for record in records:
        if record["edge"] < from_edge:
            continue
        byp = record.get("byp")
        if byp not in (0, 1):
            raise ValueError(f"edge {record['edge']}: byp is {byp!r}")
        if byp == 0 and before != 0:
            opened = record["edge"]
        before = byp
    return opened


# GEAR HAND-OVER

ACQUIRE, GEAR, TRACK = range(3)         # the integral path's phase as the logic encodes it
HANDOVER_FIELDS = ("pfd_en", "phase", "shift", "acc")


def _known(record, fields=HANDOVER_FIELDS):
    for name in fields:
        value = record.get(name)
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"edge record {name} is {value!r}, not a number")


def gear_starts(records):
    """(shift before, shift after, accumulator) at every edge, with the loop closed, on which a gear or tracking
    started. The accumulator is in LSB, fraction included, as it stood just after that edge."""
    if len(records) < 2:
        raise ValueError("fewer than two edge records")
    starts = []
    for before, record in zip(records, records[1:]):
        if not before.get("pfd_en"):
            continue
        _known(before)
        _known(record)
        if record["phase"] in (GEAR, TRACK) and (record["phase"], record["shift"]) != (before["phase"], before["shift"]):
            starts.append((before["shift"], record["shift"], record["acc"]))
    return starts


def settled_code(records, cycles):
    """Mean accumulator over the last `cycles` records, and its change from the mean over the `cycles` before.
    Every one of those records must be in tracking."""
    if cycles < 1 or len(records) < 2 * cycles:
        raise ValueError(f"{len(records)} edge records, {2 * cycles} needed")
    tail = records[-2 * cycles:]
    for record in tail:
        _known(record, ("phase", "acc"))
        if record["phase"] != TRACK:
            raise ValueError("the integral path left tracking while the code settled")
    earlier = sum(record["acc"] for record in tail[:cycles]) / cycles
    settled = sum(record["acc"] for record in tail[cycles:]) / cycles
    return settled, settled - earlier


def limit_cycle_lsb(g, shift, delay=None):
    """Peak code excursion of a gear's limit cycle: bb turns 1/g cycles after the code crosses its settled value,
    and the turn reaches the code `delay` cycles later, at 2^-shift LSB a cycle."""
    from phorvel import model

    if not (isinstance(g, (int, float)) and 0 < g <= 1):
        raise ValueError(f"proportional gain {g!r} outside (0, 1]")
    delay = model.INTEGRAL_DELAY if delay is None else delay
    return 2.0 ** -shift * (1 / g + delay)


def handover_bound(g, shift):
    """Largest code error that the mean of a maximum and a minimum can leave when neither lies beyond the limit
    cycle's peak: half the peak. A hand-over at one extreme can leave the whole peak."""
    return limit_cycle_lsb(g, shift) / 2


def worst_share(rows):
    """The (label, error, bound) row whose error is the largest share of its bound."""
    if len(rows) == 0:
        raise ValueError("no rows")
    for label, error, bound in rows:
        if not (isinstance(error, (int, float)) and math.isfinite(error)) or not (isinstance(bound, (int, float))
                                                                                  and bound > 0):
            raise ValueError(f"row {label!r}: error {error!r}, bound {bound!r}")
    return max(rows, key=lambda row: abs(row[1]) / row[2])


# COARSE SWAP

def coarse_swap(counts, before):
    """(first, end, after) of a coarse swap in a coarse count a cycle that starts at `before`: the index of the
    first other count, the index just past the last count of `before`, and the count moved to, which must be
    one away and the only other count. None if the count never moves."""
    if len(counts) == 0:
        raise ValueError("no coarse counts")
    for count in counts:
        if count is None or isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"coarse count {count!r} is not a whole number")
    if counts[0] != before:
        raise ValueError(f"the coarse count starts at {counts[0]}, not {before}")
    moved = [index for index, count in enumerate(counts) if count != before]
    if not moved:
        return None
    first = moved[0]
    after = counts[first]
    if abs(after - before) != 1:
        raise ValueError(f"the coarse count went {before} -> {after}")
    others = sorted({count for count in counts} - {before, after})
    if others:
        raise ValueError(f"the coarse count took {others} besides {before} and {after}")
    end = max(index for index, count in enumerate(counts) if count == before) + 1
    return first, end, after


def coarse_error_code(code, coarse, reference, error_lsb):
    """The code that the DAC's current stands for at coarse count `coarse`, when each coarse count above
    `reference` adds error_lsb. The sign is the DAC bench's: a coarse step up with the fine count 32 lower gives
    error_lsb more current, so a negative error gives less on a step up and more on a step down."""
    for name, value in (("code", code), ("error", error_lsb)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a number")
    for name, value in (("coarse count", coarse), ("reference count", reference)):
        if value is None or isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{name} {value!r} is not a whole number")
    return code + error_lsb * (coarse - reference)


def past_old_cells(error_lsb, upward):
    """True when a coarse error (the DAC bench's sign) makes the integral path move the code past the end of
    the old count's fine cells, which is the direction of the step: less current on a step up, more on a
    step down. The other sign moves the code back towards the other threshold instead."""
    if error_lsb is None or isinstance(error_lsb, bool) or not isinstance(error_lsb, (int, float)) \
            or not math.isfinite(error_lsb) or error_lsb == 0:
        raise ValueError(f"coarse error {error_lsb!r} is not a non-zero number")
    if not isinstance(upward, bool):
        raise ValueError(f"step direction {upward!r} is not a bool")
    code_move = -error_lsb if upward else error_lsb
    return (code_move > 0) == upward


# RUNS

def run(tests, blocks, folder, settings=None):
    """Runs the named cocotb tests in their own process and build folder; returns name -> result."""
    from phorvel import model

    if not isinstance(blocks, model.Blocks):
        raise HarnessError(f"blocks must be model.Blocks, not {type(blocks).__name__}")
    try:
        blocks.check()
    except model.ModelError as error:
        raise HarnessError(f"blocks: {error}") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_path = folder / "blocks.json"
    blocks.to_json(blocks_path)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    job = {"tests": list(tests), "blocks": str(blocks_path), "settings": settings or {},
           "results": str(results), "build": str(folder / "build")}
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(job, indent=1))

    with open(folder / "cocotb.log", "w") as log:
        process = subprocess.run([sys.executable, "-m", "phorvel.harness", str(job_path)], cwd=folder,
                                 stdout=log, stderr=subprocess.STDOUT, env=process_env(),
                                 preexec_fn=limit_memory)
    if not results.exists():
        raise HarnessError(f"no results from the cocotb run (exit {process.returncode}), see {folder / 'cocotb.log'}")
    found = json.loads(results.read_text())
    missing = [name for name in tests if name not in found]
    for name in missing:
        found[name] = {"passed": False, "message": "did not run to its end", "figures": {}}
    return found


def limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_BYTES, MEMORY_BYTES))


def process_env():
    env = dict(os.environ)
    paths = [str(ROOT)]
    env["PYTHONPATH"] = os.pathsep.join(paths + [env["PYTHONPATH"]] if env.get("PYTHONPATH") else paths)
    return env


def simulate(job_path):
    from cocotb_tools.runner import get_runner

    job = json.loads(Path(job_path).read_text())
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=job["build"], timescale=("1ps", "1ps"), always=True,
                 build_args=["-g2012"])
    runner.test(hdl_toplevel=TOP, test_module=CASE_MODULE, testcase=job["tests"], build_dir=job["build"],
                test_dir=Path(job_path).parent, extra_env={"PHORVEL_LOGIC_JOB": str(job_path),
                                                            "COCOTB_RANDOM_SEED": "1"})


def figure(result, name):
    if not result["passed"] or result["figures"].get(name) is None:
        if result["figures"].get("reach_s") is not None:
            raise NotSettled(result["figures"]["reach_s"])
        raise HarnessError(f"run failed: {result['message']}")
    return result["figures"][name]


def settling_settings(settling):
    from phorvel import model

    return {} if settling is None else {"settling": model.settling_to_json(settling)}


def cold_start(blocks, n, folder, settling=None):
    """Seconds from reset release to |error| < 20 ps held. With a line table the hold lasts until
    SETTLING_SPANS of the slowest line's time constants have passed since the bypass opened."""
    results = run(["cold_start"], blocks, folder, {"n": n, **settling_settings(settling)})
    return figure(results["cold_start"], "seconds")


def relock(blocks, n_from, n_to, folder, settling=None):
    """Seconds from the NDIV write to |error| < 20 ps held, with the hold of cold_start."""
    results = run(["relock"], blocks, folder, {"n_from": n_from, "n_to": n_to, **settling_settings(settling)})
    return figure(results["relock"], "seconds")


STATE_FIELDS = ("acc_lsb", "extreme_lsb", "residue", "phase", "gear", "dwell", "apart", "bb_last", "bb_q", "vprop_v",
                "fb_error_s")


def check_state(state):
    """A starting state as loop.step_state gives it: every field a finite number, the registers whole."""
    if not isinstance(state, dict) or set(state) != set(STATE_FIELDS):
        raise HarnessError(f"a starting state needs exactly {', '.join(STATE_FIELDS)}")
    for name, value in state.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HarnessError(f"starting state {name} is {value!r}, not a number")
        if not name.endswith(("_lsb", "_v", "_s")) and (value != int(value) or value < 0):
            raise HarnessError(f"starting state {name} is {value!r}, not a register's value")
    return state


def phase_step(blocks, n, band, code, step_s, cycles, folder, acquire_shift=4, track_shift=10,
               settle_cycles=STEP_SETTLE_CYCLES, state=None):
    """Override preset, settle_cycles from the release, then every reference edge moves step_s late. Returns
    the change of phase error over the next cycles from its mean over the STEP_BEFORE_CYCLES before the step.
    With a STATE (check_state), the cycle before the step imposes it about the model's own lock."""
    settings = {"n": n, "band": band, "code": code, "step_s": step_s, "cycles": cycles,
                "acquire_shift": acquire_shift, "track_shift": track_shift, "settle_cycles": settle_cycles}
    if state is not None:
        settings["state"] = check_state(dict(state))
    results = run(["phase_step"], blocks, folder, settings)
    before = figure(results["phase_step"], "before_s")
    return [error - before for error in figure(results["phase_step"], "errors_s")]


def run_cases(blocks, folder, names=None):
    """Logic-bench cases, name -> (passed, message)."""
    names = list(names or CASE_NAMES)
    results = run(names, blocks, folder, None)
    return {name: (results[name]["passed"], results[name]["message"]) for name in names}


if __name__ == "__main__":
    simulate(sys.argv[1])
