from pathlib import Path

import numpy as np
import pytest

from phorvel import band_bench

CASES = Path(__file__).parent / "cases"
NOMINAL = 20e-6 + 4e-6 * np.arange(16)


def linear_map():
    """A ring that runs 0.1 GHz a microampere at code 0 and 1.25 times that at code 511."""
    currents = NOMINAL[list(band_bench.MAP_BANDS)]
    return currents, currents * 1e14, currents * 1.25e14


# PRINTED CURRENTS

def test_currents_read_in_band_order_and_sign():
    band, copy = band_bench.read_currents((CASES / "band_op.log").read_text())
    assert band == pytest.approx(NOMINAL)
    assert copy == pytest.approx(NOMINAL / 2)


@pytest.mark.parametrize("name", ["band_op_cut.log", "band_op_garbled.log"])
def test_currents_cut_short_or_garbled_fail(name):
    with pytest.raises(ValueError):
        band_bench.read_currents((CASES / name).read_text())


def test_currents_flowing_out_of_the_bank_fail():
    text = (CASES / "band_op.log").read_text().replace("= -2.00000e-05", "= 2.00000e-05")
    with pytest.raises(ValueError, match="flow into"):
        band_bench.read_currents(text)


# BAND EDGES

def test_nominal_edges_follow_the_curve():
    low, high = band_bench.band_edges(NOMINAL, NOMINAL / 2, NOMINAL, NOMINAL / 2, *linear_map())
    assert low == pytest.approx(NOMINAL * 1e14)
    assert high == pytest.approx(NOMINAL * 1.25e14)


def test_a_weak_copy_narrows_only_its_band():
    copy = NOMINAL / 2
    copy[7] *= 0.8
    low, high = band_bench.band_edges(NOMINAL, copy, NOMINAL, NOMINAL / 2, *linear_map())
    assert high[7] - low[7] == pytest.approx(0.8 * 0.25 * NOMINAL[7] * 1e14)
    assert high[8] - low[8] == pytest.approx(0.25 * NOMINAL[8] * 1e14)


def test_a_strong_band_current_moves_both_edges_up():
    band = NOMINAL.copy()
    band[8] *= 1.1
    low, high = band_bench.band_edges(band, band / 2, NOMINAL, NOMINAL / 2, *linear_map())
    assert low[8] == pytest.approx(1.1 * NOMINAL[8] * 1e14)
    assert high[8] == pytest.approx(1.1 * 1.25 * NOMINAL[8] * 1e14)


def test_edges_refuse_a_falling_curve():
    currents, low, high = linear_map()
    with pytest.raises(ValueError, match="rise"):
        band_bench.band_edges(NOMINAL, NOMINAL / 2, NOMINAL, NOMINAL / 2, currents, low[::-1], high[::-1])


def test_edges_refuse_a_swapped_code_end():
    currents, low, high = linear_map()
    with pytest.raises(ValueError, match="faster"):
        band_bench.band_edges(NOMINAL, NOMINAL / 2, NOMINAL, NOMINAL / 2, currents, high, low)


@pytest.mark.parametrize("band", [NOMINAL[:15], np.where(np.arange(16) == 3, np.nan, NOMINAL), -NOMINAL])
def test_edges_refuse_missing_or_garbled_currents(band):
    with pytest.raises(ValueError):
        band_bench.band_edges(band, NOMINAL / 2, NOMINAL, NOMINAL / 2, *linear_map())


# OVERLAP AND WORST SAMPLE

def test_overlap_of_known_bands():
    # band 1 starts three quarters of the way up band 0
    low = np.array([1.0, 1.75, 2.5])
    high = np.array([2.0, 3.0, 4.0])
    overlap, band = band_bench.least_overlap(low, high)
    assert overlap == pytest.approx(25.0)
    assert band == 0


def test_overlap_is_negative_for_a_gap():
    overlap, band = band_bench.least_overlap([1.0, 1.5, 2.4], [2.0, 2.2, 3.0])
    assert overlap == pytest.approx((2.2 - 2.4) / 0.7 * 100)
    assert band == 1


def test_overlap_refuses_swapped_edges():
    with pytest.raises(ValueError):
        band_bench.least_overlap([2.0, 3.0], [1.0, 4.0])


def test_worst_sample_in_either_order():
    good = (np.array([1.8, 2.5, 3.2]), np.array([2.8, 3.5, 4.3]))
    bad = (np.array([1.9, 2.8, 3.1]), np.array([2.6, 3.4, 4.1]))
    for edges in ({1: good, 2: bad}, {2: bad, 1: good}):
        (low, low_seed), (high, high_seed), (overlap, overlap_seed) = band_bench.worst_over_samples(edges)
        assert (low, low_seed) == (pytest.approx(1.9), 2)
        assert (high, high_seed) == (pytest.approx(4.1), 2)
        assert overlap_seed == 2
        assert overlap == pytest.approx((2.6 - 2.8) / 0.7 * 100)


def test_worst_sample_of_none_fails():
    with pytest.raises(ValueError):
        band_bench.worst_over_samples({})


# FALSE OPERATING POINTS

LIMITS = (2e-6, 1e-4)


def test_false_bands_name_each_impossible_current():
    band, copy = NOMINAL.copy(), NOMINAL / 2
    assert band_bench.false_bands(band, copy, LIMITS).size == 0
    band[3] = 6.65e9   # the false solution seen at ff and -40 C
    copy[7] = -1e-6    # flowing out of the bank
    copy[9] = np.nan
    band[11] = 2.3e-9  # the false solution seen at ss and 125 C
    assert list(band_bench.false_bands(band, copy, LIMITS)) == [3, 7, 9, 11]


def test_false_bands_bounds_are_the_limits_given():
    band, copy = NOMINAL.copy(), NOMINAL / 2
    assert list(band_bench.false_bands(band, copy, (0.0, NOMINAL[12]))) == [13, 14, 15]
    assert list(band_bench.false_bands(copy, band, (0.0, NOMINAL[12]))) == [13, 14, 15]
    assert list(band_bench.false_bands(band, copy, (NOMINAL[2] / 2, 1.0))) == [0, 1]
    assert list(band_bench.false_bands(copy, band, (NOMINAL[2] / 2, 1.0))) == [0, 1]
