import pytest

from phorvel import logic_bench


def test_latch_count_is_read_from_the_yosys_count():
    assert logic_bench.parse_latch_count("3 objects.\n") == 3
    assert logic_bench.parse_latch_count("0 objects.\n") == 0


@pytest.mark.parametrize("text", ["", "objects.", "latches: 2\n"])
def test_garbled_latch_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_latch_count(text)


def test_summary_counts_ended_failed_and_crashed_cases():
    results = {"a": (True, "met"), "b": (False, "no lock at N = 9"), "c": (False, "crashed: KeyError: 'x'"),
               "d": (False, "did not run to its end")}
    assert logic_bench.summary(results) == (2, 3, ["c", "d"])


def test_summary_of_all_met():
    assert logic_bench.summary({"a": (True, "met"), "b": (True, "met")}) == (2, 0, [])
