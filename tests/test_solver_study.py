import os
import re

import pytest

from phorvel import settle_bench, solver_study

OUTPUT = """worst drift -0.0688 LSB/us over the microsecond from 0.05 us after opening
settle_drift_lsb_per_us = 0.0688
settle_move_lsb = -0.7300
stand-in check, line slopes over the microsecond after the bypass opens (uV/us)
line       oscillating    held
gn               76.30     -1.30
gp              -28.00     19.30
dac_line         -1.52     -1.49
check_oscillating_lsb_per_us = 0.4320
check_held_lsb_per_us = -0.0720
check_ring_lsb_per_us = 0.4260
"""
LOG = """Initial Transient Solution
 Reference value :  1.00000e-07\r Reference value :  2.30000e-07\r
No. of Data Rows : 92345
Note: Simulation executed from .control section
"""


# CASES

def test_default_case_keeps_the_deck_line():
    assert solver_study.CASES["reltol1e-5"].options is None
    assert settle_bench.CHECK_OPTIONS_ENV not in solver_study.CASES["reltol1e-5"].environment
    own = re.search(r"^\.options (.*)$", settle_bench.CHECK_TEMPLATE.read_text(), re.M).group(1)
    assert solver_study.Case("same", "1e-5").options == own


def test_case_options_name_their_settings():
    assert solver_study.CASES["gear1e-4"].options == "method=gear klu reltol=1e-4 noopiter gminsteps=0"
    assert solver_study.CASES["chgtol1e-18"].options == "method=trap klu reltol=1e-4 chgtol=1e-18 noopiter gminsteps=0"
    for case in solver_study.CASES.values():
        if case.options:
            assert settle_bench.check_options(case.options) == case.options
            assert case.environment[settle_bench.CHECK_ENV] == "1"


def test_wrapper_includes_the_project_configuration(tmp_path):
    path = solver_study.wrapper(tmp_path, 6)
    assert path.name == "phorvel.toml"
    assert (tmp_path / path).read_text() == 'include = "signoff/phorvel.toml"\npatience = 6\n'


# READING

def test_check_figures_by_column():
    slopes, figures = solver_study.check_figures(OUTPUT)
    assert slopes["oscillating"] == {"gn": 76.30, "gp": -28.00, "dac_line": -1.52}
    assert slopes["held"] == {"gn": -1.30, "gp": 19.30, "dac_line": -1.49}
    assert figures["check_ring_lsb_per_us"] == 0.4260
    assert figures["check_held_lsb_per_us"] == -0.0720


def test_check_figures_without_a_line_fail():
    with pytest.raises(ValueError, match="dac_line"):
        solver_study.check_figures(OUTPUT.replace("dac_line ", "dac "))


def test_check_figures_without_the_ring_fail():
    with pytest.raises(ValueError, match="check_ring"):
        solver_study.check_figures(OUTPUT.replace("check_ring_lsb_per_us = 0.4260\n", ""))


def test_check_figures_garbled_fail():
    with pytest.raises(ValueError, match="gp"):
        solver_study.check_figures(OUTPUT.replace("-28.00", "-2x.00"))
    with pytest.raises(ValueError):
        solver_study.check_figures(OUTPUT.replace("0.4260", "nan"))


def test_data_rows_and_reach():
    assert solver_study.data_rows(LOG) == 92345
    assert solver_study.reached(LOG) == pytest.approx(230e-9)
    assert solver_study.reached("Initial Transient Solution\n") == 0.0


def test_data_rows_missing_or_twice_fail():
    with pytest.raises(ValueError):
        solver_study.data_rows(LOG.replace("No. of Data Rows", "Rows"))
    with pytest.raises(ValueError):
        solver_study.data_rows(LOG + LOG)


def _run(tmp_path, log=LOG, seconds=1200.0, output=OUTPUT):
    folder = tmp_path / "reltol1e-4" / "spec" / "settle" / "ss_temp_125.0"
    (folder / "check").mkdir(parents=True)
    (folder / "command.log").write_text(output)
    deck, record = folder / "check" / "settle_check.sp", folder / "check" / "settle_check.log"
    deck.write_text("* deck\n")
    record.write_text(log)
    os.utime(deck, (1e9, 1e9))
    os.utime(record, (1e9 + seconds, 1e9 + seconds))
    return deck, record


def test_cost_from_file_times(tmp_path):
    deck, log = _run(tmp_path)
    points, seconds, each = solver_study.cost(deck, log)
    assert (points, seconds) == (92345, 1200.0)
    assert each == pytest.approx(1200e3 / 92345)


def test_cost_of_a_log_older_than_its_deck_fails(tmp_path):
    deck, log = _run(tmp_path, seconds=-5.0)
    with pytest.raises(ValueError):
        solver_study.cost(deck, log)


# TABLE

def test_table_rows_of_a_finished_run(tmp_path):
    _run(tmp_path)
    text = solver_study.table([solver_study.CASES["reltol1e-4"]], tmp_path)
    rows = text.splitlines()
    assert rows[2] == ("| reltol1e-4 | 1e-4 / trap / default | +76.30 | -28.00 | -1.52 | +0.4320 | +0.4260 "
                       "| 92345 | 20.0 | 12.99 |")
    assert rows[3] == "| held ring | 1e-4 / gear / default | -1.30 | +19.30 | -1.49 | -0.0720 | - |  |  |  |"


def test_table_held_row_with_its_cost(tmp_path):
    _run(tmp_path)
    folder = tmp_path / "reltol1e-4" / "spec" / "settle" / "ss_temp_125.0" / "check_held"
    folder.mkdir()
    (folder / "settle.sp").write_text("* held\n")
    (folder / "settle.log").write_text("No. of Data Rows : 160\n")
    os.utime(folder / "settle.sp", (1e9, 1e9))
    os.utime(folder / "settle.log", (1e9 + 1.6, 1e9 + 1.6))
    held = solver_study.table([solver_study.CASES["reltol1e-4"]], tmp_path).splitlines()[3]
    assert held.endswith("| - | 160 | 0.03 | 10.00 |")


def test_table_row_of_an_unfinished_run(tmp_path):
    _run(tmp_path, log=LOG.replace("No. of Data Rows : 92345\n", ""), output="settle_drift_lsb_per_us = 0.0688\n")
    rows = solver_study.table([solver_study.CASES["reltol1e-4"]], tmp_path).splitlines()
    assert "not finished" in rows[2] and "reached 230 of 460 ns" in rows[2]
    assert len(rows) == 3


def test_table_row_of_a_case_never_run(tmp_path):
    rows = solver_study.table([solver_study.CASES["gear1e-4"]], tmp_path).splitlines()
    assert "not finished (no bench output), no progress in the check log" in rows[2]
