import json
import subprocess
import shutil
from pathlib import Path

import pytest

from phorvel import wire_study as study

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wire_study"
BLOCKS = ["ring", "settle", "band", "pump", "sampler", "dac", "divider"]


def place(tmp_path, run, values=None, log=None):
    """A copied run folder under tmp_path made from case files."""
    folder = study.folder_of(run, tmp_path)
    folder.mkdir(parents=True)
    if values:
        (folder / "spec").mkdir()
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    (folder / "signoff.log").write_text((CASES / log).read_text() if log else "")
    return folder


# MARGINS

def test_margin_of_a_max_row():
    assert study.margin(7.0, high=10) == pytest.approx(3.0)
    assert study.margin(12.0, high=10) == pytest.approx(-2.0)
    assert study.margin(-40.9, high=-30) == pytest.approx(10.9)


def test_margin_of_a_min_row():
    assert study.margin(5.5, low=4) == pytest.approx(1.5)
    assert study.margin(3.5, low=4) == pytest.approx(-0.5)


def test_margin_of_a_two_sided_row_takes_the_nearer_limit():
    assert study.margin(8.0, low=3, high=10) == pytest.approx(2.0)
    assert study.margin(4.0, low=3, high=10) == pytest.approx(1.0)
    assert study.margin(1.0, low=0, high=0) == pytest.approx(-1.0)
    assert study.margin(-2.0, low=0, high=0) == pytest.approx(-2.0)


def test_no_limit_has_no_margin_and_no_worst():
    assert study.margin(3.0) is None
    assert study.worst([(3.0, "tt"), (5.0, "ss")]) is None


# WORST

def test_worst_point_of_a_max_row_in_both_orders():
    points = [(1.9, "tt temp=-40.0"), (1.5, "tt temp=125.0")]
    assert study.worst(points, high=2.0) == (1.9, "tt temp=-40.0")
    assert study.worst(points[::-1], high=2.0) == (1.9, "tt temp=-40.0")


def test_worst_point_of_a_min_row_in_both_orders():
    points = [(4.5, "ss"), (6.0, "ff")]
    assert study.worst(points, low=4.0) == (4.5, "ss")
    assert study.worst(points[::-1], low=4.0) == (4.5, "ss")


def test_worst_corner_in_both_orders():
    near = study.Cell(1.9, "ss", 0.1)
    far = study.Cell(1.5, "tt", 0.5)
    assert study.worst_cell({"tt": far, "ss": near}) == ("ss", near)
    assert study.worst_cell({"ss": near, "tt": far}) == ("ss", near)
    assert study.worst_cell({"tt": near, "ss": far}) == ("tt", near)


def test_worst_corner_skips_a_corner_not_measured():
    measured = study.Cell(1.9, "tt", 0.1)
    missing = study.Cell(missing="not measured: ngspice stopped")
    assert study.worst_cell({"ss": missing, "tt": measured}) == ("tt", measured)
    assert study.worst_cell({"ss": missing}) is None


# VALUES.CSV

def test_values_csv_as_signoff_writes_it():
    values = study.read_values(CASES / "ring_values.csv")
    assert values["ring_low"] == [(1.62, "tt temp=-40.0 wire_scale=2.0"), (1.48, "tt temp=125.0 wire_scale=2.0")]
    assert len(values["ring_overlap"]) == 2


@pytest.mark.parametrize("name", ["ring_values_garbled.csv", "ring_values_cut.csv", "ring_values_noheader.csv",
                                  "ring_values_nan.csv"])
def test_garbled_values_csv_raises(name):
    with pytest.raises(ValueError):
        study.read_values(CASES / name)


def test_missing_values_csv_raises():
    with pytest.raises(FileNotFoundError):
        study.read_values(CASES / "no_such_values.csv")


def test_cell_is_the_worse_temperature_end():
    run = study.Run("ring", "tt", (("wire_scale", 2),), "study")
    result = study.Outcome(run, "measured", study.read_values(CASES / "ring_values.csv"))
    low = study.cell_of(study.Row("ring_low", "ring.low_ghz", max=2.0), result)
    high = study.cell_of(study.Row("ring_high", "ring.high_ghz", min=4.0), result)
    assert (low.value, low.margin) == (1.62, pytest.approx(0.38))
    assert "temp=-40.0" in low.where
    assert (high.value, high.margin) == (5.9, pytest.approx(1.9))
    assert "temp=125.0" in high.where


# FAILED RUNS

def test_row_of_a_failed_run_is_not_measured(tmp_path):
    run = study.Run("ring", "ss", (("wire_scale", 2),), "study")
    folder = place(tmp_path, run, "ring_values_partial.csv", "ring_partial.log")
    result = study.outcome(run, out=tmp_path)
    assert result.status == "failed"
    low = study.cell_of(study.Row("ring_low", "ring.low_ghz", max=2.0), result)
    assert low.value is None and low.margin is None
    assert low.missing.startswith("not measured: 1 of 2 runs gave no value")
    assert "timestep too small" in low.missing
    assert str(folder / "spec" / "ring") in low.missing
    high = study.cell_of(study.Row("ring_high", "ring.high_ghz", min=4.0), result)
    assert (high.value, high.margin) == (4.9, pytest.approx(0.9))


def test_run_without_values_is_not_measured(tmp_path):
    run = study.Run("ring", "ff", (("wire_scale", 2),), "study")
    place(tmp_path, run, log="signoff_error.log")
    result = study.outcome(run, out=tmp_path)
    assert result.status == "failed"
    cell = study.cell_of(study.Row("ring_low", "ring.low_ghz", max=2.0), result)
    assert cell.value is None and cell.margin is None
    assert cell.missing == "not measured: " + (CASES / "signoff_error.log").read_text().strip()


def test_run_with_garbled_values_is_not_measured(tmp_path):
    run = study.Run("ring", "tt", (("wire_scale", 1),), "study")
    place(tmp_path, run, "ring_values_garbled.csv", "ring_partial.log")
    result = study.outcome(run, out=tmp_path)
    assert result.status == "failed"
    assert "'6.1.2' is no number" in result.reason
    assert study.cell_of(study.Row("ring_low", "ring.low_ghz", max=2.0), result).value is None


def test_run_not_made_is_not_run(tmp_path):
    run = study.Run("ring", "tt", (("wire_scale", 1),), "study")
    result = study.outcome(run, out=tmp_path)
    assert result.status == "not run"
    assert study.cell_of(study.Row("ring_low", "ring.low_ghz", max=2.0), result).missing == "not run"


# PLAN

def test_plan_of_the_project(monkeypatch):
    monkeypatch.chdir(ROOT)
    runs, crossings = study.plan()
    for bench in BLOCKS + ["model", "loop"]:
        mine = {(run.corner, run.at) for run in runs if run.bench == bench}
        assert mine == {(corner, (("wire_scale", scale),)) for corner in ("tt", "ss", "ff") for scale in (1, 2)}
    assert len(runs) == 6 * (len(BLOCKS) + 2)
    assert {run.bench for run in runs} == set(BLOCKS) | {"model", "loop"}
    for bench in BLOCKS:
        mine = {(run.corner, run.at) for run in crossings if run.bench == bench}
        assert mine == {("ss", (("temp", -40),)), ("ff", (("temp", 125), ("vdd", 0.665)))}
    assert len(crossings) == 2 * len(BLOCKS)


def test_plan_follows_the_rows(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    runs, crossings = study.plan(CASES / "config.toml")
    assert [run.bench for run in runs[::6]] == ["ring", "divider", "loop"]
    assert {run.bench for run in crossings} == {"ring", "divider"}
    assert len(runs) == 18 and len(crossings) == 4


def test_commands_take_one_at_for_each_setting():
    run = study.Run("pump", "ff", (("temp", 125), ("vdd", 0.665)), "crossing")
    assert run.command() == ["signoff", "sim", "-j", "1", "signoff/phorvel.toml", "pump", "--corner", "ff",
                             "--at", "temp=125", "--at", "vdd=0.665"]
    assert run.label == "ff_temp125_vdd0.665"
    doubled = study.Run("loop", "tt", (("wire_scale", 2),), "study")
    assert doubled.command()[-2:] == ["--at", "wire_scale=2"]
    assert doubled.label == "tt_wire2"


# WHOLE STUDY ON A STAND-IN SIGNOFF

@pytest.fixture
def project(monkeypatch, tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copytree(CASES, tmp_path / "tests" / "cases" / "wire_study")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("WIRE_FAKE_CALLS", str(tmp_path / "calls.txt"))
    return ["--config", "tests/cases/wire_study/config.toml", "--out", "study", "--document", "wire_study.md",
            "--signoff", str(tmp_path / "tests" / "cases" / "wire_study" / "fake_signoff.py")]


def calls(tmp_path):
    path = tmp_path / "calls.txt"
    return path.read_text().splitlines() if path.exists() else []


def test_study_runs_copies_and_resumes(project, tmp_path):
    assert study.main(project) == 1
    assert len(calls(tmp_path)) == 22
    assert (tmp_path / "study" / "ring" / "tt_wire2" / "spec" / "values.csv").is_file()
    assert (tmp_path / "study" / "ring" / "ff_temp125_vdd0.665" / "signoff.log").is_file()
    record = json.loads((tmp_path / "study" / "loop" / "ss_wire1" / "run.json").read_text())
    assert record["command"].endswith("loop --corner ss --at wire_scale=1")

    study.main(project)
    assert len(calls(tmp_path)) == 22
    study.main(project + ["--fresh"])
    assert len(calls(tmp_path)) == 44


def test_crossings_alone(project, tmp_path):
    assert study.main(project + ["--crossings"]) == 0
    assert sorted(line.split()[4] + " " + line.split()[6] for line in calls(tmp_path)) == [
        "divider ff", "divider ss", "ring ff", "ring ss"]
    text = (tmp_path / "wire_study.md").read_text()
    assert "Of 25 runs, 0 failed and 21 were not run." in text


def table_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")


def test_study_table(project, tmp_path):
    study.main(project)
    text = (tmp_path / "wire_study.md").read_text()

    # ring_low 1.6 and 1.7 GHz against at most 2
    low = table_row(text, "ring_low")
    assert low[3:9] == ["1.6", "1.7"] * 3
    assert low[9:] == ["1.6 at tt, margin 0.4", "1.7 at tt, margin 0.3", "-0.1 |"]

    # ring_high 5.5 and 5 GHz against at least 4
    assert table_row(text, "ring_high")[-1] == "-0.5 |"
    assert table_row(text, "ring_overlap")[-1] == "-1 |"

    # lock fails at ss, so its worst and move come from tt and ff
    lock = table_row(text, "lock")
    assert lock[5].startswith("not measured: 1 of 1 runs gave no value: at ss wire_scale=1")
    assert lock[6].startswith("not measured: 1 of 1 runs gave no value: at ss wire_scale=2")
    assert "study/loop/ss_wire1/spec/loop/ss/command.log" in lock[5]
    assert lock[-1] == "-2 (over tt, ff) |"

    # power is held at tt alone
    power = table_row(text, "power")
    assert power[1] == "≤ 12 (held at tt)"
    assert power[9:] == ["1.1 at tt, margin 10.9", "1.2 at tt, margin 10.8", "-0.1 |"]

    assert "| logic_failures |" not in text
    assert "Of 25 runs, 2 failed and 3 were not run." in text
    assert "failed: 1 of 1 runs gave no value" in text
    crossing = table_row(text.split("## Crossings")[1], "ring_low")
    assert crossing[3:7] == ["1.6", "0.4", "1.6", "0.4 |"]


# MISMATCH RUNS

SAMPLER_LOG = """nominal: bb decides evenly at +0.40 ps, fb late positive
seed 1: bb decides evenly at +1.10 ps (threshold +0.9 ps after a 0, +1.3 ps after a 1)
seed 2: bb decides evenly at -2.35 ps (threshold -2.5 ps after a 0, -2.2 ps after a 1)
seed 3: bb decides evenly at +2.20 ps (threshold +2.0 ps after a 0, +2.4 ps after a 1)
offset_ps = 2.350
"""


def test_seed_figures_take_the_magnitude():
    found = study.seed_figures(SAMPLER_LOG, study.SEED_LINES["sampler"][0][1], 2)
    assert found == {1: 1.1, 2: 2.35, 3: 2.2}


def test_seed_figures_of_a_garbled_log_raise():
    pattern = study.SEED_LINES["sampler"][0][1]
    with pytest.raises(ValueError):
        study.seed_figures("offset_ps = 2.350\n", pattern, 2)
    with pytest.raises(ValueError):
        study.seed_figures(SAMPLER_LOG + "seed 2: bb decides evenly at +0.10 ps\n", pattern, 2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seed_in_both_orders(tmp_path, order):
    lines = ["seed 4: 2 periods of the wrong length", "seed 9: 5 periods of the wrong length"]
    log = tmp_path / "spec" / "divider" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines[index] for index in order) + "\n")
    rows = [study.Row("divider_count", "divider.count_errors", max=0, unit="periods")]
    assert study.worst_seeds(tmp_path, "divider", rows) == [["divider", "wrong periods", "≤ 0", "tt", "2", "9", "5", "-5"]]


def test_worst_seeds_without_a_log_are_not_measured(tmp_path):
    (tmp_path / "spec").mkdir()
    table = study.worst_seeds(tmp_path, "divider", [])
    assert table[0][4] == "not measured: no command.log"


def test_mismatch_runs_and_table(project, tmp_path):
    assert study.main(project + ["--mismatch"]) == 0
    assert sorted(line.split()[4] + " " + line.split()[6] for line in calls(tmp_path)) == [
        "divider tt", "loop tt", "loop tt"]
    assert (tmp_path / "study" / "loop" / "tt_wire1_seed12" / "run.json").is_file()
    record = json.loads((tmp_path / "study" / "divider" / "tt_wire1_samples20" / "run.json").read_text())
    assert record["command"].startswith("PHORVEL_DIVIDER_SEEDS=20 signoff") or "PHORVEL_DIVIDER_SEEDS=20 " in record["command"]

    study.main(project)
    text = (tmp_path / "wire_study.md").read_text().split("## Mismatch")[1]
    # lock 10 ps at tt on seed 11, 10 + seed/10 on the others
    lock = table_row(text, "lock")
    assert lock[3:6] == ["10", "11.2", "11.3"]
    assert lock[6:] == ["11.3 on seed 13", "8.7 |"]
    divider = table_row(text, "divider")
    assert divider[4:] == ["3", "2", "3", "-3 |"]
    assert "| pump | current error % |  |  | not run |" not in text  # no pump bench in this configuration


def test_parallel_jobs_run_in_worktrees(project, tmp_path):
    for words in (["init", "-q"], ["add", "-A"], ["-c", "user.name=test", "-c", "user.email=test@test", "commit", "-q", "-m", "cases"]):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)
    assert study.main(project + ["--jobs", "3", "--crossings", "--trees", str(tmp_path / "beside")]) == 0
    assert len(calls(tmp_path)) == 4
    assert (tmp_path / "study" / "ring" / "ss_temp-40" / "spec" / "values.csv").is_file()
    assert not (tmp_path / "build" / "signoff").exists()  # every run was made in a worktree
    assert sorted(path.name for path in (tmp_path / "beside").iterdir()) == [f"{tmp_path.name}-crossings{index}" for index in (1, 2, 3)]
    record = json.loads((tmp_path / "study" / "divider" / "ff_temp125_vdd0.665" / "run.json").read_text())
    assert record["commit"] != "unknown"


def test_document_of_the_listed_benches_alone(project, tmp_path):
    study.main(project)
    assert study.main(project[:-4] + ["--document", "rerun.md", "--signoff", project[-1], "--table-only",
                                      "--bench", "divider", "--listed-only"]) == 0
    text = (tmp_path / "rerun.md").read_text()
    assert "It covers the divider benches alone" in text
    assert "`doc/wire_study.md`" in text
    assert "| ring_low |" not in text and "| lock |" not in text and "| pump |" not in text
    assert table_row(text.split("## Crossings")[0], "divider_count")[1] == "≤ 0"
    assert "ring --corner" not in text


def test_listed_only_needs_a_bench_and_its_own_document(project):
    with pytest.raises(SystemExit):
        study.main(project + ["--table-only", "--listed-only"])
    with pytest.raises(SystemExit):
        study.main(project[:-4] + ["--signoff", project[-1], "--table-only", "--bench", "ring", "--listed-only"])
