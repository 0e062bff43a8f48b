from pathlib import Path

import numpy as np
import pytest

from phorvel import dac_lines, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 8e-9
OPEN = dac_lines.OPEN_NS * 1e-9


def write_raw(path, names, table, points=None):
    """A binary raw file as ngspice streams it; POINTS stands in the header, 0 for a run not yet finished."""
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def study_record(slopes, sources=None, ripple=5e-6):
    """Every saved vector on a 5 ps-like grid, each line moving from its diode by SLOPES (V/us) after the opening,
    with a dither ripple of one period that the fit must ignore."""
    time = np.concatenate((np.linspace(0, OPEN, 50, endpoint=False), np.linspace(OPEN, 560e-9, 20001)))
    after = np.clip(time - OPEN, 0, None) * 1e6
    ripple_wave = ripple * np.sign(np.sin(2 * np.pi * time / PERIOD))
    record = {"time": time, "v(out)": np.zeros_like(time)}
    for name, line in dac_lines.LINES.items():
        record[f"v({line.diode})"] = np.full_like(time, 0.3) + 1e-4 * after
        record[f"v({line.node})"] = record[f"v({line.diode})"] + slopes[name] * after + ripple_wave
    sources = sources or {"on": 0.61, "dithered": 0.65, "off": 0.7}
    for group, nodes in dac_lines.cell_groups().items():
        for node in nodes:
            record[f"v({node})"] = np.full_like(time, sources[group])
    return record


# CASES

def test_cases_from_text():
    assert dac_lines.parse_cases("static:1e-3, dither:1e-4,held:1e-5") == [
        ("static", 1e-3), ("dither", 1e-4), ("held", 1e-5)]


@pytest.mark.parametrize("text", ["", "static", "stat:1e-3", "dither:x", "held:2"])
def test_bad_cases_fail(text):
    with pytest.raises(ValueError):
        dac_lines.parse_cases(text)


def test_dither_moves_one_fine_cell():
    assert dac_lines.dithered_pin() == "fn12"
    groups = dac_lines.cell_groups()
    assert [len(groups[name]) for name in ("on", "dithered", "off")] == [12, 1, 31]
    assert groups["dithered"] == ("xdac.fs12",)


# DECK

@pytest.fixture
def corner(tmp_path):
    cells = "".join((ROOT / "cells" / name).read_text() for name in ("phorvel_band.sp", "phorvel_dac.sp",
                                                                    "phorvel_ring.sp"))
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* header\n")
    return spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_drivers_of_a_dithered_code(corner):
    lines = dac_lines.code_drivers(corner, dither=True)
    assert len(lines) == 3 * len(dac_lines.dac.PINS)
    assert "Vfn12 fn12_drive 0 PULSE(0.7 0 4e-09 2e-11 2e-11 3.98e-09 8e-09)" in lines
    assert "Vfn11 fn11_drive 0 0" in lines and "Vfn13 fn13_drive 0 0.7" in lines
    assert "Vcn6 cn6_drive 0 0" in lines and "Vcn7 cn7_drive 0 0.7" in lines
    assert "Rfn12 fn12_drive fn12 1000" in lines
    assert not any("PULSE" in line for line in dac_lines.code_drivers(corner, dither=False))


def test_oscillating_deck(corner):
    text = dac_lines.study_deck(corner, "dither", 1e-4)
    assert ".options method=trap klu reltol=0.0001 noopiter gminsteps=0" in text
    assert ".control" not in text and ".options acct" in text
    assert "\nVb3 b3 0 0.7\n" in text and "\nVb0 b0 0 0\n" in text
    assert "\nVfn0 fn0 0 0\n" not in text and "PULSE(" in text
    assert ".ic v(xring.ring1)=0" in text and "phorvel_ring_held" not in text
    assert "v(xdac.fs43)" in text and "v(xring.nband)" in text


def test_held_deck(corner):
    text = dac_lines.study_deck(corner, "held", 1e-3)
    assert ".ic v(xring.ring1)" not in text
    assert " hold=0.35" in text and "Vhold_ring1 ring1 vss {hold}" in text
    assert any(line.startswith("Xring ") and line.endswith(" phorvel_ring_held") for line in text.splitlines())


# RECORDS

def test_streamed_record_whole_and_cut(tmp_path):
    table = np.column_stack((np.arange(10) * 1e-9, np.arange(10) * 0.1))
    write_raw(tmp_path / "whole.raw", ["time", "v(a)"], table)
    assert dac_lines.read_streamed(tmp_path / "whole.raw")["v(a)"][-1] == pytest.approx(0.9)
    # a run stopped mid-row: the header still counts no points and the last row is half written
    write_raw(tmp_path / "cut.raw", ["time", "v(a)"], table, points=0)
    cut = (tmp_path / "cut.raw").read_bytes()[:-12]
    (tmp_path / "cut.raw").write_bytes(cut)
    record = dac_lines.read_streamed(tmp_path / "cut.raw")
    assert record["time"].size == 9 and record["time"][-1] == pytest.approx(8e-9)


def test_streamed_record_short_of_its_header_fails(tmp_path):
    table = np.column_stack((np.arange(10) * 1e-9, np.zeros(10)))
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], table, points=20)
    with pytest.raises(ValueError, match="of 20 points"):
        dac_lines.read_streamed(tmp_path / "short.raw")


def test_streamed_record_garbled_fails(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"Title: test\nNo. Variables: x\n")
    with pytest.raises(ValueError):
        dac_lines.read_streamed(tmp_path / "garbled.raw")
    table = np.column_stack((np.array([0, 2e-9, 1e-9, 3e-9]), np.zeros(4)))
    write_raw(tmp_path / "backwards.raw", ["time", "v(a)"], table)
    with pytest.raises(ValueError, match="time"):
        dac_lines.read_streamed(tmp_path / "backwards.raw")


def test_streamed_record_missing_fails(tmp_path):
    with pytest.raises(OSError):
        dac_lines.read_streamed(tmp_path / "missing.raw")


# MEASUREMENT

def test_period_slope_ignores_the_ripple():
    time = np.sort(np.concatenate((np.linspace(0, 500e-9, 30001), np.random.default_rng(3).uniform(0, 500e-9, 999))))
    wave = -200e-6 * time * 1e6 + 50e-6 * np.sign(np.sin(2 * np.pi * time / PERIOD))
    assert dac_lines.period_slope(time, wave, 50e-9, 498e-9, PERIOD) == pytest.approx(-200e-6, rel=1e-3)
    assert dac_lines.period_slope(time, -wave, 50e-9, 498e-9, PERIOD) == pytest.approx(200e-6, rel=1e-3)


def test_period_slope_needs_three_periods():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        dac_lines.period_slope(time, time, 0, 20e-9, PERIOD)
    with pytest.raises(ValueError):
        dac_lines.period_slope(time, time[:-1], 0, 90e-9, PERIOD)


def test_measured_slopes_less_their_diodes():
    slopes = {"gn": 35e-6, "gp": -67e-6, "dac_line": -200e-6}
    measured = dac_lines.measure(study_record(slopes), OPEN)
    for name, slope in slopes.items():
        assert measured["slopes"][name] == pytest.approx(slope, rel=1e-3, abs=0.2e-6)
    assert measured["start"] == pytest.approx(110e-9)
    assert measured["stop"] == pytest.approx(110e-9 + 56 * PERIOD)
    assert measured["sources"] == pytest.approx({"on": 0.61, "dithered": 0.65, "off": 0.7})


def test_measure_without_a_line_fails():
    record = study_record({"gn": 0.0, "gp": 0.0, "dac_line": 0.0})
    del record["v(icopy)"]
    with pytest.raises(ValueError, match="icopy"):
        dac_lines.measure(record, OPEN)


def test_measure_of_a_record_ending_at_the_opening_fails():
    record = study_record({"gn": 0.0, "gp": 0.0, "dac_line": 0.0})
    cut = record["time"] < OPEN + 60e-9
    with pytest.raises(ValueError, match="ends"):
        dac_lines.measure({name: wave[cut] for name, wave in record.items()}, OPEN)


def test_case_folder_read_back(tmp_path):
    record = study_record({"gn": 10e-6, "gp": -20e-6, "dac_line": -30e-6})
    names = list(record)
    folder = tmp_path / "dither_0.0001"
    folder.mkdir()
    write_raw(folder / "study.raw", names, np.column_stack([record[name] for name in names]), points=0)
    measured, points, _, note = dac_lines.read_case(folder)
    assert points == record["time"].size and note.startswith("stopped at 560.0 ns")
    (folder / "study.log").write_text("Transient timepoints = 120001\nAccepted timepoints = 112003\n")
    measured, points, _, note = dac_lines.read_case(folder)
    assert points == 112003 and note == ""
    rows = dac_lines.report_rows([("dither", 1e-4, measured, points, 3.5, note)])
    figures = spice.values("\n".join(rows))
    assert figures["dac_lines_dither_1em4_dac_line_uv_per_us"] == pytest.approx(-30.0, abs=0.01)
    assert figures["dac_lines_dither_1em4_gn_uv_per_us"] == pytest.approx(10.0, abs=0.01)
    assert rows[1].split()[:2] == ["dither", "1e-04"]


def test_unsettled_deck_starts_the_off_sources_at_half_the_supply(corner):
    text = dac_lines.study_deck(corner, "unsettled", 1e-4)
    start = next(line for line in text.splitlines() if line.startswith(".ic "))
    assert start.startswith(".ic v(xring.ring1)=0 ")
    assert "v(xdac.fs12)=0.35" in start and "v(xdac.fs43)=0.35" in start and "v(xdac.cs7)=0.35" in start
    assert "v(xdac.fs11)" not in start and "v(xdac.cs6)" not in start
    assert len(start.split()) == 2 + 32 + 8
    assert "PULSE(" not in text


def test_vprop_deck_falls_from_the_opening(corner):
    text = dac_lines.study_deck(corner, "vprop", 1e-3)
    assert "\nVrest vrest 0 EXP(0.335 0.33324 6e-08 2.8e-07 1 1)\n" in text
    assert "PULSE(" not in text and "\nVrest vrest 0 {rest}\n" not in text
