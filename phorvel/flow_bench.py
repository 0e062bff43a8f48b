import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from phorvel import spice

WORK = Path("build/flow")
STAGE = Path("asap7/phorvel/base")
CORNERS = ("slow", "fast")
DERATE = 0.05


class ReportError(RuntimeError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}")


# ROUTING

_DRC_LINES = (re.compile(r"violation type: \S.*"),
              re.compile(r"\tsrcs:.*"),
              re.compile(r"\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+"))


def drc_count(text):
    """Violations listed in the detailed router's DRC report; each takes a type, srcs and bbox line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"DRC report: {len(lines)} lines is not a whole number of violations")
    for number, line in enumerate(lines):
        if not _DRC_LINES[number % 3].fullmatch(line):
            raise ReportError(f"DRC report: unparsed line {line!r}")
    return len(lines) // 3


def _last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"route log: no {what} line")
    return int(found[-1])


def route_log_counts(text):
    """The router's last violation count and the last antenna check's net violations in the route log."""
    drc = _last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "'Number of violations'")
    antenna = _last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna check")
    return drc, antenna


# TIMING

_GROUP_ROW = re.compile(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)")


def parse_checks(text):
    """Worst slack of each path group by (side, corner), and check_setup's warnings as {kind: items}."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("corners "):
        raise ReportError("checks report: no corners line")
    corners = lines[0].split()[1:]
    slacks, warnings = {}, {}
    section, table = None, None
    ended = False
    for line in lines[1:]:
        if ended:
            if line.strip():
                raise ReportError(f"checks report: text after its end: {line!r}")
            continue
        head = re.fullmatch(r"slack (max|min) (\S+)", line)
        if head:
            section, table = "slack", (head.group(1), head.group(2))
            if table in slacks:
                raise ReportError(f"checks report: slack {' '.join(table)} twice")
            slacks[table] = {}
            continue
        if line == "check_setup":
            section, table = "setup", None
            continue
        if line == "end":
            ended = True
            continue
        if section == "slack":
            if not line.strip() or line.startswith("Group ") or re.fullmatch(r"-+", line):
                continue
            row = _GROUP_ROW.fullmatch(line)
            if row is None:
                raise ReportError(f"checks report: unparsed slack line {line!r}")
            slacks[table][row.group(1)] = float(row.group(2))
            continue
        if section == "setup":
            warning = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+?)\.", line)
            if warning:
                table = warning.group(2)
                warnings[table] = [int(warning.group(1)), []]
            elif line.startswith("  ") and line.strip() and table is not None:
                warnings[table][1].append(line.strip())
            elif line.strip():
                raise ReportError(f"checks report: unparsed check_setup line {line!r}")
            continue
        raise ReportError(f"checks report: unparsed line {line!r}")
    if not ended:
        raise ReportError("checks report: no end line, so check_setup did not finish")
    if section is None:
        raise ReportError("checks report: no slack or check_setup section")
    for kind, (count, items) in warnings.items():
        if count != len(items):
            raise ReportError(f"checks report: check_setup gives {count} {kind} but lists {len(items)}")
    return corners, slacks, {kind: items for kind, (_, items) in warnings.items()}


def warned(warnings, kind):
    """Items of the check_setup warnings whose kind matches, singular or plural."""
    return sum(len(items) for name, items in warnings.items() if re.fullmatch(kind, name))


def worst_slacks(corners, slacks):
    """Worst setup and hold slack at each corner of CORNERS, in ps; both corners and sides must be timed."""
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ReportError("the flow did not time " + ", ".join(missing) + f" (its corners: {' '.join(corners)})")
    worst = {}
    for corner in CORNERS:
        for side, name in (("max", "setup"), ("min", "hold")):
            groups = slacks.get((side, corner))
            if not groups:
                raise ReportError(f"checks report: no {name} slack at {corner}")
            worst[(name, corner)] = min(groups.values())
    return worst


def finish_worst_setup(text):
    """The flow's own final report's worst setup slack, in ps."""
    section = re.search(r"^finish report_worst_slack\n-+\n(.*?)\n\n", text, re.M | re.S)
    if section is None:
        raise ReportError("final report: no report_worst_slack section")
    value = re.fullmatch(r"worst slack max (-?\d+(?:\.\d+)?)", section.group(1).strip())
    if value is None:
        raise ReportError(f"final report: unparsed worst slack {section.group(1).strip()!r}")
    return float(value.group(1))


def derates(text):
    """Early and late derates of the final SDC; each must be set once, for cells and nets alike."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) (\d+(?:\.\d+)?)", line.strip())
        if match is None:
            raise ReportError(f"final SDC: derate not read: {line.strip()!r}")
        if match.group(1) in found:
            raise ReportError(f"final SDC: two {match.group(1)} derates")
        found[match.group(1)] = float(match.group(2))
    return found.get("early"), found.get("late")


def check_derates(early, late):
    if early is None or late is None or early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise ReportError(f"the routed logic was timed without a {DERATE:.0%} derate (early {early}, late {late})")


# AREA

def areas(text):
    """Core and standard-cell area of the finished layout, in um2, from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"final metrics: {error}")
    values = []
    for key in ("finish__design__core__area", "finish__design__instance__area__stdcell"):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or value <= 0:
            raise ReportError(f"final metrics: {key} is {value!r}")
        values.append(float(value))
    return tuple(values)


# BENCH

def figures(work):
    reports, logs, results = (work / kind / STAGE for kind in ("reports", "logs", "results"))

    drc = drc_count(_read(reports / "5_route_drc.rpt"))
    logged_drc, antenna = route_log_counts(_read(logs / "5_2_route.log"))
    if logged_drc != drc:
        raise ReportError(f"the route log ends at {logged_drc} violations but the DRC report lists {drc}")

    check_derates(*derates(_read(results / "6_final.sdc")))
    corners, slacks, warnings = parse_checks(_read(reports / "6_phorvel_checks.rpt"))
    worst = worst_slacks(corners, slacks)
    setup = min(worst[("setup", corner)] for corner in CORNERS)
    finish = finish_worst_setup(_read(reports / "6_finish.rpt"))
    if abs(finish - setup) > 0.01:
        raise ReportError(f"worst setup slack {setup:.2f} ps by corner against {finish:.2f} ps in the final report")

    core, cells = areas(_read(logs / "6_report.json"))

    values = {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna,
              "setup_slack_ps": setup, "hold_slack_ps": min(worst[("hold", corner)] for corner in CORNERS)}
    for (name, corner), value in worst.items():
        values[f"{name}_slack_{corner}_ps"] = value
    values["constraint_warnings"] = sum(len(items) for items in warnings.values())
    values["unclocked_pins"] = warned(warnings, r"unclocked register/latch pins?")
    values["unconstrained_endpoints"] = warned(warnings, r"unconstrained endpoints?")
    values["area_um2"] = core
    values["cell_area_um2"] = cells
    return values, warnings


def floorplan_warnings(text):
    """check_setup's warnings on the floorplanned logic, as {kind: items}; empty when it lists nothing."""
    _, slacks, warnings = parse_checks(text)
    if slacks:
        raise ReportError("floorplan checks report: slack sections where only check_setup belongs")
    return {kind: items for kind, items in warnings.items() if items}


def stopped_early(warnings, minutes):
    """The constraint figures of a flow stopped after the floorplan, whose check_setup listed WARNINGS. The
    layout figures are left unprinted, so their rows have no value."""
    for kind, items in warnings.items():
        shown = ", ".join(items[:8]) + (" ..." if len(items) > 8 else "")
        print(f"check_setup on the floorplanned logic: {len(items)} {kind}: {shown}")
    count = sum(len(items) for items in warnings.values())
    print(f"flow stopped after the floorplan: check_setup lists {count} items there, so the logic was neither "
          "placed nor routed, and the layout's figures are not given")
    print(f"constraint_warnings = {count}")
    print(f"unclocked_pins = {warned(warnings, r'unclocked register/latch pins?')}")
    print(f"unconstrained_endpoints = {warned(warnings, r'unconstrained endpoints?')}")
    print(f"flow_minutes = {minutes:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phorvel.flow_bench")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run in build/flow")
    args = parser.parse_args(argv)
    spice.below_loop()

    start = time.monotonic()
    if not args.reports_only:
        result = subprocess.run(["flow/run.sh", "floorplan"])
        if result.returncode != 0:
            print(f"flow/run.sh failed ({result.returncode})")
            return 1
        try:
            early = floorplan_warnings(_read(WORK / "reports" / STAGE / "2_phorvel_checks.rpt"))
        except ReportError as error:
            print(f"flow bench: {error}")
            return 1
        if early:
            return stopped_early(early, (time.monotonic() - start) / 60)
        result = subprocess.run(["flow/run.sh", "finish", "--keep"])
        if result.returncode != 0:
            print(f"flow/run.sh failed ({result.returncode})")
            return 1
    minutes = (time.monotonic() - start) / 60

    try:
        values, warnings = figures(WORK)
    except ReportError as error:
        print(f"flow bench: {error}")
        return 1

    for kind, items in warnings.items():
        shown = ", ".join(items[:8]) + (" ..." if len(items) > 8 else "")
        print(f"check_setup: {len(items)} {kind}: {shown}")
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.2f}")
    if not args.reports_only:
        print(f"flow_minutes = {minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
