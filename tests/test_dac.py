import pytest

from phorvel import dac


def test_static_split_puts_the_fine_count_in_its_middle():
    assert dac.split(0) == (0, 0)
    assert dac.split(5) == (0, 5)
    assert dac.split(37) == (0, 37)
    assert dac.split(38) == (1, 6)
    assert dac.split(256) == (7, 32)
    assert dac.split(511) == (15, 31)
    for code in range(dac.CODES):
        coarse, fine = dac.split(code)
        assert dac.nominal(coarse, fine) == code
        assert 0 <= fine <= dac.FINE_CELLS
        if 38 <= code < 486:
            assert 6 <= fine < 38


def test_levels_are_active_low_thermometer_lines():
    levels = dac.levels(70)
    assert [levels[pin] for pin in dac.FINE_PINS[:8]] == [0, 0, 0, 0, 0, 0, 1, 1]
    assert [levels[pin] for pin in dac.COARSE_PINS[:3]] == [0, 0, 1]
    assert sum(1 - level for level in levels.values()) == 6 + 2


def test_levels_at_the_ends():
    assert set(dac.levels(0).values()) == {1}
    top = dac.levels(dac.CODES - 1)
    assert all(top[pin] == 0 for pin in dac.COARSE_PINS)
    assert [top[pin] for pin in dac.FINE_PINS].count(0) == 31


def test_counts_read_back():
    for code in (0, 1, 37, 38, 300, 511):
        assert dac.nominal(*dac.counts(dac.levels(code))) == code


def test_counts_refuse_lines_that_are_not_a_thermometer():
    levels = dac.levels(100)
    levels[dac.FINE_PINS[0]] = 1
    with pytest.raises(ValueError):
        dac.counts(levels)
    levels = dac.levels(100)
    levels[dac.COARSE_PINS[5]] = None
    with pytest.raises(ValueError):
        dac.counts(levels)


@pytest.mark.parametrize("code", [-1, dac.CODES])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        dac.levels(code)


@pytest.mark.parametrize("counts", [(16, 0), (0, 45), (-1, 3)])
def test_counts_out_of_range_fail(counts):
    with pytest.raises(ValueError):
        dac.lines(*counts)
