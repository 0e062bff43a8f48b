import subprocess
from pathlib import Path

import numpy as np
import pytest

from phorvel import loop, spice

CASES = Path(__file__).parent / "cases"

RUSAGE = """Total analysis time (seconds) = 12.5
Transient iterations = 3300
Transient timepoints = 1000
Accepted timepoints = 990
Rejected timepoints = 10
"""


def write_trace(path, rows):
    path.write_text("# edge phase shift dac acc\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def test_trace_gears_and_changes(tmp_path):
    rows = [(edge, 1, 2, 230, 230 << 10) for edge in range(10)] + [(edge, 1, 4, 231, 231 << 10) for edge in range(10, 14)]
    rows += [(edge, 2, 10, 229, 229 << 10) for edge in range(14, 16)]
    trace = loop.read_trace(write_trace(tmp_path / "trace.txt", rows))
    assert loop.gear_at(trace, 9) == 2
    assert loop.gear_at(trace, 10) == 4
    assert loop.gear_changes(trace) == [(10, 4), (14, 10)]
    with pytest.raises(spice.SimulationError):
        loop.gear_at(trace, 16)


def test_tracking_cycles_in_a_window(tmp_path):
    rows = [(edge, 1, 8, 230, 230 << 10) for edge in range(20)] + [(edge, 2, 10, 230, 230 << 10) for edge in range(20, 50)]
    trace = loop.read_trace(write_trace(tmp_path / "trace.txt", rows))
    assert loop.tracking_cycles(trace, 10, 50) == 30
    assert loop.tracking_cycles(trace, 0, 20) == 0
    assert loop.tracking_cycles(trace, 30, 40) == 10


@pytest.mark.parametrize("text", ["# edge phase shift dac acc\n", "# edge phase shift dac acc\n3 1 2 4\n",
                                  "1 2 x 4 5\n"])
def test_trace_garbled_or_empty_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises((spice.SimulationError, ValueError)):
        loop.read_trace(path)


def test_code_drift_from_the_accumulator(tmp_path):
    # 4 fraction steps of 2^-10 a 4 ns cycle is 0.9765625 LSB a microsecond
    rows = [(edge, 2, 8, 230 + edge % 2, (230 << 10) + 4 * edge) for edge in range(100)]
    trace = loop.read_trace(write_trace(tmp_path / "trace.txt", rows))
    assert loop.code_drift(trace, 50, 100) == pytest.approx(0.9765625, rel=1e-6)
    falling = [(edge, 2, 8, 230, (230 << 10) - 4 * edge) for edge in range(100)]
    trace = loop.read_trace(write_trace(tmp_path / "falling.txt", falling))
    assert loop.code_drift(trace, 50, 100) == pytest.approx(-0.9765625, rel=1e-6)


def test_run_cost_from_rusage():
    cost = loop.run_cost(RUSAGE, wall=9.9)
    assert cost["accepted"] == 990 and cost["points"] == 1000 and cost["iterations"] == 3300
    assert cost["ms_per_point"] == pytest.approx(10.0)


def test_run_cost_missing_line_fails():
    with pytest.raises(spice.SimulationError):
        loop.run_cost(RUSAGE.replace("Accepted timepoints = 990\n", ""), wall=1.0)


def test_operating_point_method_from_the_log():
    assert loop.operating_point_method("Initial Transient Solution\n") == "Newton"
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xpll.ring_out\n"
           "Note: Dynamic gmin stepping completed\n")
    assert loop.operating_point_method(log) == "dynamic gmin stepping"
    log = "Note: Starting dynamic gmin stepping\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert loop.operating_point_method(log) == "source stepping"


def test_reference_steps_late_from_its_edge():
    points = loop.reference_pwl(6 * loop.T_REF, step_edge=3, shift=60e-12)
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 1.0 and before == 0.0]
    starts = np.array(rises) - loop.EDGE_PS * 1e-12
    expected = (np.arange(len(starts)) + 0.5) * loop.T_REF + np.where(np.arange(len(starts)) >= 3, 60e-12, 0.0)
    assert len(starts) == 6
    assert np.allclose(starts, expected)


def test_preset_pins_switch_between_points():
    schedule = [(9, 256, 1e-9, 2e-9), (9, 257, 3e-9, 4e-9), (9, 254, 5e-9, 6e-9)]
    assert loop.level_steps(schedule, lambda point: point[1] & 1) == [(0.0, 0), (2e-9, 0), (2e-9 + 20e-12, 1),
                                                                      (4e-9, 1), (4e-9 + 20e-12, 0)]
    assert loop.level_steps(schedule, lambda point: point[1] >> 8) == [(0.0, 1), (4e-9, 1), (4e-9 + 20e-12, 0)]


def test_preset_schedule_times_each_point():
    schedule = loop.preset_schedule([(9, 1), (9, 2)], measure_ns=2.0, settle_ns=0.5)
    start = loop.PRESET_START_NS * 1e-9
    assert np.allclose([point[2:] for point in schedule],
                       [(start + 0.5e-9, start + 2.5e-9), (start + 3e-9, start + 5e-9)])


def test_band_and_code_pins_are_told_apart_from_the_enables():
    assert loop.BAND_PINS == ["b0", "b1", "b2", "b3"]
    assert loop.CODE_PINS == [f"fn{cell}" for cell in range(44)] + [f"cn{cell}" for cell in range(15)]
    held = [pin for pin in loop.LOGIC_PINS if pin not in loop.BAND_PINS + loop.CODE_PINS]
    assert {"byp", "bias_en", "buf_en", "div_en", "pfd_en"} <= set(held)
    assert len(held) + 4 + 59 == len(loop.LOGIC_PINS)


class FakeClock:
    def __init__(self):
        self.now = 0.0

    def monotonic(self):
        return self.now


@pytest.mark.parametrize("seconds_a_cycle", [1.0, 60.0])
def test_projection_prints_and_never_stops(tmp_path, monkeypatch, seconds_a_cycle):
    fake = FakeClock()
    monkeypatch.setattr(loop, "clock", fake)
    trace = tmp_path / "trace.txt"
    projection = loop.Projection(trace)
    assert projection() is None

    fake.now = 100.0
    write_trace(trace, [(edge, 1, 2, 230) for edge in range(loop.RELEASE_EDGE + 1)])
    assert projection() is None

    cycles = loop.PROJECT_CYCLES
    fake.now = 100.0 + cycles * seconds_a_cycle
    write_trace(trace, [(edge, 1, 2, 230) for edge in range(loop.RELEASE_EDGE + 1 + cycles)])
    assert projection() is None
    left = loop.RUN_CYCLES - cycles
    assert projection.minutes == pytest.approx((fake.now + left * seconds_a_cycle) / 60)


def test_predicted_code_reads_the_sweep_at_the_shifted_target():
    # steps of 0.8, 1.6, 0.4 and 1.6 MHz a code about 4 GHz, the third far below one LSB
    fine = [(9, 227, 3.9985e9), (9, 228, 3.9993e9), (9, 229, 4.0009e9), (9, 230, 4.0013e9), (9, 231, 4.0029e9)]
    preset = loop.Preset(9, 228.4375, fine, fine)
    assert loop.predicted_from_sweep(preset, 0.0) == pytest.approx(228.4375)
    assert loop.predicted_from_sweep(preset, -1.1e6) == pytest.approx(229.5)
    assert loop.predicted_from_sweep(preset, 1.1e6) == pytest.approx(227.5)


def test_predicted_code_off_the_sweep_fails():
    fine = [(9, 228, 3.9993e9), (9, 229, 4.0009e9)]
    with pytest.raises(ValueError):
        loop.predicted_from_sweep(loop.Preset(9, 228.4, fine, fine), -5e6)


def test_reduced_top_drops_continued_instances(monkeypatch):
    monkeypatch.setattr(loop, "PLL_TOP", Path(__file__).parent / "cases" / "loop_top_continued.sp")
    text = loop.reduced_top("phorvel_pll_core", ("xdrop",), ["Rtie c vss 1k"])
    assert text.splitlines() == [".subckt phorvel_pll_core a b c", "+ d vss", "Xkeep a b vss keep", "Rtie c vss 1k",
                                 "Xalso c d vss keep", ".ends phorvel_pll_core"]


# SINGLE-CODE SWEEP WINDOW

def test_slide_window_below_when_every_code_is_fast():
    codes = list(range(344, 358))
    frequencies = [4.008e9 + 1e6 * index for index in range(len(codes))]
    assert loop.slide_window(codes, frequencies, [4.0e9, 3.999e9]) == list(range(330, 344))


def test_slide_window_above_when_every_code_is_slow():
    codes = [100, 101, 102, 103]
    frequencies = [3.990e9, 3.991e9, 3.992e9, 3.993e9]
    assert loop.slide_window(codes, frequencies, [4.0e9]) == [104, 105, 106, 107]


def test_slide_window_none_when_both_targets_are_inside():
    codes = [10, 11, 12, 13]
    frequencies = [3.997e9, 3.999e9, 4.001e9, 4.003e9]
    assert loop.slide_window(codes, frequencies, [4.0e9, 3.998e9]) is None


def test_slide_window_follows_the_shifted_target_in_either_order():
    codes = [10, 11, 12, 13]
    frequencies = [3.999e9, 4.000e9, 4.001e9, 4.002e9]
    assert loop.slide_window(codes, frequencies, [4.0e9, 3.995e9]) == [6, 7, 8, 9]
    assert loop.slide_window(codes, frequencies, [3.995e9, 4.0e9]) == [6, 7, 8, 9]
    assert loop.slide_window(codes, frequencies, [4.0e9, 4.005e9]) == [14, 15, 16, 17]


def test_slide_window_stops_at_the_code_range():
    assert loop.slide_window([2, 3, 4], [4.1e9, 4.2e9, 4.3e9], [4.0e9]) == [0, 1]
    with pytest.raises(ValueError):
        loop.slide_window([0, 1, 2], [4.1e9, 4.2e9, 4.3e9], [4.0e9])


@pytest.mark.parametrize("codes, frequencies, targets", [
    ([10, 11, 12], [4.0e9, 4.1e9], [4.0e9]),
    ([10], [4.0e9], [4.0e9]),
    ([10, 11], [4.0e9, float("nan")], [4.0e9]),
    ([10, 11], [4.0e9, 4.1e9], []),
])
def test_slide_window_refuses_bad_input(codes, frequencies, targets):
    with pytest.raises(ValueError):
        loop.slide_window(codes, frequencies, targets)


def test_dac_sources_hold_on_cells_at_vdd_and_off_cells_at_half():
    pins = {pin: 0.7 * level for pin, level in loop.dac.levels(96).items()}
    values = loop.dac_sources(pins, 0.7)
    assert len(values) == 59
    assert values["xpll.xdac.fs0"] == 0.7 and values["xpll.xdac.fs31"] == 0.7
    assert values["xpll.xdac.fs32"] == 0.35 and values["xpll.xdac.fs43"] == 0.35
    assert values["xpll.xdac.cs1"] == 0.7 and values["xpll.xdac.cs2"] == 0.35
    assert set(loop.dac_sources(pins, 0.7, prefix="")) == {name[5:] for name in values}


# BAND SEARCH

def hertz_for_count(count):
    return (count + 0.5) * loop.SEARCH_N / (loop.SEARCH_CYCLES * loop.T_REF)


def test_search_counts_whole_periods_and_stops_past_four_gigahertz():
    frequencies = [3.0e9, 3.55e9, 4.0e9, 4.2e9, 4.9e9]
    assert loop.search_counts(frequencies) == [72, 85, 96, 100]


def test_search_band_takes_the_nearest_count_below_or_above():
    below = [hertz_for_count(count) for count in (80, 90, 95, 104, 110)]
    above = [hertz_for_count(count) for count in (80, 90, 94, 97, 110)]
    assert loop.search_band(below) == 2
    assert loop.search_band(above) == 3


def test_search_band_ignores_bands_past_the_stop():
    # band 3 counts past 96 and ends the search, so band 4, nearer in frequency, is never counted
    frequencies = [hertz_for_count(count) for count in (60, 70, 80, 100, 96)]
    assert loop.search_band(frequencies) == 3


def test_search_band_tie_goes_to_the_lower_band():
    frequencies = [hertz_for_count(count) for count in (80, 94, 98, 110)]
    assert loop.search_band(frequencies) == 1


def test_search_band_follows_n():
    frequencies = [hertz_for_count(count) for count in range(40, 136, 6)]
    assert loop.search_band(frequencies, ndiv=8) == 1
    assert loop.search_band(frequencies, ndiv=16) == 9


def test_search_band_takes_the_top_band_when_none_reaches_the_stop():
    frequencies = [hertz_for_count(count) for count in range(50, 66)]
    assert loop.search_counts(frequencies) == list(range(50, 66))
    assert loop.search_band(frequencies) == 15


@pytest.mark.parametrize("frequencies", [[], [4.0e9, float("nan")], [[4.0e9, 4.1e9]], [4.0e9, -1.0]])
def test_search_band_refuses_bad_input(frequencies):
    with pytest.raises(ValueError):
        loop.search_band(frequencies)


def test_search_band_of_the_sample_whose_bands_sit_high():
    frequencies = np.loadtxt(Path(__file__).parent / "cases" / "search_seed41.txt")
    assert loop.search_counts(frequencies) == [55, 65, 71, 81, 86, 96, 102]
    assert loop.search_band(frequencies) == 5


def rising_edges_in_window(frequency, measure_ns):
    (_, _, start, stop), = loop.preset_schedule([(0, loop.SEARCH_CODE)], measure_ns)
    time = np.linspace(0.0, stop + 1e-9, 200001)
    edges = loop.measure.crossings(time, np.sin(2 * np.pi * frequency * time + 0.3), 0.0, "rise")
    return int(np.sum((edges >= start) & (edges < stop)))


def test_search_window_times_the_slowest_band():
    # band 0 at code 256 ran at 1.41 GHz at tt, where the 2.4 ns code window held only 3 rising edges
    assert rising_edges_in_window(1.41e9, loop.PRESET_MEASURE_NS) == 3
    assert rising_edges_in_window(1.41e9, loop.SEARCH_MEASURE_NS) == 8
    assert rising_edges_in_window(0.9e9, loop.SEARCH_MEASURE_NS) >= 4


# LOGIC TRACE FROM THE BENCH TOP

def test_bench_top_trace_holds_the_state_each_update_reads(tmp_path):
    sources = [CASES / "loop_logic_tb.sv", loop.cosim.BENCH_TOP, *sorted((loop.ROOT / "rtl").glob("*.sv"))]
    build = subprocess.run(["iverilog", "-g2012", "-s", "loop_logic_tb", "-DRELEASE_EDGE=12", "-DACQUIRE_SHIFT=2",
                            "-DPRESET_CODE=236", "-o", str(tmp_path / "tb.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, capture_output=True, check=True)
    trace = loop.read_trace(tmp_path / "logic_trace.txt")
    assert trace.shape == (40, len(loop.TRACE_COLUMNS))
    column = {name: trace[:, index] for index, name in enumerate(loop.TRACE_COLUMNS)}
    moved = [edge for edge in range(trace.shape[0] - 1) if column["phase"][edge] == 1 and column["dwell"][edge] > 0]
    assert len(moved) > 15
    for edge in moved:
        step = 2 ** (10 - column["shift"][edge])
        assert column["acc"][edge + 1] - column["acc"][edge] == (step if column["bb_q"][edge] else -step)
        assert column["bb_last"][edge + 1] == column["bb_q"][edge]
        assert column["dwell"][edge + 1] == column["dwell"][edge] + 1
        reversal = column["bb_q"][edge] != column["bb_last"][edge]
        assert column["extreme"][edge + 1] == (column["acc"][edge] if reversal else column["extreme"][edge])
    assert not column["swapping"].any()


# STATE AT THE STEP

STEP_EDGE = loop.RELEASE_EDGE + loop.STEP_AFTER
LAST_EDGE = loop.RELEASE_EDGE + loop.RUN_CYCLES
T = loop.T_REF


def state_run(columns=len(loop.TRACE_COLUMNS), swapping=0):
    """Reference edges moved 60 ps late from the step on; fb 2 ps late before the step and 5 ps late on its
    edge without the step; vprop 4 mV up at the middle of the cycle before the step; the accumulator at 236 LSB
    over the hold window, 237.5 on the step's edge with its last extreme at 235."""
    edges = np.arange(LAST_EDGE + 2)
    nominal = (edges + 0.5) * T
    ref = nominal + np.where(edges >= STEP_EDGE, 60e-12, 0.0)
    fb = nominal + np.where(edges == STEP_EDGE, 5e-12, 2e-12)
    time = np.linspace(0.0, (LAST_EDGE + 2) * T, 200_001)
    middle = ref[STEP_EDGE - 1] + T / 2
    vprop = 0.3 + 0.004 * np.exp(-(((time - middle) / 0.2e-9) ** 2))
    rows = []
    for edge in edges:
        acc = (236 << 10) + (8 if edge % 2 else -8)
        row = [edge, 1, 6, 236, acc, 100, 20, 0, 235 << 10, 1, 0, 0]
        if edge == STEP_EDGE:
            row[4] = (237 << 10) + 512
            row[11] = swapping
        rows.append(row[:columns])
    return np.array(rows), ref, fb, time, vprop


def test_state_at_the_step_about_the_lock():
    state = loop.step_state(*state_run())
    assert state["acc_lsb"] == pytest.approx(1.5)
    assert state["extreme_lsb"] == pytest.approx(-1.0)
    assert state["fb_error_s"] == pytest.approx(3e-12, abs=1e-16)
    assert state["vprop_v"] == pytest.approx(0.004, rel=1e-3)
    assert (state["phase"], state["gear"], state["dwell"], state["residue"], state["bb_last"], state["bb_q"]) == (
        1, 6, 20, 100, 1, 0)


def test_state_needs_the_state_columns():
    with pytest.raises(spice.SimulationError):
        loop.step_state(*state_run(columns=loop.SHORT_TRACE))


def test_state_in_a_coarse_swap_fails():
    with pytest.raises(spice.SimulationError):
        loop.step_state(*state_run(swapping=1))


def test_state_without_the_window_rows_fails():
    trace, *rest = state_run()
    with pytest.raises(spice.SimulationError):
        loop.step_state(trace[:LAST_EDGE - 10], *rest)
    with pytest.raises(spice.SimulationError):
        loop.step_state(trace, rest[0][:LAST_EDGE], *rest[1:])


def test_trace_of_either_width_but_not_both(tmp_path):
    rows = state_run()[0]
    assert loop.read_trace(write_trace(tmp_path / "full.txt", rows)).shape == rows.shape
    assert loop.read_trace(write_trace(tmp_path / "short.txt", rows[:, :5])).shape == (len(rows), 5)
    mixed = [list(rows[0][:5])] + [list(row) for row in rows[1:]]
    with pytest.raises(spice.SimulationError):
        loop.read_trace(write_trace(tmp_path / "mixed.txt", mixed))
