from pathlib import Path

import numpy as np
import pytest

from phorvel import settle_bench

CASES = Path(__file__).parent / "cases"


# RECORDS

def test_record_columns_by_node():
    time, volts = settle_bench.read_record(CASES / "settle_record.txt", settle_bench.SLOW_NODES)
    assert time[-1] == pytest.approx(1e-6)
    assert volts["xring.gp"][-1] == pytest.approx(0.3133)
    assert volts["xdac.line"][2] == pytest.approx(0.47142)


def test_record_garbled_fails():
    with pytest.raises(ValueError):
        settle_bench.read_record(CASES / "settle_record_garbled.txt", settle_bench.SLOW_NODES)


def test_record_missing_fails():
    with pytest.raises(OSError):
        settle_bench.read_record(CASES / "settle_record_missing.txt", settle_bench.SLOW_NODES)


def test_leakage_of_known_drops():
    _, volts = settle_bench.read_record(CASES / "settle_record.txt", settle_bench.SLOW_NODES)
    currents = settle_bench.leakage(volts, 1.0)
    # gn 0.21 mV under nband over 1.08 MOhm; gp 0.28 mV over pgate; the DAC's line 0.05 mV over icopy
    assert currents["gn"] == pytest.approx(0.21e-3 / 1.08e6, rel=1e-6)
    assert currents["gp"] == pytest.approx(-0.28e-3 / 270e3, rel=1e-6)
    assert currents["dac_line"] == pytest.approx(-0.05e-3 / 500e3, rel=1e-6)
    assert settle_bench.leakage(volts, 1.2)["gn"] == pytest.approx(currents["gn"] / 1.2)


# RING FIGURES

def test_sensitivity_sign_and_size():
    # 20 MHz over 4 mV
    assert settle_bench.sensitivity(4.02e9, 4.0e9, 2e-3) == pytest.approx(5e9)
    assert settle_bench.sensitivity(4.0e9, 4.02e9, 2e-3) == pytest.approx(-5e9)


def test_sensitivity_needs_a_step():
    with pytest.raises(ValueError):
        settle_bench.sensitivity(4.02e9, 4.0e9, 0.0)


def test_lsb_of_known_codes():
    assert settle_bench.lsb_hz(4.0e9, 4.024e9, (230, 238)) == pytest.approx(3e6)


def test_lsb_of_a_falling_ring_fails():
    with pytest.raises(ValueError):
        settle_bench.lsb_hz(4.024e9, 4.0e9, (230, 238))


def test_frequency_move_sums_the_lines():
    moves = {"gn": np.array([0.0, 1e-3]), "gp": np.array([0.0, 2e-3])}
    sensitivities = {"gn": 3e9, "gp": -1e9}
    # 3 MHz less 2 MHz over an LSB of 0.5 MHz
    assert settle_bench.frequency_move(moves, sensitivities, 0.5e6)[-1] == pytest.approx(2.0)


def test_frequency_move_without_a_sensitivity_fails():
    with pytest.raises(ValueError, match="gp"):
        settle_bench.frequency_move({"gn": np.zeros(3), "gp": np.zeros(3)}, {"gn": 1e9}, 1e6)


def test_line_moves_from_the_opening():
    time = np.array([0.0, 1e-6, 2e-6])
    grid, moves = settle_bench.line_moves(time, {"gn": np.array([0.4, 0.4, 0.402])}, 1e-6)
    assert grid[0] == pytest.approx(1e-6)
    assert moves["gn"][0] == 0.0
    assert moves["gn"][50] == pytest.approx(1e-3)


def test_line_moves_opening_outside_fails():
    with pytest.raises(ValueError):
        settle_bench.line_moves(np.array([0.0, 1e-6]), {"gn": np.zeros(2)}, 2e-6)


# DRIFT

def _two_slopes(first, second, corner_us=5.0, stop_us=12.0):
    grid = np.arange(0, stop_us, 0.01) * 1e-6
    move = np.where(grid < corner_us * 1e-6, first * grid * 1e6,
                    first * corner_us + second * (grid * 1e6 - corner_us))
    return grid, move


def test_worst_drift_takes_the_steeper_part():
    slope, start = settle_bench.worst_drift(*_two_slopes(0.1, -0.3))
    assert slope == pytest.approx(-0.3, rel=1e-3)
    assert start >= 5e-6 - 1e-12


def test_worst_drift_in_the_other_order():
    slope, start = settle_bench.worst_drift(*_two_slopes(0.3, -0.1))
    assert slope == pytest.approx(0.3, rel=1e-3)
    assert start < 4e-6


def test_worst_drift_of_an_exponential():
    tau, size = 8e-6, -0.9
    grid = np.arange(0, 40e-6, 10e-9)
    slope, _ = settle_bench.worst_drift(grid, size * (1 - np.exp(-grid / tau)))
    # the steepest window is the first, from 0.05 to 1.05 us, and the fit is close to its mean slope
    expected = size * (np.exp(-0.05e-6 / tau) - np.exp(-1.05e-6 / tau)) / 1e-6 * 1e-6
    assert slope == pytest.approx(expected, rel=0.01)


def test_worst_drift_of_a_short_record_fails():
    grid = np.arange(0, 0.5e-6, 10e-9)
    with pytest.raises(ValueError, match="shorter"):
        settle_bench.worst_drift(grid, grid * 1e5)


def test_line_slope_through_ripple():
    time = np.arange(0, 1.05e-6, 5e-12)
    wave = 0.31 + 60e-6 * time / 1e-6 + 2e-3 * np.sin(2 * np.pi * 4.3e9 * time)
    assert settle_bench.line_slope(time, wave, 70e-9, 1.0e-6) == pytest.approx(60e-6, rel=0.02)


def test_line_slope_outside_fails():
    with pytest.raises(ValueError):
        settle_bench.line_slope(np.array([0.0, 1e-6]), np.zeros(2), 0.0, 2e-6)


# HELD RING

NETLIST = """.subckt phorvel_ring iband idac vprop byp out vdd vss
Nni1 ring2 ring1 snk1 vss nmos_lvt l=20n nfin=8
.ends phorvel_ring
"""
DECK = """* title
.include /kit/header.spice
.include /run/cells.spice
Xring iband idac vprop byp out vdd_ring 0 phorvel_ring
.end
"""


def test_held_ring_copies_the_cell_with_its_holds():
    text = settle_bench.held_ring(DECK, NETLIST)
    lines = text.splitlines()
    assert "Xring iband idac vprop byp out vdd_ring 0 phorvel_ring_held" in lines
    start = lines.index(".subckt phorvel_ring_held iband idac vprop byp out vdd vss")
    assert lines[start - 1] == ".include /run/cells.spice"
    assert lines[start + 1].startswith("Nni1 ")
    assert [line for line in lines if line.startswith("Vhold_")] == [
        "Vhold_ring1 ring1 vss {hold}", "Vhold_ring2 ring2 vss {hold}", "Vhold_ring3 ring3 vss {hold}"]
    assert lines[start + 5] == ".ends phorvel_ring_held"


def test_held_ring_without_the_cell_fails():
    with pytest.raises(Exception, match="phorvel_ring"):
        settle_bench.held_ring(DECK, NETLIST.replace("phorvel_ring", "nokit_ring"))


# TIME CONSTANT

def test_time_constant_after_a_step():
    grid = np.arange(0, 60e-6, 10e-9)
    move = -30e-6 + 140e-6 * (1 - np.exp(-grid / 7.8e-6))
    assert settle_bench.time_constant(grid, move) == pytest.approx(7.8e-6, rel=0.02)


def test_time_constant_of_a_falling_line():
    grid = np.arange(0, 60e-6, 10e-9)
    move = -20e-6 * (1 - np.exp(-grid / 15e-6))
    assert settle_bench.time_constant(grid, move) == pytest.approx(15e-6, rel=0.05)


def test_time_constant_of_a_still_line_is_nan():
    grid = np.arange(0, 60e-6, 10e-9)
    assert np.isnan(settle_bench.time_constant(grid, np.zeros_like(grid)))


def test_window_shares_name_the_steeper_line():
    grid = np.arange(0, 5e-6, 10e-9)
    moves = {"gn": 2e-6 * grid / 1e-6, "gp": -1e-5 * grid / 1e-6}
    sensitivities = {"gn": 1e10, "gp": 5e9}
    # 2 uV/us x 10 MHz/mV = 0.02 MHz/us, -10 uV/us x 5 MHz/mV = -0.05 MHz/us, over an LSB of 0.01 MHz
    shares = settle_bench.window_shares(grid, moves, sensitivities, 1e4, 1e-6)
    assert shares["gn"] == pytest.approx(2.0)
    assert shares["gp"] == pytest.approx(-5.0)


# CHECK OPTIONS

def test_check_options_unset_keeps_the_deck():
    assert settle_bench.check_options(None) is None
    assert settle_bench.check_options("") is None


def test_check_options_keeps_the_words():
    words = "method=gear  klu reltol=1e-4 chgtol=1e-18 noopiter gminsteps=0"
    assert settle_bench.check_options(words) == "method=gear klu reltol=1e-4 chgtol=1e-18 noopiter gminsteps=0"


@pytest.mark.parametrize("garbled", ["   ", "reltol=1e-4; method=gear", "reltol=", "reltol=1e-4\n.tran 1p 1n",
                                     ".options reltol=1e-4"])
def test_check_options_garbled_fails(garbled):
    with pytest.raises(ValueError):
        settle_bench.check_options(garbled)


def test_with_options_replaces_the_check_line_alone():
    text = settle_bench.CHECK_TEMPLATE.read_text()
    changed = settle_bench.with_options(text, "method=gear klu reltol=1e-4")
    assert [line for line in changed.splitlines() if line.startswith(".options")] == [
        ".options method=gear klu reltol=1e-4"]
    assert [line for line in changed.splitlines() if not line.startswith(".options")] == [
        line for line in text.splitlines() if not line.startswith(".options")]


def test_with_options_of_two_lines_fails():
    with pytest.raises(Exception, match="2 .options"):
        settle_bench.with_options(".options klu\n.options reltol=1e-4\n", "reltol=1e-5")
