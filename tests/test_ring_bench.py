from pathlib import Path

import numpy as np
import pytest

from phorvel import ring_bench

CASES = Path(__file__).parent / "cases"


# PRECHARGE

def test_precharge_times_of_known_lines():
    times = ring_bench.precharge_times(CASES / "ring_precharge.txt")
    # 100 ns plus tau ln(100) for gn (tau 30 ns), tau ln(0.4/0.003) for gp (tau 50 ns, 1 % of 0.3 V)
    assert times["gn"] == pytest.approx(100e-9 + 30e-9 * np.log(100), abs=1e-9)
    assert times["gp"] == pytest.approx(100e-9 + 50e-9 * np.log(0.4 / 0.003), abs=1e-9)


def test_precharge_of_a_run_cut_short_fails():
    with pytest.raises(ValueError, match="not settled"):
        ring_bench.precharge_times(CASES / "ring_precharge_short.txt")


def test_precharge_garbled_fails():
    with pytest.raises(ValueError):
        ring_bench.precharge_times(CASES / "ring_precharge_garbled.txt")


def test_precharge_missing_fails():
    with pytest.raises(OSError):
        ring_bench.precharge_times(CASES / "ring_precharge_missing.txt")


def test_settle_time_already_inside():
    time = np.linspace(0, 1e-6, 101)
    assert ring_bench.settle_time(time, np.full(101, 0.4)) == 0.0


def test_settle_time_needs_matching_arrays():
    with pytest.raises(ValueError):
        ring_bench.settle_time(np.linspace(0, 1e-6, 10), np.ones(9))


# DRIFT

def test_drift_of_a_rising_ring():
    edges = np.loadtxt(CASES / "ring_drift_rising.txt")
    # 0.5 MHz a microsecond over an LSB of 1 MHz
    assert ring_bench.drift_lsb_per_us(edges, 50e-9, 1e-6, 8e-9, 1e6) == pytest.approx(0.5, rel=0.02)


def test_drift_of_a_falling_ring():
    edges = np.loadtxt(CASES / "ring_drift_falling.txt")
    assert ring_bench.drift_lsb_per_us(edges, 50e-9, 1e-6, 8e-9, 2e6) == pytest.approx(-0.25, rel=0.02)


def test_drift_past_the_record_fails():
    edges = np.loadtxt(CASES / "ring_drift_rising.txt")
    with pytest.raises(ValueError, match="cover"):
        ring_bench.drift_lsb_per_us(edges, 50e-9, 2e-6, 8e-9, 1e6)


def test_drift_with_edges_out_of_order_fails():
    edges = np.loadtxt(CASES / "ring_drift_rising.txt")[::-1]
    with pytest.raises(ValueError, match="rise"):
        ring_bench.drift_lsb_per_us(edges, 50e-9, 1e-6, 8e-9, 1e6)


def test_rising_edges_of_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where((time % 1e-9) < 0.5e-9, 0.0, 0.7)
    edges = ring_bench.rising_edges(time, wave, 0.35)
    assert np.diff(edges) == pytest.approx(np.full(3, 1e-9), abs=2e-11)


# RANGE OVER THE RESISTORS' SPREAD

def test_range_takes_the_highest_low_and_the_lowest_high():
    ends = {0.8: (2.1e9, 9.0e9), 1.0: (1.9e9, 8.0e9), 1.2: (1.7e9, 7.0e9)}
    assert ring_bench.range_over_spread(ends) == (2.1e9, 7.0e9)


def test_range_picks_the_worst_in_either_order():
    assert ring_bench.range_over_spread({0.8: (1.7e9, 9.0e9), 1.2: (2.1e9, 7.0e9)}) == (2.1e9, 7.0e9)
    assert ring_bench.range_over_spread({0.8: (2.1e9, 7.0e9), 1.2: (1.7e9, 9.0e9)}) == (2.1e9, 7.0e9)


@pytest.mark.parametrize("ends", [{}, {0.8: (2.0e9,)}, {0.8: (float("nan"), 8.0e9)}, {0.8: (2.0e9, -8.0e9)}])
def test_range_refuses_missing_or_garbled_ends(ends):
    with pytest.raises(ValueError):
        ring_bench.range_over_spread(ends)


def make_corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return ring_bench.spice.Corner("ss", 0.665, 125.0, 1.2, 1.2, 1.0, header, tmp_path / "cells.spice", tmp_path)


def test_resistor_end_rewrites_the_header_in_its_own_folder(tmp_path):
    corner = make_corner(tmp_path, "* ss\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n")
    end = ring_bench.resistor_end(corner, 0.8)
    assert end.res_scale == 0.8 and end.cap_scale == 1.2 and end.vdd == 0.665
    assert end.folder == tmp_path / "res_0.8"
    assert ".param res_scale=0.8\n" in end.header.read_text()
    assert ".param cap_scale=1.2\n" in end.header.read_text()
    assert (end.folder / ".spiceinit").exists()
    assert ".param res_scale=1.2\n" in corner.header.read_text()
    assert ring_bench.iunit_amps(end) == pytest.approx(20e-6 * 0.95 / 0.8)


def test_resistor_end_without_the_parameter_fails(tmp_path):
    corner = make_corner(tmp_path, "* ss\n.param vdd=0.665\n")
    with pytest.raises(ring_bench.spice.SimulationError):
        ring_bench.resistor_end(corner, 0.8)


def test_bench_step_is_a_fiftieth_of_the_fastest_period():
    assert ring_bench.bench_step(0, 0) == pytest.approx(1 / (50 * 1.5 * 1.4e9))
    assert ring_bench.bench_step(15, 511) < ring_bench.bench_step(0, 0) / 4
