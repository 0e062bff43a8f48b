from pathlib import Path

import numpy as np
import pytest

from phorvel import pump_bench, spice

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
I_CP = 40e-6
STANDING = -12e-12  # leakage of the off pump at the output


def pulse_current(time, start, width, amplitude, edge=20e-12):
    """Trapezoid of AMPLITUDE whose 50 % width is WIDTH, and so whose area is AMPLITUDE * WIDTH."""
    rise = np.clip((time - (start - edge / 2)) / edge, 0.0, 1.0)
    fall = np.clip((time - (start + width - edge / 2)) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def waveform(widths, up_amplitude=I_CP, down_amplitude=-I_CP, step=1e-12):
    starts = pump_bench.pulse_starts(widths)
    stop = pump_bench.QUIET_S + 2 * len(widths) * pump_bench.SLOT_S
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time, STANDING)
    for width, side, start in starts:
        current += pulse_current(time, start, width, up_amplitude if side == "up" else down_amplitude)
    return time, current, starts


def write_dat(path, time, current):
    rows = [" time i(vsense)"] + [f" {moment:.9e} {value:.9e}" for moment, value in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


# CHARGE EXTRACTION

def test_known_pulses():
    widths = [30e-12, 100e-12, 500e-12]
    time, current, starts = waveform(widths)
    charges = pump_bench.pulse_charges(time, current, starts)
    assert charges == pytest.approx([I_CP * width for width in widths for _ in "ud"], rel=1e-4)


def test_factor_of_two_is_seen():
    widths = [50e-12]
    time, current, starts = waveform(widths, up_amplitude=2 * I_CP, down_amplitude=-I_CP)
    up, down = pump_bench.pulse_charges(time, current, starts)
    assert up == pytest.approx(2 * I_CP * 50e-12, rel=1e-4)
    assert down == pytest.approx(I_CP * 50e-12, rel=1e-4)


def test_unequal_sides_keep_their_order():
    widths = [70e-12]
    time, current, starts = waveform(widths, up_amplitude=30e-6, down_amplitude=-50e-6)
    up, down = pump_bench.pulse_charges(time, current, starts)
    assert (up, down) == pytest.approx((30e-6 * 70e-12, 50e-6 * 70e-12), rel=1e-4)


def test_charge_sharing_spike_counts():
    widths = [100e-12]
    time, current, starts = waveform(widths)
    _, _, start = starts[0]
    current += 3e-15 / 5e-12 * ((time >= start) & (time < start + 5e-12))
    up, _ = pump_bench.pulse_charges(time, current, starts)
    assert up == pytest.approx(I_CP * 100e-12 + 3e-15, rel=2e-3)


@pytest.mark.parametrize("up_amplitude, down_amplitude", [(-I_CP, -I_CP), (I_CP, I_CP), (-I_CP, I_CP)])
def test_swapped_sign_fails(up_amplitude, down_amplitude):
    time, current, starts = waveform([100e-12], up_amplitude, down_amplitude)
    with pytest.raises(spice.SimulationError, match="wrong sign"):
        pump_bench.pulse_charges(time, current, starts)


def test_unsettled_tail_fails():
    time, current, starts = waveform([100e-12])
    current[time > starts[0][2] + 1e-9] += 1e-6
    with pytest.raises(spice.SimulationError, match="not settled"):
        pump_bench.pulse_charges(time, current, starts)


def test_cut_short_fails():
    time, current, starts = waveform([30e-12, 100e-12])
    keep = time < starts[-1][2]
    with pytest.raises(ValueError, match="need"):
        pump_bench.pulse_charges(time[keep], current[keep], starts)


@pytest.mark.parametrize("change", ["nan", "length", "order", "empty"])
def test_bad_arrays_fail(change):
    time, current, starts = waveform([30e-12])
    if change == "nan":
        current[100] = np.nan
    elif change == "length":
        current = current[:-1]
    elif change == "order":
        time[[10, 11]] = time[[11, 10]]
    else:
        time, current = time[:0], current[:0]
    with pytest.raises(ValueError):
        pump_bench.pulse_charges(time, current, starts)


def test_no_pulses_fail():
    time, current, _ = waveform([30e-12])
    with pytest.raises(ValueError):
        pump_bench.pulse_charges(time, current, [])


# FILES

def test_current_file_round_trip(tmp_path):
    time, current, starts = waveform([40e-12])
    write_dat(tmp_path / "charge.dat", time, current)
    read_time, read_current = pump_bench.read_current(tmp_path / "charge.dat")
    charges = pump_bench.pulse_charges(read_time, read_current, starts)
    assert charges == pytest.approx([I_CP * 40e-12] * 2, rel=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no output current"):
        pump_bench.read_current(tmp_path / "charge.dat")


def test_garbled_file_fails():
    with pytest.raises(spice.SimulationError, match="unreadable"):
        pump_bench.read_current(CASES / "pump_charge_garbled.dat")


def test_header_only_file_fails(tmp_path):
    (tmp_path / "charge.dat").write_text(" time i(vsense)\n")
    with pytest.raises(spice.SimulationError):
        pump_bench.read_current(tmp_path / "charge.dat")


# SHORT-PULSE ERROR

def test_error_picks_worst_in_both_orders():
    widths = [30e-12, 100e-12, 500e-12]
    ideal = [I_CP * width for width in widths]
    up = [1.1 * ideal[0], 1.3 * ideal[1], 3.0 * ideal[2]]
    down = [0.8 * ideal[0], 1.0 * ideal[1], 1.0 * ideal[2]]
    assert pump_bench.charge_error_pct(widths, up, down, I_CP) == pytest.approx(30.0)
    assert pump_bench.charge_error_pct(widths, down, up, I_CP) == pytest.approx(30.0)
    assert pump_bench.charge_error_pct(widths[::-1], up[::-1], down[::-1], I_CP) == pytest.approx(30.0)


def test_error_of_double_charge():
    widths = [30e-12, 100e-12]
    double = [2 * I_CP * width for width in widths]
    assert pump_bench.charge_error_pct(widths, double, double, I_CP) == pytest.approx(100.0)


@pytest.mark.parametrize("widths, up, down, current", [
    ([30e-12], [1.2e-15], [1.2e-15], 0.0),
    ([30e-12], [1.2e-15], [], I_CP),
    ([500e-12], [20e-15], [20e-15], I_CP),
    ([30e-12], [np.nan], [1.2e-15], I_CP),
])
def test_error_bad_input_fails(widths, up, down, current):
    with pytest.raises(ValueError):
        pump_bench.charge_error_pct(widths, up, down, current)


# RC NODE REST

def test_rc_rest_from_cell():
    rest, thevenin = pump_bench.rc_rest((CASES / "rcnode_5k.sp").read_text(), 0.7)
    assert rest == pytest.approx(0.335, abs=1e-3)
    assert thevenin == pytest.approx(5000, rel=1e-3)


def test_rc_rest_without_divider_fails():
    text = ".subckt phorvel_rcnode node vdd vss\nCp node vss 200f\n.ends phorvel_rcnode\n"
    with pytest.raises(spice.SimulationError):
        pump_bench.rc_rest(text, 0.7)


def test_pulses_in_order():
    starts = pump_bench.pulse_starts([30e-12, 50e-12])
    assert [(side, width) for width, side, _ in starts] == [("up", 30e-12), ("dn", 30e-12), ("up", 50e-12),
                                                            ("dn", 50e-12)]
    assert np.all(np.diff([start for _, _, start in starts]) == pytest.approx(pump_bench.SLOT_S))


def test_rc_rest_missing_cell_fails():
    with pytest.raises(spice.SimulationError):
        pump_bench.rc_rest(".subckt other a b\nR1 a b 1k\n.ends other\n", 0.7)


# NET CHARGE A CYCLE IN LOCK

def lock_waveform(offsets, per_cycle, step=1e-12, glitch=0.0):
    """Output current with the standing leakage, and in each reference cycle an UP pulse of 40 uA and a DN pulse
    of -40 uA whose widths differ so that the cycle's net charge is PER_CYCLE of its offset. GLITCH adds that
    much charge to the first (uncounted) cycle of each offset."""
    edges = pump_bench.lock_edges(offsets)
    stop = edges[-1][0] + pump_bench.LOCK_PERIOD_S / 2
    time = np.arange(0.0, stop + step / 2, step)
    current = np.full_like(time, STANDING)
    for index, (ref, fb) in enumerate(edges):
        group, cycle = divmod(index, pump_bench.LOCK_CYCLES)
        up = 40e-12 + per_cycle[group] / I_CP + (glitch / I_CP if cycle == 0 else 0.0)
        current += pulse_current(time, ref, up, I_CP) + pulse_current(time, ref + 5e-12, 40e-12, -I_CP)
    return time, current, edges


def test_lock_edges_hold_each_offset_for_its_cycles():
    edges = pump_bench.lock_edges([-3e-12, 5e-12], cycles=2, first=1e-9, period=4e-9)
    assert np.array(edges) == pytest.approx(np.array([(1e-9, 0.997e-9), (5e-9, 4.997e-9), (9e-9, 9.005e-9),
                                                     (13e-9, 13.005e-9)]))


def test_cycle_charges_known_answer_in_both_orders():
    for per_cycle in ([-0.4e-15, 0.2e-15], [0.2e-15, -0.4e-15]):
        time, current, edges = lock_waveform([-4e-12, 4e-12], per_cycle)
        assert pump_bench.cycle_charges(time, current, edges) == pytest.approx(per_cycle, abs=0.002e-15)


def test_cycle_charges_skip_the_first_cycle_of_each_offset():
    time, current, edges = lock_waveform([0.0], [0.1e-15], glitch=2e-15)
    assert pump_bench.cycle_charges(time, current, edges) == pytest.approx([0.1e-15], abs=0.002e-15)


def test_cycle_charges_see_a_doubled_current():
    time, current, edges = lock_waveform([0.0], [0.3e-15])
    doubled = 2 * current - STANDING
    assert pump_bench.cycle_charges(time, doubled, edges) == pytest.approx([0.6e-15], abs=0.004e-15)


@pytest.mark.parametrize("change", ["short", "nan", "order", "groups"])
def test_cycle_charges_bad_input_fails(change):
    time, current, edges = lock_waveform([0.0, 4e-12], [0.1e-15, 0.1e-15])
    if change == "short":
        time, current = time[: time.size // 2], current[: time.size // 2]
    elif change == "nan":
        current = current.copy()
        current[100] = np.nan
    elif change == "order":
        time = time[::-1].copy()
    else:
        edges = edges[:-1]
    with pytest.raises(ValueError):
        pump_bench.cycle_charges(time, current, edges)


def test_lock_charge_refuses_offsets_beyond_a_quarter_period(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)
    with pytest.raises(ValueError):
        pump_bench.lock_charge(corner, tmp_path, [0.0, 1.2e-9])


def test_lock_charge_needs_the_pfd_sampler_and_rc_node(tmp_path):
    header, netlist = tmp_path / "h.sp", tmp_path / "c.sp"
    header.write_text("* header\n")
    netlist.write_text((CELLS / "phorvel_pump.sp").read_text())
    corner = spice.Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.0, header, netlist, tmp_path)
    with pytest.raises(spice.SimulationError, match="phorvel_pfd"):
        pump_bench.lock_charge(corner, tmp_path, [0.0])
