import pytest

from phorvel import dac


def test_levels_of_a_code():
    levels = dac.levels(0b100000101)
    assert [levels[pin] for pin in dac.PINS] == [1, 0, 1, 0, 0, 0, 0, 0, 1]


def test_levels_at_the_ends():
    assert set(dac.levels(0).values()) == {0}
    assert set(dac.levels(dac.CODES - 1).values()) == {1}


@pytest.mark.parametrize("code", [-1, dac.CODES])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        dac.levels(code)
