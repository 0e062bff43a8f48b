import math
from pathlib import Path

import numpy as np
import pytest

from phorvel import dac, dac_bench, spice

CASES = Path(__file__).parent / "cases"
LSB = 20e-9


def sweep(sizes):
    return np.concatenate([[1e-6], 1e-6 + np.cumsum(sizes) * LSB])


# FINE STEPS

def test_fine_steps_in_lsb_of_the_mean_step():
    steps, lsb = dac_bench.fine_steps(sweep([1, 1, 0.5, 1.5, 1]))
    assert lsb == pytest.approx(LSB)
    assert steps == pytest.approx([1, 1, 0.5, 1.5, 1])


def test_a_falling_cell_is_a_negative_step():
    steps, _ = dac_bench.fine_steps(sweep([1, 1.2, -0.2, 1.5, 1.5]))
    assert steps[2] == pytest.approx(-0.2)
    assert dac_bench.summary([(steps, [0.0])])["negative_steps"] == 1


@pytest.mark.parametrize("amps", [[1e-6, 2e-6], [1e-6, math.nan, 2e-6], [2e-6, 1.5e-6, 1e-6], [[1e-6, 2e-6, 3e-6]]])
def test_fine_steps_refuse_garbled_sweeps(amps):
    with pytest.raises(ValueError):
        dac_bench.fine_steps(amps)


# COARSE STEPS

def test_coarse_errors_keep_their_sign():
    before = np.array([1e-6, 2e-6])
    after = before + np.array([2 * LSB, -3 * LSB])
    assert dac_bench.coarse_errors(before, after, LSB) == pytest.approx([2, -3])


def test_coarse_errors_refuse_unpaired_points():
    with pytest.raises(ValueError):
        dac_bench.coarse_errors([1e-6, 2e-6], [1e-6], LSB)
    with pytest.raises(ValueError):
        dac_bench.coarse_errors([1e-6], [math.inf], LSB)


# WORST OVER SAMPLES

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_sample_in_either_order(order):
    samples = [(np.array([1.0, 0.7, 1.3]), np.array([0.5, -2.0])), (np.array([0.9, 1.1, 1.0]), np.array([1.5]))]
    figures = dac_bench.summary(samples[::order])
    assert figures["smallest_step_lsb"] == pytest.approx(0.7)
    assert figures["dnl_min_lsb"] == pytest.approx(-0.3)
    assert figures["largest_step_lsb"] == pytest.approx(1.3)
    assert figures["coarse_step_worst_lsb"] == pytest.approx(-2.0)
    assert figures["negative_steps"] == 0


def test_summary_counts_negative_steps_over_every_sample():
    samples = [(np.array([1.0, -0.1]), np.array([0.0])), (np.array([-0.2, 2.2]), np.array([0.0]))]
    assert dac_bench.summary(samples)["negative_steps"] == 2


def test_summary_of_no_sample_fails():
    with pytest.raises(ValueError):
        dac_bench.summary([])


# SETTLING

def test_settle_time_of_a_known_exponential():
    time = np.arange(0, 2e-9, 1e-12)
    edge, tau = 0.2e-9, 50e-12
    final = 10 * LSB
    amps = np.where(time < edge, 0.0, final * (1 - np.exp(-(time - edge) / tau)))
    seconds = dac_bench.settle_seconds(time, amps, edge, final, LSB)
    assert seconds == pytest.approx(tau * math.log(20), abs=2e-12)


def test_settle_time_of_a_falling_step_is_measured_from_its_own_edge():
    time = np.arange(0, 2e-9, 1e-12)
    edge, tau = 1.0e-9, 100e-12
    amps = np.where(time < edge, 4 * LSB, 4 * LSB * np.exp(-(time - edge) / tau))
    seconds = dac_bench.settle_seconds(time, amps, edge, 0.0, LSB)
    assert seconds == pytest.approx(tau * math.log(8), abs=2e-12)


def test_unsettled_record_fails():
    time = np.arange(0, 1e-9, 1e-12)
    amps = np.where(time < 0.2e-9, 0.0, 3 * LSB)
    with pytest.raises(ValueError):
        dac_bench.settle_seconds(time, amps, 0.2e-9, 0.0, LSB)
    with pytest.raises(ValueError):
        dac_bench.settle_seconds(time, amps, time[-3], 3 * LSB, LSB)


# SWEEP FILES

def test_fine_sweep_file_reads_in_sweep_order():
    amps = dac_bench.read_sweep(CASES / "dac_fine_sweep.txt", dac.FINE_CELLS + 1)[::-1]
    steps, lsb = dac_bench.fine_steps(amps)
    assert steps[9] == pytest.approx(0.25 * LSB / lsb)
    assert dac_bench.summary([(steps, [0.0])])["smallest_step_lsb"] == pytest.approx(steps[9])
    assert lsb == pytest.approx((44 * 20e-9 - 15e-9) / 44)


@pytest.mark.parametrize("name", ["dac_fine_sweep_cut.txt", "no_such_sweep.txt"])
def test_cut_or_missing_sweep_file_fails(name):
    with pytest.raises(ValueError):
        dac_bench.read_sweep(CASES / name, dac.FINE_CELLS + 1)


# OPERATING POINT STRATEGIES

def test_run_dc_retries_with_source_stepping(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("Warning: singular matrix:  check node xdac.bypn")
        return "clean"

    monkeypatch.setattr(spice, "run", fake_run)
    text = "title\n" + dac_bench.DC_OPTIONS + "\n.end\n"
    assert dac_bench.run_dc(text, tmp_path, "dac_dc") == "clean"
    assert decks[0] == text
    assert dac_bench.DC_OPTIONS + " noopiter gminsteps=0\n" in decks[1]


def test_run_dc_fails_when_every_strategy_fails(monkeypatch, tmp_path):
    def fake_run(deck, folder, name):
        raise spice.SimulationError("Error: Transient op failed, timestep too small")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="default.*noopiter"):
        dac_bench.run_dc("title\n" + dac_bench.DC_OPTIONS + "\n.end\n", tmp_path, "dac_dc")


def test_run_dc_needs_the_options_line(tmp_path):
    with pytest.raises(spice.SimulationError):
        dac_bench.run_dc("title\n.options method=trap\n.end\n", tmp_path, "dac_dc")
