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
