import argparse
import json
import os
import queue
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from phorvel import settle_bench, wire_study

CONFIG = Path("signoff/phorvel.toml")
OUT = Path("build/solver_study")
BENCH = ("settle", "--corner", "ss", "--at", "temp=125")
RUN_FOLDER = Path("build/signoff/phorvel.sim.settle")
OP_WORDS = "noopiter gminsteps=0"

# The bench's own time-out is 30 minutes, and the study's runs end at their simulated length, not a clock. The
# wrapper configuration includes the project's and only sets patience, which stretches every time-out.
PATIENCE = 6


@dataclass(frozen=True)
class Case:
    name: str
    reltol: str
    method: str = "trap"
    chgtol: str = ""

    @property
    def options(self):
        """The check deck's .options words, None for the deck's own line."""
        if self.name == "reltol1e-5":
            return None
        words = [f"method={self.method}", "klu", f"reltol={self.reltol}"]
        words += [f"chgtol={self.chgtol}"] * bool(self.chgtol)
        return " ".join(words + [OP_WORDS])

    @property
    def environment(self):
        variables = {settle_bench.CHECK_ENV: "1"}
        if self.options:
            variables[settle_bench.CHECK_OPTIONS_ENV] = self.options
        return variables


CASES = {case.name: case for case in (
    Case("reltol1e-3", "1e-3"),
    Case("reltol1e-4", "1e-4"),
    Case("reltol1e-5", "1e-5"),
    Case("reltol2e-6", "2e-6"),
    Case("reltol1e-6", "1e-6"),
    Case("reltol5e-7", "5e-7"),
    Case("gear1e-4", "1e-4", method="gear"),
    Case("chgtol1e-18", "1e-4", chgtol="1e-18"),
)}
DEFAULT_CASES = ("reltol2e-6", "chgtol1e-18", "reltol1e-5", "reltol1e-4", "gear1e-4", "reltol1e-3")


# READING

_ROW = re.compile(r"^(gn|gp|dac_line)\s+(\S+)\s+(\S+)\s*$", re.M)
_FIGURE = re.compile(r"^(check_\w+|settle_drift_lsb_per_us) = (\S+)\s*$", re.M)
_ROWS = re.compile(r"No\. of Data Rows : (\d+)")
_REFERENCE = re.compile(r"Reference value :\s+(\S+)")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is no number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"{what} is not finite")
    return value


def check_figures(text):
    """From the bench's output: {'oscillating': {line: uV/us}, 'held': {line: uV/us}} and the figures
    settle_drift_lsb_per_us and check_* as floats. A missing line or figure raises."""
    slopes = {"oscillating": {}, "held": {}}
    for name, running, held in _ROW.findall(text):
        slopes["oscillating"][name] = _number(running, f"{name}'s oscillating slope")
        slopes["held"][name] = _number(held, f"{name}'s held slope")
    missing = set(settle_bench.LINES) - set(slopes["oscillating"])
    if missing:
        raise ValueError("no check slope for " + ", ".join(sorted(missing)))
    figures = {name: _number(value, name) for name, value in _FIGURE.findall(text)}
    wanted = {"settle_drift_lsb_per_us", "check_oscillating_lsb_per_us", "check_held_lsb_per_us",
              "check_ring_lsb_per_us"}
    if wanted - set(figures):
        raise ValueError("no figure " + ", ".join(sorted(wanted - set(figures))))
    return slopes, figures


def data_rows(text):
    """Accepted time points of the one transient in an ngspice log."""
    found = _ROWS.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'No. of Data Rows' lines in the log")
    return int(found[0])


def reached(text):
    """Simulated time in seconds that a running or stopped transient's log last reported, 0 if none."""
    found = _REFERENCE.findall(text)
    return _number(found[-1], "reference value") if found else 0.0


def cost(deck, log):
    """(accepted points, wall seconds, ms a point) of a run from its deck's and log's file times. The deck is
    written just before ngspice starts and the log is closed when it ends."""
    points = data_rows(Path(log).read_text(errors="replace"))
    seconds = Path(log).stat().st_mtime - Path(deck).stat().st_mtime
    if points <= 0 or seconds <= 0:
        raise ValueError(f"{log}: {points} points in {seconds:.1f} s")
    return points, seconds, 1e3 * seconds / points


# RUNNING

def wrapper(tree, patience=PATIENCE):
    """A configuration in TREE's build folder that includes the project's and stretches its time-outs. Its
    name stays phorvel, so the run lands where make settle-check reads it."""
    path = Path(tree) / "build" / "solver_study" / "phorvel.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'include = "{CONFIG}"\npatience = {patience:g}\n')
    return path.relative_to(tree)


def command(config, program="signoff"):
    return [program, "sim", "-j", "1", str(config), *BENCH]


def shown(case, config, program="signoff"):
    words = [f"{name}={value!r}" if " " in value else f"{name}={value}" for name, value in case.environment.items()]
    return " ".join(words + command(config, program))


def execute(case, tree, out, program="signoff", patience=PATIENCE):
    """One case through signoff sim in TREE, its run folder copied to OUT/CASE."""
    tree = Path(tree).resolve()
    config = wrapper(tree, patience)
    source = tree / RUN_FOLDER
    shutil.rmtree(source, ignore_errors=True)
    environment = dict(os.environ, **case.environment)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(tree), os.environ.get("PYTHONPATH")]))
    started = clock.time()
    finished = subprocess.run(command(config, program), capture_output=True, text=True, cwd=tree,
                              env=environment)
    minutes = (clock.time() - started) / 60

    target = Path(out) / case.name
    shutil.rmtree(target, ignore_errors=True)
    if source.is_dir():
        shutil.copytree(source, target)
    target.mkdir(parents=True, exist_ok=True)
    (target / "signoff.log").write_text(finished.stdout + finished.stderr)
    record = {"command": shown(case, config, program), "exit": finished.returncode, "minutes": round(minutes, 2),
              "commit": wire_study.commit(tree)}
    (target / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(cases, args):
    trees = queue.Queue()
    for tree in wire_study.worktrees(min(args.jobs, len(cases)), "solver", args.trees):
        trees.put(tree)
    out = Path(args.out).resolve()

    def one(case):
        tree = trees.get()
        try:
            print(f"start in {tree.name}: {case.name}", flush=True)
            return case, execute(case, tree, out, args.signoff, args.patience)
        finally:
            trees.put(tree)

    with ThreadPoolExecutor(args.jobs) as pool:
        for case, record in pool.map(one, cases):
            print(f"    {case.name}: exit {record['exit']} after {record['minutes']:.1f} min", flush=True)


# TABLE

def _found(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    return found[0] if found else None


def case_row(case, out):
    """A table row of the case's copied run, or a row that says how far it got."""
    folder = Path(out) / case.name
    settings = f"{case.reltol} / {case.method} / {case.chgtol or 'default'}"
    output = _found(folder, "spec/settle/*/command.log")
    log = _found(folder, "spec/settle/*/check/settle_check.log")
    try:
        if output is None or log is None:
            raise ValueError("no bench output" if output is None else "no check log")
        slopes, figures = check_figures(output.read_text(errors="replace"))
        points, seconds, each = cost(log.with_suffix(".sp"), log)
    except (OSError, ValueError) as error:
        got = reached(log.read_text(errors="replace")) if log else 0.0
        where = (f"the check transient reached {got * 1e9:.0f} of {settle_bench.CHECK_STOP_NS:g} ns" if got
                 else "no progress in the check log")
        return f"| {case.name} | {settings} | not finished ({error}), {where} | | | | | | | |", None
    running = slopes["oscillating"]
    row = (f"| {case.name} | {settings} | {running['gn']:+.2f} | {running['gp']:+.2f} | {running['dac_line']:+.2f} "
           f"| {figures['check_oscillating_lsb_per_us']:+.4f} | {figures['check_ring_lsb_per_us']:+.4f} "
           f"| {points} | {seconds / 60:.1f} | {each:.2f} |")
    held_log = _found(folder, "spec/settle/*/check_held/settle.log")
    try:
        held_cost = cost(held_log.with_suffix(".sp"), held_log) if held_log else None
    except (OSError, ValueError):
        held_cost = None
    return row, (slopes["held"], figures, held_cost)


def table(cases, out):
    lines = ["| case | reltol / method / chgtol | gn uV/us | gp uV/us | DAC line uV/us | lines as ring drift LSB/us "
             "| ring's own drift LSB/us | accepted points | wall min | ms a point |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    held = None
    for case in cases:
        row, found = case_row(case, out)
        lines.append(row)
        held = held or found
    if held:
        slopes, figures, spent = held
        shown = f"{spent[0]} | {spent[1] / 60:.2f} | {spent[2]:.2f}" if spent else " |  | "
        lines.append(f"| held ring | 1e-4 / gear / default | {slopes['gn']:+.2f} | {slopes['gp']:+.2f} "
                     f"| {slopes['dac_line']:+.2f} | {figures['check_held_lsb_per_us']:+.4f} | - | {shown} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.solver_study")
    parser.add_argument("--cases", default=",".join(DEFAULT_CASES), help="names from " + ", ".join(CASES))
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each in a worktree of HEAD")
    parser.add_argument("--trees", type=Path, help="folder of the worktrees, the project's own folder by default")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--patience", type=float, default=PATIENCE)
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs on disk")
    args = parser.parse_args(argv)
    names = [name for name in args.cases.split(",") if name]
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        parser.error("no such case: " + ", ".join(unknown or ["(none)"]))
    cases = [CASES[name] for name in names]

    if not args.table_only:
        started = clock.time()
        run_all(cases, args)
        print(f"wall time {(clock.time() - started) / 60:.1f} min for {len(cases)} cases, {args.jobs} at once")
    text = table(cases, args.out)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
