import shutil
from pathlib import Path

import pytest

from phorvel import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"
FIXTURES = Path(__file__).parent / "fixtures" / "flow"


def read(name):
    return (CASES / name).read_text()


def worst(name):
    corners, slacks, _ = flow_bench.parse_checks(read(name))
    return flow_bench.worst_slacks(corners, slacks)


# ROUTING

# The fixture is one violation of each kind from this design's DRC report, with the router stopped after its
# first pass.
def test_drc_report_of_the_first_iteration_counts_each_violation():
    assert flow_bench.drc_count((FIXTURES / "route_drc_first_iteration.rpt").read_text()) == 7


def test_empty_drc_report_is_no_violation():
    assert flow_bench.drc_count("") == 0


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_cut.rpt"])
def test_garbled_or_cut_drc_report_fails(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.drc_count(read(name))


def test_route_log_gives_the_last_counts():
    assert flow_bench.route_log_counts(read("route_log_seven.log")) == (7, 1)


def test_route_log_without_the_antenna_check_fails():
    with pytest.raises(flow_bench.ReportError, match="antenna"):
        flow_bench.route_log_counts(read("route_log_no_antenna.log"))


# TIMING

def test_met_slacks_at_each_corner():
    found = worst("checks_met.rpt")
    assert found[("setup", "slow")] == pytest.approx(366.20)
    assert found[("hold", "slow")] == pytest.approx(52.42)
    assert found[("setup", "fast")] == pytest.approx(757.65)
    assert found[("hold", "fast")] == pytest.approx(24.43)


@pytest.mark.parametrize("name", ["checks_negative.rpt", "checks_negative_reordered.rpt"])
def test_negative_slack_is_the_worst_in_either_order(name):
    found = worst(name)
    assert found[("setup", "slow")] == pytest.approx(120.50)
    assert found[("setup", "fast")] == pytest.approx(-35.10)
    assert found[("hold", "slow")] == pytest.approx(-8.25)
    assert found[("hold", "fast")] == pytest.approx(12.00)


def test_group_names_with_spaces_are_read():
    _, slacks, _ = flow_bench.parse_checks(read("checks_met.rpt"))
    assert slacks[("max", "slow")]["path delay"] == pytest.approx(831.86)


def test_a_corner_left_out_fails():
    corners, slacks, _ = flow_bench.parse_checks(read("checks_slow_only.rpt"))
    with pytest.raises(flow_bench.ReportError, match="fast"):
        flow_bench.worst_slacks(corners, slacks)


def test_an_empty_slack_table_fails():
    corners, slacks, _ = flow_bench.parse_checks(read("checks_no_fast_hold.rpt"))
    with pytest.raises(flow_bench.ReportError, match="hold slack at fast"):
        flow_bench.worst_slacks(corners, slacks)


@pytest.mark.parametrize("name, message", [("checks_cut.rpt", "no end"), ("checks_garbled.rpt", "unparsed"),
                                           ("checks_unclocked_short_list.rpt", "lists 2")])
def test_cut_or_garbled_checks_report_fails(name, message):
    with pytest.raises(flow_bench.ReportError, match=message):
        flow_bench.parse_checks(read(name))


def test_check_setup_warnings_are_counted_by_kind():
    _, _, warnings = flow_bench.parse_checks(read("checks_unclocked.rpt"))
    assert flow_bench.warned(warnings, r"unclocked register/latch pins?") == 3
    assert flow_bench.warned(warnings, r"unconstrained endpoints?") == 1
    assert sum(len(items) for items in warnings.values()) == 4


def test_clean_check_setup_has_no_warning():
    _, _, warnings = flow_bench.parse_checks(read("checks_met.rpt"))
    assert warnings == {}


def test_final_report_worst_setup():
    assert flow_bench.finish_worst_setup(read("finish_met.rpt")) == pytest.approx(366.20)
    assert flow_bench.finish_worst_setup(read("finish_negative.rpt")) == pytest.approx(-41.07)


@pytest.mark.parametrize("name", ["finish_garbled.rpt", "finish_no_worst.rpt"])
def test_final_report_without_a_readable_worst_slack_fails(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.finish_worst_setup(read(name))


def test_five_percent_derate_is_read_and_passes():
    early, late = flow_bench.derates(read("sdc_derated.sdc"))
    assert (early, late) == (pytest.approx(0.95), pytest.approx(1.05))
    flow_bench.check_derates(early, late)


@pytest.mark.parametrize("name", ["sdc_derate_two_pct.sdc", "sdc_late_only.sdc"])
def test_a_smaller_or_missing_derate_fails(name):
    with pytest.raises(flow_bench.ReportError, match="derate"):
        flow_bench.check_derates(*flow_bench.derates(read(name)))


def test_a_derate_on_cells_alone_is_not_read():
    with pytest.raises(flow_bench.ReportError, match="not read"):
        flow_bench.derates(read("sdc_cell_derate.sdc"))


# AREA

def test_core_and_cell_area():
    assert flow_bench.areas(read("metrics_met.json")) == (pytest.approx(2320.14), pytest.approx(1001.38))


@pytest.mark.parametrize("name", ["metrics_no_core.json", "metrics_cut.json"])
def test_missing_or_cut_metrics_fail(name):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.areas(read(name))


# WHOLE WORK DIR

def work_dir(tmp_path, checks="checks_met.rpt", finish="finish_met.rpt", log="route_log_seven.log",
             drc=FIXTURES / "route_drc_first_iteration.rpt"):
    folders = {kind: tmp_path / kind / flow_bench.STAGE for kind in ("reports", "logs", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(drc, folders["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / checks, folders["reports"] / "6_phorvel_checks.rpt")
    shutil.copy(CASES / finish, folders["reports"] / "6_finish.rpt")
    shutil.copy(CASES / log, folders["logs"] / "5_2_route.log")
    shutil.copy(CASES / "metrics_met.json", folders["logs"] / "6_report.json")
    shutil.copy(CASES / "sdc_derated.sdc", folders["results"] / "6_final.sdc")
    return tmp_path, folders


def test_figures_of_a_whole_work_dir(tmp_path):
    work, _ = work_dir(tmp_path)
    values, warnings = flow_bench.figures(work)
    assert values["violations"] == 8
    assert values["drc_violations"] == 7 and values["antenna_violations"] == 1
    assert values["setup_slack_ps"] == pytest.approx(366.20)
    assert values["hold_slack_ps"] == pytest.approx(24.43)
    assert values["area_um2"] == pytest.approx(2320.14)
    assert values["constraint_warnings"] == 0 and warnings == {}


def test_figures_count_unclocked_pins(tmp_path):
    work, _ = work_dir(tmp_path, checks="checks_unclocked.rpt")
    values, _ = flow_bench.figures(work)
    assert values["constraint_warnings"] == 4
    assert values["unclocked_pins"] == 3
    assert values["unconstrained_endpoints"] == 1


def test_route_log_against_drc_report_mismatch_fails(tmp_path):
    work, folders = work_dir(tmp_path)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow_bench.ReportError, match="ends at 7"):
        flow_bench.figures(work)


def test_final_report_against_corner_tables_mismatch_fails(tmp_path):
    work, _ = work_dir(tmp_path, finish="finish_negative.rpt")
    with pytest.raises(flow_bench.ReportError, match="final report"):
        flow_bench.figures(work)


@pytest.mark.parametrize("missing", ["reports/5_route_drc.rpt", "reports/6_phorvel_checks.rpt",
                                     "reports/6_finish.rpt", "logs/5_2_route.log", "logs/6_report.json",
                                     "results/6_final.sdc"])
def test_a_missing_report_fails(tmp_path, missing):
    work, folders = work_dir(tmp_path)
    kind, name = missing.split("/")
    (folders[kind] / name).unlink()
    with pytest.raises(flow_bench.ReportError, match=name):
        flow_bench.figures(work)


# CHECKS AFTER THE FLOORPLAN

def test_floorplan_checks_with_items_are_returned_by_kind():
    warnings = flow_bench.floorplan_warnings(read("floorplan_checks_unclocked.rpt"))
    assert flow_bench.warned(warnings, r"unclocked register/latch pins?") == 3
    assert flow_bench.warned(warnings, r"unconstrained endpoints?") == 1


def test_clean_floorplan_checks_let_the_flow_go_on():
    assert flow_bench.floorplan_warnings(read("floorplan_checks_clean.rpt")) == {}


@pytest.mark.parametrize("name, message", [("checks_met.rpt", "slack sections"), ("checks_cut.rpt", "no end"),
                                           ("checks_garbled.rpt", "unparsed")])
def test_floorplan_checks_with_slacks_cut_or_garbled_fail(name, message):
    with pytest.raises(flow_bench.ReportError, match=message):
        flow_bench.floorplan_warnings(read(name))


def test_a_flow_stopped_early_gives_its_constraint_figures_alone(capsys):
    warnings = flow_bench.floorplan_warnings(read("floorplan_checks_unclocked.rpt"))
    assert flow_bench.stopped_early(warnings, 2.5) == 0
    printed = capsys.readouterr().out
    assert "constraint_warnings = 4" in printed
    assert "unclocked_pins = 3" in printed and "unconstrained_endpoints = 1" in printed
    assert "setup_slack_ps" not in printed and "violations =" not in printed and "area_um2" not in printed
