from pathlib import Path

import numpy as np
import pytest

from phorvel import measure

CASES = Path(__file__).parent / "cases"
F_OUT = 4e9
T_REF = 4e-9


def clock(count, period=1 / F_OUT, amplitude=0.0, rate=1 / T_REF, phase=0.7):
    ideal = np.arange(count) * period
    return ideal + amplitude * np.sin(2 * np.pi * rate * ideal + phase)


# CROSSINGS

def test_crossings_triangle():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_sine():
    time = np.arange(0, 3e-9, 1e-12)
    value = np.sin(2 * np.pi * 1e9 * time)
    expected = (np.arange(3) + 1 / 12) * 1e-9
    assert measure.crossings(time, value, 0.5) == pytest.approx(expected, abs=1e-14)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx(expected + 1 / 3 * 1e-9, abs=1e-14)


def test_crossings_none():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0], 0.5).size == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0, 1, 2], [0, 1, 0], "up"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0], [0], "rise"),
    ([], [], "rise"),
    (None, [0, 1], "rise"),
    (["a", "b"], [0, 1], "rise"),
])
def test_crossings_bad(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


# PHASE ERRORS

def test_phase_errors_fb_late_is_positive():
    ref = np.arange(20) * T_REF
    times, errors = measure.phase_errors(ref, ref + 30e-12, T_REF)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(np.full(20, 30e-12), abs=1e-18)
    times, errors = measure.phase_errors(ref, ref - 30e-12, T_REF)
    assert errors == pytest.approx(np.full(20, -30e-12), abs=1e-18)


def test_phase_errors_nearest_within_half_period():
    ref = np.arange(20) * T_REF
    times, errors = measure.phase_errors(ref, ref + 2.1e-9, T_REF)
    assert times == pytest.approx(ref[1:])
    assert errors == pytest.approx(np.full(19, -1.9e-9), abs=1e-18)


def test_phase_errors_missing_feedback_edges():
    ref = np.arange(20) * T_REF
    fb = np.delete(ref + 10e-12, [3, 7])
    times, errors = measure.phase_errors(ref, fb, T_REF)
    assert times == pytest.approx(np.delete(ref, [3, 7]))
    assert errors == pytest.approx(np.full(18, 10e-12), abs=1e-18)


@pytest.mark.parametrize("ref, fb, period", [
    (np.arange(20) * T_REF, np.arange(3) * T_REF, T_REF),
    (np.arange(20) * T_REF, [], T_REF),
    (np.arange(20) * T_REF, np.arange(20) * T_REF, 0),
    (np.arange(20)[::-1] * T_REF, np.arange(20) * T_REF, T_REF),
    (np.arange(20) * T_REF, np.arange(20) * T_REF, np.nan),
])
def test_phase_errors_bad(ref, fb, period):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb, period)


# WINDOW

def test_window_half_open():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [10, 11, 12, 13, 14]
    assert list(measure.window(times, values, 1, 3)) == [11, 12]
    assert list(measure.window(times, values, 1, 3.5)) == [11, 12, 13]
    assert list(measure.window(times, values, 3, 10)) == [13, 14]


@pytest.mark.parametrize("times, values, start, stop", [
    ([0, 1, 2], [1, 2, 3], -1, 2),
    ([0, 1, 2], [1, 2, 3], 1.2, 1.8),
    ([0, 1, 2], [1, 2, 3], 5, 6),
    ([0, 1, 2], [1, 2, 3], 2, 1),
    ([0, 1, 2], [1, 2], 0, 2),
    ([0, 1, 2], [1, np.inf, 3], 0, 2),
    ([0, 0, 2], [1, 2, 3], 0, 2),
])
def test_window_bad(times, values, start, stop):
    with pytest.raises(ValueError):
        measure.window(times, values, start, stop)


# HOLD AND STATIC PHASE

@pytest.mark.parametrize("errors", [
    [2e-12, -9e-12, 5e-12],
    [-9e-12, 2e-12],
    [2e-12, 9e-12],
    [9e-12, -2e-12],
    [-2e-12, -9e-12],
])
def test_hold_phase_worst(errors):
    assert measure.hold_phase(errors) == pytest.approx(9e-12)


@pytest.mark.parametrize("errors, expected", [
    ([3e-12, 5e-12], 4e-12),
    ([-3e-12, -5e-12], 4e-12),
    ([6e-12, -2e-12], 2e-12),
    ([-6e-12, 2e-12, 1e-12], 1e-12),
])
def test_static_phase(errors, expected):
    assert measure.static_phase(errors) == pytest.approx(expected)


@pytest.mark.parametrize("function", [measure.hold_phase, measure.static_phase])
@pytest.mark.parametrize("errors", [[], [1e-12, np.nan], None, [[1e-12, 2e-12]]])
def test_phase_figures_bad(function, errors):
    with pytest.raises(ValueError):
        function(errors)


# COUNT ERROR

def test_count_error():
    ref = np.arange(51) * 4.0
    assert measure.count_error(np.arange(801) * 0.25, ref, 16) == 0
    assert measure.count_error(np.arange(800) * 0.25 + 0.1, ref, 16) == 0
    assert measure.count_error(np.sort(np.append(np.arange(800) * 0.25 + 0.1, 7.0)), ref, 16) == 1
    assert measure.count_error(np.arange(751) * 4.0 / 15, ref, 16) == -50
    assert measure.count_error(np.arange(801) * 0.25, ref, 8) == 400


@pytest.mark.parametrize("out, ref, n", [
    (np.arange(10) * 0.25, [0.0], 16),
    ([], [0.0, 4.0], 16),
    (np.arange(10) * 0.25, [0.0, 4.0], 0),
    (np.arange(10) * 0.25, [0.0, 4.0], 2.5),
    (np.arange(10)[::-1] * 0.25, [0.0, 4.0], 16),
    (np.arange(10) * 0.25, [4.0, 0.0], 16),
])
def test_count_error_bad(out, ref, n):
    with pytest.raises(ValueError):
        measure.count_error(out, ref, n)


# SPUR

@pytest.mark.parametrize("amplitude", [0.1e-12, 1e-12])
def test_spur_known_modulation(amplitude):
    edges = clock(60 * 16, amplitude=amplitude)
    expected = 20 * np.log10(2 * np.pi * amplitude * F_OUT / 2)
    assert measure.spur_dbc(edges, T_REF, 10e-9, 210e-9) == pytest.approx(expected, abs=0.5)


def test_spur_at_2ghz_and_ten_cycles():
    edges = clock(12 * 8, period=0.5e-9, amplitude=1e-12, phase=-2.0)
    expected = 20 * np.log10(2 * np.pi * 1e-12 * 2e9 / 2)
    assert measure.spur_dbc(edges, T_REF, 2e-9, 42e-9) == pytest.approx(expected, abs=0.5)


def test_spur_clean_and_harmonic():
    assert measure.spur_dbc(clock(60 * 16), T_REF, 10e-9, 210e-9) < -80
    harmonic = clock(60 * 16, amplitude=1e-12, rate=2 / T_REF)
    assert measure.spur_dbc(harmonic, T_REF, 10e-9, 210e-9) < -80


@pytest.mark.parametrize("edges, start, stop", [
    (clock(60 * 16), 10e-9, 46e-9),
    (clock(60 * 16), -20e-9, 180e-9),
    (clock(30 * 16), 10e-9, 210e-9),
    (clock(60 * 16)[::-1], 10e-9, 210e-9),
    (np.append(clock(60 * 16), np.nan), 10e-9, 210e-9),
    ([], 10e-9, 210e-9),
])
def test_spur_bad(edges, start, stop):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, T_REF, start, stop)


# POWER

def supply():
    table = np.loadtxt(CASES / "measure_supply.csv", delimiter=",", skiprows=1)
    return table[:, 0], table[:, 1]


def test_mean_power_square_wave():
    time, current = supply()
    assert measure.mean_power(time, current, 0.7, 0, 8e-9) == pytest.approx(0.35e-3, rel=1e-6)
    assert measure.mean_power(time, current, 0.7, 4e-9, 8e-9) == pytest.approx(0.35e-3, rel=1e-6)
    assert measure.mean_power(time, -current, 0.7, 0, 8e-9) == pytest.approx(-0.35e-3, rel=1e-6)


@pytest.mark.parametrize("start, stop, scale, length", [
    (-1e-9, 8e-9, 1, None),
    (0, 9e-9, 1, None),
    (3.3e-9, 3.9e-9, 1, None),
    (8e-9, 0, 1, None),
    (0, 8e-9, np.nan, None),
    (0, 8e-9, 1, 10),
])
def test_mean_power_bad(start, stop, scale, length):
    time, current = supply()
    with pytest.raises(ValueError):
        measure.mean_power(time, current[:length] * scale, 0.7, start, stop)


# AREA

def test_area():
    assert measure.FIN_AREA_UM2 == pytest.approx(0.004374)
    assert measure.CAP_DENSITY_F_PER_UM2 == pytest.approx(2e-15)
    assert measure.RES_DENSITY_OHM_PER_UM2 == pytest.approx(2000)
    assert measure.area_um2(1000, 200e-15, 5e3) == pytest.approx(4.374 + 100 + 2.5)
    assert measure.area_um2(0, 0, 0) == 0


@pytest.mark.parametrize("fins, capacitance, resistance", [
    (-1, 0, 0), (0, -1e-15, 0), (0, 0, np.nan), (None, 0, 0), ("many", 0, 0),
])
def test_area_bad(fins, capacitance, resistance):
    with pytest.raises(ValueError):
        measure.area_um2(fins, capacitance, resistance)


# DAC CODE

def test_code_average():
    bits = np.zeros((2, 9))
    bits[0, [0, 1]] = 1
    bits[1, [0, 2]] = 1
    assert measure.code_average(bits) == 4
    assert measure.code_average(bits[:, ::-1]) == 352
    assert measure.code_average(np.ones((3, 9), dtype=bool)) == 511


@pytest.mark.parametrize("bits", [
    np.full((2, 9), 2), np.full((2, 9), 0.5), np.zeros((2, 8)), np.zeros(9), np.zeros((0, 9)),
    np.full((2, 9), np.nan), None,
])
def test_code_average_bad(bits):
    with pytest.raises(ValueError):
        measure.code_average(bits)


def test_interpolate_code():
    assert measure.interpolate_code([0, 100, 200], [1e9, 2e9, 4e9], 3e9) == pytest.approx(150)
    assert measure.interpolate_code([200, 100, 0], [4e9, 2e9, 1e9], 3e9) == pytest.approx(150)
    assert measure.interpolate_code([0, 100, 200], [4e9, 2e9, 1e9], 3e9) == pytest.approx(50)
    assert measure.interpolate_code([0, 100, 200], [1e9, 2e9, 4e9], 4e9) == pytest.approx(200)


@pytest.mark.parametrize("codes, frequencies, target", [
    ([0, 100, 200], [1e9, 2e9, 4e9], 4.1e9),
    ([0, 100, 200], [1e9, 2e9, 4e9], 0.9e9),
    ([0, 100, 200], [1e9, 3e9, 2e9], 1.5e9),
    ([0, 100, 200], [1e9, 1e9, 2e9], 1.5e9),
    ([0, 100, 100], [1e9, 2e9, 3e9], 1.5e9),
    ([0, 100], [1e9, 2e9, 3e9], 1.5e9),
    ([0], [1e9], 1e9),
    ([0, 100], [1e9, np.nan], 1e9),
])
def test_interpolate_code_bad(codes, frequencies, target):
    with pytest.raises(ValueError):
        measure.interpolate_code(codes, frequencies, target)


def test_step_disagreement_worst_cycle_either_order():
    transistor = np.array([-60.0, -51.0, -43.0, -37.0])
    model = np.array([-60.0, -48.0, -44.0, -37.0])
    assert measure.step_disagreement_pct(transistor, model, -60.0) == pytest.approx(5.0)
    assert measure.step_disagreement_pct(model, transistor, -60.0) == pytest.approx(5.0)
    assert measure.step_disagreement_pct(transistor, model, 60.0) == pytest.approx(5.0)


def test_step_disagreement_sign_counts():
    # a model that moves the other way disagrees by twice the change
    assert measure.step_disagreement_pct([-30.0], [30.0], 60.0) == pytest.approx(100.0)


@pytest.mark.parametrize("transistor, model, step", [
    ([1.0, 2.0], [1.0], 60.0),
    ([], [], 60.0),
    ([1.0, float("nan")], [1.0, 2.0], 60.0),
    ([1.0], [1.0], 0.0),
    (["a"], [1.0], 60.0),
])
def test_step_disagreement_bad(transistor, model, step):
    with pytest.raises(ValueError):
        measure.step_disagreement_pct(transistor, model, step)


def test_crossing_code_monotonic():
    assert measure.crossing_code([0, 10, 20], [100.0, 110.0, 130.0], 120.0, 0) == pytest.approx(15.0)
    assert measure.crossing_code([20, 0, 10], [130.0, 100.0, 110.0], 105.0, 0) == pytest.approx(5.0)


def test_crossing_code_rising_through_a_step():
    # measured about a carry: the frequency falls, then jumps; the loop settles on the rising crossing
    codes = [222, 225, 227, 229, 231]
    frequencies = [3.9924e9, 3.9884e9, 3.9909e9, 4.0004e9, 4.0036e9]
    assert measure.crossing_code(codes, frequencies, 4.0e9, 228) == pytest.approx(227 + 2 * 9.1 / 9.5, abs=1e-3)


def test_crossing_code_nearest_of_two_either_order():
    codes = [0, 10, 20, 30]
    frequencies = [0.0, 10.0, 0.0, 10.0]
    assert measure.crossing_code(codes, frequencies, 5.0, 4) == pytest.approx(5.0)
    assert measure.crossing_code(codes, frequencies, 5.0, 26) == pytest.approx(25.0)


@pytest.mark.parametrize("codes, frequencies, target", [
    ([0, 10], [10.0, 0.0], 5.0),
    ([0, 10], [0.0, 10.0], 20.0),
    ([0], [0.0], 0.0),
    ([0, 0], [0.0, 10.0], 5.0),
    ([0, 10], [0.0, float("nan")], 5.0),
])
def test_crossing_code_bad(codes, frequencies, target):
    with pytest.raises(ValueError):
        measure.crossing_code(codes, frequencies, target, 0)


# CODE DRIFT

def test_drift_of_a_ramp():
    edges = np.arange(100, 150)
    codes = 230.0 + 0.02 * (edges - 100)  # 0.02 codes a 4 ns cycle is 5 codes a microsecond
    assert measure.drift_per_us(edges, codes, 4e-9) == pytest.approx(5.0, rel=1e-9)
    assert measure.drift_per_us(edges, codes[::-1], 4e-9) == pytest.approx(-5.0, rel=1e-9)


def test_drift_ignores_a_symmetric_dither():
    edges = np.arange(200)
    codes = 100.0 + 0.5 * (-1.0) ** edges + 0.001 * edges
    assert measure.drift_per_us(edges, codes, 4e-9) == pytest.approx(0.25, abs=0.03)


@pytest.mark.parametrize("edges, codes", [([1, 2], [1.0, 2.0]), ([1, 3, 2], [1.0, 2.0, 3.0]),
                                          ([1, 2, 3], [1.0, 2.0]), ([1, 2, 3], [1.0, float("nan"), 2.0])])
def test_drift_bad(edges, codes):
    with pytest.raises(ValueError):
        measure.drift_per_us(edges, codes, 4e-9)
