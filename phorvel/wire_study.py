import argparse
import csv
import dataclasses
import datetime
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import textwrap
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/phorvel.toml")
OUT = Path("build/wire_study")
DOCUMENT = Path("doc/wire_study.md")
WIRE_SCALES = (1, 2)
SYSTEM_BENCHES = ("model", "loop")  # after the block benches, and left out of the crossings
LEFT_OUT = {
    "logic": "they judge the logic, once at tt, rather than the analog blocks",
    "flow": "the stock flow times its own corners and has no bench in this configuration",
}
CROSSINGS = (
    ("ss", (("temp", -40),)),
    ("ff", (("temp", 125), ("vdd", 0.665))),
)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Mismatch runs, beside the wire loads: the loop at tt on two more fixed samples than the sign-off run's seed 11,
# and the divider over 20 samples (the pump and sampler benches draw their own 20 in every run)
SIGNOFF_SEED = 11
LOOP_SEEDS = (12, 13)
DIVIDER_SAMPLES = 20
ENV_LABELS = {"PHORVEL_MISMATCH_SEED": "seed", "PHORVEL_DIVIDER_SEEDS": "samples"}

# Rough minutes a run, so that parallel jobs start the longest runs first
MINUTES = {"loop": 40, "model": 11, "ring": 7, "band": 5, "settle": 3, "sampler": 3, "divider": 2, "dac": 1.5, "pump": 0.5}


# ROWS AND PLAN

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"= {self.min:g}" if self.min == self.max else f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f"≥ {self.min:g}"
        if self.max is not None:
            return f"≤ {self.max:g}"
        return "none"


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at: tuple  # (name, value) pairs, each passed as its own --at
    part: str  # study, crossing or mismatch
    env: tuple = ()  # (variable, value) pairs set for the bench's command

    @property
    def label(self):
        words = [f"{'wire' if name == 'wire_scale' else name}{value:g}" for name, value in self.at]
        words += [f"{ENV_LABELS.get(name, name.lower())}{value}" for name, value in self.env]
        return "_".join([self.corner] + words)

    @property
    def minutes(self):
        samples = dict(self.env).get("PHORVEL_DIVIDER_SEEDS")
        return MINUTES.get(self.bench, 5) * (1 + int(samples or 0))

    def shown(self, config=CONFIG, program="signoff"):
        return " ".join([f"{name}={value}" for name, value in self.env] + self.command(config, program))

    @property
    def wire_scale(self):
        return dict(self.at).get("wire_scale", 1)

    def command(self, config=CONFIG, program="signoff"):
        words = [program, "sim", "-j", "1", str(config), self.bench, "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value:g}"]
        return words


def _spec_files(config):
    settings = tomllib.loads(Path(config).read_text())
    included = settings.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += _spec_files(Path(name))
    return found + [settings]


def load(config=CONFIG):
    """Rows, corner names and bench names of a configuration and the files it includes."""
    rows, corners, benches = [], [], []
    for settings in _spec_files(config):
        for entry in settings.get("spec", []):
            rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            tuple(entry.get("corners", ())), entry.get("stretch", False)))
        corners += [entry["name"] for entry in settings.get("corner", [])]
        benches += [entry["name"] for entry in settings.get("bench", [])]
    return rows, corners, benches


def study_benches(rows, benches):
    """Block benches in the configuration's order, then the system benches; only benches that some row reads."""
    read = {row.bench for row in rows}
    wanted = [name for name in benches if name in read and name not in LEFT_OUT]
    blocks = [name for name in wanted if name not in SYSTEM_BENCHES]
    return blocks, [name for name in SYSTEM_BENCHES if name in wanted]


def plan(config=CONFIG):
    """The study's runs and the crossings' runs, one bench at one corner each."""
    rows, corners, benches = load(config)
    blocks, systems = study_benches(rows, benches)
    study = [Run(bench, corner, (("wire_scale", scale),), "study")
             for bench in blocks + systems for corner in corners for scale in WIRE_SCALES]
    crossings = [Run(bench, corner, at, "crossing") for bench in blocks for corner, at in CROSSINGS]
    return study, crossings


def mismatch_plan():
    """The loop at tt on LOOP_SEEDS and the divider over DIVIDER_SAMPLES samples, both at 1x wire loads."""
    at = (("wire_scale", 1),)
    runs = [Run("loop", "tt", at, "mismatch", (("PHORVEL_MISMATCH_SEED", seed),)) for seed in LOOP_SEEDS]
    return runs + [Run("divider", "tt", at, "mismatch", (("PHORVEL_DIVIDER_SEEDS", DIVIDER_SAMPLES),))]


# RUNNING

def folder_of(run, out=OUT):
    return Path(out) / run.bench / run.label


def done(run, out=OUT):
    return (folder_of(run, out) / "spec" / "values.csv").is_file()


def commit(cwd=None):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=cwd).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               cwd=cwd).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + " with uncommitted changes" * bool(dirty)


def execute(run, config=CONFIG, out=OUT, program="signoff", cwd=None):
    """Run one bench at one corner through signoff sim in CWD (a worktree of its own in a parallel study, whose
    package it imports) and copy its folder out before the next run empties it."""
    home = Path(cwd) if cwd else Path(".")
    source = home / "build/signoff" / f"{Path(config).stem}.sim.{run.bench}"
    target = folder_of(run, out)
    environment = dict(os.environ, **{name: str(value) for name, value in run.env})
    if cwd:
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(home.resolve()), os.environ.get("PYTHONPATH")]))

    # A folder left by an earlier run must never be copied as this run's
    shutil.rmtree(source, ignore_errors=True)
    started = clock.time()
    finished = subprocess.run(run.command(config, program), capture_output=True, text=True, cwd=cwd, env=environment)
    minutes = (clock.time() - started) / 60

    shutil.rmtree(target, ignore_errors=True)
    if source.is_dir():
        shutil.copytree(source, target)
    target.mkdir(parents=True, exist_ok=True)
    (target / "signoff.log").write_text(finished.stdout + finished.stderr)
    record = {"command": run.shown(config, program), "exit": finished.returncode, "minutes": round(minutes, 2),
              "date": datetime.datetime.fromtimestamp(started).isoformat(timespec="seconds"), "commit": commit(cwd)}
    (target / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def worktrees(count, name="wire", base=None):
    """COUNT detached worktrees of HEAD, made afresh beside the project (as PROJECT-NAME1 and on), so that each
    sees the project's neighbours as the project does and parallel runs of one bench never share a signoff
    folder. Uncommitted changes are not in them."""
    project = Path.cwd().resolve()
    base = Path(base).resolve() if base else project.parent
    subprocess.run(["git", "worktree", "prune"], capture_output=True)
    trees = []
    for index in range(1, count + 1):
        path = base / f"{project.name}-{name}{index}"
        if path.exists():
            subprocess.run(["git", "worktree", "remove", "--force", str(path)], capture_output=True)
            shutil.rmtree(path, ignore_errors=True)
        subprocess.run(["git", "worktree", "add", "--detach", "--force", str(path), "HEAD"], capture_output=True,
                       text=True, check=True)
        trees.append(path)
    return trees


# READING

def read_values(path):
    """{row: [(value, where)]} from signoff's spec/values.csv. A missing file, a wrong header or a value that is
    not a finite number raises."""
    path = Path(path)
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text = line[:3]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {text!r} is no number") from None
        if not math.isfinite(value) or not name or not where:
            raise ValueError(f"{path} line {number} has no row, no place or no finite value")
        found.setdefault(name, []).append((value, where))
    return found


def read_faults(text, source=None, target=None):
    """{row: reason} for every row that signoff reported as not measured. The log paths are moved to the copy."""
    faults = {}
    for name, reason in re.findall(r"(?m)^row (\S+), not measured: (.*)$", text):
        if source and target:
            reason = reason.replace(str(source), str(target))
        faults[name] = reason
    return faults


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "signoff printed nothing"


@dataclasses.dataclass
class Outcome:
    run: Run
    status: str  # measured, failed or not run
    values: dict = dataclasses.field(default_factory=dict)
    faults: dict = dataclasses.field(default_factory=dict)
    reason: str = ""
    record: dict = dataclasses.field(default_factory=dict)
    netlist: str = ""


def outcome(run, config=CONFIG, out=OUT):
    """What a run's copied folder holds. A run whose values.csv is missing or garbled counts as failed."""
    folder = folder_of(run, out)
    if not folder.is_dir():
        return Outcome(run, "not run", reason="not run")
    log = folder / "signoff.log"
    text = log.read_text() if log.is_file() else ""
    record = json.loads((folder / "run.json").read_text()) if (folder / "run.json").is_file() else {}
    source = Path("build/signoff") / f"{Path(config).stem}.sim.{run.bench}"
    table = folder / "spec" / "values.csv"
    try:
        values = read_values(table)
    except (OSError, ValueError) as error:
        reason = last_words(text).replace(str(source), str(folder)) if text and not table.exists() else str(error)
        return Outcome(run, "failed", reason=reason, record=record)
    faults = read_faults(text, source, folder)
    with table.open(newline="") as stream:
        netlists = sorted({line[-1] for line in list(csv.reader(stream))[1:]})
    status = "failed" if faults else "measured"
    return Outcome(run, status, values, faults, "; ".join(sorted(set(faults.values()))), record, ", ".join(netlists))


# MARGINS

def margin(value, low=None, high=None):
    """Distance to the limit in the row's unit, positive inside it; the nearer side for a two-sided row."""
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        return None
    return min(sides)


def worst(points, low=None, high=None):
    """The (value, where) of the least margin. A row with no limit has no worst."""
    if not points or low is None and high is None:
        return None
    return min(points, key=lambda point: margin(point[0], low, high))


@dataclasses.dataclass
class Cell:
    value: float = None
    where: str = ""
    margin: float = None
    missing: str = ""  # why there is no value


def cell_of(row, result):
    if result is None or result.status == "not run":
        return Cell(missing="not run")
    if row.name in result.faults:
        return Cell(missing=f"not measured: {result.faults[row.name]}")
    points = result.values.get(row.name)
    if not points:
        if result.status == "failed" and not result.faults:
            return Cell(missing=f"not measured: {result.reason}")
        return Cell(missing="not measured: signoff gave no value for this row")
    chosen = worst(points, row.min, row.max) or points[0]
    return Cell(chosen[0], chosen[1], margin(chosen[0], row.min, row.max))


def worst_cell(cells):
    """The least margin over corners, as (corner, Cell), or None where no corner has one."""
    judged = [(corner, cell) for corner, cell in cells.items() if cell.margin is not None]
    return min(judged, key=lambda pair: pair[1].margin) if judged else None


# TABLES

def _number(value):
    return f"{value:.4g}"


def _conditions(where):
    """The conditions of a values.csv place other than the corner and wire scale, as "-40 °C"."""
    words = []
    for name, value in re.findall(r"(\w+)=(\S+)", where):
        if name == "temp":
            words.append(f"{float(value):g} °C")
        elif name == "vdd":
            words.append(f"{float(value):g} V")
        elif name != "wire_scale":
            words.append(f"{name} {value}")
    return ", ".join(words)


def _limit(row):
    notes = ([f"held at {', '.join(row.corners)}"] if row.corners else []) + ["stretch"] * row.stretch
    return row.limit + f" ({', '.join(notes)})" * bool(notes)


def _place(corner, at):
    return f"{corner} at " + _conditions(" ".join(f"{name}={value}" for name, value in at))


def _shown(cell, placed=True):
    if cell.missing:
        return cell.missing.replace("|", r"\|")
    conditions = _conditions(cell.where) if placed else ""
    return _number(cell.value) + f" ({conditions})" * bool(conditions)


def study_table(rows, results, corners):
    """Markdown lines of the study's table. results is {(bench, corner, wire_scale): Outcome}."""
    heads = ["row", "limit", "unit"] + [f"{corner} {scale}x" for corner in corners for scale in WIRE_SCALES]
    heads += [f"worst {scale}x" for scale in WIRE_SCALES] + ["margin moved"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in rows:
        cells = {scale: {corner: cell_of(row, results.get((row.bench, corner, scale))) for corner in corners}
                 for scale in WIRE_SCALES}
        judged = [corner for corner in corners if not row.corners or corner in row.corners]
        shown = [_shown(cells[scale][corner]) for corner in corners for scale in WIRE_SCALES]
        blank = {scale: "no limit" if row.limit == "none" else "not run"
                 if all(cells[scale][corner].missing == "not run" for corner in judged) else "not measured"
                 for scale in WIRE_SCALES}
        worsts = []
        for scale in WIRE_SCALES:
            found = worst_cell({corner: cells[scale][corner] for corner in judged})
            worsts.append(f"{_number(found[1].value)} at {found[0]}, margin {_number(found[1].margin)}" if found else blank[scale])
        moved = "no limit" if row.limit == "none" else "not run" if "not run" in blank.values() else "not measured"
        both = [corner for corner in judged if all(cells[scale][corner].margin is not None for scale in WIRE_SCALES)]
        if both:
            first, second = (worst_cell({corner: cells[scale][corner] for corner in both})[1].margin for scale in WIRE_SCALES)
            moved = f"{second - first:+.4g}" + f" (over {', '.join(both)})" * (len(both) < len(judged))
        lines.append("| " + " | ".join([row.name, _limit(row), row.unit, *shown, *worsts, moved]) + " |")
    return lines


def crossing_table(rows, results):
    """Markdown lines of the crossings' table. results is {(bench, label): Outcome}."""
    heads = ["row", "limit", "unit"]
    for corner, at in CROSSINGS:
        heads += [_place(corner, at), "margin"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in rows:
        shown = []
        for corner, at in CROSSINGS:
            found = cell_of(row, results.get((row.bench, Run(row.bench, corner, at, "crossing").label)))
            shown += [_shown(found, placed=False), "" if found.margin is None else _number(found.margin)]
        lines.append("| " + " | ".join([row.name, _limit(row), row.unit, *shown]) + " |")
    return lines


# MISMATCH

SEED_LINES = {
    # bench: [(figure, pattern of one sample's line, group of the figure, limit row)]
    "pump": [("current error %", r"(?m)^seed\s+(\d+): current error ([-\d.]+) %, UP/DN mismatch ([-\d.]+) %$", 2, "pump_current"),
             ("UP/DN mismatch %", r"(?m)^seed\s+(\d+): current error ([-\d.]+) %, UP/DN mismatch ([-\d.]+) %$", 3, "pump_mismatch")],
    "sampler": [("offset magnitude ps", r"(?m)^seed\s+(\d+): bb decides evenly at ([-+\d.]+) ps", 2, "sampler_offset")],
    "divider": [("wrong periods", r"(?m)^seed\s+(\d+): (\d+) periods of the wrong length$", 2, "divider_count")],
}


def seed_figures(text, pattern, group):
    """{seed: figure} of every sample line in a bench's log; the same seed twice or a line that does not read
    raises."""
    found = {}
    for match in re.finditer(pattern, text):
        seed, value = int(match.group(1)), abs(float(match.group(group)))
        if seed in found:
            raise ValueError(f"seed {seed} appears twice")
        found[seed] = value
    if not found:
        raise ValueError("no sample lines")
    return found


def worst_seeds(folder, bench, rows):
    """Rows of the mismatch table for one bench's run folder: one a figure and a place (each command.log)."""
    limits = {row.name: row for row in rows}
    logs = sorted(Path(folder).glob("spec/**/command.log"))
    if not logs:
        return [[bench, figure, _limit(limits[name]) if name in limits else "none", "", "not measured: no command.log"]
                + [""] * 3 for figure, _, _, name in SEED_LINES[bench]]
    table = []
    for figure, pattern, group, name in SEED_LINES[bench]:
        row = limits.get(name)
        for log in logs:
            place = log.parent.name
            try:
                found = seed_figures(log.read_text(errors="replace"), pattern, group)
            except ValueError as error:
                table.append([bench, figure, _limit(row) if row else "none", place, f"not measured: {error} in {log}", "", "", ""])
                continue
            seed = max(found, key=lambda key: (found[key], -key))
            moved = margin(found[seed], row.min, row.max) if row else None
            table.append([bench, figure, _limit(row) if row else "none", place, str(len(found)), str(seed),
                          _number(found[seed]), "" if moved is None else _number(moved)])
    return table


def mismatch_lines(rows, study_outcomes, mismatch_outcomes, config=CONFIG, out=OUT):
    """Markdown of the mismatch runs: the loop rows on each seed, then each block's worst sample."""
    loop_runs = {SIGNOFF_SEED: study_outcomes.get(("loop", "tt", 1))}
    loop_runs.update({dict(found.run.env)["PHORVEL_MISMATCH_SEED"]: found for found in mismatch_outcomes
                      if found.run.bench == "loop"})
    seeds = sorted(loop_runs)
    heads = ["row", "limit", "unit"] + [f"seed {seed}" for seed in seeds] + ["worst", "margin"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in (row for row in rows if row.bench == "loop"):
        cells = {seed: cell_of(row, loop_runs[seed]) for seed in seeds}
        found = worst_cell(cells)
        worst_text = f"{_number(found[1].value)} on seed {found[0]}" if found else ("no limit" if row.limit == "none" else "not measured")
        lines.append("| " + " | ".join([row.name, _limit(row), row.unit, *(_shown(cells[seed]) for seed in seeds),
                                        worst_text, _number(found[1].margin) if found else ""]) + " |")
    blocks = ["| block | figure | limit | at | samples | worst seed | its figure | margin |", "|---|---|---|---|---|---|---|---|"]
    sources = [(bench, study_outcomes[(bench, "tt", 1)]) for bench in ("pump", "sampler") if (bench, "tt", 1) in study_outcomes]
    sources += [("divider", found) for found in mismatch_outcomes if found.run.bench == "divider"]
    for bench, found in sources:
        if found is None or found.status == "not run":
            blocks += ["| " + " | ".join([bench, figure, "", "", "not run", "", "", ""]) + " |" for figure, *_ in SEED_LINES[bench]]
            continue
        blocks += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |"
                   for line in worst_seeds(folder_of(found.run, out), bench, rows)]
    return lines, blocks


def run_table(outcomes, config=CONFIG):
    lines = ["| command | status | minutes | date | commit |", "|---|---|---|---|---|"]
    for found in outcomes:
        record = found.record
        status = found.status if found.status != "failed" else f"failed: {found.reason}".replace("|", r"\|")
        lines.append(f"| `{found.run.shown(config)}` | {status} | {record.get('minutes', '')} "
                     f"| {record.get('date', '')} | {record.get('commit', '')} |")
    return lines


def document(config=CONFIG, out=OUT, only=None, rest=DOCUMENT):
    """The study's markdown, with the runs that failed and those not run. ONLY limits it to those benches, whose
    circuits changed after the rest were run; REST names the document that holds the rest."""
    study, crossings = plan(config)
    rows, corners, benches = load(config)
    blocks, systems = study_benches(rows, benches)
    if only:
        blocks, systems = [name for name in blocks if name in only], [name for name in systems if name in only]
        study = [run for run in study if run.bench in only]
        crossings = [run for run in crossings if run.bench in only]
    mismatch = [run for run in mismatch_plan() if run.bench in blocks + systems]
    outcomes = [outcome(run, config, out) for run in study + crossings + mismatch]
    by_scale = {(found.run.bench, found.run.corner, found.run.wire_scale): found for found in outcomes if found.run.part == "study"}
    by_label = {(found.run.bench, found.run.label): found for found in outcomes if found.run.part == "crossing"}
    failed = [found for found in outcomes if found.status == "failed"]
    missing = [found for found in outcomes if found.status == "not run"]
    commits = sorted({found.record.get("commit", "") for found in outcomes if found.record} - {""})
    netlists = sorted({found.netlist for found in outcomes if found.netlist})
    dates = sorted(found.record["date"] for found in outcomes if found.record.get("date"))
    left_out = sorted({row.bench for row in rows} - set(blocks + systems) - set(benches if only else []))

    lines = ["# Doubled wire loads", ""]
    lines.append(
        f"The study runs every block bench, the model bench and the loop bench through `signoff sim -j 1 {config}` "
        "at each corner, once with `--at wire_scale=1` and once with `--at wire_scale=2`, one bench at one corner at "
        f"a time. Each run's folder is copied to `{out}/BENCH/LABEL/` when it ends. Every cell scales its stated "
        "wire loads by wire_scale. Rows with `at = {temp = [-40, 125]}` run at both temperature ends, and a table "
        "cell holds the worse end with its temperature.")
    lines.append("")
    if dates:
        lines.append(
            f"This file was written by `python3 -m phorvel.wire_study` on {datetime.date.today().isoformat()} at "
            f"commit {commit()}. Its runs were made from {dates[0]} to {dates[-1]} at commit "
            + ", ".join(f"`{name}`" for name in commits)
            + f", on the {' and '.join(netlists) or 'schematic'} netlists. The command of every run is listed under Runs.")
    else:
        lines.append(f"This file was written by `python3 -m phorvel.wire_study` on {datetime.date.today().isoformat()} "
                     f"at commit {commit()}, before any run was made.")
    lines.append("")
    lines.append(
        "The margin is the distance to the limit in the row's unit, positive inside it. A row with two limits "
        "takes the nearer one. The worst is the least margin over the corners that the row holds at, so a row "
        "held at tt alone takes its worst from tt while the other corners are shown beside it. The margin moved "
        "is the worst margin at 2x less the worst margin at 1x, and a negative figure means that the doubled "
        "loads cost margin.")
    lines.append("")
    if only:
        lines += [f"It covers the {', '.join(blocks + systems)} benches alone, run again on their final circuits. "
                  f"The other benches' rows stand in `{rest}`.", ""]
    for name in left_out:
        lines += [f"Rows of the {name} bench are left out because {LEFT_OUT.get(name, 'the configuration has no bench of that name')}.", ""]

    lines += ["## Wire loads at 1x and 2x", ""]
    order = blocks + systems
    studied = sorted((row for row in rows if row.bench in order), key=lambda row: order.index(row.bench))
    lines += study_table(studied, by_scale, corners) + [""]

    places = " and ".join(_place(corner, at) for corner, at in CROSSINGS)
    lines += ["## Crossings", "", f"Every block bench also runs at {places}, with its corner's own wire loads.", ""]
    lines += crossing_table([row for row in studied if row.bench in blocks], by_label) + [""]

    if mismatch:
        loop_lines, block_lines = mismatch_lines(rows, by_scale, [found for found in outcomes if found.run.part == "mismatch"],
                                                 config, out)
        lines += ["## Mismatch", "",
                  f"`make mismatch` runs the loop at tt on mismatch seeds {', '.join(str(seed) for seed in LOOP_SEEDS)} "
                  f"beside the sign-off run's seed {SIGNOFF_SEED} (the study's tt run at 1x), and the divider bench at "
                  f"tt over {DIVIDER_SAMPLES} samples of its own devices. Every run is at 1x wire loads.", ""]
        if any(run.bench == "loop" for run in mismatch):
            lines += loop_lines + [""]
        lines += ["The pump and sampler benches draw 20 samples in every run, so their worst seeds come from the "
                  "study's tt runs at 1x. The divider's come from its mismatch run. Each place is one temperature "
                  "end of the run, named by its folder.", ""]
        lines += block_lines + [""]

    lines += ["## Runs", ""]
    if failed or missing:
        lines += [f"Of {len(outcomes)} runs, {len(failed)} failed and {len(missing)} were not run. The rows of a "
                  "failed run are marked not measured with the reason from its log.", ""]
    else:
        lines += [f"All {len(outcomes)} runs gave values.", ""]
    lines += run_table(outcomes, config) + [""]
    text = "\n".join(line if line.startswith(("|", "#")) else textwrap.fill(line, 115, break_on_hyphens=False) for line in lines)
    return text, failed, missing


# COMMAND

def run_all(chosen, args):
    """Runs CHOSEN one after another, or on args.jobs worktrees at once, the longest first."""
    pending = []
    for number, run in enumerate(chosen, 1):
        if done(run, args.out) and not args.fresh:
            print(f"[{number}/{len(chosen)}] {run.bench} {run.label}: kept from an earlier run", flush=True)
        else:
            pending.append(run)
    if args.jobs <= 1:
        for number, run in enumerate(pending, 1):
            print(f"[{number}/{len(pending)}] {run.shown(args.config, args.signoff)}", flush=True)
            report(run, execute(run, args.config, args.out, args.signoff), args)
        return

    trees = queue.Queue()
    # Trees are named by what runs in them, so that a study of one bench can run beside the rest
    kind = "mismatch" if args.mismatch else "crossings" if args.crossings else args.bench[0] if len(args.bench) == 1 else "wire"
    for tree in worktrees(min(args.jobs, len(pending)), kind, args.trees):
        trees.put(tree)
    out = Path(args.out).resolve()

    def one(run):
        tree = trees.get()
        try:
            print(f"start in {tree.name}: {run.shown(args.config, args.signoff)}", flush=True)
            return run, execute(run, args.config, out, args.signoff, cwd=tree)
        finally:
            trees.put(tree)

    with ThreadPoolExecutor(args.jobs) as pool:
        for run, record in pool.map(one, sorted(pending, key=lambda run: -run.minutes)):
            report(run, record, args)


def report(run, record, args):
    found = outcome(run, args.config, args.out)
    print(f"    {run.bench} {run.label}: {found.status} in {record['minutes']:.1f} min"
          + f": {found.reason}" * bool(found.reason), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.wire_study")
    parser.add_argument("--crossings", action="store_true", help="run only the crossings")
    parser.add_argument("--mismatch", action="store_true", help="run only the mismatch runs")
    parser.add_argument("--bench", action="append", default=[], help="run only this bench (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, each in a worktree of HEAD")
    parser.add_argument("--trees", type=Path, help="folder of the worktrees, the project's own folder by default")
    parser.add_argument("--fresh", action="store_true", help="repeat runs that already have values")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs on disk")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--listed-only", action="store_true",
                        help="the document covers the --bench benches alone (give it its own --document)")
    args = parser.parse_args(argv)

    study, crossings = plan(args.config)
    if args.crossings:
        chosen = crossings
    elif args.mismatch:
        chosen = [run for run in mismatch_plan() if run.bench in {run.bench for run in study}]
    else:
        chosen = [run for run in study if run.bench not in SYSTEM_BENCHES] + crossings
        chosen += [run for run in study if run.bench in SYSTEM_BENCHES]
    if args.bench:
        unknown = set(args.bench) - {run.bench for run in study}
        if unknown:
            parser.error(f"no such bench in the study: {', '.join(sorted(unknown))}")
        chosen = [run for run in chosen if run.bench in args.bench]

    started = clock.time()
    if not args.table_only:
        run_all(chosen, args)
        print(f"wall time {(clock.time() - started) / 60:.1f} min for {len(chosen)} runs with {args.jobs} at once", flush=True)

    if args.listed_only and (not args.bench or args.document == DOCUMENT):
        parser.error("--listed-only needs --bench and a --document of its own")
    text, failed, missing = document(args.config, args.out, set(args.bench) if args.listed_only else None)
    args.document.parent.mkdir(parents=True, exist_ok=True)
    args.document.write_text(text)
    print(text)
    print(f"wrote {args.document}; {len(failed)} runs failed, {len(missing)} not run")
    chosen_failed = [found for found in failed if found.run in chosen]
    return 1 if chosen_failed or (failed and args.table_only) else 0


if __name__ == "__main__":
    sys.exit(main())
