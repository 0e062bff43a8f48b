from pathlib import Path

import numpy as np
import pytest

from phorvel import divider_bench as bench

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

def test_restart_waveform_judged_over_fewer_periods():
    run = bench.analyse(load("divider_restart.csv"), VDD, [9], FIRST, PERIOD, periods=2)
    assert run["results"][0]["wrong"] == 1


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


def test_sample_schedule_is_shorter_and_keeps_every_modulus():
    full = bench.schedule(2.0)
    short = bench.schedule(2.0, bench.SAMPLE_PERIODS)
    period = 0.5e-9
    assert [point.modulus for point in short[0]] == list(bench.MODULI)
    for point in short[0]:
        cycles = (point.stop - point.start) / period
        assert bench.SAMPLE_PERIODS * point.modulus < cycles < (bench.SAMPLE_PERIODS + 1) * point.modulus
    assert short[3] < full[3]


# MISMATCH SAMPLES

def test_seeds_from_the_environment():
    assert bench.seeds_from_env({}) == []
    assert bench.seeds_from_env({bench.SEEDS_VARIABLE: "3"}) == [1, 2, 3]
    for text in ("0", "-2", "three"):
        with pytest.raises(ValueError):
            bench.seeds_from_env({bench.SEEDS_VARIABLE: text})


def corner_with_netlist(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt phorvel_divider in n0 n1 n2 n3 n4 en fb vdd vss\n"
                       "Nn1 fb in vss vss nmos_rvt l=20n nfin=2\n"
                       "Np1 fb in vdd vdd pmos_rvt l=20n nfin=4\n"
                       ".ends phorvel_divider\n")
    return type("Corner", (), dict(name="tt", vdd=0.7, temp=25.0, header=tmp_path / "corner.sp", netlist=netlist))


def test_nominal_deck_keeps_the_divider_as_drawn(tmp_path):
    text, _, _ = bench.deck(corner_with_netlist(tmp_path), 4.0, "nominal")
    assert bench.DIVIDER_LINE in text
    assert "delvtrand" not in text


def test_seeded_deck_draws_the_loop_runs_offsets(tmp_path):
    corner = corner_with_netlist(tmp_path)
    first, _, _ = bench.deck(corner, 4.0, "seed1", seed=1)
    again, _, _ = bench.deck(corner, 2.0, "seed1", seed=1)
    other, _, _ = bench.deck(corner, 4.0, "seed2", seed=2)
    assert bench.DIVIDER_LINE + "\n" not in first and "phorvel_divider__mm1" in first
    draws = [line.split("delvtrand=")[1] for line in first.splitlines() if "delvtrand=" in line]
    assert len(draws) == 2
    assert draws == [line.split("delvtrand=")[1] for line in again.splitlines() if "delvtrand=" in line]
    assert draws != [line.split("delvtrand=")[1] for line in other.splitlines() if "delvtrand=" in line]
    # sigma 15 mV over sqrt(2) and sqrt(4) fins: both draws well under 0.1 V
    assert all(abs(float(draw)) < 0.1 for draw in draws)


def test_seed_sweep_runs_every_frequency_of_every_sample(monkeypatch, capsys):
    calls = []

    def fake_run(corner, ghz, seed, periods):
        calls.append((seed, ghz, periods))
        wrong = 1 if (seed, ghz) == (2, 6.5) else 0
        return dict(results=[dict(wrong=wrong)], held=1 if (seed, ghz) == (3, 0.9) else 0)

    monkeypatch.setattr(bench, "run_frequency", fake_run)
    errors = bench.seed_sweep(None, [1, 2, 3])
    assert sorted(calls) == sorted((seed, ghz, bench.SAMPLE_PERIODS) for seed in (1, 2, 3)
                                   for ghz in bench.FREQUENCIES_GHZ)
    assert calls[0][1] == min(bench.FREQUENCIES_GHZ)
    assert errors == {1: 0, 2: 1, 3: 1}
    output = capsys.readouterr().out
    assert "mismatch_count_errors = 1" in output
    assert "mismatch_worst_seed = 2" in output
