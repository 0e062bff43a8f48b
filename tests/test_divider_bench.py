from pathlib import Path

import numpy as np
import pytest

from phorvel import divider_bench as bench
from phorvel import spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 400e-12
FIRST = 0.5e-9  # first input rising edge of the cases


def load(name):
    """A case waveform as the bench reads a raw file: {vector name: array}."""
    path = CASES / name
    names = path.read_text().splitlines()[0].split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1)
    return {name: table[:, column] for column, name in enumerate(names)}


# CYCLE COUNTS

def test_counts_of_a_clean_restart():
    inputs = np.arange(60) * PERIOD
    fb = (np.array([12, 21, 30]) + 0.1) * PERIOD
    counts = bench.cycle_counts(inputs, fb, 3.25 * PERIOD, 40.25 * PERIOD)
    assert list(counts) == [9, 9, 9]
    assert bench.wrong_periods(counts, 9, 9, 3) == 0


def test_counts_see_a_doubled_period():
    inputs = np.arange(80) * PERIOD
    fb = (np.array([10, 26, 42]) + 0.1) * PERIOD
    counts = bench.cycle_counts(inputs, fb, 2.5 * PERIOD, 50.5 * PERIOD)
    assert list(counts) == [8, 16, 16]
    assert bench.wrong_periods(counts, 8, 8, 3) == 2


def test_counts_only_inside_the_run():
    inputs = np.arange(60) * PERIOD
    fb = (np.array([1, 12, 21, 30, 39]) + 0.1) * PERIOD
    counts = bench.cycle_counts(inputs, fb, 3.25 * PERIOD, 35.25 * PERIOD)
    assert list(counts) == [9, 9, 9]


def test_missing_and_extra_edges_are_wrong_periods():
    assert bench.wrong_periods([16], 16, 16, 3) == 2
    assert bench.wrong_periods([16, 16, 16, 16], 16, 16, 3) == 1
    assert bench.wrong_periods([], 16, 16, 3) == 3
    assert bench.wrong_periods([15, 16, 16], 16, 16, 3) == 1
    assert bench.wrong_periods([16, 16, 17], 16, 16, 3) == 1


def test_restart_count_is_checked_on_its_own():
    assert bench.wrong_periods([8, 9, 9], 9, 9, 3) == 1
    assert bench.wrong_periods([9, 9, 9], 8, 9, 3) == 1


def test_launch_delay_is_after_the_input_edge():
    inputs = np.arange(40) * PERIOD
    fb = np.array([12, 21, 30]) * PERIOD + 35e-12
    assert bench.launch_delays(inputs, fb) == pytest.approx(np.full(3, 35e-12), abs=1e-18)


def test_held_edges():
    fb = np.array([1.0, 5.0, 12.0, 30.0, 41.0]) * PERIOD
    assert bench.held_edges(fb, [(6 * PERIOD, 20 * PERIOD), (25 * PERIOD, 35 * PERIOD)], 2 * PERIOD) == 2
    assert bench.held_edges(fb, [(0.5 * PERIOD, 50 * PERIOD)], 0.0) == 0


@pytest.mark.parametrize("inputs, fb", [
    (["a", "b"], [1e-9]),
    ([0.0, np.nan], [1e-9]),
    ([[0.0, 1e-9]], [1e-9]),
    ([0.0, 1e-9], None),
])
def test_counts_reject_garbled_edges(inputs, fb):
    with pytest.raises(ValueError):
        bench.cycle_counts(inputs, fb, 0.0, 2e-9)


def test_counts_need_a_window():
    with pytest.raises(ValueError):
        bench.cycle_counts([0.0, 1e-9], [0.5e-9], 2e-9, 1e-9)


def test_delay_needs_an_input_edge_first():
    with pytest.raises(ValueError):
        bench.launch_delays([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        bench.launch_delays([1e-9, 2e-9], [])


# WAVEFORMS

def test_restart_waveform():
    run = bench.analyse(load("divider_restart.csv"), VDD, [9], FIRST, PERIOD)
    result = run["results"][0]
    assert list(result["counts"]) == [9, 9, 9]
    assert result["wrong"] == 0
    assert result["delay"] == pytest.approx(40e-12, abs=0.5e-12)
    assert run["held"] == 0


def test_waveform_with_an_early_edge():
    run = bench.analyse(load("divider_early_edge.csv"), VDD, [9], FIRST, PERIOD)
    assert list(run["results"][0]["counts"]) == [9, 8, 10]
    assert run["results"][0]["wrong"] == 2


def test_waveform_with_an_edge_while_held():
    run = bench.analyse(load("divider_held_edge.csv"), VDD, [9], FIRST, PERIOD)
    assert run["results"][0]["wrong"] == 0
    assert run["held"] == 1


def test_waveform_cut_short_fails():
    with pytest.raises(ValueError, match="short"):
        bench.analyse(load("divider_cut_short.csv"), VDD, [9], FIRST, PERIOD)


def test_waveform_without_fb_fails():
    wave = load("divider_restart.csv")
    del wave["v(fb)"]
    with pytest.raises(ValueError, match="v\\(fb\\)"):
        bench.analyse(wave, VDD, [9], FIRST, PERIOD)


def test_waveform_with_fb_stuck_fails():
    wave = load("divider_restart.csv")
    wave["v(fb)"] = np.zeros_like(wave["v(fb)"])
    with pytest.raises(ValueError, match="no fb edge"):
        bench.analyse(wave, VDD, [9], FIRST, PERIOD)


def test_waveform_with_more_runs_planned_fails():
    with pytest.raises(ValueError):
        bench.analyse(load("divider_restart.csv"), VDD, [9, 16], FIRST, PERIOD)


def test_garbled_waveform_fails():
    wave = load("divider_restart.csv")
    wave["v(in)"] = wave["v(in)"].copy()
    wave["v(in)"][40] = np.nan
    with pytest.raises(ValueError):
        bench.analyse(wave, VDD, [9], FIRST, PERIOD)


# SCHEDULE

def test_schedule_runs_each_modulus_for_its_periods():
    points, words, first, stop = bench.schedule(4.0)
    period = 0.25e-9
    assert [point.modulus for point in points] == list(bench.MODULI)
    for point in points:
        cycles = (point.stop - point.start) / period
        assert bench.PERIODS * point.modulus < cycles < (bench.PERIODS + 1) * point.modulus
    for (time, word), before, point in zip(words[1:], points, points[1:]):
        assert before.stop < time < point.start
        assert word == point.modulus
    assert stop > points[-1].stop + bench.HOLD_CYCLES * period / 2


# DECK

def corner(tmp_path):
    return spice.Corner("ff", 0.735, -40.0, 0.8, 0.8, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice",
                        tmp_path)


def pwl(text, source):
    """(time, level) pairs of the PWL source SOURCE in a filled deck."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    values = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("p")) * 1e-12, float(level)) for time, level in zip(values[::2], values[1::2])]


def test_fill_sets_the_input_period_and_first_edge(tmp_path):
    text, points, first = bench.fill(bench.TEMPLATE, corner(tmp_path), 4.0, "divider_4ghz")
    assert f".include {tmp_path / 'header.spice'}" in text and f".include {tmp_path / 'cells.spice'}" in text
    assert ".param period=2.500000e-10 first=3.500000e-10" in text
    assert first == pytest.approx(0.35e-9, abs=1e-15)
    assert "tran 5.0000e-12 4.335000e-08 0 5.0000e-12" in text
    assert "write divider_4ghz.raw v(in) v(fb) v(en) i(vdiv)" in text
    assert text.rstrip().endswith(".endc\n.end")


def test_fill_keeps_fifty_steps_a_cycle_above_4_ghz(tmp_path):
    text, _, _ = bench.fill(bench.TEMPLATE, corner(tmp_path), 6.5, "divider_6p5ghz")
    assert "tran 3.0769e-12 " in text


def test_fill_pulses_en_once_a_modulus(tmp_path):
    text, points, first = bench.fill(bench.TEMPLATE, corner(tmp_path), 4.0, "divider_4ghz")
    levels = pwl(text, "Ven")
    rises = [time for (time, level), (_, before) in zip(levels[1:], levels) if level > before]
    falls = [time for (time, level), (_, before) in zip(levels[1:], levels) if level < before]
    assert levels[1] == (pytest.approx(0.1e-9, abs=1e-15), 0.0)  # en stays low through the supply ramp
    centres = [time - bench.PIN_EDGE_PS * 0.5e-12 for time in rises]
    assert centres == pytest.approx([point.start for point in points], abs=1e-15)
    assert [time - bench.PIN_EDGE_PS * 0.5e-12 for time in falls] == pytest.approx([point.stop for point in points],
                                                                                  abs=1e-15)
    assert points[0].start == pytest.approx(first + 3.25 * 0.25e-9, abs=1e-15)


def test_fill_writes_the_modulus_on_the_n_pins(tmp_path):
    text, points, _ = bench.fill(bench.TEMPLATE, corner(tmp_path), 4.0, "divider_4ghz")
    for point in points:
        moment = point.start
        word = 0
        for bit in range(5):
            level = [level for time, level in pwl(text, f"Vn{bit}") if time <= moment][-1]
            word |= (level > 0.3) << bit
        assert word == point.modulus


@pytest.mark.parametrize("old, new", [
    ("* RUN\n", "* SIMULATION\n"),
    ("* LOGIC PINS THROUGH 1 KOHM\n", "* LOGIC PINS\n"),
    (".include header.spice\n", ""),
    (".param period=250p first=350p\n", ".param first=350p\n"),
])
def test_fill_rejects_a_broken_template(tmp_path, old, new):
    template = tmp_path / "divider.sp"
    text = bench.TEMPLATE.read_text()
    assert old in text
    template.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        bench.fill(template, corner(tmp_path), 4.0, "divider_4ghz")
