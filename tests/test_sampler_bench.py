import pytest

from phorvel import sampler_bench as bench
from phorvel import spice

CASES = "tests/cases/"


def case_values(name):
    return spice.values(open(CASES + name).read())


# FOLDING AND EXPECTED SIGNS

@pytest.mark.parametrize("offset, folded", [
    (50.0, 50.0), (-50.0, -50.0), (1900.0, 1900.0), (2100.0, -1900.0), (-2100.0, 1900.0),
    (3900.0, -100.0), (-3900.0, 100.0), (-1950.0, -1950.0),
])
def test_folded(offset, folded):
    assert bench.folded_ps(offset) == pytest.approx(folded)


@pytest.mark.parametrize("offset_ns, signs", [
    (0.05, (True, True)), (-0.05, (False, False)), (1.9, (True, True)), (2.1, (False, True)),
    (-2.1, (True, False)), (3.95, (False, True)), (-3.95, (True, False)),
])
def test_expected_signs(offset_ns, signs):
    assert bench.expected_signs(offset_ns) == signs


@pytest.mark.parametrize("offset_ns", [0.0, 2.0, -2.0, 4.0, -4.5])
def test_no_sign_at_ties_or_beyond_a_period(offset_ns):
    with pytest.raises(ValueError):
        bench.expected_signs(offset_ns)


# COUNTING WRONG DECISIONS

OFFSETS = [-3.9, -2.1, -1.9, -0.05, 0.05, 1.9, 2.1, 3.9]
RIGHT_BB = [True, True, False, False, True, True, False, False]
RIGHT_PSIGN = [False, False, False, False, True, True, True, True]


def test_right_sweep_has_no_errors():
    assert bench.sign_errors(OFFSETS, RIGHT_BB, RIGHT_PSIGN) == []


def test_unfolded_bb_is_wrong_beyond_half_a_period():
    unfolded = [offset > 0 for offset in OFFSETS]
    wrong = bench.sign_errors(OFFSETS, unfolded, RIGHT_PSIGN)
    assert wrong == [("bb", -3.9), ("bb", -2.1), ("bb", 2.1), ("bb", 3.9)]


def test_swapped_psign_is_wrong_everywhere():
    swapped = [not sign for sign in RIGHT_PSIGN]
    wrong = bench.sign_errors(OFFSETS, RIGHT_BB, swapped)
    assert wrong == [("psign", offset) for offset in OFFSETS]


def test_psign_folded_like_bb_is_wrong_beyond_half_a_period():
    wrong = bench.sign_errors(OFFSETS, RIGHT_BB, RIGHT_BB)
    assert wrong == [("psign", -3.9), ("psign", -2.1), ("psign", 2.1), ("psign", 3.9)]


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        bench.sign_errors(OFFSETS, RIGHT_BB[:-1], RIGHT_PSIGN)


def test_sweep_list_has_points_near_every_tie():
    for tie in (-4.0, -2.0, 0.0, 2.0, 4.0):
        assert any(abs(offset - tie) <= 0.1 for offset in bench.SWEEP_NS)
    for offset in bench.SWEEP_NS:
        bench.expected_signs(offset)


# READING THE SWEEP LOG

def test_decisions_from_log():
    bb, psign = bench.read_decisions(case_values("sampler_sweep.log"), 4, 0.7)
    assert bb == [True, False, True, False]
    assert psign == [False, True, False, True]


def test_decisions_missing_value_fails():
    with pytest.raises(bench.SearchError, match="sps2"):
        bench.read_decisions(case_values("sampler_sweep_cut.log"), 4, 0.7)


def test_pfd_timing_from_log():
    timing = bench.read_pfd_timing(case_values("sampler_sweep.log"))
    assert timing["ref_to_up"] == pytest.approx(15.33, abs=0.01)
    assert timing["fb_to_dn"] == pytest.approx(16.04, abs=0.01)
    assert timing["reset_up"] == pytest.approx(40.83, abs=0.01)
    assert timing["reset_dn"] == pytest.approx(37.98, abs=0.01)


def test_pfd_timing_missing_fails():
    with pytest.raises(bench.SearchError, match="reset_dn"):
        bench.read_pfd_timing(case_values("sampler_sweep_cut.log"))


def test_pfd_timing_backwards_fails():
    with pytest.raises(bench.SearchError, match="fb_to_dn"):
        bench.read_pfd_timing(case_values("sampler_sweep_backwards.log"))


# OFFSET SEARCH

@pytest.mark.parametrize("offsets", [[0.4, -3.1, 1.2], [-3.1, 1.2, 0.4], [1.2, 0.4, -3.1]])
def test_worst_offset_in_any_order(offsets):
    assert bench.worst_offset(offsets) == pytest.approx(3.1)


def test_worst_offset_of_nothing_fails():
    with pytest.raises(bench.SearchError):
        bench.worst_offset([])


def fake_sampler(after_low, after_high, inverted=False):
    """A sampler whose bb is 1 beyond a threshold that depends on the previous bb, with exact offsets."""
    decks = []

    def trial(corner, trials, seed, name):
        decks.append(name)
        decided = []
        for previous, offset in trials:
            late = offset > (after_high if previous else after_low)
            decided.append(late != inverted)
        return [offset for _, offset in trials], decided

    return trial, decks


@pytest.mark.parametrize("after_low, after_high", [(2.0, 1.0), (1.0, 2.0), (-3.3, 0.4), (0.4, -3.3)])
def test_offset_is_midway_between_thresholds(after_low, after_high):
    trial, _ = fake_sampler(after_low, after_high)
    offset, low, high = bench.decision_offset(None, None, 0.0, "fake", trial)
    assert low == pytest.approx(after_low, abs=0.4)
    assert high == pytest.approx(after_high, abs=0.4)
    assert offset == pytest.approx((after_low + after_high) / 2, abs=0.4)


def test_offset_found_outside_the_first_bracket():
    trial, decks = fake_sampler(-9.0, -8.0)
    offset, _, _ = bench.decision_offset(None, None, 0.0, "fake", trial)
    assert offset == pytest.approx(-8.5, abs=0.4)
    assert len(decks) == bench.ROUNDS + 1


def test_inverted_sampler_fails():
    trial, _ = fake_sampler(1.0, 1.0, inverted=True)
    with pytest.raises(bench.SearchError):
        bench.decision_offset(None, None, 0.0, "fake", trial)


def test_threshold_out_of_reach_fails():
    trial, _ = fake_sampler(100.0, 100.0)
    with pytest.raises(bench.SearchError, match="never changes"):
        bench.decision_offset(None, None, 0.0, "fake", trial)
