import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time as clock
import tomllib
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
    part: str  # study or crossing

    @property
    def label(self):
        return "_".join([self.corner] + [f"{'wire' if name == 'wire_scale' else name}{value:g}" for name, value in self.at])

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


# RUNNING

def folder_of(run, out=OUT):
    return Path(out) / run.bench / run.label


def done(run, out=OUT):
    return (folder_of(run, out) / "spec" / "values.csv").is_file()


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + " with uncommitted changes" * bool(dirty)


def execute(run, config=CONFIG, out=OUT, program="signoff"):
    """Run one bench at one corner through signoff sim and copy its folder out before the next run empties it."""
    source = Path("build/signoff") / f"{Path(config).stem}.sim.{run.bench}"
    target = folder_of(run, out)

    # A folder left by an earlier run must never be copied as this run's
    shutil.rmtree(source, ignore_errors=True)
    started = clock.time()
    finished = subprocess.run(run.command(config, program), capture_output=True, text=True)
    minutes = (clock.time() - started) / 60

    shutil.rmtree(target, ignore_errors=True)
    if source.is_dir():
        shutil.copytree(source, target)
    target.mkdir(parents=True, exist_ok=True)
    (target / "signoff.log").write_text(finished.stdout + finished.stderr)
    record = {"command": " ".join(run.command(config, program)), "exit": finished.returncode, "minutes": round(minutes, 2),
              "date": datetime.datetime.fromtimestamp(started).isoformat(timespec="seconds"), "commit": commit()}
    (target / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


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


def run_table(outcomes, config=CONFIG):
    lines = ["| command | status | minutes | date | commit |", "|---|---|---|---|---|"]
    for found in outcomes:
        record = found.record
        status = found.status if found.status != "failed" else f"failed: {found.reason}".replace("|", r"\|")
        lines.append(f"| `{' '.join(found.run.command(config))}` | {status} | {record.get('minutes', '')} "
                     f"| {record.get('date', '')} | {record.get('commit', '')} |")
    return lines


def document(config=CONFIG, out=OUT):
    """The study's markdown, with the runs that failed and those not run."""
    study, crossings = plan(config)
    rows, corners, benches = load(config)
    blocks, systems = study_benches(rows, benches)
    outcomes = [outcome(run, config, out) for run in study + crossings]
    by_scale = {(found.run.bench, found.run.corner, found.run.wire_scale): found for found in outcomes if found.run.part == "study"}
    by_label = {(found.run.bench, found.run.label): found for found in outcomes if found.run.part == "crossing"}
    failed = [found for found in outcomes if found.status == "failed"]
    missing = [found for found in outcomes if found.status == "not run"]
    commits = sorted({found.record.get("commit", "") for found in outcomes if found.record} - {""})
    netlists = sorted({found.netlist for found in outcomes if found.netlist})
    dates = sorted(found.record["date"] for found in outcomes if found.record.get("date"))
    left_out = sorted({row.bench for row in rows} - set(blocks + systems))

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
    for name in left_out:
        lines += [f"Rows of the {name} bench are left out because {LEFT_OUT.get(name, 'the configuration has no bench of that name')}.", ""]

    lines += ["## Wire loads at 1x and 2x", ""]
    order = blocks + systems
    studied = sorted((row for row in rows if row.bench in order), key=lambda row: order.index(row.bench))
    lines += study_table(studied, by_scale, corners) + [""]

    places = " and ".join(_place(corner, at) for corner, at in CROSSINGS)
    lines += ["## Crossings", "", f"Every block bench also runs at {places}, with its corner's own wire loads.", ""]
    lines += crossing_table([row for row in studied if row.bench in blocks], by_label) + [""]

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

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.wire_study")
    parser.add_argument("--crossings", action="store_true", help="run only the crossings")
    parser.add_argument("--fresh", action="store_true", help="repeat runs that already have values")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs on disk")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    args = parser.parse_args(argv)

    study, crossings = plan(args.config)
    if args.crossings:
        chosen = crossings
    else:
        chosen = [run for run in study if run.bench not in SYSTEM_BENCHES] + crossings
        chosen += [run for run in study if run.bench in SYSTEM_BENCHES]

    if not args.table_only:
        for number, run in enumerate(chosen, 1):
            if done(run, args.out) and not args.fresh:
                print(f"[{number}/{len(chosen)}] {run.bench} {run.label}: kept from an earlier run", flush=True)
                continue
            print(f"[{number}/{len(chosen)}] {' '.join(run.command(args.config, args.signoff))}", flush=True)
            record = execute(run, args.config, args.out, args.signoff)
            found = outcome(run, args.config, args.out)
            print(f"    {found.status} in {record['minutes']:.1f} min" + f": {found.reason}" * bool(found.reason), flush=True)

    text, failed, missing = document(args.config, args.out)
    args.document.parent.mkdir(parents=True, exist_ok=True)
    args.document.write_text(text)
    print(text)
    print(f"wrote {args.document}; {len(failed)} runs failed, {len(missing)} not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
